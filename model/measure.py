# Loop measurement

import argparse
import json
import sys

import numpy as np

COLUMNS = ("time", "ref", "fb", "osc_p", "osc_n", "vctrl", "vzero", "supply")
HOLD_WINDOW = 30e-12
SETTLED_ERROR = 10e-12
SETTLED_CYCLES = 5
SIGN_CYCLES = 2
STATE_LEAD = 100e-12
EVEN_ODD_CYCLES = 10
SETTLE_COLUMNS = ("time", "ref", "fb", "vctrl", "vzero", "up", "dn")
SETTLE_ERROR = 2e-12
SETTLE_VCTRL = 0.5e-3
SETTLE_DRIFT = 0.05e-3
SETTLE_HOLD = 20
FINAL_CYCLES = 10
PRESTEP_CYCLES = 4
EQUILIBRIUM_CYCLES = 30
DRIFT_CYCLES = 30
REST_SKIP = 12
REST_CYCLES = 12


class MeasureError(Exception):
    pass


def read_table(path, columns=COLUMNS, roles=COLUMNS):
    if len(columns) != len(roles):
        raise MeasureError(f"{len(columns)} column names given, {len(roles)} needed")

    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not lines[0].split():
        raise MeasureError(f"{path} has no header line")

    # Map roles to columns
    names = [name.lower() for name in lines[0].split()]
    index = {}
    for role, name in zip(roles, columns):
        found = [i for i, known in enumerate(names) if known == name.lower()]
        if not found:
            raise MeasureError(f"{path} has no column {name}")
        if len(found) > 1:
            raise MeasureError(f"{path} has column {name} more than once")
        index[role] = found[0]

    # Parse rows
    # Blank lines are accepted only after the last row, because a blank line
    # inside a wrdata table starts a second data set.
    rows = []
    blank = 0
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            blank = blank or number
            continue
        if blank:
            raise MeasureError(f"{path} line {blank}: blank line inside the table")
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: cannot parse {line.strip()[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path} has no data rows")

    # Check values and time order
    data = np.array(rows)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path} line {row + 2}: {names[column]} is not a finite number")
    table = {role: data[:, index[role]] for role in roles}
    backwards = np.flatnonzero(np.diff(table["time"]) < 0)
    if backwards.size:
        raise MeasureError(f"{path} line {backwards[0] + 3}: time runs backwards")
    return table


