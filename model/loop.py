# Phase-domain loop model

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from model.measure import SETTLE_HOLD, MeasureError, format_figures, nearest_errors, settling

BANDS = ("low", "high")
WINDOW_CLOCKS = 64
LOCK_WAIT_WINDOWS = 16
CLOSE_PHASES = 8
OPEN_CYCLES = 2
LOCKED_DELAY_CLOCKS = 3
GAIN_BOUNDS = (0.1, 10.0)
GAIN_GRID = 49
TIME_TOLERANCE = 1e-17

TOP_KEYS = ("corner", "reference_hz", "preset_vctrl_v", "vctrl_min_v", "vctrl_max_v", "bands")
BAND_KEYS = ("ratio", "code", "lock_vctrl_v", "kvco_hz_per_v", "f_preset_hz", "icp_up_a", "icp_dn_a",
             "detector_gain", "r_ohm", "c1_f", "c2_f", "c_load_f", "reset_pulse_s", "offset_s", "phase_window_s",
             "bank_step_hz")
FIGURE_KEYS = ("phase_window_s", "bank_step_hz")
KEY_MEANING = {
    "detector_gain": "the slope of the pump's net charge against the phase error over its mean DC current",
    "bank_step_hz": "the larger frequency step from the chosen bank code to its neighbours at the preset",
}
RUN_KEYS = ("errors_ps", "step_ps", "vctrl_v", "vzero_v")
SETTLE_RUN_KEYS = ("errors_ps", "settle_cycles")
MODEL_SETTLE_SPAN = 4
MODEL_SETTLE_MIN = 1000

# The tank's budget lets Kvco lie 20% under its centre at a lock point, so the
# worst preset is the half bank step that the search leaves, taken over a
# tuning slope that much flatter than the measured one.
KVCO_SPREAD = 0.2


@dataclass(frozen=True)
class Band:
    name: str
    ratio: int
    code: int
    lock_vctrl: float
    kvco: float
    f_preset: float
    icp_up: float
    icp_dn: float
    detector_gain: float
    r: float
    c1: float
    c2: float
    c_load: float
    reset_pulse: float
    offset: float
    phase_window: float
    bank_step: float = None

    @property
    def icp(self):
        return (self.icp_up + self.icp_dn) / 2

    @property
    def detector_icp(self):
        # Current that the detector and pump deliver per unit of phase error
        return self.icp * self.detector_gain

    @property
    def worst_preset_error(self):
        # Same vctrl travel on the measured slope as the half step on the flattest
        return self.bank_step / 2 / (1 - KVCO_SPREAD)


@dataclass(frozen=True)
class Loop:
    corner: str
    reference: float
    preset_vctrl: float
    vctrl_min: float
    vctrl_max: float
    bands: dict

    @property
    def period(self):
        return 1 / self.reference

    @property
    def window(self):
        # The logic clock is the reference halved
        return WINDOW_CLOCKS * 2 * self.period


# Parameters

