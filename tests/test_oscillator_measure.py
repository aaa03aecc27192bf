# Oscillator bench measures

import math
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_tcl(body, tmp_path):
    script = tmp_path / "probe.tcl"
    script.write_text(
        f"source {ROOT / 'benches' / 'lib' / 'sim.tcl'}\n"
        f"source {ROOT / 'benches' / 'oscillator_measure.tcl'}\n"
        f"{body}\n"
    )
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def test_self_test_passes(tmp_path):
    result = run_tcl("osc::self_test", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "measure self-test passed" in result.stdout


def test_sine_frequency_is_found(tmp_path):
    table = tmp_path / "sine.dat"
    lines = [" time osc_p"]
    for step in range(4000):
        time = step * 2.5e-12
        lines.append(f" {time:.6e} {math.sin(2 * math.pi * 7.5e9 * time):.9e}")
    table.write_text("\n".join(lines) + "\n")
    body = (
        f"set table [osc::read_table {table}]\n"
        "set crossings [osc::rising_crossings [dict get $table time] [dict get $table osc_p]]\n"
        "puts [format %.3f [expr {[osc::window_frequency $crossings 1e-9 9e-9] / 1e6}]]"
    )
    result = run_tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(float(result.stdout.split()[-1]) - 7500.0) < 0.5


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "garbled.dat"
    table.write_text(" time osc_p\n 0 0\n 1e-12 x\n 2e-12 0.1\n")
    result = run_tcl(f"osc::read_table {table}", tmp_path)
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_missing_table_fails(tmp_path):
    result = run_tcl(f"osc::read_table {tmp_path / 'absent.dat'}", tmp_path)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr


def admittance_lists(conductance, capacitance, inductance):
    frequencies, reals, imaginaries = [], [], []
    for step in range(401):
        frequency = 3e9 + step * 10e6
        omega = 2 * math.pi * frequency
        frequencies.append(frequency)
        reals.append(conductance)
        imaginaries.append(omega * capacitance - 1 / (omega * inductance))
    return [" ".join(f"{v:.9e}" for v in values) for values in (frequencies, reals, imaginaries)]


def test_least_admittance_is_the_conductance_at_resonance(tmp_path):
    # 1.2 nH and 0.75 pF resonate at 5.306 GHz; -2 mS plus 5 mS added back leaves 3 mS
    frequencies, reals, imaginaries = admittance_lists(-0.002, 0.75e-12, 1.2e-9)
    body = f"puts [osc::least_admittance {{{frequencies}}} {{{reals}}} {{{imaginaries}}} 0.005 4e9 6e9]"
    result = run_tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    assert abs(float(result.stdout.split()[-1]) - 0.003) < 2e-5


def test_least_admittance_off_resonance_is_larger(tmp_path):
    # Below the resonance the susceptance adds to the magnitude
    frequencies, reals, imaginaries = admittance_lists(-0.002, 0.75e-12, 1.2e-9)
    body = f"puts [osc::least_admittance {{{frequencies}}} {{{reals}}} {{{imaginaries}}} 0.005 3e9 4e9]"
    result = run_tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split()[-1]) > 0.01


def test_least_admittance_outside_the_data_is_empty(tmp_path):
    frequencies, reals, imaginaries = admittance_lists(-0.002, 0.75e-12, 1.2e-9)
    body = f"puts \"<[osc::least_admittance {{{frequencies}}} {{{reals}}} {{{imaginaries}}} 0.005 9e9 10e9]>\""
    result = run_tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "<>"
