# Times written into decks

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
EDGE = 100000.4e-12


def tcl(script):
    """Run a Tcl snippet with the bench support and closed-loop library loaded."""
    library = ROOT / "benches" / "lib" / "closed_loop.tcl"
    fixture = ROOT / "benches" / "pump_fixture.tcl"
    text = f"source {{{library}}}\nsource {{{fixture}}}\nset pll::vdd 1.2\n{script}\n"
    result = subprocess.run(["tclsh"], input=text, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def pwl_times(line):
    points = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [float(value) for value in points[0::2]]


def test_time_keeps_a_tenth_of_a_picosecond_past_100_ns():
    text = tcl(f"puts [sim::time {EDGE!r}]").strip()
    assert float(text) == EDGE
    assert text != "1.00000e-07"


def test_time_rejects_a_word():
    library = ROOT / "benches" / "lib" / "sim.tcl"
    result = subprocess.run(["tclsh"], input=f"source {{{library}}}\nsim::time 100p\n",
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_reference_source_edge_at_100000_4_ps():
    line = tcl(f"puts [pll::reference_source [list {EDGE!r}]]").strip()
    times = pwl_times(line)
    # Points: start, ramp start, ramp end, fall start, fall end
    assert abs(times[1] - (EDGE - 20e-12)) < 1e-18
    assert abs(times[2] - (EDGE + 20e-12)) < 1e-18
    assert abs(0.5 * (times[1] + times[2]) - EDGE) < 1e-18


def test_clock_points_edge_at_100000_4_ps():
    for proc in ("pll::clock_points", "clock_points"):
        text = tcl(f"puts [{proc} [list {EDGE!r}] 1.2 0]").strip()
        times = [float(value) for value in text.split()[0::2]]
        assert abs(times[1] - EDGE) < 1e-18, proc
        assert abs(times[2] - (EDGE + 40e-12)) < 1e-18, proc


def test_no_bench_writes_a_time_to_six_digits():
    # A time in a deck goes through sim::time; six significant digits in
    # nanoseconds or picoseconds round it once the run passes 100 ns
    pattern = re.compile(r"format\s+\"?%\.[0-9]g[np]")
    for path in sorted((ROOT / "benches").rglob("*.tcl")):
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            assert not pattern.search(line), f"{path.name}:{number}: {line.strip()}"
