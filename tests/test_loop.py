# Phase-domain model tests

import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from model import loop
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "loop_first_loop.json"
REFERENCE = 250e6
PERIOD = 1 / REFERENCE
PICO = 1e-12

# Lock rule: each window counts W fb_half edges in 2 W reference periods,
# and lock comes at the end of window 3 at the earliest, then the logic's
# three clocks
W = loop.WINDOW_CLOCKS
EARLIEST = (3 * 2 * W + 2 * 3) * PERIOD


def make_band(**changes):
    values = dict(name="high", ratio=30, code=15, lock_vctrl=0.58, kvco=931e6, f_preset=7.51862e9,
                  icp_up=103e-6, icp_dn=103e-6, detector_gain=1.0, r=5900.0, c1=49e-12, c2=1.6e-12,
                  c_load=1.4e-12, reset_pulse=375e-12, offset=0.0, phase_window=200e-12, bank_step=68e6)
    values.update(changes)
    return loop.Band(**values)


def make_loop(**bands):
    return loop.Loop(corner="typ", reference=REFERENCE, preset_vctrl=0.6, vctrl_min=0.3, vctrl_max=0.9,
                     bands=bands)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# Open loop

@pytest.mark.parametrize("c1, c2, rounded", [(29e-12, 2.2e-12, 60.26), (13.2e-12, 1e-12, 60.28)])
def test_margin_limit_of_third_order_loop(c1, c2, rounded):
    # The margin of a loop without delay peaks at atan((b - 1) / (2 sqrt b)),
    # b = 1 + C1/C2, at the geometric mean of its zero and pole
    spread = 1 + c1 / c2
    band = make_band(c1=c1, c2=c2, c_load=0.0, r=10e3, ratio=16, kvco=1e9)
    zero = 1 / (band.r * band.c1)
    omega = zero * math.sqrt(spread)
    icp = band.ratio * omega**2 * (band.c1 + band.c2) / (band.kvco * math.sqrt(spread))
    band = replace(band, icp_up=icp, icp_dn=icp)

    frequency, margin = loop.crossover(band, delay=0.0)
    print(f"C1/C2 {c1 / c2:.4f}: crossover {frequency / 1e6:.4f} MHz, margin {margin:.4f} deg")
    assert frequency == pytest.approx(omega / (2 * math.pi), rel=1e-9)
    assert margin == pytest.approx(math.degrees(math.atan((spread - 1) / (2 * math.sqrt(spread)))), abs=1e-6)
    assert margin == pytest.approx(rounded, abs=0.005)

    # Any other crossover gives less
    for scale in (0.8, 1.25):
        other = replace(band, icp_up=icp * scale**2, icp_dn=icp * scale**2)
        assert loop.crossover(other, delay=0.0)[1] < margin - 0.5


def second_order_band(damping=1.0, natural=2 * math.pi * 1e6):
    # C2 and the load left out give the classic second-order loop
    ratio, c1, kvco = 16, 49e-12, 1e9
    icp = natural**2 * ratio * c1 / kvco
    return make_band(ratio=ratio, c1=c1, c2=0.0, c_load=0.0, kvco=kvco, icp_up=icp, icp_dn=icp,
                     r=2 * damping / (natural * c1)), natural


def test_second_order_crossover_and_3db():
    band, natural = second_order_band()
    crossing = natural * math.sqrt(2 + math.sqrt(5))
    corner = natural * math.sqrt(3 + math.sqrt(10))

    frequency, margin = loop.crossover(band, delay=0.0)
    print(f"crossover {frequency / 1e6:.4f} MHz, -3 dB {loop.closed_loop_3db(band, 0.0, frequency) / 1e6:.4f} MHz")
    assert frequency == pytest.approx(crossing / (2 * math.pi), rel=1e-9)
    assert margin == pytest.approx(math.degrees(math.atan(2 * crossing / natural)), abs=1e-6)
    assert loop.closed_loop_3db(band, 0.0, frequency) == pytest.approx(corner / (2 * math.pi), rel=1e-5)


@pytest.mark.parametrize("up_share", [1.0, 1.5, 0.5])
def test_pump_current_is_the_mean_of_up_and_down(up_share):
    band, _ = second_order_band()
    split = replace(band, icp_up=band.icp_up * up_share, icp_dn=band.icp_dn * (2 - up_share))
    assert loop.crossover(split, 0.0)[0] == pytest.approx(loop.crossover(band, 0.0)[0], rel=1e-9)


