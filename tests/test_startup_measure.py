# Start-up bench measures

import math
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STEP = 2.5e-12


def run_tcl(body, tmp_path):
    script = tmp_path / "probe.tcl"
    script.write_text(
        "set startup_library 1\n"
        f"source {ROOT / 'benches' / 'startup.tcl'}\n"
        f"{body}\n"
    )
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=120)


def tone_list(count, parts):
    values = []
    for k in range(count):
        time = k * STEP
        values.append(sum(a * math.sin(2 * math.pi * f * time + p) for a, f, p in parts))
    return "{" + " ".join(f"{v:.9e}" for v in values) + "}"


def last_number(result):
    assert result.returncode == 0, result.stderr
    return float(result.stdout.split()[-1])


def test_self_test_passes(tmp_path):
    result = run_tcl("startup::self_test", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "self-test passed" in result.stdout


def test_unwanted_line_is_found_at_its_level(tmp_path):
    samples = tone_list(6000, [(0.3, 7.5e9, 0.0), (0.003, 4.05e9, 0.7)])
    body = f"puts [lindex [startup::largest_line {samples} {STEP} 3.9e9 4.2e9] 0]"
    assert abs(last_number(run_tcl(body, tmp_path)) - 0.003) < 0.0003


def test_rejection_sign_and_scale(tmp_path):
    # A wanted line ten times the unwanted one is 20 dB, and swapping them gives -20 dB
    assert abs(last_number(run_tcl("puts [startup::rejection_db 0.5 0.05]", tmp_path)) - 20.0) < 1e-6
    assert abs(last_number(run_tcl("puts [startup::rejection_db 0.05 0.5]", tmp_path)) + 20.0) < 1e-6


def test_harmonic_is_left_out(tmp_path):
    # The second harmonic of the wanted line sits inside the search band
    samples = tone_list(8000, [(0.3, 3.7e9, 0.0), (0.03, 7.4e9, 0.2), (0.001, 7.1e9, 0.4)])
    body = f"puts [lindex [startup::largest_line {samples} {STEP} 6.9e9 7.6e9 {{7.4e9}}] 0]"
    assert abs(last_number(run_tcl(body, tmp_path)) - 0.001) < 0.0002


def test_settled_needs_a_flat_envelope(tmp_path):
    flat = " ".join(["0.40"] * 60)
    rising = " ".join(f"{0.2 + 0.004 * k:.4f}" for k in range(60))
    assert last_number(run_tcl(f"puts [startup::settled {{{flat}}} 40 0.02]", tmp_path)) == 1
    assert last_number(run_tcl(f"puts [startup::settled {{{rising}}} 40 0.02]", tmp_path)) == 0
    assert last_number(run_tcl(f"puts [startup::settled {{0.4 0.4}} 40 0.02]", tmp_path)) == 0


def test_cycle_peaks_follow_a_growing_wave(tmp_path):
    count = 4000
    times = " ".join(f"{k * STEP:.6e}" for k in range(count))
    values = " ".join(f"{0.01 * math.exp(k / 1000) * math.sin(2 * math.pi * 4e9 * k * STEP):.9e}" for k in range(count))
    body = (
        f"set times {{{times}}}\nset values {{{values}}}\n"
        "set peaks [startup::cycle_peaks $times $values [osc::rising_crossings $times $values]]\n"
        "puts [expr {[lindex $peaks end] > 5 * [lindex $peaks 0]}]"
    )
    assert last_number(run_tcl(body, tmp_path)) == 1


def test_resample_outside_the_wave_fails(tmp_path):
    result = run_tcl("startup::resample {0 1e-12 2e-12} {0 1 2} 1e-12 1e-12 5", tmp_path)
    assert result.returncode != 0
    assert "outside" in result.stderr


def test_no_wanted_line_fails(tmp_path):
    result = run_tcl("startup::rejection_db 0 0.1", tmp_path)
    assert result.returncode != 0


def test_waveform_grown_in_parts_gives_the_whole_peaks(tmp_path):
    count = 6000
    times = [k * STEP for k in range(count)]
    values = [0.01 * math.exp(k / 1500) * math.sin(2 * math.pi * 4.1e9 * k * STEP + 0.3) for k in range(count)]
    cuts = [0, 1, 37, 38, 500, 1234, 1300, 4000, count]
    parts = []
    for start, stop in zip(cuts[:-1], cuts[1:]):
        part_times = " ".join(f"{t:.6e}" for t in times[start:stop])
        part_values = " ".join(f"{v:.9e}" for v in values[start:stop])
        parts.append(f"set wave [startup::extend $wave {{{part_times}}} {{{part_values}}}]")
    body = (
        "set wave [dict create times {} values {} crossings {} peaks {}]\n"
        + "\n".join(parts)
        + "\nset times [dict get $wave times]\nset values [dict get $wave values]\n"
        "set crossings [osc::rising_crossings $times $values]\n"
        "set peaks [startup::cycle_peaks $times $values $crossings]\n"
        "puts [llength $peaks]\n"
        "puts [expr {$crossings eq [dict get $wave crossings] && $peaks eq [dict get $wave peaks]}]"
    )
    result = run_tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    assert int(result.stdout.split()[-2]) > 50
    assert last_number(result) == 1


def test_paused_session_matches_one_run(tmp_path):
    # A run paused by point count and resumed gives the waveform of one run
    deck = (
        "* rc\\nv1 a 0 sin(0 1 1e9 0 0)\\nr1 a b 1k\\nc1 b 0 1p\\n"
        "r2 b c 2k\\nc2 c 0 0.5p\\n"
    )
    body = (
        f"set sim::dir {tmp_path}\n"
        f"set deck \"{deck}\"\n"
        "sim::run whole \"$deck.control\\nset wr_singlescale\\ntran 1p 5n 0 1p\\nwrdata whole.dat v(c)\\n.endc\\n.end\\n\"\n"
        "sim::open_session paused \"$deck.end\\n\"\n"
        "sim::send \"set wr_singlescale\"\n"
        "sim::send \"stop after 700\"\n"
        "sim::send \"tran 1p 5n 0 1p\"\n"
        "foreach points {1900 2500 3100} {\n"
        "    sim::send \"stop after $points\"\n"
        "    sim::send resume\n"
        "}\n"
        "puts \"paused at [sim::ask {length(time)}] points\"\n"
        "sim::send \"delete all\"\n"
        "sim::send resume\n"
        "sim::send \"wrdata paused.dat v(c)\"\n"
        "sim::close_session\n"
    )
    result = run_tcl(body, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "paused at" in result.stdout
    whole = (tmp_path / "whole.dat").read_text()
    assert len(whole.splitlines()) > 4000
    assert (tmp_path / "paused.dat").read_text() == whole


def test_session_error_fails(tmp_path):
    body = (
        f"set sim::dir {tmp_path}\n"
        "sim::open_session broken \"* rc\\nr1 a 0 1k\\n.end\\n\"\n"
        "sim::send \"tran 1p 1n 0 1p\"\n"
        "sim::send \"let x = nosuchvector + 1\"\n"
    )
    result = run_tcl(body, tmp_path)
    assert result.returncode != 0
    assert "bench failed" in result.stderr
