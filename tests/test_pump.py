# Pump bench measurement tests

import numpy as np
import pytest

from model import pump
from model.measure import MeasureError, period_mean

VDD = 1.2
PERIOD = 4e-9
FIRST = 2e-9
HALF = 66.7e-12
C1 = 49e-12
C2 = 2.4e-12
STEP = 1e-12


def clock(time, edges):
    # Rising edges with 40 ps ramps, held for half a period
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / 40e-12, 0, 1)
        fall = np.clip((time - edge - PERIOD / 2) / 40e-12, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def copy_table(errors, dip=0.0, cycles=5):
    # One copy: each cycle's fb edge lags its ref edge by its error, and the
    # pump puts the charge of a 100 uA current for that error on C2 at the
    # fb edge, with a dip of the given depth for 100 ps after each ref edge
    time = np.arange(0, FIRST + (cycles - 0.5) * PERIOD + 0.2e-9, STEP)
    ref_edges = FIRST + PERIOD * np.arange(cycles)
    vctrl = np.full_like(time, 0.6)
    for edge, error in zip(ref_edges, errors):
        vctrl += np.where(time >= edge + max(error, 0), 100e-6 * error / C2, 0)
        vctrl -= np.where((time >= edge) & (time < edge + 100e-12), dip, 0)
    return {
        "time": time,
        "t_ref": clock(time, ref_edges),
        "t_fb": clock(time, ref_edges + np.asarray(errors)),
        "t_vctrl": vctrl,
        "t_vzero": np.full_like(time, 0.6),
    }


def test_errors_and_charges_follow_the_edges():
    errors = [20e-12, -10e-12, 0.0, 5e-12, -20e-12]
    table = copy_table(errors)
    figures = pump.measure_copies(table, ["t"], VDD, C1, C2, PERIOD, HALF, 5, 0, None, [])
    for k, error in enumerate(errors):
        assert figures[f"t_error_ps_{k}"] == pytest.approx(error * 1e12, abs=0.05)
        assert figures[f"t_charge_fc_{k}"] == pytest.approx(100e-6 * error * 1e15, abs=0.02)


def test_feedthrough_is_the_dip_seen_through_the_mean():
    # A 2 mV dip of 100 ps through a 66.7 ps mean reads 2 mV less its share
    # of the cycle's mean
    table = copy_table([0.0] * 5, dip=2e-3)
    figures = pump.measure_copies(table, ["t"], VDD, C1, C2, PERIOD, HALF, 5, 1, None, [])
    for k in range(1, 5):
        assert figures[f"t_feedthrough_mv_{k}"] == pytest.approx(2.0 - 2.0 * 100 / 4000, rel=0.01)


def test_feedthrough_leaves_out_a_steady_drift():
    time = np.arange(0, 4e-9, STEP)
    vctrl = 0.6 + 1e6 * time
    value = period_mean(time, vctrl, HALF)
    assert pump.feedthrough(time, value, 0.5e-9, 3.5e-9) < 1e-6


def read_stepped(errors, dip=0.0, extra_dip=0.0):
    # A stepped copy read against the unstepped copy of the same level; both
    # dip at every pulse's start, and extra_dip adds a dip of the stepped
    # copy's step cycle alone, ahead of its reference edge
    stepped = copy_table(errors, dip=dip)
    if extra_dip:
        edge = FIRST + 2 * PERIOD
        inside = (stepped["time"] >= edge - 300e-12) & (stepped["time"] < edge - 100e-12)
        stepped["t_vctrl"] = stepped["t_vctrl"] - np.where(inside, extra_dip, 0)
    still = copy_table([0.0] * 5, dip=dip)
    return pump.measure_copies(stepped, ["t"], VDD, C1, C2, PERIOD, HALF, 5, 1, 2, [],
                               against=(still["time"], still["t_vctrl"]))


@pytest.mark.parametrize("dip", [0.0, 0.5e-3, 1e-3])
def test_first_move_takes_the_step_sign_under_the_periodic_dip(dip):
    for error, sign in ((20e-12, 1), (-20e-12, -1)):
        figures = read_stepped([0, 0, error, error, error], dip=dip)
        assert figures["t_first_move"] == sign
    figures = read_stepped([0, 0, 20e-12, 20e-12, 20e-12], dip=dip)
    assert figures["t_first_move_raw"] == (-1 if dip >= 1e-3 else 1)


def test_first_move_of_a_dip_only_the_stepped_copy_has():
    figures = read_stepped([0, 0, 20e-12, 20e-12, 20e-12], dip=0.5e-3, extra_dip=0.5e-3)
    assert figures["t_first_move"] == -1


def test_stepped_copy_needs_its_unstepped_copy():
    table = copy_table([0, 0, 20e-12, 20e-12, 20e-12])
    with pytest.raises(MeasureError):
        pump.measure_copies(table, ["t"], VDD, C1, C2, PERIOD, HALF, 5, 1, 2, [])
    short = copy_table([0.0], cycles=1)
    with pytest.raises(MeasureError):
        pump.measure_copies(table, ["t"], VDD, C1, C2, PERIOD, HALF, 5, 1, 2, [],
                            against=(short["time"], short["t_vctrl"]))


def test_excursion_is_the_largest_either_way():
    time = np.linspace(0, 1e-9, 1001)
    for bump in ((3e-3, -1e-3), (-1e-3, 3e-3)):
        value = np.where(time < 0.3e-9, bump[0], 0) + np.where(time > 0.6e-9, bump[1], 0)
        value[0] = 0
        assert pump.excursion(time, value, 0, 1e-9) == pytest.approx(3e-3)


def test_overlap_is_the_time_both_switches_conduct():
    time = np.arange(0, 4e-9, STEP)
    up_b = VDD - clock(time, [1.0e-9]) * np.where(time < 1.5e-9, 1, 0)
    dn = clock(time, [1.1e-9]) * np.where(time < 1.6e-9, 1, 0)
    pulses = pump.overlap(time, up_b, dn, VDD, np.array([0.0]), np.array([3e-9]))
    # up_b falls at 1.02 ns and dn rises at 1.12 ns, mid-ramp; up_b opens first
    assert pulses[0] == pytest.approx(0.38e-9, abs=2e-12)


def test_settling_time_and_a_run_too_short():
    time = np.arange(0, 100e-9, 0.1e-9)
    error = np.where(time < 10e-9, 0.0, 5e-3 * np.exp(-(time - 10e-9) / 5e-9))
    spent, final = pump.settling_time(time, error, 10e-9, 99e-9)
    assert spent == pytest.approx(5e-9 * np.log(50), abs=0.2e-9)
    assert final == pytest.approx(0, abs=1e-6)
    slow = np.where(time < 10e-9, 0.0, 5e-3 * np.exp(-(time - 10e-9) / 50e-9))
    spent, _ = pump.settling_time(time, slow, 10e-9, 99e-9)
    assert spent is None


def test_detector_slope_and_offset():
    errors = np.array([-20, -10, 0, 10, 20]) * 1e-12 + 3e-12
    charges = 0.9 * 100e-6 * (errors - 3e-12)
    slope, offset = pump.detector_slope(errors, charges)
    assert slope == pytest.approx(90e-6)
    assert offset == pytest.approx(3e-12)
    with pytest.raises(MeasureError):
        pump.detector_slope(errors, -charges)


def test_missing_or_garbled_input_fails(tmp_path):
    path = tmp_path / "cycles.dat"
    path.write_text("time t_ref t_fb t_vctrl\n0 0 0 0.6\n")
    assert pump.main(["cycles", "--table", str(path), "--tags", "t", "--vdd", "1.2", "--c1", "49e-12",
                      "--c2", "2.4e-12", "--period", "4", "--half", "66.7", "--cycles", "5"]) == 1
    path.write_text("time t_ref t_fb t_vctrl t_vzero\n0 0 0 0.6 x\n")
    assert pump.main(["cycles", "--table", str(path), "--tags", "t", "--vdd", "1.2", "--c1", "49e-12",
                      "--c2", "2.4e-12", "--period", "4", "--half", "66.7", "--cycles", "5"]) == 1
    assert pump.main(["cycles", "--table", str(tmp_path / "none.dat"), "--tags", "t", "--vdd", "1.2",
                      "--c1", "49e-12", "--c2", "2.4e-12", "--period", "4", "--half", "66.7", "--cycles", "5"]) == 1
    raw = tmp_path / "state.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(x.a)\tvoltage\nValues:\n0\t0\n\t1.2\n1\t1e-9\n")
    with pytest.raises(MeasureError):
        pump.read_state(str(raw), "x.")