def test_figures_carry_the_half_period_delay(monkeypatch):
    monkeypatch.setattr(loop, "acquire", lambda lock, band: 3.072e-6)
    band, _ = second_order_band()
    figures = loop.loop_figures(make_loop(low=replace(band, name="low"), high=band))
    frequency, margin = loop.crossover(band, 0.0)
    assert figures["bw_high_mhz"] == pytest.approx(frequency / 1e6, rel=1e-9)
    assert figures["pm_high_deg"] == pytest.approx(margin - math.degrees(math.pi * frequency * PERIOD), abs=1e-6)


def test_sampling_delay_takes_its_phase():
    band, _ = second_order_band()
    frequency, margin = loop.crossover(band, delay=0.0)
    delayed, delayed_margin = loop.crossover(band, delay=PERIOD / 2)
    assert delayed == pytest.approx(frequency, rel=1e-9)
    assert margin - delayed_margin == pytest.approx(math.degrees(2 * math.pi * frequency * PERIOD / 2), abs=1e-6)


def test_vctrl_load_lowers_the_margin():
    low_load = loop.crossover(make_band(c_load=0.5e-12), PERIOD / 2)[1]
    high_load = loop.crossover(make_band(c_load=1.4e-12), PERIOD / 2)[1]
    assert low_load > high_load


def crossover_by_formula(band):
    # |G|^2 = K^2 (1 + w^2 T1^2) / (w^4 (1 + w^2 tau^2)) with K = Icp g Kvco / (N Ct),
    # a cubic in w^2 with one positive root
    total = band.c1 + band.c2 + band.c_load
    gain = band.icp * band.detector_gain * band.kvco / (band.ratio * total)
    zero = band.r * band.c1
    pole = zero * (band.c2 + band.c_load) / total
    roots = np.roots([pole**2, 1.0, -(gain * zero) ** 2, -gain**2])
    square = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
    omega = math.sqrt(square)
    margin = math.degrees(math.atan(omega * zero) - math.atan(omega * pole))
    return omega / (2 * math.pi), margin


@pytest.mark.parametrize("detector_gain", [1.0, 0.5, 0.936])
def test_detector_gain_sets_the_crossover_by_the_loop_equation(detector_gain):
    band = make_band(detector_gain=detector_gain)
    frequency, margin = loop.crossover(band, 0.0)
    expected, expected_margin = crossover_by_formula(band)
    print(f"gain {detector_gain}: crossover {frequency / 1e6:.4f} MHz, margin {margin:.3f} deg")
    assert frequency == pytest.approx(expected, rel=1e-9)
    assert margin == pytest.approx(expected_margin, abs=1e-6)


def test_half_the_detector_gain_halves_the_crossover_square_below_the_zero():
    # Far below the zero and the pole, |G| = K / w^2
    band = make_band(r=1.0, c2=0.0, c_load=0.0)
    full = loop.crossover(band, 0.0)[0]
    half = loop.crossover(replace(band, detector_gain=0.5), 0.0)[0]
    assert (half / full) ** 2 == pytest.approx(0.5, rel=1e-4)
    assert half < 0.01 / (2 * math.pi * band.r * band.c1)


def test_half_the_detector_gain_lowers_the_example_crossover():
    lock = loop.read_params(EXAMPLE)
    for band in lock.bands.values():
        half = replace(band, detector_gain=0.5)
        frequency, margin = loop.crossover(half, PERIOD / 2)
        expected, expected_margin = crossover_by_formula(half)
        assert frequency == pytest.approx(expected, rel=1e-9)
        assert margin == pytest.approx(expected_margin - math.degrees(math.pi * expected * PERIOD), abs=1e-6)
        assert 0.5 * loop.crossover(band, 0.0)[0] < frequency < math.sqrt(0.5) * loop.crossover(band, 0.0)[0]


# Step response

def first_order_band(**changes):
    # A huge C1 and a tiny C2 leave R alone, so each cycle's pump charge
    # moves the phase by a = Kvco Icp R / (N fref) of its own width
    values = dict(ratio=16, kvco=4e9, icp_up=10e-6, icp_dn=10e-6, r=25e3, c1=1e-6, c2=1e-18, c_load=0.0,
                  lock_vctrl=0.6)
    values.update(changes)
    return make_band(**values)