def read_json(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from None


def finite(value, where, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{where} is not a finite number: {value!r}")
    if integer:
        if value != int(value):
            raise MeasureError(f"{where} is not an integer: {value!r}")
        return int(value)
    return float(value)


def number(table, key, where, integer=False):
    if not isinstance(table, dict):
        raise MeasureError(f"{where} is not an object")
    if key not in table:
        raise MeasureError(f"{where} has no key {key}")
    return finite(table[key], f"{where}.{key}", integer)


def require(condition, message):
    if not condition:
        raise MeasureError(message)


def read_band(table, name, reference, figures=True):
    where = f"bands.{name}"
    keys = [key for key in BAND_KEYS if figures or key not in FIGURE_KEYS]
    for key in keys:
        if isinstance(table, dict) and key not in table and key in KEY_MEANING:
            raise MeasureError(f"{where} has no key {key}, {KEY_MEANING[key]}")
    values = {key: number(table, key, where, integer=key in ("ratio", "code")) for key in keys}
    band = Band(
        name=name,
        ratio=values["ratio"],
        code=values["code"],
        lock_vctrl=values["lock_vctrl_v"],
        kvco=values["kvco_hz_per_v"],
        f_preset=values["f_preset_hz"],
        icp_up=values["icp_up_a"],
        icp_dn=values["icp_dn_a"],
        detector_gain=values["detector_gain"],
        r=values["r_ohm"],
        c1=values["c1_f"],
        c2=values["c2_f"],
        c_load=values["c_load_f"],
        reset_pulse=values["reset_pulse_s"],
        offset=values["offset_s"],
        phase_window=values.get("phase_window_s"),
        bank_step=values.get("bank_step_hz"),
    )

    require(band.ratio >= 1, f"{where}.ratio must be at least 1")
    for key in ("kvco_hz_per_v", "f_preset_hz", "icp_up_a", "icp_dn_a", "detector_gain", "r_ohm", "c1_f", "c2_f",
                "reset_pulse_s", "phase_window_s", "bank_step_hz"):
        require(values.get(key, 1) > 0, f"{where}.{key} must be positive")
    require(band.c_load >= 0, f"{where}.c_load_f must not be negative")
    if figures:
        miss = abs(band.f_preset - band.ratio * reference)
        require(miss <= band.bank_step / 2 * (1 + 1e-9),
                f"{where}.f_preset_hz lies {miss / 1e6:.3f} MHz from the target, more than half of bank_step_hz")
    require(band.reset_pulse < 1 / reference, f"{where}.reset_pulse_s must be shorter than the reference period")
    require(abs(band.offset) < 0.5 / reference, f"{where}.offset_s must be under half a reference period")
    return band


def read_params(path, names=BANDS, figures=True):
    # The step and settling comparisons need only their own band, with no
    # phase window and no bank step
    table = read_json(path)
    require(isinstance(table, dict), f"{path} does not hold an object")
    for key in TOP_KEYS:
        require(key in table, f"{path} has no key {key}")
    require(isinstance(table["corner"], str), f"corner is not a string: {table['corner']!r}")
    require(isinstance(table["bands"], dict), "bands is not an object")

    reference = number(table, "reference_hz", "params")
    require(reference > 0, "reference_hz must be positive")
    bands = {}
    for name in names:
        require(name in table["bands"], f"bands has no band {name}")
        bands[name] = read_band(table["bands"][name], name, reference, figures)

    loop = Loop(
        corner=table["corner"],
        reference=reference,
        preset_vctrl=number(table, "preset_vctrl_v", "params"),
        vctrl_min=number(table, "vctrl_min_v", "params"),
        vctrl_max=number(table, "vctrl_max_v", "params"),
        bands=bands,
    )
    require(loop.vctrl_min < loop.preset_vctrl < loop.vctrl_max, "preset_vctrl_v must lie inside the vctrl window")

    # Refuse a tuning line that stops the oscillator inside the window
    for band in bands.values():
        for vctrl in (loop.vctrl_min, loop.vctrl_max):
            for f0, v0 in ((band.ratio * reference, band.lock_vctrl), (band.f_preset, loop.preset_vctrl)):
                require(f0 + band.kvco * (vctrl - v0) > 0,
                        f"bands.{band.name}: the tuning line reaches zero frequency inside the vctrl window")
    return loop


# Open loop

def impedance(band, s):
    # R in series with C1, in parallel with C2 and the vctrl load
    shunt = band.c2 + band.c_load
    return (1 + s * band.r * band.c1) / (s * (band.c1 + shunt) + s**2 * band.r * band.c1 * shunt)


def open_loop(band, frequency, delay):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    detector = band.detector_icp / (2 * np.pi)
    oscillator = 2 * np.pi * band.kvco / (band.ratio * s)
    return detector * impedance(band, s) * oscillator * np.exp(-s * delay)


def crossover(band, delay):
    # |G| falls monotonically, so the unity-gain point is bracketed on a log axis
    def log_gain(exponent):
        return math.log(abs(open_loop(band, 10.0**exponent, 0.0)))

    frequency = 10.0 ** brentq(log_gain, -3.0, 13.0, xtol=1e-13)
    omega = 2 * np.pi * frequency
    phase = np.angle(open_loop(band, frequency, 0.0)) - omega * delay
    margin = 180.0 + math.degrees(phase)
    return frequency, margin


def closed_loop_3db(band, delay, frequency_crossover):
    def level(frequency):
        gain = open_loop(band, frequency, delay)
        return np.abs(gain / (1 + gain))

    # Find the first fall below -3 dB from low frequency
    frequency = np.geomspace(frequency_crossover / 100, frequency_crossover * 100, 2001)
    below = np.flatnonzero(level(frequency) < 1 / math.sqrt(2))
    require(below.size and below[0] > 0, f"{band.name} band: no closed-loop -3 dB point found")
    low, high = frequency[below[0] - 1], frequency[below[0]]
    return brentq(lambda f: level(f) - 1 / math.sqrt(2), low, high, xtol=1e-6 * low)


# Event simulation of the pump, filter and oscillator

class EventLoop:
    def __init__(self, loop, band, tuning, gain=1.0):
        self.band = band
        self.vctrl_min = loop.vctrl_min
        self.vctrl_max = loop.vctrl_max
        self.period = loop.period
        self.f0, self.v0 = tuning

        # Filter constants
        self.shunt = band.c2 + band.c_load
        self.total = band.c1 + self.shunt
        self.tau = band.r * band.c1 * self.shunt / self.total
        self.tau_zero = band.r * band.c1

        # Pump currents, scaled by the measured detector gain
        # The offset run measures this PFD and pump, up and down mismatch
        # included, so the reset pulse carries the charge that puts the lock
        # point at offset_s in place of the mismatch, which would count twice.
        self.up_current = gain * band.detector_gain * band.icp_up
        self.dn_current = gain * band.detector_gain * band.icp_dn
        branch = self.up_current if band.offset > 0 else self.dn_current
        self.reset_current = -branch * band.offset / band.reset_pulse

        self.time = 0.0
        self.vctrl = tuning[1]
        self.vzero = tuning[1]
        self.remaining = float(band.ratio)
        self.closed_at = 0.0
        self.first_ref = 0.0
        self.up = self.dn = False
        self.up_since = self.dn_since = None
        self.reset_end = None
        self.ref_edges = []
        self.fb_edges = []
        self.pulses = []

    # Filter over one interval

    def free(self, vctrl, vzero, current, t):
        # Exact solution: the total charge ramps, vctrl - vzero relaxes with tau
        charge = self.shunt * vctrl + self.band.c1 * vzero
        final = current * self.band.r * self.band.c1 / self.total
        decay = math.exp(-t / self.tau)
        split = final + (vctrl - vzero - final) * decay
        charge_area = charge * t + current * t * t / 2
        split_area = final * t + (vctrl - vzero - final) * self.tau * (1 - decay)
        v = (charge + current * t + self.band.c1 * split) / self.total
        z = (charge + current * t - self.shunt * split) / self.total
        area = (charge_area + self.band.c1 * split_area) / self.total
        return v, z, area

    def step(self, vctrl, vzero, current, t):
        if current == 0 or t <= 0:
            return self.free(vctrl, vzero, current, t)
        side = 1.0 if current > 0 else -1.0
        rail = self.vctrl_max if current > 0 else self.vctrl_min

        # Find where vctrl meets the rail, if it does
        pinned = side * (vctrl - rail) >= 0 and side * (current - (rail - vzero) / self.band.r) >= 0
        if pinned:
            reach, vzero_rail, area = 0.0, vzero, 0.0
        else:
            v, z, area = self.free(vctrl, vzero, current, t)
            if side * (v - rail) <= 0:
                return v, z, area

            # A convex vctrl can dip before it rises, so search after its turn
            start = 0.0
            excess = vctrl - vzero - current * self.band.r * self.band.c1 / self.total
            ratio = self.tau * current / (self.band.c1 * excess) if excess else 0.0
            if 0 < ratio < 1:
                start = min(-self.tau * math.log(ratio), t)
            beyond = lambda u: side * (self.free(vctrl, vzero, current, u)[0] - rail)
            reach = start if beyond(start) >= 0 else brentq(beyond, start, t, xtol=TIME_TOLERANCE)
            _, vzero_rail, area = self.free(vctrl, vzero, current, reach)

        # Hold vctrl at the rail while C1 charges through R
        rest = t - reach
        z = rail + (vzero_rail - rail) * math.exp(-rest / self.tau_zero)
        return rail, z, area + rail * rest

    def advance(self, vctrl, vzero, current, t):
        v, z, area = self.step(vctrl, vzero, current, t)
        return self.f0 * t + self.band.kvco * (area - self.v0 * t), v, z

    # Phase detector

    @property
    def next_ref(self):
        return self.first_ref + len(self.ref_edges) * self.period

    def current(self):
        if self.time < self.closed_at:
            return 0.0
        if self.reset_end is not None:
            return self.reset_current
        return self.up_current * self.up - self.dn_current * self.dn

    def ref_edge(self):
        t = self.next_ref
        self.ref_edges.append(t)

        # An edge that finds its flip-flop set, reset pulse included, is lost
        if not self.up:
            self.up, self.up_since = True, t
            if self.dn:
                self.start_reset(t)

    def fb_edge(self):
        t = self.time
        self.fb_edges.append(t)
        self.remaining = float(self.band.ratio)
        if not self.dn:
            self.dn, self.dn_since = True, t
            if self.up:
                self.start_reset(t)

    def start_reset(self, t):
        self.pulses.append((self.up_since, self.dn_since))
        self.reset_end = t + self.band.reset_pulse

    def end_reset(self):
        self.up = self.dn = False
        self.up_since = self.dn_since = None
        self.reset_end = None

    # Main loop

    def run(self, until):
        while self.time < until:
            current = self.current()
            events = [self.next_ref, until]
            if self.reset_end is not None:
                events.append(self.reset_end)
            if self.time < self.closed_at:
                events.append(self.closed_at)
            stop = min(events)
            span = stop - self.time

            # Fire an fb edge inside this interval
            if self.remaining <= 0:
                self.fb_edge()
                continue
            cycles, v, z = self.advance(self.vctrl, self.vzero, current, span)
            if cycles >= self.remaining:
                start = (self.vctrl, self.vzero)
                reach = brentq(lambda u: self.advance(*start, current, u)[0] - self.remaining, 0.0, span,
                               xtol=TIME_TOLERANCE)
                _, self.vctrl, self.vzero = self.advance(*start, current, reach)
                self.time += reach
                self.remaining = 0.0
                self.fb_edge()
                continue
            self.vctrl, self.vzero = v, z
            self.remaining -= cycles
            self.time = stop

            # Scheduled events, in this order at a common instant
            if self.reset_end is not None and self.time >= self.reset_end:
                self.end_reset()
            if self.time >= self.next_ref:
                self.ref_edge()

    def phase_flag_spans(self):
        # Spans over which one pulse has outlasted the other by the window
        spans = [(min(up, dn) + self.band.phase_window, max(up, dn)) for up, dn in self.pulses]
        if self.reset_end is None and self.up != self.dn:
            since = self.up_since if self.up else self.dn_since
            spans.append((since + self.band.phase_window, self.time))
        return [(start, end) for start, end in spans if end > start]


# Step response

def start_at_first_edge(model, vctrl, vzero, first_error):
    # Place the oscillator so that its fb edge meets the first ref edge, at
    # time zero, by first_error
    model.vctrl, model.vzero = vctrl, vzero
    if first_error < 0:
        model.time = first_error
        model.remaining = 0.0
    else:
        model.remaining = model.advance(vctrl, vzero, model.up_current, first_error)[0]
    model.closed_at = model.time


def step_response(loop, band, vctrl, vzero, first_error, cycles, gain=1.0):
    require(loop.vctrl_min <= vctrl <= loop.vctrl_max and loop.vctrl_min <= vzero <= loop.vctrl_max,
            "vctrl_v and vzero_v must lie inside the vctrl window")
    require(abs(first_error) < loop.period / 2, "the first error must be under half a reference period")
    model = EventLoop(loop, band, (band.ratio * loop.reference, band.lock_vctrl), gain)
    start_at_first_edge(model, vctrl, vzero, first_error)
    while len(model.fb_edges) < cycles or len(model.ref_edges) < cycles:
        model.run(model.time + loop.period)
    errors = np.array(model.fb_edges[:cycles]) - np.array(model.ref_edges[:cycles])
    return errors, model


# Acquisition and the lock rule

def window_counts(edges, window, windows, parity):
    halved = np.asarray(edges)[parity::2]
    return np.histogram(halved, bins=window * np.arange(windows + 1))[0]


def window_flags(spans, window, windows):
    flags = np.zeros(windows, dtype=bool)
    for start, end in spans:
        first = max(int(start // window), 0)
        last = min(int(math.ceil(end / window)), windows)
        flags[first:last] = True
    return flags


def lock_window(counts, flags):
    # Window 1 is blanking; lock needs two good windows running from window 2
    total = 0
    good = []
    for k, (count, flag) in enumerate(zip(counts, flags), start=1):
        total += int(count) - WINDOW_CLOCKS
        good.append(k >= 2 and abs(total) <= 1 and not flag)
        if k >= 3 and good[-1] and good[-2]:
            return k
    return None


def lock_instant(edges, spans, window, windows):
    # Worst of the two states of the fb halver
    flags = window_flags(spans, window, windows)
    found = [lock_window(window_counts(edges, window, windows, parity), flags) for parity in (0, 1)]
    return None if None in found else max(found) * window


def preset_loop(loop, band, phase):
    model = EventLoop(loop, band, (band.f_preset, loop.preset_vctrl))
    model.vctrl = model.vzero = loop.preset_vctrl

    # Run the PFD open before the close, with the first fb edge after it at phase x Tref
    start = -OPEN_CYCLES * loop.period
    fb_period = band.ratio / band.f_preset
    first_fb = phase * loop.period
    last_fb = first_fb - math.ceil((first_fb - start) / fb_period) * fb_period
    model.time = start
    model.first_ref = start
    model.remaining = band.ratio - (start - last_fb) * band.f_preset
    model.closed_at = 0.0
    return model


def acquire_once(loop, band, phase):
    model = preset_loop(loop, band, phase)
    window = loop.window
    for windows in range(1, LOCK_WAIT_WINDOWS + 1):
        model.run(windows * window)
        edges = [t for t in model.fb_edges if t >= 0]
        instant = lock_instant(edges, model.phase_flag_spans(), window, windows)

        # The logic's locked output follows its own synchronisers
        if instant is not None:
            return instant + LOCKED_DELAY_CLOCKS * 2 * loop.period
    return math.inf


def acquire(loop, band):
    # Worst of fixed fb phases at the close
    worst = 0.0
    for phase in np.arange(CLOSE_PHASES) / CLOSE_PHASES:
        worst = max(worst, acquire_once(loop, band, phase))
        if math.isinf(worst):
            break
    return worst


def acquire_worst_preset(loop, band):
    # Worst preset on either side of the target
    target = band.ratio * loop.reference
    worst = 0.0
    for side in (1, -1):
        worst = max(worst, acquire(loop, replace(band, f_preset=target + side * band.worst_preset_error)))
        if math.isinf(worst):
            break
    return worst


# Figures

def band_figures(loop, band):
    delay = loop.period / 2
    bandwidth, margin = crossover(band, delay)
    corner = closed_loop_3db(band, delay, bandwidth)
    return bandwidth, margin, corner, acquire(loop, band), acquire_worst_preset(loop, band)


def loop_figures(loop):
    results = {name: band_figures(loop, band) for name, band in loop.bands.items()}
    figures = {}
    for name in BANDS:
        figures[f"bw_{name}_mhz"] = results[name][0] / 1e6
    for name in BANDS:
        figures[f"pm_{name}_deg"] = results[name][1]
    for name in BANDS:
        figures[f"f3db_{name}_mhz"] = results[name][2] / 1e6
    for name in BANDS:
        figures[f"lock_time_{name}_us"] = results[name][3] * 1e6
    for name in BANDS:
        band = loop.bands[name]
        figures[f"worst_preset_{name}_pct"] = band.worst_preset_error / (band.ratio * loop.reference) * 100
    for name in BANDS:
        figures[f"lock_time_worst_preset_{name}_us"] = results[name][4] * 1e6

    # The lock time row takes the later of both presets in both bands
    figures["lock_time_us"] = max(max(results[name][3:5]) for name in BANDS) * 1e6
    figures["locked_bands"] = sum(all(map(math.isfinite, results[name][3:5])) for name in BANDS)
    return figures


# Comparison with the transistor step

def read_run(path):
    table = read_json(path)
    require(isinstance(table, dict), f"{path} does not hold an object")
    for key in RUN_KEYS:
        require(key in table, f"{path} has no key {key}")
    errors = table["errors_ps"]
    require(isinstance(errors, list) and len(errors) >= 2, "errors_ps must be a list of at least 2 numbers")
    values = [finite(value, f"errors_ps[{k}]") for k, value in enumerate(errors)]
    step = number(table, "step_ps", "run")
    require(step > 0, "step_ps must be positive")
    return np.array(values) * 1e-12, step * 1e-12, number(table, "vctrl_v", "run"), number(table, "vzero_v", "run")


def fit_gain(loop, band, errors, vctrl, vzero):
    def cost(log_gain):
        model, _ = step_response(loop, band, vctrl, vzero, errors[0], errors.size, math.exp(log_gain))
        return float(np.sum((model - errors) ** 2)) / 1e-24

    # Grid first, so that the refinement starts in the right valley
    grid = np.linspace(math.log(GAIN_BOUNDS[0]), math.log(GAIN_BOUNDS[1]), GAIN_GRID)
    costs = [cost(x) for x in grid]
    best = int(np.argmin(costs))
    require(0 < best < GAIN_GRID - 1,
            f"the fitted gain lies at the search bound {math.exp(grid[best]):.3g}, so the loop gains differ too far")
    result = minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                             options={"xatol": 1e-7})
    return math.exp(result.x)


def compare(loop, band, errors, step, vctrl, vzero):
    model, _ = step_response(loop, band, vctrl, vzero, errors[0], errors.size)
    waveform = float(np.max(np.abs(model - errors))) / step * 100
    gain = fit_gain(loop, band, errors, vctrl, vzero)
    figures = {
        "model_waveform_error_pct": waveform,
        "model_gain_error_pct": abs(gain - 1) * 100,
        "model_fitted_gain": gain,
        "model_offset_ps": band.offset * 1e12,
        "model_step_error_pct": max(waveform, abs(gain - 1) * 100),
    }
    width = max(2, len(str(errors.size)))
    for k, value in enumerate(model, start=1):
        figures[f"model_error_ps_{k:0{width}d}"] = value * 1e12
    return figures


# Settling from the preset

def settle_response(loop, band, first_error, cycles):
    # Preset vctrl on the tuning line through the preset point, as the
    # settling run starts, with vctrl sampled half a period after each ref edge
    require(abs(first_error) < loop.period / 2, "the first error must be under half a reference period")
    model = EventLoop(loop, band, (band.f_preset, loop.preset_vctrl))
    start_at_first_edge(model, loop.preset_vctrl, loop.preset_vctrl, first_error)
    samples = []
    for k in range(cycles):
        model.run((k + 0.5) * loop.period)
        samples.append(model.vctrl)
    while len(model.fb_edges) < 2 or model.fb_edges[-1] < model.ref_edges[cycles - 1]:
        model.run(model.time + loop.period)
    errors = nearest_errors(np.array(model.ref_edges[:cycles]), np.array(model.fb_edges))
    return errors, np.array(samples), model


def read_settle_run(path):
    table = read_json(path)
    require(isinstance(table, dict), f"{path} does not hold an object")
    for key in SETTLE_RUN_KEYS:
        require(key in table, f"{path} has no key {key}")
    errors = table["errors_ps"]
    require(isinstance(errors, list) and len(errors) >= SETTLE_HOLD,
            f"errors_ps must be a list of at least {SETTLE_HOLD} numbers")
    values = [finite(value, f"errors_ps[{k}]") for k, value in enumerate(errors)]
    settle_cycles = number(table, "settle_cycles", "run", integer=True)
    require(0 <= settle_cycles <= len(values), "settle_cycles must lie inside the run")
    return np.array(values) * 1e-12, settle_cycles


def compare_settle(loop, band, errors, settle_cycles):
    # The model runs four times as long, so that its final value is its lock
    cycles = max(MODEL_SETTLE_SPAN * errors.size, MODEL_SETTLE_MIN)
    model_errors, vctrl, _ = settle_response(loop, band, errors[0], cycles)
    first, held, final_error, _ = settling(model_errors, vctrl)
    require(held >= SETTLE_HOLD, f"the model does not settle within {cycles} cycles")
    model_time = first * loop.period
    run_time = settle_cycles * loop.period
    return {
        "model_settle_time_us": model_time * 1e6,
        "model_settle_cycles": first,
        "model_final_error_ps": final_error * 1e12,
        "model_settle_difference_us": (run_time - model_time) * 1e6,
        "model_settle_difference_pct": (run_time - model_time) / model_time * 100 if model_time > 0 else 0.0,
    }


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop")
    commands = parser.add_subparsers(dest="command", required=True)
    figures = commands.add_parser("figures", help="bandwidth, phase margin and lock time of both bands")
    figures.add_argument("--params", required=True, help="parameters file from the loop bench")
    step = commands.add_parser("compare", help="phase-step response against a transistor run")
    step.add_argument("--params", required=True, help="parameters file from the loop bench")
    step.add_argument("--band", required=True, choices=BANDS)
    step.add_argument("--run", required=True, help="transistor step run")
    settle = commands.add_parser("settle", help="settling time from the preset against a transistor run")
    settle.add_argument("--params", required=True, help="parameters file from the loop bench")
    settle.add_argument("--band", required=True, choices=BANDS)
    settle.add_argument("--run", required=True, help="settling run of the transistors")
    options = parser.parse_args(argv)

    try:
        if options.command == "figures":
            result = loop_figures(read_params(options.params))
        elif options.command == "settle":
            loop = read_params(options.params, (options.band,), figures=False)
            errors, settle_cycles = read_settle_run(options.run)
            result = compare_settle(loop, loop.bands[options.band], errors, settle_cycles)
        else:
            loop = read_params(options.params, (options.band,), figures=False)
            errors, step_size, vctrl, vzero = read_run(options.run)
            result = compare(loop, loop.bands[options.band], errors, step_size, vctrl, vzero)
    except MeasureError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(format_figures(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
