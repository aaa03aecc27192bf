# Settling measurement and model tests

import json
from pathlib import Path

import numpy as np
import pytest

from model import loop, measure
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "loop_first_loop.json"
VDD = 1.2
PERIOD = 4e-9
FIRST_EDGE = 3e-9
RISE = 40e-12
RESET = 150e-12
PICO = 1e-12
CYCLES = 120
OFFSET = -3 * PICO
FINAL_VCTRL = 0.61


def pulse(time, starts, stops):
    wave = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        wave += np.clip((time - start) / RISE, 0, 1) - np.clip((time - stop) / RISE, 0, 1)
    return VDD * wave


def make_settle(errors=None, vctrl=None, vzero=None, cycles=CYCLES):
    errors = np.full(cycles, OFFSET) if errors is None else np.asarray(errors, dtype=float)
    vctrl = np.full(cycles, FINAL_VCTRL) if vctrl is None else np.asarray(vctrl, dtype=float)
    vzero = np.full(cycles, FINAL_VCTRL) if vzero is None else np.asarray(vzero, dtype=float)
    ref = FIRST_EDGE + PERIOD * np.arange(cycles)
    fb = ref + errors

    # Build an uneven time grid to the middle of the last cycle
    rng = np.random.default_rng(11)
    end = ref[-1] + 0.6 * PERIOD
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(2 * PICO, 12 * PICO, int(end / (2 * PICO))))))
    time = time[time < end]

    # Each pulse rises at its edge, and both fall one reset pulse after the later edge
    later = np.maximum(ref, fb) + RISE / 2
    middle = ref + PERIOD / 2
    return {
        "time": time,
        "ref": pulse(time, ref - RISE / 2, ref + PERIOD / 2),
        "fb": pulse(time, fb - RISE / 2, fb + PERIOD / 2),
        "vctrl": np.interp(time, middle, vctrl),
        "vzero": np.interp(time, middle, vzero),
        "up": pulse(time, ref - RISE / 2 + RISE / 2, later + RESET - RISE / 2),
        "dn": pulse(time, fb - RISE / 2 + RISE / 2, later + RESET - RISE / 2),
    }


def settled_at(cycle, size=10 * PICO, cycles=CYCLES):
    errors = np.full(cycles, OFFSET)
    errors[:cycle] += size
    return errors


# Settling rule

def test_error_decides_the_settled_cycle():
    figures, record = measure.measure_settle(make_settle(settled_at(37)), VDD)
    assert figures["settle_cycles"] == 37
    assert figures["settle_time_us"] == pytest.approx(37 * PERIOD * 1e6, abs=1e-6)
    assert figures["settle_held_cycles"] == CYCLES - 37
    assert figures["settle_locked"] == 1
    assert figures["settle_final_error_ps"] == pytest.approx(-3.0, abs=0.05)
    assert record["settle_cycles"] == 37
    assert record["offset_ps"] == pytest.approx(-3.0, abs=0.05)


def test_vctrl_decides_when_it_settles_later():
    vctrl = np.full(CYCLES, FINAL_VCTRL)
    vctrl[:50] += 1e-3
    figures, _ = measure.measure_settle(make_settle(settled_at(37), vctrl), VDD)
    assert figures["settle_cycles"] == 50
    assert figures["settle_locked"] == 1


def test_small_wander_counts_as_settled():
    errors = settled_at(37)
    errors[60::2] += 1.5 * PICO
    vctrl = np.full(CYCLES, FINAL_VCTRL)
    vctrl[70] += 0.4e-3
    figures, _ = measure.measure_settle(make_settle(errors, vctrl), VDD)
    assert figures["settle_cycles"] == 37


@pytest.mark.parametrize("cycle, locked", [(CYCLES - 20, 1), (CYCLES - 19, 0)])
def test_lock_needs_twenty_held_cycles(cycle, locked):
    figures, _ = measure.measure_settle(make_settle(settled_at(cycle)), VDD)
    assert figures["settle_held_cycles"] == CYCLES - cycle
    assert figures["settle_locked"] == locked


def test_sloping_integral_node_is_not_locked():
    # 0.2 mV over 20 cycles, on a slope over the last 30, is a DC current into C1
    vzero = FINAL_VCTRL + 0.2e-3 * np.clip(np.arange(CYCLES) - (CYCLES - 30), 0, None) / 19
    figures, _ = measure.measure_settle(make_settle(settled_at(37), vzero=vzero), VDD)
    assert figures["settle_vzero_drift_mv"] == pytest.approx(0.2, rel=0.05)
    assert figures["settle_locked"] == 0