@pytest.mark.parametrize("first, icp_up, icp_dn", [
    (20, 10e-6, 10e-6),
    (-20, 10e-6, 10e-6),
    (20, 10e-6, 5e-6),
    (-20, 10e-6, 5e-6),
])
def test_first_order_limit(first, icp_up, icp_dn):
    band = first_order_band(icp_up=icp_up, icp_dn=icp_dn)
    branch = icp_up if first > 0 else icp_dn
    gain = band.kvco * branch * band.r / (band.ratio * REFERENCE)

    # A late fb edge ends its own up pulse, which has already sped the
    # oscillator, so e(k+1) = e(k) / (1 + a). An early one starts the dn
    # pulse, whose whole effect lands on the next cycle: e(k+1) = e(k) (1 - a).
    errors, _ = loop.step_response(make_loop(high=band), band, 0.6, 0.6, first * PICO, 8)
    factor = 1 / (1 + gain) if first > 0 else 1 - gain
    expected = first * factor ** np.arange(8)
    print("errors", np.round(errors / PICO, 4))
    assert errors / PICO == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("detector_gain", [0.5, 0.936])
def test_first_order_limit_takes_the_detector_gain(detector_gain):
    band = first_order_band(detector_gain=detector_gain)
    gain = band.kvco * band.icp_up * detector_gain * band.r / (band.ratio * REFERENCE)
    errors, _ = loop.step_response(make_loop(high=band), band, 0.6, 0.6, 20 * PICO, 8)
    assert errors / PICO == pytest.approx(20 / (1 + gain) ** np.arange(8), abs=0.01)


def test_first_order_offset_is_the_lock_point():
    band = first_order_band(offset=5 * PICO)
    gain = band.kvco * band.icp_up * band.r / (band.ratio * REFERENCE)
    errors, _ = loop.step_response(make_loop(high=band), band, 0.6, 0.6, 20 * PICO, 8)
    expected = 5 + 15 / (1 + gain) ** np.arange(8)
    assert errors / PICO == pytest.approx(expected, abs=0.01)


def test_second_cycle_by_hand():
    # The up pulse's charge lands on C2 and the load, then shares with C1
    band = make_band()
    shunt = band.c2 + band.c_load
    total = band.c1 + shunt
    tau = band.r * band.c1 * shunt / total
    charge = band.icp_up * 20 * PICO
    area = charge / total * PERIOD + charge * (1 / shunt - 1 / total) * tau * (1 - math.exp(-PERIOD / tau))
    second = 20 * PICO - band.kvco * area / (band.ratio * REFERENCE)

    errors, model = loop.step_response(make_loop(high=band), band, band.lock_vctrl, band.lock_vctrl, 20 * PICO, 3)
    print(f"second cycle {errors[1] / PICO:.4f} ps, by hand {second / PICO:.4f} ps")
    assert errors[1] / PICO == pytest.approx(second / PICO, abs=0.003)
    assert model.ref_edges[:3] == pytest.approx([0.0, PERIOD, 2 * PERIOD], abs=1e-18)


@pytest.mark.parametrize("name", ["low", "high"])
def test_event_model_follows_the_s_domain_loop(name):
    # Phase-step error of the continuous loop, E = 1 / (1 + G), without delay
    lock = loop.read_params(EXAMPLE)
    band = lock.bands[name]
    shunt = band.c2 + band.c_load
    gain = np.array([band.r * band.c1, 1.0]) * band.icp * band.kvco / band.ratio
    poles = np.array([band.r * band.c1 * shunt, band.c1 + shunt, 0.0, 0.0])
    time = np.linspace(0, 60 * PERIOD, 6001)
    _, response = signal.step(signal.lti(poles, np.polyadd(poles, gain)), T=time)
    expected = 20 * np.interp(PERIOD * np.arange(60), time, response)

    errors, _ = loop.step_response(lock, band, band.lock_vctrl, band.lock_vctrl, 20 * PICO, 60)
    print("event", np.round(errors[::6] / PICO, 2))
    print("s    ", np.round(expected[::6], 2))
    assert errors / PICO == pytest.approx(expected, abs=1.0)