def rising_edges(time, value, level, arm):
    # An edge counts only after the signal has been below arm since the last
    # edge, so that chatter around the level is never taken as a second edge.
    below = value < level
    candidates = np.flatnonzero(below[:-1] & ~below[1:])
    armed = np.maximum.accumulate(np.where(value < arm, np.arange(value.size), -1))
    kept = []
    last = -1
    for i in candidates:
        if armed[i] > last:
            kept.append(i)
            last = i
    i = np.array(kept, dtype=int)

    # Interpolate linearly between samples
    t0, t1 = time[i], time[i + 1]
    v0, v1 = value[i], value[i + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period_mean(time, value, period):
    # Mean of value over one period centred on each time point, from the
    # running integral, so that a ripple at the period or its harmonics
    # drops out; near the table's ends the window is cut to what is there.
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    early = np.maximum(time - period / 2, time[0])
    late = np.minimum(time + period / 2, time[-1])
    span = late - early
    return (np.interp(late, time, integral) - np.interp(early, time, integral)) / span


def measure_loop(table, vdd, ratio, c1, c2, cycles=40, start=0.0, kvco_sign=1, move=0.2e-3, lock_error=0.0):
    if vdd <= 0 or ratio < 1 or c1 < 0 or c2 < 0 or move <= 0:
        raise MeasureError("vdd, ratio and move must be positive, c1 and c2 not negative")
    if cycles < max(SETTLED_CYCLES, EVEN_ODD_CYCLES):
        raise MeasureError(f"at least {max(SETTLED_CYCLES, EVEN_ODD_CYCLES)} cycles are needed, {cycles} asked for")
    if kvco_sign not in (1, -1):
        raise MeasureError(f"Kvco sign must be 1 or -1, not {kvco_sign}")

    time = table["time"]
    if time.size < 2 or start >= time[-1]:
        raise MeasureError("the window is empty")
    window_start = max(start, time[0])

    # Find edges and oscillator periods
    # The oscillator arms at 5% of its median swing below zero, well above
    # numerical ripple and well below any running tank.
    ref = rising_edges(time, table["ref"], vdd / 2, 0.4 * vdd)
    fb = rising_edges(time, table["fb"], vdd / 2, 0.4 * vdd)
    swing = table["osc_p"] - table["osc_n"]
    osc = rising_edges(time, swing, 0.0, -0.05 * np.median(np.abs(swing)))

    ref_before = ref[ref < window_start]
    ref = ref[ref >= window_start]
    ref_cycles = ref.size
    if ref.size < cycles:
        raise MeasureError(f"{ref.size} ref edges in the window, {cycles} needed")
    if fb.size < 2:
        raise MeasureError(f"{fb.size} fb edges in the table, at least 2 needed")
    if osc.size == 0:
        raise MeasureError("no oscillator edges in the table")
    ref = ref[:cycles]
    period = np.median(np.diff(ref))

    # Match each ref edge to its nearest fb edge
    # The fb edge may come before the window start when fb leads, so every
    # fb edge in the table is a candidate.
    after = np.searchsorted(fb, ref)
    match = np.empty(cycles, dtype=int)
    for k, edge in enumerate(ref):
        options = [i for i in (after[k] - 1, after[k]) if 0 <= i < fb.size]
        nearest = min(options, key=lambda i: abs(fb[i] - edge))
        distance = abs(fb[nearest] - edge)
        if after[k] == fb.size and distance > time[-1] - edge:
            raise MeasureError(f"the table ends before the fb edge of cycle {k + 1} can be found")
        if after[k] == 0 and distance > edge - time[0]:
            raise MeasureError(f"the table starts too late to find the fb edge of cycle {k + 1}")
        match[k] = nearest
    error = fb[match] - ref

    # Count oscillator periods per fb interval
    # Cycle 1 needs an earlier fb edge to count from. Rather than judge it on
    # its error alone, the measure fails, and the window must start one
    # reference cycle later.
    if match[0] == 0:
        raise MeasureError("cycle 1 has no earlier fb edge to count oscillator periods from, so the window must start later")
    periods = np.searchsorted(osc, fb[1:], "right") - np.searchsorted(osc, fb[:-1], "right")
    held = (np.abs(error) <= HOLD_WINDOW) & (periods[match - 1] == ratio)
    held_cycles = cycles if held.all() else int(np.argmin(held))

    # Count every fb interval up to the last cycle
    # Extra or missing fb edges between matched ones are counted too.
    count_errors = int(np.count_nonzero(periods[match[0] - 1:match[-1]] != ratio))

    # Read the filter through a mean over half an oscillator period
    # The tank puts a ripple of about 1 mV at twice its frequency on vctrl
    # through the varactor pair, which is no move of the control voltage but
    # would decide the first move and the charge on C2 by its phase. The
    # half period takes that ripple out and keeps a pump dip of 100 ps.
    if osc.size < 2:
        raise MeasureError("one oscillator edge in the table, so the tank's ripple can't be taken out of vctrl")
    osc_period = np.median(np.diff(osc))
    vctrl_mean = period_mean(time, table["vctrl"], osc_period / 2)
    vzero_mean = period_mean(time, table["vzero"], osc_period / 2)

    # Take the charge over the first two cycles
    # Each cycle runs from half a period before its ref edge, so the pump
    # pulses of both cycles fall inside whichever edge leads.
    begin = max(ref[0] - period / 2, time[0])
    end = ref[SIGN_CYCLES] - period / 2
    vzero = np.interp([begin, end], time, vzero_mean)
    vctrl = np.interp([begin, end], time, vctrl_mean)
    charge = c1 * (vzero[1] - vzero[0]) + c2 * (vctrl[1] - vctrl[0])
    wanted = np.sign(error[0]) * kvco_sign

    # Find the first move of vctrl against the loop's own cycle
    # The pump dips vctrl at every pulse's start, so each point is compared
    # with the point one reference edge earlier, aligned on the actual edge
    # spacing (3,980 ps where the reference steps 20 ps early), and the dip
    # cancels. The raw reading against the value at the step is kept beside it.
    if ref_before.size == 0:
        raise MeasureError("no ref edge before the window, so the first move has no cycle to be read against")
    edges = np.concatenate((ref_before[-1:], ref))
    bounds = edges - period / 2
    if bounds[0] - osc_period / 4 < time[0]:
        raise MeasureError("the table starts after the cycle before the step")
    read = np.flatnonzero(time >= begin)
    owner = np.clip(np.searchsorted(bounds, time[read], "right") - 1, 1, edges.size - 1)
    earlier = time[read] - (edges[owner] - edges[owner - 1])
    change = vctrl_mean[read] - np.interp(earlier, time, vctrl_mean)
    away = np.flatnonzero(np.abs(change) > move)
    direction = int(np.sign(change[away[0]])) if away.size else 0
    raw = np.flatnonzero((time >= begin) & (np.abs(vctrl_mean - vctrl[0]) > move))
    raw_direction = int(np.sign(vctrl_mean[raw[0]] - vctrl[0])) if raw.size else 0

    # Judge the sign
    # A zero first error has no sign to correct, so it never counts as right.
    settled_error = np.mean(np.abs(error[-SETTLED_CYCLES:]))
    right_sign = int(charge * wanted > 0 and direction * wanted > 0 and settled_error < SETTLED_ERROR)

    # Errors before the window, each ref edge against its nearest fb edge,
    # taken from the error at which the loop is in lock
    after = np.clip(np.searchsorted(fb, ref_before), 1, fb.size - 1)
    nearest = np.where(np.abs(fb[after] - ref_before) < np.abs(fb[after - 1] - ref_before), after, after - 1)
    before_errors = fb[nearest] - ref_before


    # Sample the filter just ahead of the first edge pair of the window
    state_time = min(ref[0], fb[match[0]]) - STATE_LEAD
    if state_time < time[0]:
        raise MeasureError("the table starts after the state at the step")
    state_vctrl = float(np.interp(state_time, time, vctrl_mean))
    state_vzero = float(np.interp(state_time, time, vzero_mean))

    # Compare even and odd cycles over the last ten
    last = np.arange(cycles - EVEN_ODD_CYCLES, cycles)
    even = error[last[(last + 1) % 2 == 0]]
    odd = error[last[(last + 1) % 2 == 1]]
    even_odd = np.mean(even) - np.mean(odd)

    # Tank amplitude, the swing's rms over each reference cycle
    # A peak read at the loop's step errs by up to about 2 mV; the rms of a
    # whole cycle does not. The frequency follows the amplitude (about
    # -70 kHz per mV at slow), so a tank that still settles moves the loop.
    edges_all = np.concatenate((ref_before, ref))
    amplitude = cycle_rms(time, swing, edges_all, osc)
    before_amplitude = amplitude[:ref_before.size]
    window_amplitude = amplitude[ref_before.size:]

    # Average the supply power
    inside = time > window_start
    t = np.concatenate(([window_start], time[inside]))
    current = np.concatenate(([np.interp(window_start, time, table["supply"])], table["supply"][inside]))
    span = t[-1] - t[0]
    if span <= 0:
        raise MeasureError("the window is empty")
    mean_current = np.sum((current[1:] + current[:-1]) * np.diff(t)) / 2 / span

    # Refuse a negative supply current, because an unflipped source current
    # would otherwise pass any power limit.
    if mean_current <= 0:
        raise MeasureError(f"mean supply current is {mean_current:.4g} A, not drawn from the supply")

    figures = {
        "tran_ref_cycles": ref_cycles,
        "tran_held_cycles": held_cycles,
        "tran_count_errors": count_errors,
        "tran_right_sign": right_sign,
        "tran_error_first_ps": error[0] * 1e12,
        "tran_error_last_mean_ps": settled_error * 1e12,
        "tran_error_max_ps": np.max(np.abs(error)) * 1e12,
        "tran_charge_fc": charge * 1e15,
        "tran_vctrl_move": direction,
        "tran_vctrl_move_raw": raw_direction,
        "tran_step_spacing_ps": (ref[0] - ref_before[-1]) * 1e12,
        "tran_power_mw": mean_current * vdd * 1e3,
        "tran_prewindow_cycles": int(ref_before.size),
        "tran_prewindow_max_ps": np.max(np.abs(before_errors - lock_error)) * 1e12,
        "tran_prewindow_last_ps": before_errors[-1] * 1e12,
        "tran_state_time_ns": state_time * 1e9,
        "tran_state_vctrl_v": state_vctrl,
        "tran_state_vzero_v": state_vzero,
        "tran_vctrl_minus_vzero_mv": (state_vctrl - state_vzero) * 1e3,
        "tran_even_odd_ps": even_odd * 1e12,
    }

    # Drift and settled error of the last cycles before the step, each from
    # pairs of cycles so that the halvers' even-odd pattern cancels; a run
    # with fewer lead-in cycles has neither, and the bench then fails
    if before_errors.size >= PRESTEP_CYCLES:
        last_pair = np.mean(before_errors[-2:])
        figures["tran_prestep_offset_ps"] = last_pair * 1e12
        figures["tran_prestep_drift_ps"] = (last_pair - np.mean(before_errors[-4:-2])) / 2 * 1e12
    figures["tran_amplitude_mv"] = window_amplitude[0] * 1e3
    figures["tran_amplitude_window_drift_mv"] = line_slope(window_amplitude) * 1e3
    figures["tran_amplitude_window_change_mv"] = (window_amplitude[-1] - window_amplitude[0]) * 1e3
    if before_amplitude.size >= PRESTEP_CYCLES:
        figures["tran_amplitude_prestep_drift_mv"] = line_slope(before_amplitude[-PRESTEP_CYCLES:]) * 1e3

    # Time of each first move after the step's reference edge, where there is one
    if away.size:
        figures["tran_vctrl_move_ps"] = (time[read[away[0]]] - ref[0]) * 1e12
    if raw.size:
        figures["tran_vctrl_move_raw_ps"] = (time[raw[0]] - ref[0]) * 1e12

    width = max(2, len(str(cycles)))
    for k, value in enumerate(error, start=1):
        figures[f"tran_error_ps_{k:0{width}d}"] = value * 1e12
    return figures


def cycle_rms(time, value, edges, periods):
    # Root mean square of value over the whole periods (between rising edges
    # in periods) that lie between each pair of neighbouring edges, since a
    # reference cycle that the step shortens holds no whole number of them
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] ** 2 + value[:-1] ** 2) * np.diff(time))))
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("the table does not hold the cycles whose rms is asked for")
    first = periods[np.minimum(np.searchsorted(periods, edges[:-1]), periods.size - 1)]
    last = periods[np.maximum(np.searchsorted(periods, edges[1:], "right") - 1, 0)]
    if np.any(last <= first):
        raise MeasureError("a cycle holds no whole period of the swing")
    return np.sqrt((np.interp(last, time, integral) - np.interp(first, time, integral)) / (last - first))