def test_state_reads_the_last_point_under_the_prefix(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text("Title: x\nNo. Variables: 4\nVariables:\n\t0\ttime\ttime\n\t1\tv(x.a)\tvoltage\n"
                   "\t2\tv(n.x.m#gp)\tvoltage\n\t3\tv(y)\tvoltage\nValues:\n"
                   "0\t0\n\t1.2\n\t0.3\n\t0.1\n1\t1e-9\n\t0.0\n\t0.4\n\t0.2\n")
    assert pump.read_state(str(raw), "x.") == {"a": 0.0}


def write_copy(path, table, tag):
    names = ["time"] + [f"{tag}_{column}" for column in ("ref", "fb", "vctrl", "vzero")]
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def test_stepped_copy_command_reads_against_the_unstepped_table(tmp_path, capsys):
    stepped = tmp_path / "stepped.dat"
    still = tmp_path / "still.dat"
    write_copy(stepped, copy_table([0, 0, 20e-12, 20e-12, 20e-12], dip=1e-3), "t")
    renamed = {f"s_{key[2:]}" if key.startswith("t_") else key: value
               for key, value in copy_table([0.0] * 5, dip=1e-3).items()}
    write_copy(still, renamed, "s")
    options = ["cycles", "--table", str(stepped), "--tags", "t", "--vdd", "1.2", "--c1", "49e-12",
               "--c2", "2.4e-12", "--period", "4", "--half", "66.7", "--cycles", "5", "--first", "1",
               "--step-cycle", "2"]
    assert pump.main(options + ["--against", str(still), "--against-tag", "s"]) == 0
    printed = capsys.readouterr().out
    assert "t_first_move = 1" in printed
    assert "t_first_move_raw = -1" in printed

    # Without the unstepped copy, or with a wrong tag, the reading fails
    assert pump.main(options) == 1
    assert pump.main(options + ["--against", str(still), "--against-tag", "t"]) == 1
    assert pump.main(options + ["--against", str(tmp_path / "none.dat"), "--against-tag", "s"]) == 1