def test_step_settles_without_drift():
    # The integral node must stop moving once the error has gone
    band = make_band(offset=3 * PICO, icp_dn=101e-6)
    errors, model = loop.step_response(make_loop(high=band), band, band.lock_vctrl, band.lock_vctrl, 20 * PICO, 400)
    tail = errors[-20:] / PICO
    assert tail == pytest.approx(3.0, abs=0.01)
    assert abs(np.mean(tail[::2]) - np.mean(tail[1::2])) < 1e-3
    before = model.vzero
    model.run(model.time + 50 * PERIOD)
    assert abs(model.vzero - before) < 1e-6


def test_vctrl_stays_inside_the_pump_window():
    # A preset 10% away rails vctrl at the bottom of the window
    band = make_band(f_preset=7.5e9 * 1.1)
    lock = make_loop(high=band)
    model = loop.EventLoop(lock, band, (band.f_preset, lock.preset_vctrl))
    model.vctrl = model.vzero = lock.preset_vctrl
    lowest = 1.0
    for k in range(1, 400):
        model.run(k * PERIOD)
        lowest = min(lowest, model.vctrl)
    assert lowest == pytest.approx(lock.vctrl_min, abs=1e-12)
    assert model.vzero == pytest.approx(lock.vctrl_min, abs=5e-3)


# Lock rule

@pytest.mark.parametrize("case, offsets, flagged, window", [
    ("clean", [0] * 16, [], 3),
    ("one ahead", [1] + [0] * 15, [], 3),
    ("sampling jitter", [0, 1, -1, 1, -1] + [0] * 11, [], 3),
    ("two ahead", [2] + [0] * 15, [], None),
    ("drift", [0, 1, 1] + [0] * 13, [], None),
    ("late window 3", [0, 0, 2, -2] + [0] * 12, [], 5),
    ("flag in window 1", [0] * 16, [1], 3),
    ("flag in window 2", [0] * 16, [2], 4),
    ("flag in window 3", [0] * 16, [3], 5),
    ("flag every window", [0] * 16, list(range(1, 17)), None),
    ("late return", [3] + [0] * 10 + [-3] + [0] * 4, [], 13),
])
def test_lock_rule(case, offsets, flagged, window):
    print(f"case: {case}")
    counts = [W + offset for offset in offsets]
    flags = [k + 1 in flagged for k in range(len(counts))]
    assert loop.lock_window(counts, flags) == window


def test_window_stays_at_least_32_clocks():
    # A loop railed 0.2% off walks 16 ps a logic cycle, so two windows must
    # walk further than the 800 ps between the widest window's edges
    assert W >= 32
    assert 2 * W * 16e-12 > 2 * 400e-12


def test_window_counts_take_every_second_edge():
    # An fb_half edge just after a window's end counts in the next window
    window = 2 * W * PERIOD
    edges = PERIOD * np.arange(1, 3 * 2 * W + 1)
    for parity in (0, 1):
        assert list(loop.window_counts(edges - PICO, window, 3, parity)) == [W, W, W]
    assert list(loop.window_counts(edges + PICO, window, 3, 0)) == [W, W, W]
    assert list(loop.window_counts(edges + PICO, window, 3, 1)) == [W - 1, W, W]


@pytest.mark.parametrize("extra, locked", [(3, (4, 3)), (-3, (3, 4))])
def test_lock_instant_takes_the_worse_halver_state(extra, locked):
    # fb runs three edges fast (or slow) in window 2 and back in window 3,
    # which takes |S| to 2 in window 2 for one halver state only
    window = 2 * W * PERIOD
    edges = list(PERIOD * np.arange(1, 16 * 2 * W + 1) - PICO)
    middle = 3 * W - 1
    later = 5 * W
    if extra > 0:
        edges += [edges[middle] + PERIOD * (k + 1) / 4 for k in range(extra)]
        del edges[later:later + extra]
    else:
        del edges[middle:middle - extra]
        edges += [edges[later] + PERIOD * (k + 1) / 4 for k in range(-extra)]
    edges = sorted(edges)

    found = [loop.lock_window(loop.window_counts(edges, window, 16, parity), [False] * 16) for parity in (0, 1)]
    assert tuple(found) == locked
    assert loop.lock_instant(edges, [], window, 16) == pytest.approx(4 * window)
    assert loop.lock_instant(edges, [(window * 3.5, window * 3.6)], window, 16) == pytest.approx(6 * window)