def line_slope(values):
    # Least-squares slope a step of a sequence
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("a slope needs at least two values")
    return float(np.polyfit(np.arange(values.size), values, 1)[0])


def gate_kick(time, value, period, start, stop, tau=None):
    # Displacement that the tank's start-up leaves on a slow bias node, as
    # the exponential through its cycle means from start to stop, taken back
    # to the table's start, and its time constant. The node relaxes to its
    # operating point, the table's first value, or with a known time
    # constant to the operating point given in place of the first value.
    if not time[0] < start < stop <= time[-1] or period <= 0:
        raise MeasureError("the fit's span does not lie in the table")
    edges = np.arange(start, stop + period / 2, period)
    edges = edges[edges <= stop]
    if edges.size < 4:
        raise MeasureError("the fit needs at least three whole cycles")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    means = np.diff(np.interp(edges, time, integral)) / period
    middles = edges[:-1] + period / 2
    if tau is not None:
        operating_point, tau = tau
        if tau <= 0:
            raise MeasureError("the time constant must be positive")
        decay = np.exp(-middles / tau)
        return float(np.dot(means - operating_point, decay) / np.dot(decay, decay)), float(tau)
    away = means - value[0]
    if np.all(np.abs(away) < 20e-6):
        return 0.0, float("inf")
    if not (np.all(away > 0) or np.all(away < 0)):
        raise MeasureError("the node crosses its operating point within the fit, so no single exponential fits it")
    slope, intercept = np.polyfit(middles, np.log(np.abs(away)), 1)
    if slope >= 0:
        raise MeasureError("the node's displacement does not decay within the fit")
    return float(np.sign(away[0]) * np.exp(intercept)), float(-1 / slope)