def test_error_drift_is_the_fitted_change_over_the_hold():
    errors = settled_at(37)
    errors[-30:] += 0.05 * PICO * np.arange(30)
    figures, _ = measure.measure_settle(make_settle(errors), VDD)
    assert figures["settle_error_drift_ps"] == pytest.approx(0.95, abs=0.01)
    assert figures["settle_locked"] == 1


def test_settled_far_from_lock_is_not_locked():
    figures, _ = measure.measure_settle(make_settle(np.full(CYCLES, 45 * PICO)), VDD)
    assert figures["settle_cycles"] == 0
    assert figures["settle_locked"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_first_error_keeps_its_sign(sign):
    errors = settled_at(30)
    errors[0] = sign * 120 * PICO
    figures, record = measure.measure_settle(make_settle(errors), VDD)
    assert figures["settle_first_error_ps"] == pytest.approx(sign * 120, abs=0.05)
    assert record["errors_ps"][0] == pytest.approx(sign * 120, abs=0.05)
    assert figures["settle_error_max_ps"] == pytest.approx(120, abs=0.05)


def test_reset_pulse_is_the_overlap():
    figures, record = measure.measure_settle(make_settle(), VDD)
    assert figures["settle_reset_pulse_ps"] == pytest.approx(RESET / PICO, abs=1.0)
    assert record["reset_pulse_ps"] == figures["settle_reset_pulse_ps"]


def test_even_odd_pattern():
    errors = np.full(CYCLES, OFFSET)
    errors[::2] += 1 * PICO
    figures, _ = measure.measure_settle(make_settle(errors), VDD)
    assert figures["settle_even_odd_ps"] == pytest.approx(1.0, abs=0.05)


def test_too_short_run_fails():
    with pytest.raises(MeasureError, match="at least 30"):
        measure.measure_settle(make_settle(cycles=25), VDD)


def test_missing_pulse_fails():
    run = make_settle()
    run["dn"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError, match="no up and dn pulse pair"):
        measure.measure_settle(run, VDD)


def test_settling_rule_picks_the_last_excursion():
    errors = np.zeros(60)
    vctrl = np.zeros(60)
    errors[[5, 12]] = 5 * PICO
    vctrl[20] = 1e-3
    assert measure.settling(errors, vctrl)[:2] == (21, 39)
    assert measure.settling(errors[::-1], vctrl[::-1])[:2] == (55, 5)


# Command line

def write_table(path, run, names=measure.SETTLE_COLUMNS):
    columns = np.column_stack([run[role] for role in measure.SETTLE_COLUMNS])
    np.savetxt(path, columns, header=" ".join(names), comments="", fmt="%.9e")
    return path


def test_command_writes_figures_and_record(tmp_path, capsys):
    names = ("time", "ref_pfd", "fb_pfd", "vctrl", "vzero", "up", "dn")
    table = write_table(tmp_path / "settle.dat", make_settle(settled_at(37)), names)
    record = tmp_path / "run.json"
    status = measure.main(["settle", "--table", str(table), "--vdd", str(VDD), "--columns", ",".join(names),
                           "--run-json", str(record)])
    output = capsys.readouterr()
    assert status == 0, output.err
    assert "settle_locked = 1" in output.out
    assert "settle_cycles = 37" in output.out
    assert json.loads(record.read_text())["settle_cycles"] == 37


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("vzero", "other", 1), "no column vzero"),
    (lambda text: text + "1.0 garbled\n", "fields"),
    (lambda text: "", "no header line"),
])
def test_command_fails_on_damaged_table(tmp_path, capsys, damage, message):
    table = write_table(tmp_path / "settle.dat", make_settle())
    table.write_text(damage(table.read_text()))
    assert measure.main(["settle", "--table", str(table), "--vdd", str(VDD)]) == 1
    assert message in capsys.readouterr().err


# Model from the same start

def test_model_starts_at_the_first_error():
    lock = loop.read_params(EXAMPLE)
    errors, vctrl, model = loop.settle_response(lock, lock.bands["high"], 80 * PICO, 50)
    assert errors[0] == pytest.approx(80 * PICO, abs=1e-15)
    assert vctrl.size == 50
    assert model.ref_edges[:2] == pytest.approx([0.0, PERIOD], abs=1e-18)