def test_edge_inside_the_reset_pulse_is_lost():
    # fb 3.7 ns late: its reset pulse swallows the next ref edge, so the
    # detector then sees fb 300 ps early
    band = make_band(icp_up=1e-15, icp_dn=1e-15)
    lock = make_loop(high=band)
    frequency = band.ratio * REFERENCE
    model = loop.EventLoop(lock, band, (frequency, band.lock_vctrl))
    model.remaining = 3.7e-9 * frequency
    model.run(9e-9)
    assert np.array(model.pulses) == pytest.approx(np.array([(0.0, 3.7e-9), (8e-9, 7.7e-9)]), abs=1e-15)
    spans = [(0.2e-9, 3.7e-9), (7.9e-9, 8e-9)]
    assert np.array(model.phase_flag_spans()) == pytest.approx(np.array(spans), abs=1e-15)


def test_pulse_still_open_sets_the_flag():
    # No fb edge at all: up stays on from the first ref edge
    band = make_band()
    model = loop.EventLoop(make_loop(high=band), band, (band.ratio * REFERENCE, band.lock_vctrl))
    model.remaining = 1e9
    model.run(10e-9)
    assert model.pulses == []
    assert np.array(model.phase_flag_spans()) == pytest.approx(np.array([(0.2e-9, 10e-9)]), abs=1e-15)


@pytest.mark.parametrize("phase", [0.0, 0.375, 0.875])
def test_preset_places_the_first_fb_edge(phase):
    # Keep the pump open to see the free-running edges
    band = make_band()
    model = loop.preset_loop(make_loop(high=band), band, phase)
    model.closed_at = math.inf
    model.run(2 * PERIOD)
    edges = np.array(model.fb_edges)
    fb_period = band.ratio / band.f_preset
    assert edges[edges >= -1e-15][0] == pytest.approx(phase * PERIOD, abs=1e-15)
    assert np.diff(edges) == pytest.approx(fb_period, abs=1e-15)
    assert model.ref_edges[0] == pytest.approx(-loop.OPEN_CYCLES * PERIOD)


def test_window_flags_cover_each_span():
    window = 1.0
    assert list(loop.window_flags([(0.2, 0.3)], window, 4)) == [True, False, False, False]
    assert list(loop.window_flags([(1.9, 3.1)], window, 4)) == [False, True, True, True]


def test_example_locks_at_the_third_window():
    # Third window, then three clock cycles of the logic's synchronisers
    band = make_band()
    assert loop.acquire(make_loop(high=band), band) == pytest.approx(EARLIEST)


def test_lock_time_rises_with_the_preset_error():
    # At 3.5% the lock point lies 18 mV inside the vctrl window, so vctrl
    # rails during the pull-in and the first good windows come later
    band = make_band(f_preset=7.5e9)
    lock = make_loop(high=band)
    errors = (0.0, 0.01, 0.02, 0.03, 0.035)
    for side in (1, -1):
        series = [loop.acquire(lock, replace(band, f_preset=7.5e9 * (1 + side * error))) for error in errors]
        print(side, [round(time * 1e6, 3) for time in series])
        assert all(later >= earlier for earlier, later in zip(series, series[1:]))
        assert series[0] == pytest.approx(EARLIEST)
        assert series[-1] > series[0] + W * PERIOD


def test_worst_preset_is_half_a_step_over_the_kvco_spread(monkeypatch):
    presets = []

    def acquire(lock, band):
        presets.append(band.f_preset)
        return 3.096e-6 + abs(band.f_preset / 7.5e9 - 1) * 1e-4

    monkeypatch.setattr(loop, "acquire", acquire)
    band = make_band(f_preset=7.51e9, bank_step=60e6)
    figures = loop.loop_figures(make_loop(low=replace(band, name="low"), high=band))
    worst = 30e6 / (1 - loop.KVCO_SPREAD)
    assert presets[:3] == pytest.approx([7.51e9, 7.5e9 + worst, 7.5e9 - worst])
    assert figures["worst_preset_high_pct"] == pytest.approx(worst / 7.5e9 * 100)
    assert figures["lock_time_high_us"] == pytest.approx(3.096 + 0.01 / 7.5 * 100)
    assert figures["lock_time_worst_preset_high_us"] == pytest.approx(3.096 + worst / 7.5e9 * 100)
    assert figures["lock_time_us"] == pytest.approx(figures["lock_time_worst_preset_high_us"])


