# Run times of signoff runs

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import bench_times  # noqa: E402


def make_run(folder, cpu_files, finished=True):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("tclsh benches/x.tcl\n")
    os.utime(folder / "command.log.cmd", (1000, 1000))
    if finished:
        (folder / "command.log").write_text("x = 1\n")
        os.utime(folder / "command.log", (1600, 1600))
    for name, text in cpu_files.items():
        (folder / name).write_text(text)


def test_cpu_of_every_ngspice_run_is_summed(tmp_path, capsys):
    make_run(tmp_path / "pll" / "spec" / "loop" / "typ", {
        "a.cpu": "0m0.010000s 0m0.000000s\n1m2.500000s 0m0.500000s\n",
        "b.cpu": "0m0.000000s 0m0.000000s\n0m10.000000s 0m1.000000s\n",
    })
    make_run(tmp_path / "pll" / "spec" / "spur" / "slow_sample_1", {
        "c.cpu": "0m0.000000s 0m0.000000s\n0m3.000000s 0m0.000000s\n",
    })
    assert bench_times.main([str(tmp_path / "pll")]) == 0
    printed = capsys.readouterr().out
    assert "pll:loop" in printed and "pll:spur" in printed
    runs = dict((where, cpu) for where, _, cpu in bench_times.run_times(str(tmp_path / "pll")))
    assert runs[os.path.join("spec", "loop", "typ")] == pytest.approx(74.0)
    assert "77 ngspice CPU s" in printed
    assert "1200 wall s" in printed


def test_garbled_cpu_file_or_unfinished_run_fails(tmp_path):
    make_run(tmp_path / "a" / "spec" / "loop" / "typ", {"a.cpu": "12.5\n"})
    assert bench_times.main([str(tmp_path / "a")]) == 1
    make_run(tmp_path / "b" / "spec" / "loop" / "typ", {}, finished=False)
    assert bench_times.main([str(tmp_path / "b")]) == 1
    assert bench_times.main([str(tmp_path / "none")]) == 1
