# Loop measurement tests

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
RATIO = 30
C1 = 49e-12
C2 = 1.6e-12
CYCLES = 40
REF_PERIOD = 4e-9
FIRST_EDGE = 3e-9
START = 4e-9
END = FIRST_EDGE + CYCLES * REF_PERIOD + 2e-9
RISE = 30e-12
OSC_LEAD = 40e-12
VZERO_STEP = 2e-3
VCTRL_STEP = 3e-3
VZERO_TAU = 20e-9
VCTRL_TAU = 5e-9
SUPPLY = 20e-3
PICO = 1e-12


def decaying(first=20 * PICO, factor=0.85):
    # Index 0 is the lead-in cycle before the window
    steps = np.maximum(np.arange(CYCLES + 1) - 1, 0)
    return first * factor**steps


def square(time, edges):
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge + RISE / 2) / RISE, 0, 1)
        wave -= np.clip((time - edge - REF_PERIOD / 2 + RISE / 2) / RISE, 0, 1)
    return VDD * wave


def make_run(errors=None, periods=None, fb_shift=None, vzero_step=VZERO_STEP,
             vctrl_step=VCTRL_STEP, vctrl_dip=0.0, supply_scale=1.0, vctrl_offset=0.0,
             vctrl_ripple=0.0, ripple_phase=0.0, ref_step=0.0, pulse_dip=0.0, pulse_dip_width=100 * PICO):
    errors = decaying() if errors is None else np.asarray(errors, dtype=float)
    periods = np.full(CYCLES + 1, RATIO) if periods is None else periods
    shift = np.zeros(CYCLES + 1) if fb_shift is None else fb_shift

    # Build an uneven time grid
    rng = np.random.default_rng(7)
    steps = rng.uniform(1.5 * PICO, 4.5 * PICO, int(END / (1.5 * PICO)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < END]

    # Place ref and fb edges; a stepped reference comes early from the window on
    ref_edges = FIRST_EDGE + REF_PERIOD * np.arange(CYCLES + 1)
    ref_edges[1:] -= ref_step
    fb_edges = ref_edges + errors

    # Place oscillator edges, periods[k] of them before fb edge k
    nominal = REF_PERIOD / RATIO
    osc = list(fb_edges[0] - OSC_LEAD - nominal * np.arange(40, -1, -1))
    for k in range(1, CYCLES + 1):
        spacing = (fb_edges[k] - fb_edges[k - 1]) / periods[k]
        osc += list(fb_edges[k - 1] - OSC_LEAD + spacing * np.arange(1, periods[k] + 1))
    osc += list(fb_edges[-1] - OSC_LEAD + nominal * np.arange(1, 40))
    phase = np.interp(time, osc, 2 * np.pi * np.arange(len(osc)))

    # Shape the filter nodes after the first ref edge in the window
    settle = np.clip(time - ref_edges[1], 0, None)
    vzero = 0.6 + vzero_step * (1 - np.exp(-settle / VZERO_TAU))
    vctrl = 0.6 + vctrl_offset + vctrl_step * (1 - np.exp(-settle / VCTRL_TAU))
    vctrl -= vctrl_dip * np.clip(1 - np.abs(time - ref_edges[1] - 50 * PICO) / (50 * PICO), 0, 1)

    # The pump's start-of-pulse dip, 300 ps after every reference edge
    for edge in ref_edges:
        vctrl -= pulse_dip * np.clip(1 - np.abs(time - edge - 300 * PICO) / pulse_dip_width, 0, 1)

    # The tank's ripple on vctrl runs at twice its frequency
    vctrl += vctrl_ripple * np.sin(2 * phase + ripple_phase)

    ripple = 2e-3 * np.sin(2 * np.pi * time * 2e9)
    return {
        "time": time,
        "ref": square(time, ref_edges),
        "fb": square(time, fb_edges + shift),
        "osc_p": 0.6 + 0.4 * np.sin(phase),
        "osc_n": 0.6 - 0.4 * np.sin(phase),
        "vctrl": vctrl,
        "vzero": vzero,
        "supply": supply_scale * (SUPPLY + ripple),
    }


def run_measure(run, **options):
    settings = dict(vdd=VDD, ratio=RATIO, c1=C1, c2=C2, cycles=CYCLES, start=START)
    settings.update(options)
    return measure.measure_loop(run, **settings)


def cycle_errors(figures):
    return np.array([figures[f"tran_error_ps_{k:02d}"] for k in range(1, CYCLES + 1)])


def with_cycle(values, cycle, value):
    values = np.array(values, dtype=float)
    values[cycle] = value
    return values


@pytest.fixture(scope="module")
def clean():
    return make_run()


@pytest.fixture(scope="module")
def clean_figures(clean):
    return run_measure(clean)


# Clean locked run

def test_clean_run_holds_every_cycle(clean_figures):
    assert clean_figures["tran_ref_cycles"] == CYCLES
    assert clean_figures["tran_held_cycles"] == CYCLES
    assert clean_figures["tran_count_errors"] == 0
    assert clean_figures["tran_right_sign"] == 1
    assert clean_figures["tran_vctrl_move"] == 1


def test_clean_run_errors_match_edges(clean_figures):
    expected = decaying()[1:] / PICO
    assert cycle_errors(clean_figures) == pytest.approx(expected, abs=1e-6)
    assert clean_figures["tran_error_first_ps"] == pytest.approx(20.0, abs=1e-6)
    assert clean_figures["tran_error_last_mean_ps"] == pytest.approx(np.mean(expected[-5:]), abs=1e-6)
    assert clean_figures["tran_error_max_ps"] == pytest.approx(20.0, abs=1e-6)


def test_clean_run_charge(clean_figures):
    # Two cycles from half a period before the first ref edge
    span = 2 * REF_PERIOD - REF_PERIOD / 2
    charge = C1 * VZERO_STEP * (1 - np.exp(-span / VZERO_TAU)) + C2 * VCTRL_STEP * (1 - np.exp(-span / VCTRL_TAU))
    assert clean_figures["tran_charge_fc"] == pytest.approx(charge * 1e15, rel=1e-4)


def test_clean_run_power(clean_figures):
    assert clean_figures["tran_power_mw"] == pytest.approx(SUPPLY * VDD * 1e3, rel=1e-4)


# Slips

def test_missing_period_at_cycle_17():
    figures = run_measure(make_run(periods=with_cycle(np.full(CYCLES + 1, RATIO), 17, RATIO - 1)))
    assert abs(figures["tran_error_ps_17"]) < 30
    assert figures["tran_held_cycles"] == 16
    assert figures["tran_count_errors"] == 1


@pytest.mark.parametrize("target, held", [(31, 16), (-31, 16), (29, 40), (-29, 40)])
def test_displaced_fb_at_cycle_17(target, held):
    errors = decaying()
    shift = with_cycle(np.zeros(CYCLES + 1), 17, target * PICO - errors[17])
    figures = run_measure(make_run(errors=errors, fb_shift=shift))
    assert figures["tran_error_ps_17"] == pytest.approx(target, abs=1e-6)
    assert figures["tran_held_cycles"] == held
    assert figures["tran_count_errors"] == 0


@pytest.mark.parametrize("slips, held, count_errors", [
    ({17: RATIO - 1, 25: RATIO + 1}, 16, 2),
    ({17: RATIO + 1, 25: RATIO - 1}, 16, 2),
    ({25: RATIO - 1}, 24, 1),
    ({1: RATIO + 1}, 0, 1),
    ({40: RATIO - 1}, 39, 1),
])
def test_first_slip_ends_the_count(slips, held, count_errors):
    periods = np.full(CYCLES + 1, RATIO)
    for cycle, count in slips.items():
        periods[cycle] = count
    figures = run_measure(make_run(periods=periods))
    assert figures["tran_held_cycles"] == held
    assert figures["tran_count_errors"] == count_errors


def test_extra_fb_edge_is_a_count_error(clean):
    # Add a narrow pulse on fb while it is low, ahead of cycle 10
    run = dict(clean)
    middle = FIRST_EDGE + 9.75 * REF_PERIOD
    run["fb"] = np.where(np.abs(clean["time"] - middle) < 100 * PICO, VDD, clean["fb"])
    figures = run_measure(run)
    assert figures["tran_held_cycles"] == 9
    assert figures["tran_count_errors"] == 2


# Sign

def test_swapped_ref_and_fb_flip_the_errors(clean, clean_figures):
    run = dict(clean, ref=clean["fb"], fb=clean["ref"])
    figures = run_measure(run)
    assert cycle_errors(figures) == pytest.approx(-cycle_errors(clean_figures), abs=1e-6)
    assert figures["tran_error_first_ps"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["tran_held_cycles"] == CYCLES
    assert figures["tran_right_sign"] == 0


@pytest.mark.parametrize("case, options, right_sign", [
    ("charge reversed", dict(vzero_step=-VZERO_STEP), 0),
    ("vctrl dips first", dict(vctrl_dip=0.5e-3), 0),
    ("both reversed", dict(vzero_step=-VZERO_STEP, vctrl_step=-VCTRL_STEP), 0),
    ("fb early, both down", dict(errors=-decaying(), vzero_step=-VZERO_STEP, vctrl_step=-VCTRL_STEP), 1),
    ("fb early, both up", dict(errors=-decaying()), 0),
    ("no vctrl move", dict(vctrl_step=0.1e-3), 0),
])
def test_right_sign_needs_every_condition(case, options, right_sign):
    print(f"case: {case}")
    figures = run_measure(make_run(**options))
    assert figures["tran_held_cycles"] == CYCLES
    assert figures["tran_right_sign"] == right_sign


@pytest.mark.parametrize("ripple_phase", [0.0, np.pi / 2, np.pi, 3 * np.pi / 2])
def test_tank_ripple_does_not_decide_the_sign(ripple_phase):
    # A 1 mV ripple at twice the tank frequency, five times the move threshold
    figures = run_measure(make_run(vctrl_ripple=1e-3, ripple_phase=ripple_phase))
    assert figures["tran_vctrl_move"] == 1
    assert figures["tran_right_sign"] == 1
    assert figures["tran_charge_fc"] == pytest.approx(run_measure(make_run())["tran_charge_fc"], abs=0.3)


@pytest.mark.parametrize("ripple_phase", [0.0, np.pi / 2, np.pi, 3 * np.pi / 2])
def test_dip_under_tank_ripple_still_caught(ripple_phase):
    run = make_run(vctrl_dip=0.5e-3, vctrl_ripple=1e-3, ripple_phase=ripple_phase)
    figures = run_measure(run)
    assert figures["tran_vctrl_move"] == -1
    assert figures["tran_right_sign"] == 0


def test_period_mean_removes_a_sine_of_its_period():
    time = np.linspace(0.0, 2e-9, 4001)
    value = 0.6 + 1e-3 * np.sin(2 * np.pi * time / 66.7e-12 + 0.3)
    mean = measure.period_mean(time, value, 66.7e-12)
    inner = (time > 0.1e-9) & (time < 1.9e-9)
    assert np.max(np.abs(mean[inner] - 0.6)) < 2e-6


def test_charge_alone_reversed_is_caught():
    # vctrl still rises, so only the charge can fail the sign
    figures = run_measure(make_run(vzero_step=-VZERO_STEP))
    assert figures["tran_vctrl_move"] == 1
    assert figures["tran_charge_fc"] < 0


def test_negative_kvco_reverses_the_sign(clean):
    assert run_measure(clean, kvco_sign=-1)["tran_right_sign"] == 0


@pytest.mark.parametrize("settled, right_sign", [(9.9, 1), (10.1, 0), (-9.9, 1), (-10.1, 0)])
def test_last_five_cycles_limit(settled, right_sign):
    errors = decaying()
    errors[-5:] = settled * PICO
    figures = run_measure(make_run(errors=errors))
    assert figures["tran_error_last_mean_ps"] == pytest.approx(abs(settled), abs=1e-6)
    assert figures["tran_right_sign"] == right_sign


def test_error_growing_the_wrong_way():
    errors = 20 * PICO * 1.01 ** np.maximum(np.arange(CYCLES + 1) - 1, 0)
    figures = run_measure(make_run(errors=errors))
    assert figures["tran_held_cycles"] == CYCLES
    assert figures["tran_right_sign"] == 0


def test_last_five_use_magnitudes():
    # Alternate signs so that a signed mean would be near zero
    errors = decaying()
    errors[-5:] = 12 * PICO * np.array([1, -1, 1, -1, 1])
    figures = run_measure(make_run(errors=errors))
    assert figures["tran_error_last_mean_ps"] == pytest.approx(12.0, abs=1e-6)
    assert figures["tran_right_sign"] == 0


# Worst error

@pytest.mark.parametrize("early, late", [(-25, 15), (15, -25), (25, -15), (-15, 25)])
def test_worst_error_either_order(early, late):
    errors = with_cycle(with_cycle(decaying(), 10, early * PICO), 20, late * PICO)
    figures = run_measure(make_run(errors=errors))
    assert figures["tran_error_max_ps"] == pytest.approx(25.0, abs=1e-6)
    assert figures["tran_held_cycles"] == CYCLES


def test_first_error_is_the_first_window_cycle():
    errors = with_cycle(decaying(), 0, 5 * PICO)
    figures = run_measure(make_run(errors=errors))
    assert figures["tran_error_first_ps"] == pytest.approx(20.0, abs=1e-6)


# Start in lock and the state at the step

def test_prewindow_error_is_the_lead_in_cycle():
    errors = with_cycle(decaying(), 0, -7 * PICO)
    figures = run_measure(make_run(errors=errors))
    assert figures["tran_prewindow_cycles"] == 1
    assert figures["tran_prewindow_max_ps"] == pytest.approx(7.0, abs=1e-6)
    assert figures["tran_prewindow_last_ps"] == pytest.approx(-7.0, abs=1e-6)


def test_one_lead_in_cycle_gives_no_prestep_drift():
    figures = run_measure(make_run())
    assert "tran_prestep_drift_ps" not in figures
    assert "tran_prestep_offset_ps" not in figures


def test_prestep_drift_and_offset_from_pairs():
    # Window from cycle 4 on, so that four cycles lead in; an even-odd
    # pattern of 1 ps on a slope of 0.2 ps a cycle
    errors = decaying()
    errors[:4] = -3 * PICO + 0.2 * PICO * np.arange(4) + np.array([0.5, -0.5, 0.5, -0.5]) * PICO
    table = make_run(errors=errors)
    figures = measure.measure_loop(table, vdd=VDD, ratio=RATIO, c1=C1, c2=C2, cycles=CYCLES - 3,
                                   start=FIRST_EDGE + 3.5 * REF_PERIOD)
    assert figures["tran_prewindow_cycles"] == 4
    assert figures["tran_prestep_drift_ps"] == pytest.approx(0.2, abs=1e-6)
    assert figures["tran_prestep_offset_ps"] == pytest.approx(-3 + 0.2 * 2.5, abs=1e-6)


@pytest.mark.parametrize("lock_error, expected", [(-7, 0.0), (0, 7.0), (7, 14.0)])
def test_prewindow_error_from_the_lock_error(lock_error, expected):
    errors = with_cycle(decaying(), 0, -7 * PICO)
    figures = run_measure(make_run(errors=errors), lock_error=lock_error * PICO)
    assert figures["tran_prewindow_max_ps"] == pytest.approx(expected, abs=1e-6)
    assert figures["tran_prewindow_last_ps"] == pytest.approx(-7.0, abs=1e-6)


def test_state_is_taken_ahead_of_the_first_pair(clean_figures):
    # The first window ref edge leads its fb edge by the 20 ps error
    assert clean_figures["tran_state_time_ns"] == pytest.approx((FIRST_EDGE + REF_PERIOD - 100 * PICO) * 1e9, abs=1e-9)
    assert clean_figures["tran_state_vctrl_v"] == pytest.approx(0.6, abs=1e-12)
    assert clean_figures["tran_vctrl_minus_vzero_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset", [2.6e-3, -2.6e-3])
def test_vctrl_above_vzero_at_the_step(offset):
    figures = run_measure(make_run(vctrl_offset=offset))
    assert figures["tran_vctrl_minus_vzero_mv"] == pytest.approx(offset * 1e3, abs=1e-9)
    assert figures["tran_state_vctrl_v"] - figures["tran_state_vzero_v"] == pytest.approx(offset, abs=1e-12)


def test_swapped_filter_columns_flip_the_difference():
    run = make_run(vctrl_offset=2.6e-3)
    figures = run_measure(dict(run, vctrl=run["vzero"], vzero=run["vctrl"]))
    assert figures["tran_vctrl_minus_vzero_mv"] == pytest.approx(-2.6, abs=1e-9)


def test_state_before_the_table_fails(clean):
    late = {name: values[clean["time"] > FIRST_EDGE + REF_PERIOD - 50 * PICO] for name, values in clean.items()}
    with pytest.raises(measure.MeasureError):
        run_measure(late, start=0.0)


def test_missing_lead_in_cycle_fails(clean):
    # Drop the ref pulse of the lead-in cycle and keep its fb edge
    ref = np.where(clean["time"] < FIRST_EDGE + REF_PERIOD / 2, 0.0, clean["ref"])
    with pytest.raises(measure.MeasureError, match="before the window"):
        run_measure(dict(clean, ref=ref))


# Even-odd pattern of the last ten cycles

def alternating(even, odd, base=-15 * PICO):
    errors = decaying()
    cycle = np.arange(CYCLES + 1)
    errors[-10:] = base + np.where(cycle[-10:] % 2 == 0, even, odd)
    return errors


@pytest.mark.parametrize("even, odd, expected", [
    (0.6 * PICO, -0.6 * PICO, 1.2),
    (-0.6 * PICO, 0.6 * PICO, -1.2),
    (0.0, 0.0, 0.0),
    (0.2 * PICO, 0.0, 0.2),
])
def test_even_odd_difference(even, odd, expected):
    figures = run_measure(make_run(errors=alternating(even, odd)))
    assert figures["tran_even_odd_ps"] == pytest.approx(expected, abs=1e-6)


def test_even_odd_of_a_steady_slope_is_one_step():
    # A ramp of 0.1 ps a cycle gives even minus odd of one step, 0.1 ps
    errors = decaying()
    errors[-10:] = -10 * PICO + 0.1 * PICO * np.arange(10)
    figures = run_measure(make_run(errors=errors))
    assert figures["tran_even_odd_ps"] == pytest.approx(0.1, abs=1e-6)


def test_even_odd_needs_ten_cycles(clean):
    with pytest.raises(measure.MeasureError, match="cycles are needed"):
        run_measure(clean, cycles=9)


# Power

def test_doubled_supply_current_doubles_power(clean, clean_figures):
    figures = run_measure(dict(clean, supply=2 * clean["supply"]))
    assert figures["tran_power_mw"] == 2 * clean_figures["tran_power_mw"]


def test_power_follows_the_supply_voltage(clean, clean_figures):
    figures = run_measure(clean, vdd=1.26)
    assert figures["tran_power_mw"] == pytest.approx(clean_figures["tran_power_mw"] * 1.05, rel=1e-9)
    assert cycle_errors(figures) == pytest.approx(cycle_errors(clean_figures), abs=1e-6)


def test_power_window_starts_at_start(clean, clean_figures):
    # Current before the window is left out
    supply = np.where(clean["time"] < START - 10 * PICO, 1.0, clean["supply"])
    figures = run_measure(dict(clean, supply=supply))
    assert figures["tran_power_mw"] == pytest.approx(clean_figures["tran_power_mw"], rel=1e-9)


def test_negative_supply_current_fails(clean):
    with pytest.raises(measure.MeasureError, match="supply"):
        run_measure(dict(clean, supply=-clean["supply"]))


# Failures inside the measure

def test_no_fb_edge_before_cycle_1_fails(clean):
    with pytest.raises(measure.MeasureError, match="earlier fb edge"):
        run_measure(clean, start=0.0)


def test_too_few_cycles_fails(clean):
    with pytest.raises(measure.MeasureError, match="ref edges"):
        run_measure(clean, cycles=CYCLES + 1)


def test_flat_oscillator_fails(clean):
    with pytest.raises(measure.MeasureError, match="oscillator"):
        run_measure(dict(clean, osc_p=clean["osc_n"]))


def test_single_oscillator_edge_fails(clean):
    # One rising crossing gives no oscillator period to take the ripple out with
    step = 0.6 + 0.4 * np.tanh((clean["time"] - 20e-9) / 50e-12)
    with pytest.raises(measure.MeasureError, match="one oscillator edge"):
        run_measure(dict(clean, osc_p=step, osc_n=np.full_like(step, 0.6)))


# Command line

def write_table(path, run, names=measure.COLUMNS):
    data = np.column_stack([run[name] for name in measure.COLUMNS])
    header = "".join(f" {name:<17s}" for name in names)
    np.savetxt(path, data, fmt="% .10e", delimiter=" ", header=header, comments="")
    return path


def command(table, *extra):
    arguments = [sys.executable, "-m", "model.measure", "loop", "--table", str(table),
                 "--vdd", str(VDD), "--ratio", str(RATIO), "--c1", str(C1), "--c2", str(C2),
                 "--start-ns", str(START * 1e9), *extra]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=120)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def table(clean, tmp_path_factory):
    return write_table(tmp_path_factory.mktemp("loop") / "loop.txt", clean)


def test_command_prints_the_figures(table, clean_figures):
    result = command(table)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == list(clean_figures)
    assert figures["tran_held_cycles"] == CYCLES
    assert figures["tran_right_sign"] == 1
    assert figures["tran_power_mw"] == pytest.approx(clean_figures["tran_power_mw"], rel=1e-5)
    assert cycle_errors(figures) == pytest.approx(cycle_errors(clean_figures), abs=1e-4)


def test_command_maps_other_names(clean, tmp_path):
    names = ("t", "v(ref)", "v(fb)", "v(tp)", "v(tn)", "v(vctrl)", "v(vz)", "i(vsupply)")
    path = write_table(tmp_path / "named.txt", clean, names)
    result = command(path, "--columns", ",".join(names))
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["tran_held_cycles"] == CYCLES


def test_command_swapped_columns(table):
    result = command(table, "--columns", "time,fb,ref,osc_p,osc_n,vctrl,vzero,supply")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["tran_error_first_ps"] == pytest.approx(-20.0, abs=1e-4)
    assert figures["tran_right_sign"] == 0


def damage(table, tmp_path, how):
    lines = table.read_text().splitlines()
    if how == "garbled":
        lines[5000] = lines[5000][:20] + " 1.0e-3x" + lines[5000][28:]
    elif how == "short row":
        lines[5000] = " ".join(lines[5000].split()[:-1])
    elif how == "nan":
        fields = lines[5000].split()
        fields[3] = "nan"
        lines[5000] = " ".join(fields)
    elif how == "truncated":
        lines = lines[:len(lines) * 3 // 5]
    elif how == "blank inside":
        lines.insert(5000, "")
    elif how == "no header":
        lines = lines[1:]
    elif how == "missing column":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif how == "backwards":
        lines[5000], lines[5001] = lines[5001], lines[5000]
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("how", ["garbled", "short row", "nan", "truncated", "blank inside",
                                 "no header", "missing column", "backwards"])
def test_command_fails_on_damaged_table(table, tmp_path, how):
    result = command(damage(table, tmp_path, how))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("measure failed:")


@pytest.mark.parametrize("extra, message", [
    (("--columns", "time,ref,fb,osc_p,osc_n,vctrl,vzero,isupply"), "no column isupply"),
    (("--start-ns", "500"), "empty"),
    (("--cycles", "41"), "ref edges"),
    (("--start-ns", "0"), "earlier fb edge"),
])
def test_command_fails_on_bad_options(table, extra, message):
    result = command(table, *extra)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_command_writes_the_run_record(table, tmp_path, clean_figures):
    path = tmp_path / "run.json"
    result = command(table, "--run-json", str(path), "--step-ps", "20")
    assert result.returncode == 0, result.stderr
    record = json.loads(path.read_text())
    assert sorted(record) == ["errors_ps", "step_ps", "vctrl_v", "vzero_v"]
    assert record["errors_ps"] == pytest.approx(list(cycle_errors(clean_figures)), abs=1e-6)
    assert record["step_ps"] == 20
    assert record["vctrl_v"] == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("extra, message", [
    (("--step-ps", "20"), "cannot write"),
    ((), "needs --step-ps"),
])
def test_command_run_record_failures(table, tmp_path, extra, message):
    result = command(table, "--run-json", str(tmp_path / "absent" / "run.json"), *extra)
    assert result.returncode != 0
    assert message in result.stderr


def test_zero_step_is_refused(clean_figures):
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.run_record(clean_figures, CYCLES, 0.0)


def test_command_fails_on_missing_file(tmp_path):
    result = command(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


# Start-up charge into a held node

def test_startup_charge_is_the_intercept_of_the_running_charge():
    time = np.linspace(0, 30e-9, 30001)
    steady = 0.4e-6
    burst = 3e-15 / 1e-9 * ((time > 0.5e-9) & (time < 1.5e-9))
    ripple = 20e-6 * np.cos(2 * np.pi * 15e9 * time)
    total, slope, lag = measure.startup_charge(time, steady + burst + ripple, 12e-9, 29e-9)
    assert total == pytest.approx(3e-15, rel=0.02)
    assert slope == pytest.approx(steady, rel=0.01)
    assert lag == pytest.approx(1e-9, rel=0.02)


def test_startup_charge_outside_the_table_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError, match="span"):
        measure.startup_charge(time, np.zeros_like(time), 5e-9, 12e-9)


# First move against the loop's own cycle


def stepped(sign, **options):
    # The reference steps 20 ps early (late for sign -1) from the window on,
    # the loop starts in lock, and the error then decays
    errors = sign * decaying()
    errors[0] = 0.0
    settings = dict(errors=errors, ref_step=sign * 20 * PICO, vzero_step=sign * VZERO_STEP,
                    vctrl_step=sign * VCTRL_STEP, pulse_dip=0.5e-3)
    settings.update(options)
    return make_run(**settings)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("width", [100 * PICO, 50 * PICO])
def test_periodic_dip_cancels_against_the_cycle_before(sign, width):
    figures = run_measure(stepped(sign, pulse_dip_width=width))
    assert figures["tran_step_spacing_ps"] == pytest.approx(4000 - sign * 20, abs=0.1)
    assert figures["tran_vctrl_move"] == sign
    assert figures["tran_right_sign"] == 1
    assert figures["tran_vctrl_move_ps"] > 300


def test_raw_reading_takes_the_dip():
    figures = run_measure(stepped(1))
    assert figures["tran_vctrl_move_raw"] == -1
    assert figures["tran_vctrl_move_raw_ps"] < 300
    assert figures["tran_vctrl_move"] == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_swapped_pump_is_the_wrong_sign(sign):
    figures = run_measure(stepped(sign, vzero_step=-sign * VZERO_STEP, vctrl_step=-sign * VCTRL_STEP))
    assert figures["tran_vctrl_move"] == -sign
    assert figures["tran_right_sign"] == 0


def test_early_wrong_move_of_the_stepped_cycle_alone():
    figures = run_measure(stepped(1, vctrl_dip=0.5e-3))
    assert figures["tran_vctrl_move"] == -1
    assert figures["tran_right_sign"] == 0


def test_no_cycle_before_the_step_fails():
    run = stepped(1)
    for begin in (FIRST_EDGE + REF_PERIOD / 2, FIRST_EDGE - 1e-9):
        kept = run["time"] >= begin
        cut = {name: values[kept] for name, values in run.items()}
        with pytest.raises(measure.MeasureError):
            run_measure(cut)


# Tank amplitude and the tail gate's start-up lift


def late_window(run):
    # Four lead-in cycles, so the cycles before the step have a drift
    return run_measure(run, start=FIRST_EDGE + 4 * REF_PERIOD + 1e-9, cycles=CYCLES - 4)


def test_amplitude_of_a_settled_tank(clean_figures):
    # The swing is 0.8 V peak, so its rms is 0.8 / sqrt(2)
    assert clean_figures["tran_amplitude_mv"] == pytest.approx(800 / np.sqrt(2), rel=2e-3)
    assert "tran_amplitude_prestep_drift_mv" not in clean_figures
    figures = late_window(make_run(errors=np.full(CYCLES + 1, 0.5 * PICO)))
    assert abs(figures["tran_amplitude_prestep_drift_mv"]) < 0.01
    assert abs(figures["tran_amplitude_window_drift_mv"]) < 0.01


@pytest.mark.parametrize("rate", [0.05, -0.05])
def test_amplitude_drift_a_cycle(rate):
    # A swing whose peak moves by rate mV each reference period
    run = make_run(errors=np.full(CYCLES + 1, 0.5 * PICO))
    scale = 1 + rate * 1e-3 * run["time"] / REF_PERIOD / 0.8
    run["osc_p"] = 0.6 + (run["osc_p"] - 0.6) * scale
    run["osc_n"] = 0.6 + (run["osc_n"] - 0.6) * scale
    figures = late_window(run)
    expected = rate / np.sqrt(2)
    assert figures["tran_amplitude_prestep_drift_mv"] == pytest.approx(expected, abs=0.005)
    assert figures["tran_amplitude_window_drift_mv"] == pytest.approx(expected, abs=0.005)


def test_cycle_rms_and_slope():
    time = np.linspace(0.0, 8e-9, 80001)
    value = 0.5 * np.sin(2 * np.pi * 7.5e9 * time)
    periods = np.arange(0.0, 8e-9, 1 / 7.5e9)
    # A cycle of 3.98 ns holds 29.85 periods, and only the 29 whole ones count
    edges = np.array([0.0, 3.98e-9, 8e-9 - 1e-12])
    assert measure.cycle_rms(time, value, edges, periods) == pytest.approx([0.5 / np.sqrt(2)] * 2, rel=1e-5)
    assert measure.line_slope([3.0, 1.0]) == pytest.approx(-2.0)
    with pytest.raises(measure.MeasureError):
        measure.cycle_rms(time, value, np.array([0.0, 9e-9]), periods)
    with pytest.raises(measure.MeasureError):
        measure.cycle_rms(time, value, np.array([0.0, 0.1e-9]), periods)
    with pytest.raises(measure.MeasureError):
        measure.line_slope([1.0])


@pytest.mark.parametrize("size", [3.2e-3, -1.5e-3])
def test_gate_kick_taken_back_to_the_start(size):
    # A node lifted by size at the start that relaxes with 40 ns, under a ripple
    time = np.arange(0.0, 25e-9, 2e-12)
    value = 0.66 + size * np.exp(-time / 40e-9) + 1e-3 * np.sin(2 * np.pi * 15e9 * time)
    value[0] = 0.66
    kick, tau = measure.gate_kick(time, value, 4e-9, 6e-9, 24e-9)
    assert kick == pytest.approx(size, rel=0.01)
    assert tau == pytest.approx(40e-9, rel=0.02)


def test_gate_kick_refuses_a_node_that_does_not_relax():
    time = np.arange(0.0, 25e-9, 2e-12)
    growing = 0.66 + 1e-3 * (1 - np.exp(-time / 40e-9))
    with pytest.raises(measure.MeasureError):
        measure.gate_kick(time, growing, 4e-9, 6e-9, 24e-9)
    crossing = 0.66 + 1e-3 * np.cos(2 * np.pi * time / 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.gate_kick(time, crossing, 4e-9, 6e-9, 24e-9)
    with pytest.raises(measure.MeasureError):
        measure.gate_kick(time, growing, 4e-9, 6e-9, 30e-9)
    still = np.full_like(time, 0.66)
    assert measure.gate_kick(time, still, 4e-9, 6e-9, 24e-9)[0] == 0.0


@pytest.mark.parametrize("rest", [-0.4e-3, 0.3e-3])
def test_gate_kick_left_after_a_start_off_the_operating_point(rest):
    # A run started below its rest, whose start-up leaves rest on the node
    time = np.arange(0.0, 25e-9, 2e-12)
    value = 0.66 + rest * np.exp(-time / 40e-9) + 1e-3 * np.sin(2 * np.pi * 15e9 * time)
    value[0] = 0.657
    kick, tau = measure.gate_kick(time, value, 4e-9, 6e-9, 24e-9, (0.66, 40e-9))
    assert kick == pytest.approx(rest, abs=0.01e-3)
    assert tau == 40e-9
    with pytest.raises(measure.MeasureError):
        measure.gate_kick(time, value, 4e-9, 6e-9, 24e-9, (0.66, 0.0))