def test_worst_preset_that_never_locks_fails_the_band(monkeypatch):
    monkeypatch.setattr(loop, "acquire", lambda lock, band: 3.096e-6 if band.f_preset == 7.51e9 else math.inf)
    band = make_band(f_preset=7.51e9)
    figures = loop.loop_figures(make_loop(low=replace(band, name="low"), high=band))
    assert figures["lock_time_high_us"] == pytest.approx(3.096)
    assert figures["lock_time_us"] == math.inf
    assert figures["locked_bands"] == 0


def test_railed_loop_never_locks(monkeypatch):
    monkeypatch.setattr(loop, "CLOSE_PHASES", 2)
    band = make_band(f_preset=7.5e9 * 1.1)
    assert loop.acquire(make_loop(high=band), band) == math.inf


# Worst picks

@pytest.mark.parametrize("low, high, worst, locked", [
    (4.096, 3.072, 4.096, 2),
    (3.072, 4.096, 4.096, 2),
    (math.inf, 3.072, math.inf, 1),
    (3.072, math.inf, math.inf, 1),
])
def test_lock_time_is_the_later_band(monkeypatch, low, high, worst, locked):
    times = {"low": low * 1e-6, "high": high * 1e-6}
    monkeypatch.setattr(loop, "acquire", lambda lock, band: times[band.name])
    lock = make_loop(low=make_band(name="low", ratio=16, kvco=560e6), high=make_band())
    figures = loop.loop_figures(lock)
    assert figures["lock_time_low_us"] == pytest.approx(low)
    assert figures["lock_time_high_us"] == pytest.approx(high)
    assert figures["lock_time_us"] == pytest.approx(worst)
    assert figures["locked_bands"] == locked


@pytest.mark.parametrize("slow_phase", [0, 5])
def test_lock_time_is_the_worst_phase(monkeypatch, slow_phase):
    phases = np.arange(loop.CLOSE_PHASES) / loop.CLOSE_PHASES
    monkeypatch.setattr(loop, "acquire_once",
                        lambda lock, band, phase: 4.096e-6 if phase == phases[slow_phase] else 3.072e-6)
    band = make_band()
    assert loop.acquire(make_loop(high=band), band) == pytest.approx(4.096e-6)


# Comparison

def write_run(path, errors, vctrl=0.5804, vzero=0.5802):
    path.write_text(json.dumps({"errors_ps": list(errors / PICO), "step_ps": 20,
                                "vctrl_v": vctrl, "vzero_v": vzero}))
    return path


@pytest.mark.parametrize("gain", [1.3, 0.7, 2.0])
def test_compare_recovers_the_gain(tmp_path, capsys, gain):
    lock = loop.read_params(EXAMPLE)
    band = replace(lock.bands["high"], offset=3 * PICO)
    errors, _ = loop.step_response(lock, band, 0.5804, 0.5802, 20 * PICO, 40, gain)

    # Write the band's offset into the parameters file
    params = json.loads(EXAMPLE.read_text())
    params["bands"]["high"]["offset_s"] = 3e-12
    params_path = tmp_path / "params.json"
    params_path.write_text(json.dumps(params))

    status = loop.main(["compare", "--params", str(params_path), "--band", "high",
                        "--run", str(write_run(tmp_path / "run.json", errors))])
    output = capsys.readouterr()
    assert status == 0, output.err
    figures = parse_figures(output.out)
    print({name: value for name, value in figures.items() if "error_ps" not in name})
    assert figures["model_fitted_gain"] == pytest.approx(gain, abs=1e-3)
    assert figures["model_gain_error_pct"] == pytest.approx(abs(gain - 1) * 100, abs=0.1)
    assert figures["model_offset_ps"] == pytest.approx(3.0)
    assert figures["model_step_error_pct"] >= figures["model_gain_error_pct"]
    assert figures["model_step_error_pct"] >= figures["model_waveform_error_pct"]
    assert figures["model_error_ps_01"] == pytest.approx(20.0, abs=1e-6)
    assert len([name for name in figures if name.startswith("model_error_ps_")]) == 40


def test_compare_of_the_model_itself(tmp_path, capsys):
    lock = loop.read_params(EXAMPLE)
    errors, _ = loop.step_response(lock, lock.bands["low"], 0.5804, 0.5802, -20 * PICO, 40)
    status = loop.main(["compare", "--params", str(EXAMPLE), "--band", "low",
                        "--run", str(write_run(tmp_path / "run.json", errors))])
    figures = parse_figures(capsys.readouterr().out)
    assert status == 0
    assert figures["model_fitted_gain"] == pytest.approx(1.0, abs=1e-4)
    assert figures["model_step_error_pct"] < 0.01