def test_model_from_lock_is_settled_at_once():
    # A preset on the lock point with no error has nothing to settle
    lock = loop.read_params(EXAMPLE)
    band = lock.bands["high"]
    band = type(band)(**{**band.__dict__, "f_preset": band.ratio / PERIOD})
    lock = type(lock)(**{**lock.__dict__, "preset_vctrl": band.lock_vctrl})
    errors, vctrl, _ = loop.settle_response(lock, band, 0.0, 60)
    assert np.max(np.abs(errors)) < 0.01 * PICO
    assert measure.settling(errors, vctrl)[0] == 0


def test_model_settles_slower_with_less_gain():
    lock = loop.read_params(EXAMPLE)
    band = lock.bands["high"]
    weak = type(band)(**{**band.__dict__, "icp_up": band.icp_up / 2, "icp_dn": band.icp_dn / 2})
    strong_errors, strong_vctrl, _ = loop.settle_response(lock, band, 100 * PICO, 1500)
    weak_errors, weak_vctrl, _ = loop.settle_response(lock, weak, 100 * PICO, 1500)
    assert measure.settling(weak_errors, weak_vctrl)[0] > measure.settling(strong_errors, strong_vctrl)[0]


def write_run(path, errors, settle_cycles):
    path.write_text(json.dumps({"errors_ps": list(np.asarray(errors) / PICO), "settle_cycles": settle_cycles}))
    return path


def test_compare_of_the_model_itself(tmp_path, capsys):
    lock = loop.read_params(EXAMPLE)
    errors, vctrl, _ = loop.settle_response(lock, lock.bands["high"], 100 * PICO, 1000)
    first = measure.settling(errors, vctrl)[0]
    status = loop.main(["settle", "--params", str(EXAMPLE), "--band", "high",
                        "--run", str(write_run(tmp_path / "run.json", errors, first))])
    output = capsys.readouterr()
    assert status == 0, output.err
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert int(figures["model_settle_cycles"]) == pytest.approx(first, abs=2)
    assert abs(float(figures["model_settle_difference_pct"])) < 2
    assert float(figures["model_settle_time_us"]) == pytest.approx(first * PERIOD * 1e6, rel=0.02)


@pytest.mark.parametrize("run, message", [
    ({"errors_ps": [1.0] * 30}, "no key settle_cycles"),
    ({"errors_ps": [1.0] * 5, "settle_cycles": 2}, "at least 20"),
    ({"errors_ps": [1.0] * 30, "settle_cycles": 31}, "inside the run"),
    ({"errors_ps": [1.0] * 29 + ["x"], "settle_cycles": 3}, "not a number"),
])
def test_damaged_settle_run_fails(tmp_path, capsys, run, message):
    path = tmp_path / "run.json"
    path.write_text(json.dumps(run))
    assert loop.main(["settle", "--params", str(EXAMPLE), "--band", "high", "--run", str(path)]) == 1
    assert message in capsys.readouterr().err


# Equilibrium stop rule

def test_equilibrium_takes_the_even_odd_pattern_for_no_drift():
    pattern = np.where(np.arange(CYCLES) % 2, -0.5 * PICO, 0.5 * PICO)
    figures = measure.measure_equilibrium(make_settle(errors=OFFSET + pattern), VDD)
    assert figures["eq_error_drift_ps"] == pytest.approx(0.0, abs=1e-3)
    assert abs(figures["eq_even_odd_ps"]) == pytest.approx(1.0, abs=1e-3)
    assert figures["eq_offset_ps"] == pytest.approx(OFFSET / PICO, abs=1e-3)


def test_equilibrium_slopes_of_error_and_vzero():
    index = np.arange(CYCLES)
    errors = OFFSET + 0.1 * PICO * index
    vzero = FINAL_VCTRL + 3e-6 * index
    figures = measure.measure_equilibrium(make_settle(errors=errors, vzero=vzero), VDD)
    assert figures["eq_error_drift_ps"] == pytest.approx(0.1, abs=1e-3)
    assert figures["eq_vzero_drift_uv"] == pytest.approx(3.0, abs=1e-2)
    assert figures["eq_offset_ps"] == pytest.approx(errors[-1] / PICO, abs=1e-3)
    assert figures["eq_reset_pulse_ps"] == pytest.approx(RESET / PICO, abs=1.0)


def test_equilibrium_needs_an_even_fit():
    with pytest.raises(MeasureError, match="even number"):
        measure.measure_equilibrium(make_settle(), VDD, cycles=11)