def run_record(figures, cycles, step):
    # Transistor response for the model comparison
    if not np.isfinite(step) or step <= 0:
        raise MeasureError(f"the step must be a positive number of ps, not {step}")
    width = max(2, len(str(cycles)))
    return {
        "errors_ps": [float(figures[f"tran_error_ps_{k:0{width}d}"]) for k in range(1, cycles + 1)],
        "step_ps": float(step),
        "vctrl_v": float(figures["tran_state_vctrl_v"]),
        "vzero_v": float(figures["tran_state_vzero_v"]),
    }


# Settling run

def nearest_errors(ref, fb):
    # Each ref edge against its nearest fb edge
    if fb.size < 2:
        raise MeasureError(f"{fb.size} fb edges, at least 2 needed")
    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    nearest = np.where(np.abs(fb[after] - ref) < np.abs(fb[after - 1] - ref), after, after - 1)
    return fb[nearest] - ref


def settling(errors, vctrl, hold=SETTLE_HOLD):
    # First cycle from which both the error and vctrl stay near their final
    # values, the means of the last cycles, to the end of the record
    errors = np.asarray(errors, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if errors.size != vctrl.size:
        raise MeasureError(f"{errors.size} errors and {vctrl.size} vctrl samples")
    if errors.size < max(hold, FINAL_CYCLES, DRIFT_CYCLES):
        raise MeasureError(f"{errors.size} cycles, at least {max(hold, FINAL_CYCLES, DRIFT_CYCLES)} needed")
    final_error = float(np.mean(errors[-FINAL_CYCLES:]))
    final_vctrl = float(np.mean(vctrl[-FINAL_CYCLES:]))
    near = (np.abs(errors - final_error) <= SETTLE_ERROR) & (np.abs(vctrl - final_vctrl) <= SETTLE_VCTRL)
    outside = np.flatnonzero(~near)
    first = int(outside[-1]) + 1 if outside.size else 0
    return first, errors.size - first, final_error, final_vctrl


def drift(values, hold=SETTLE_HOLD, cycles=DRIFT_CYCLES):
    # Change over the hold of a straight line fitted to the last cycles,
    # never fewer than DRIFT_CYCLES of them
    count = max(hold, cycles)
    if len(values) < count:
        raise MeasureError(f"{len(values)} cycles, {count} needed for the drift")
    tail = np.asarray(values[-count:], dtype=float)
    index = np.arange(tail.size)
    return float(np.polyfit(index, tail, 1)[0] * (hold - 1))


def reset_pulses(time, up, dn, ref, period, vdd):
    # Overlap of up and dn in each cycle, the detector's reset pulse
    level = vdd / 2
    up_rise = rising_edges(time, up, level, 0.4 * vdd)
    dn_rise = rising_edges(time, dn, level, 0.4 * vdd)
    up_fall = rising_edges(time, vdd - up, level, 0.4 * vdd)
    dn_fall = rising_edges(time, vdd - dn, level, 0.4 * vdd)
    pulses = []
    for edge in ref:
        start, stop = edge - period / 2, edge + period / 2
        rises = [edges[(edges >= start) & (edges < stop)] for edges in (up_rise, dn_rise)]
        if not all(r.size for r in rises):
            raise MeasureError(f"no up and dn pulse pair in the cycle at {edge * 1e9:.3f} ns")
        begin = max(rises[0][0], rises[1][0])
        falls = [edges[edges > r[0]] for edges, r in ((up_fall, rises[0]), (dn_fall, rises[1]))]
        if not all(f.size for f in falls):
            raise MeasureError(f"up or dn never falls after the cycle at {edge * 1e9:.3f} ns")
        end = min(falls[0][0], falls[1][0])
        if end <= begin:
            raise MeasureError(f"up and dn do not overlap in the cycle at {edge * 1e9:.3f} ns")
        pulses.append(end - begin)
    return np.array(pulses)


def whole_cycles(table, vdd):
    # Edges of ref and fb, and the ref edges of the cycles whose middle lies in the table
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    time = table["time"]
    ref = rising_edges(time, table["ref"], vdd / 2, 0.4 * vdd)
    fb = rising_edges(time, table["fb"], vdd / 2, 0.4 * vdd)
    if ref.size < 2:
        raise MeasureError(f"{ref.size} ref edges in the table, at least 2 needed")
    period = float(np.median(np.diff(ref)))
    return time, ref[ref + period / 2 <= time[-1]], fb, period


def measure_settle(table, vdd, hold=SETTLE_HOLD):
    time, ref, fb, period = whole_cycles(table, vdd)
    errors = nearest_errors(ref, fb)

    # Sample the filter half a period after each ref edge, between pulses
    middle = ref + period / 2
    vctrl = np.interp(middle, time, table["vctrl"])
    vzero = np.interp(middle, time, table["vzero"])
    first, held, final_error, final_vctrl = settling(errors, vctrl, hold)
    vzero_drift = drift(vzero, hold)
    locked = int(held >= hold and abs(final_error) <= HOLD_WINDOW and abs(vzero_drift) <= SETTLE_DRIFT)

    # Reset pulse and even-odd pattern of the last cycles
    pulse = reset_pulses(time, table["up"], table["dn"], ref[-FINAL_CYCLES:], period, vdd)
    last = errors[-FINAL_CYCLES:]
    even_odd = float(np.mean(last[::2]) - np.mean(last[1::2]))
    *_, scatter = even_odd_line(errors[-DRIFT_CYCLES:])

    figures = {
        "settle_locked": locked,
        "settle_time_us": (ref[first] - ref[0]) * 1e6 if first < ref.size else (ref[-1] - ref[0]) * 1e6,
        "settle_cycles": first,
        "settle_held_cycles": held,
        "settle_run_cycles": int(ref.size),
        "settle_first_error_ps": errors[0] * 1e12,
        "settle_error_max_ps": float(np.max(np.abs(errors))) * 1e12,
        "settle_final_error_ps": final_error * 1e12,
        "settle_final_vctrl_v": final_vctrl,
        "settle_vzero_drift_mv": vzero_drift * 1e3,
        "settle_error_drift_ps": drift(errors, hold) * 1e12,
        "settle_even_odd_ps": even_odd * 1e12,
        "settle_error_scatter_ps": scatter * 1e12,
        "settle_reset_pulse_ps": float(np.mean(pulse)) * 1e12,
    }
    record = {
        "errors_ps": [float(value) * 1e12 for value in errors],
        "vctrl_v": [float(value) for value in vctrl],
        "settle_cycles": first,
        "held_cycles": held,
        "offset_ps": final_error * 1e12,
        "reset_pulse_ps": figures["settle_reset_pulse_ps"],
    }
    return figures, record


def even_odd_line(values):
    # Straight line with an even-odd term, fitted by least squares: the
    # slope a cycle, the line's value at the last cycle, the pattern's size
    # and the rms scatter about the fit, over the points less the three terms
    values = np.asarray(values, dtype=float)
    if values.size < 4:
        raise MeasureError(f"{values.size} cycles, at least 4 needed for a line with an even-odd term")
    index = np.arange(values.size)
    basis = np.column_stack((np.ones(values.size), index, np.where(index % 2, -1.0, 1.0)))
    (level, slope, pattern), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ np.array([level, slope, pattern])
    scatter = np.sqrt(np.sum(residual**2) / (values.size - 3))
    return float(slope), float(level + slope * index[-1]), float(2 * pattern), float(scatter)


def cycle_charges(time, ref, period, vzero, vctrl, c1, c_vctrl):
    # Net charge of each cycle but the first, from the filter half a period
    # after each ref edge, where both switches are idle
    middle = ref + period / 2
    zero = np.interp(middle, time, vzero)
    control = np.interp(middle, time, vctrl)
    return c1 * np.diff(zero) + c_vctrl * np.diff(control)


def measure_equilibrium(table, vdd, cycles=EQUILIBRIUM_CYCLES):
    # Error and vzero over the last cycles of a free loop, for its stop rule
    if cycles < 30 or cycles % 2:
        raise MeasureError(f"the fit needs an even number of at least 30 cycles, not {cycles}")
    time, ref, fb, period = whole_cycles(table, vdd)
    if ref.size < cycles:
        raise MeasureError(f"{ref.size} whole cycles in the table, {cycles} needed")
    errors = nearest_errors(ref, fb)
    vzero = np.interp(ref + period / 2, time, table["vzero"])
    vctrl = np.interp(ref + period / 2, time, table["vctrl"])
    error_slope, offset, even_odd, scatter = even_odd_line(errors[-cycles:])
    vzero_slope, *_ = even_odd_line(vzero[-cycles:])
    pulse = reset_pulses(time, table["up"], table["dn"], ref[-cycles:], period, vdd)
    return {
        "eq_cycles": int(ref.size),
        "eq_last_ref_ns": float(ref[-1]) * 1e9,
        "eq_error_drift_ps": error_slope * 1e12,
        "eq_vzero_drift_uv": vzero_slope * 1e6,
        "eq_offset_ps": offset * 1e12,
        "eq_even_odd_ps": even_odd * 1e12,
        "eq_error_scatter_ps": scatter * 1e12,
        "eq_error_max_ps": float(np.max(np.abs(errors))) * 1e12,
        "eq_vctrl_v": float(np.mean(vctrl[-2:])),
        "eq_vzero_v": float(np.mean(vzero[-2:])),
        "eq_reset_pulse_ps": float(np.mean(pulse)) * 1e12,
    }


def measure_rest(table, vdd, c1, c_vctrl, skip=REST_SKIP):
    # Error at which the cycles of a free loop would put no net charge on
    # the filter: a line of each cycle's charge against its error, fitted
    # to the cycles after the pump's own start, crosses zero there
    if c1 <= 0 or c_vctrl < 0:
        raise MeasureError("c1 must be positive and c_vctrl not negative")
    time, ref, fb, period = whole_cycles(table, vdd)
    if ref.size < skip + REST_CYCLES + 1:
        raise MeasureError(f"{ref.size} whole cycles in the table, {skip + REST_CYCLES + 1} needed")
    errors = nearest_errors(ref, fb)[skip + 1:]
    charges = cycle_charges(time, ref, period, table["vzero"], table["vctrl"], c1, c_vctrl)[skip:]
    # A run that has barely moved gives a slope near zero or below it, and
    # then no error of no net charge: the gain is printed alone, and the
    # caller does not restart on it
    slope, intercept = np.polyfit(errors, charges, 1)
    figures = {
        "rest_gain_fc_per_ps": slope * 1e3,
        "rest_error_spread_ps": float(np.ptp(errors)) * 1e12,
        "rest_error_last_ps": float(errors[-1]) * 1e12,
        "rest_cycles": int(errors.size),
    }
    if slope > 0:
        figures["rest_offset_ps"] = -intercept / slope * 1e12
    return figures


def startup_charge(time, current, start, stop, step=1e-12):
    # Charge that a held node's source takes apart from its steady current:
    # the intercept of a straight line fitted to the running charge between
    # start and stop, on an even grid so that ripple averages out. The lag is
    # how long the charge comes after the table's start: the time integral
    # of the part not yet delivered, over the whole.
    if not time[0] < start < stop <= time[-1]:
        raise MeasureError("the fit's span does not lie in the table")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    grid = np.arange(start, stop, step)
    slope, intercept = np.polyfit(grid, np.interp(grid, time, charge), 1)
    if intercept == 0:
        raise MeasureError("no start-up charge to take a lag from")
    early = np.arange(time[0], start, step)
    delivered = (np.interp(early, time, charge) - slope * (early - time[0])) / intercept
    lag = float(np.sum(1 - delivered) * step)
    return float(intercept), float(slope), lag


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines


def settle_table_command(commands, name, summary):
    # Command on a table of the accumulator decks
    command = commands.add_parser(name, help=summary)
    command.add_argument("--table", required=True, help="ngspice wrdata table")
    command.add_argument("--vdd", type=float, required=True, help="supply voltage, V")
    command.add_argument("--columns", default=",".join(SETTLE_COLUMNS),
                         help="column names in the order " + ",".join(SETTLE_COLUMNS))
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="closed-loop transistor run")
    loop.add_argument("--table", required=True, help="ngspice wrdata table")
    loop.add_argument("--vdd", type=float, required=True, help="supply voltage, V")
    loop.add_argument("--ratio", type=int, required=True, help="division ratio N")
    loop.add_argument("--c1", type=float, required=True, help="filter C1, F")
    loop.add_argument("--c2", type=float, required=True, help="filter C2, F")
    loop.add_argument("--columns", default=",".join(COLUMNS), help="column names in the order " + ",".join(COLUMNS))
    loop.add_argument("--cycles", type=int, default=40)
    loop.add_argument("--start-ns", type=float, default=0.0)
    loop.add_argument("--kvco-sign", type=int, default=1, choices=(1, -1))
    loop.add_argument("--move-mv", type=float, default=0.2, help="vctrl excursion taken as its first move")
    loop.add_argument("--lock-error-ps", type=float, default=0.0, help="error in lock, the static offset, ps")
    loop.add_argument("--run-json", help="write the errors and the state at the step here, for the model")
    loop.add_argument("--step-ps", type=float, help="applied phase step, ps, for --run-json")
    settle = settle_table_command(commands, "settle", "settling run from the preset")
    settle.add_argument("--run-json", help="write the errors and the final state here, for the model")
    equilibrium = settle_table_command(commands, "equilibrium", "drift of a free loop over its last cycles")
    equilibrium.add_argument("--cycles", type=int, default=EQUILIBRIUM_CYCLES, help="cycles of the fit, even")
    rest = settle_table_command(commands, "rest", "error of no net charge, from a free loop's cycles")
    rest.add_argument("--c1", type=float, required=True, help="filter C1, F")
    rest.add_argument("--c-vctrl", type=float, required=True, help="capacitance on vctrl, F")
    rest.add_argument("--skip", type=int, default=REST_SKIP, help="cycles of the pump's own start left out")
    kick = commands.add_parser("kick", help="start-up displacement of a slow bias node")
    kick.add_argument("--table", required=True, help="ngspice wrdata table")
    kick.add_argument("--column", required=True, help="the node's voltage")
    kick.add_argument("--period-ns", type=float, required=True, help="reference period of the cycle means")
    kick.add_argument("--from-ns", type=float, required=True)
    kick.add_argument("--to-ns", type=float, required=True)
    kick.add_argument("--operating-point", type=float, help="V, with --tau-ns: the node's rest for a run started off it")
    kick.add_argument("--tau-ns", type=float, help="known time constant, with --operating-point")
    charge = commands.add_parser("charge", help="start-up charge into a held node")
    charge.add_argument("--table", required=True, help="ngspice wrdata table")
    charge.add_argument("--column", required=True, help="the holding source's current, into the node's side")
    charge.add_argument("--from-ns", type=float, required=True)
    charge.add_argument("--to-ns", type=float, required=True)
    options = parser.parse_args(argv)

    if options.command == "charge":
        try:
            table = read_table(options.table, ("time", options.column), ("time", "current"))
            total, steady, lag = startup_charge(table["time"], table["current"], options.from_ns * 1e-9,
                                                options.to_ns * 1e-9)
        except MeasureError as error:
            print(f"measure failed: {error}", file=sys.stderr)
            return 1
        print(f"startup_charge_fc = {total * 1e15:.6g}\nsteady_current_ua = {steady * 1e6:.6g}\n"
              f"startup_lag_ns = {lag * 1e9:.6g}")
        return 0
    if options.command == "kick":
        try:
            table = read_table(options.table, ("time", options.column), ("time", "value"))
            known = None
            if (options.operating_point is None) != (options.tau_ns is None):
                raise MeasureError("give both --operating-point and --tau-ns, or neither")
            if options.tau_ns is not None:
                known = (options.operating_point, options.tau_ns * 1e-9)
            size, tau = gate_kick(table["time"], table["value"], options.period_ns * 1e-9, options.from_ns * 1e-9,
                                  options.to_ns * 1e-9, known)
        except MeasureError as error:
            print(f"measure failed: {error}", file=sys.stderr)
            return 1
        print(f"operating_point_v = {table['value'][0]:.8g}\nkick_mv = {size * 1e3:.6g}")
        if np.isfinite(tau):
            print(f"kick_tau_ns = {tau * 1e9:.6g}")
        return 0
    if options.command == "settle":
        return settle_main(options)
    if options.command in ("equilibrium", "rest"):
        try:
            table = read_table(options.table, options.columns.split(","), SETTLE_COLUMNS)
            if options.command == "rest":
                figures = measure_rest(table, options.vdd, options.c1, options.c_vctrl, options.skip)
            else:
                figures = measure_equilibrium(table, options.vdd, options.cycles)
        except MeasureError as error:
            print(f"measure failed: {error}", file=sys.stderr)
            return 1
        print("\n".join(format_figures(figures)))
        return 0
    try:
        table = read_table(options.table, options.columns.split(","))
        figures = measure_loop(
            table,
            vdd=options.vdd,
            ratio=options.ratio,
            c1=options.c1,
            c2=options.c2,
            cycles=options.cycles,
            start=options.start_ns * 1e-9,
            kvco_sign=options.kvco_sign,
            move=options.move_mv * 1e-3,
            lock_error=options.lock_error_ps * 1e-12,
        )
        if options.run_json:
            if options.step_ps is None:
                raise MeasureError("--run-json needs --step-ps")
            record = run_record(figures, options.cycles, options.step_ps)
            try:
                with open(options.run_json, "w") as handle:
                    json.dump(record, handle, indent=1)
            except OSError as error:
                raise MeasureError(f"cannot write {options.run_json}: {error.strerror}") from None
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(format_figures(figures)))
    return 0


def write_json(path, record):
    try:
        with open(path, "w") as handle:
            json.dump(record, handle, indent=1)
    except OSError as error:
        raise MeasureError(f"cannot write {path}: {error.strerror}") from None


def settle_main(options):
    try:
        table = read_table(options.table, options.columns.split(","), SETTLE_COLUMNS)
        figures, record = measure_settle(table, options.vdd)
        if options.run_json:
            write_json(options.run_json, record)
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