def test_waveform_error_is_the_largest_cycle(tmp_path, capsys):
    lock = loop.read_params(EXAMPLE)
    errors, _ = loop.step_response(lock, lock.bands["high"], 0.5804, 0.5802, 20 * PICO, 40)
    errors[12] += 3 * PICO
    errors[30] -= 5 * PICO
    loop.main(["compare", "--params", str(EXAMPLE), "--band", "high",
               "--run", str(write_run(tmp_path / "run.json", errors))])
    figures = parse_figures(capsys.readouterr().out)
    assert figures["model_waveform_error_pct"] == pytest.approx(25.0, abs=0.01)


# Inputs

def damaged_params(tmp_path, how):
    params = json.loads(EXAMPLE.read_text())
    text = None
    if how == "missing key":
        del params["bands"]["high"]["kvco_hz_per_v"]
    elif how == "missing band":
        del params["bands"]["low"]
    elif how == "not finite":
        params["bands"]["low"]["c1_f"] = float("nan")
    elif how == "string":
        params["bands"]["high"]["r_ohm"] = "5.9k"
    elif how == "fractional ratio":
        params["bands"]["high"]["ratio"] = 30.5
    elif how == "negative current":
        params["bands"]["low"]["icp_dn_a"] = -1.03e-4
    elif how == "preset outside":
        params["preset_vctrl_v"] = 0.95
    elif how == "missing detector gain":
        del params["bands"]["high"]["detector_gain"]
    elif how == "zero detector gain":
        params["bands"]["low"]["detector_gain"] = 0.0
    elif how == "infinite detector gain":
        params["bands"]["high"]["detector_gain"] = float("inf")
    elif how == "missing bank step":
        del params["bands"]["low"]["bank_step_hz"]
    elif how == "preset beyond half a step":
        params["bands"]["high"]["bank_step_hz"] = 30e6
    elif how == "bad json":
        text = EXAMPLE.read_text()[:200]
    path = tmp_path / "params.json"
    path.write_text(text if text is not None else json.dumps(params))
    return path


@pytest.mark.parametrize("how, message", [
    ("missing key", "no key kvco_hz_per_v"),
    ("missing band", "no band low"),
    ("not finite", "not a finite number"),
    ("string", "not a number"),
    ("fractional ratio", "not an integer"),
    ("negative current", "must be positive"),
    ("preset outside", "inside the vctrl window"),
    ("missing detector gain", "bands.high has no key detector_gain, the slope of the pump's net charge"),
    ("zero detector gain", "bands.low.detector_gain must be positive"),
    ("infinite detector gain", "bands.high.detector_gain is not a finite number"),
    ("missing bank step", "bands.low has no key bank_step_hz"),
    ("preset beyond half a step", "more than half of bank_step_hz"),
    ("bad json", "not JSON"),
])
def test_damaged_params_fail(tmp_path, capsys, how, message):
    status = loop.main(["figures", "--params", str(damaged_params(tmp_path, how))])
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
    assert output.err.startswith("model failed:")
    assert message in output.err


@pytest.mark.parametrize("run, message", [
    ({"step_ps": 20, "vctrl_v": 0.58, "vzero_v": 0.58}, "no key errors_ps"),
    ({"errors_ps": [20, float("nan")], "step_ps": 20, "vctrl_v": 0.58, "vzero_v": 0.58}, "not a finite number"),
    ({"errors_ps": [20], "step_ps": 20, "vctrl_v": 0.58, "vzero_v": 0.58}, "at least 2"),
    ({"errors_ps": [20, 19], "step_ps": 0, "vctrl_v": 0.58, "vzero_v": 0.58}, "step_ps must be positive"),
    ({"errors_ps": [20, 19], "step_ps": 20, "vctrl_v": 0.95, "vzero_v": 0.58}, "inside the vctrl window"),
])
def test_damaged_run_fails(tmp_path, capsys, run, message):
    path = tmp_path / "run.json"
    path.write_text(json.dumps(run))
    status = loop.main(["compare", "--params", str(EXAMPLE), "--band", "high", "--run", str(path)])
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
    assert message in output.err


def test_missing_files_fail(tmp_path, capsys):
    assert loop.main(["figures", "--params", str(tmp_path / "absent.json")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert loop.main(["compare", "--params", str(EXAMPLE), "--band", "high",
                      "--run", str(tmp_path / "absent.json")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_compare_needs_only_its_own_band(tmp_path, capsys):
    lock = loop.read_params(EXAMPLE)
    errors, _ = loop.step_response(lock, lock.bands["high"], 0.5804, 0.5802, 20 * PICO, 40)
    params = json.loads(EXAMPLE.read_text())
    del params["bands"]["low"]
    del params["bands"]["high"]["phase_window_s"]
    del params["bands"]["high"]["bank_step_hz"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    status = loop.main(["compare", "--params", str(path), "--band", "high",
                        "--run", str(write_run(tmp_path / "run.json", errors))])
    output = capsys.readouterr()
    assert status == 0, output.err
    assert parse_figures(output.out)["model_step_error_pct"] < 0.01


@pytest.mark.parametrize("command_name", ["compare", "settle"])
def test_comparisons_need_the_detector_gain(tmp_path, capsys, command_name):
    params = json.loads(EXAMPLE.read_text())
    del params["bands"]["high"]["detector_gain"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    run = tmp_path / "run.json"
    run.write_text(json.dumps({"errors_ps": [20.0] * 30, "settle_cycles": 0, "step_ps": 20,
                               "vctrl_v": 0.58, "vzero_v": 0.58}))
    status = loop.main([command_name, "--params", str(path), "--band", "high", "--run", str(run)])
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
    assert "bands.high has no key detector_gain" in output.err


def test_figures_need_the_phase_window(tmp_path, capsys):
    params = json.loads(EXAMPLE.read_text())
    del params["bands"]["low"]["phase_window_s"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    assert loop.main(["figures", "--params", str(path)]) == 1
    assert "no key phase_window_s" in capsys.readouterr().err


def test_narrower_window_never_locks_sooner():
    lock = loop.read_params(EXAMPLE)
    band = lock.bands["high"]
    wide = loop.acquire(lock, band)
    narrow = loop.acquire(lock, replace(band, phase_window=band.phase_window / 2))
    assert narrow >= wide


def test_read_params_keeps_every_value():
    lock = loop.read_params(EXAMPLE)
    assert lock.bands["low"].ratio == 16 and lock.bands["high"].ratio == 30
    assert lock.bands["high"].kvco == 931e6 and lock.bands["low"].kvco == 560e6
    with pytest.raises(MeasureError):
        loop.read_params(ROOT / "tests" / "cases" / "absent.json")


# Command line

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "model.loop", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_the_example_figures():
    result = command("figures", "--params", str(EXAMPLE))
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    figures = parse_figures(result.stdout)
    assert list(figures) == ["bw_low_mhz", "bw_high_mhz", "pm_low_deg", "pm_high_deg", "f3db_low_mhz",
                             "f3db_high_mhz", "lock_time_low_us", "lock_time_high_us", "worst_preset_low_pct",
                             "worst_preset_high_pct", "lock_time_worst_preset_low_us",
                             "lock_time_worst_preset_high_us", "lock_time_us", "locked_bands"]

    # Mid-band asymptote: |G| = Icp Kvco R C1 / (2 pi f N (C1 + C2 + load))
    for name, kvco, ratio in (("low", 560e6, 16), ("high", 931e6, 30)):
        estimate = 103e-6 * kvco * 5900 * 49e-12 / (2 * math.pi * ratio * 52e-12)
        assert figures[f"bw_{name}_mhz"] == pytest.approx(estimate / 1e6, rel=0.05)
        assert figures[f"f3db_{name}_mhz"] > figures[f"bw_{name}_mhz"]
        assert 55 < figures[f"pm_{name}_deg"] < 63
    assert figures["worst_preset_high_pct"] == pytest.approx(68e6 / 2 / 0.8 / 7.5e9 * 100)
    # The worst preset of the high band sets the flag in window 2
    assert figures["lock_time_high_us"] == pytest.approx(EARLIEST * 1e6)
    assert figures["lock_time_worst_preset_high_us"] == pytest.approx((EARLIEST + 2 * W * PERIOD) * 1e6)
    assert figures["lock_time_us"] == pytest.approx(figures["lock_time_worst_preset_high_us"])
    assert figures["lock_time_us"] < 3.5
    assert figures["locked_bands"] == 2


def test_command_fails_on_a_missing_file(tmp_path):
    result = command("figures", "--params", str(tmp_path / "absent.json"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("model failed:")
