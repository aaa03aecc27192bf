# Pump bench measurement

import argparse
import sys

import numpy as np

from model.measure import MeasureError, period_mean, read_table, rising_edges

MOVE = 0.2e-3
GRID = 1e-12
SETTLE_BAND = 0.1e-3


def edges(time, value, vdd, falling=False):
    if falling:
        value = vdd - value
    return rising_edges(time, value, vdd / 2, 0.4 * vdd)


def cycle_errors(time, ref, fb, vdd, count):
    # Each ref edge against its nearest fb edge, fb late positive
    ref_edges = edges(time, ref, vdd)
    fb_edges = edges(time, fb, vdd)
    if ref_edges.size < count:
        raise MeasureError(f"{ref_edges.size} ref edges, {count} needed")
    if fb_edges.size == 0:
        raise MeasureError("no fb edges")
    ref_edges = ref_edges[:count]
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(fb_edges.size - 1, 1))
    before = after - 1
    if fb_edges.size == 1:
        nearest = np.zeros(count, dtype=int)
    else:
        nearest = np.where(np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges), after, before)
    return ref_edges, fb_edges[nearest] - ref_edges


def windows(ref_edges, period, time):
    # One reference cycle centred on each ref edge
    starts = ref_edges - period / 2
    stops = ref_edges + period / 2
    if starts[0] < time[0] or stops[-1] > time[-1]:
        raise MeasureError("the table does not cover every cycle's window")
    return starts, stops


def cycle_charges(time, vctrl_mean, vzero_mean, c1, c2, starts, stops):
    # Charge into the filter over each window, from its two capacitors
    vctrl = np.interp(stops, time, vctrl_mean) - np.interp(starts, time, vctrl_mean)
    vzero = np.interp(stops, time, vzero_mean) - np.interp(starts, time, vzero_mean)
    return c1 * vzero + c2 * vctrl


def feedthrough(time, vctrl_mean, start, stop):
    # Peak of vctrl about its mean within one window, with the straight line
    # through the window's ends taken out as the drift
    grid = np.arange(start, stop + GRID / 2, GRID)
    value = np.interp(grid, time, vctrl_mean)
    line = value[0] + (value[-1] - value[0]) * (grid - grid[0]) / (grid[-1] - grid[0])
    rest = value - line
    return float(np.max(np.abs(rest - np.mean(rest))))


def first_move(time, vctrl_mean, start, move=MOVE):
    # Sign of the first departure of vctrl from its value at the start
    if move <= 0:
        raise MeasureError("the move must be positive")
    level = np.interp(start, time, vctrl_mean)
    away = np.flatnonzero((time >= start) & (np.abs(vctrl_mean - level) > move))
    if away.size == 0:
        return 0, float("nan")
    return int(np.sign(vctrl_mean[away[0]] - level)), float(time[away[0]] - start)


def first_move_against(time, vctrl_mean, other_time, other_mean, start, move=MOVE):
    # Sign of the first departure of vctrl from an unstepped copy's vctrl,
    # each taken from its value at the start; both copies share their
    # reference edges, so the pump's periodic dip cancels
    if move <= 0:
        raise MeasureError("the move must be positive")
    if not other_time[0] <= start <= other_time[-1]:
        raise MeasureError("the unstepped copy does not cover the step")
    after = np.flatnonzero((time >= start) & (time <= other_time[-1]))
    own = vctrl_mean[after] - np.interp(start, time, vctrl_mean)
    other = np.interp(time[after], other_time, other_mean) - np.interp(start, other_time, other_mean)
    away = np.flatnonzero(np.abs(own - other) > move)
    if away.size == 0:
        return 0, float("nan")
    index = away[0]
    return int(np.sign(own[index] - other[index])), float(time[after[index]] - start)


def excursion(time, value, start, stop):
    # Largest distance from the value at the window's start
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError("a window holds no samples")
    return float(np.max(np.abs(value[inside] - np.interp(start, time, value))))


def overlap(time, up_b, dn, vdd, starts, stops):
    # Time both output switches conduct in each window: up_b low and dn high
    up_on = edges(time, up_b, vdd, falling=True)
    up_off = edges(time, up_b, vdd)
    dn_on = edges(time, dn, vdd)
    dn_off = edges(time, dn, vdd, falling=True)
    pulses = []
    for start, stop in zip(starts, stops):
        found = []
        for on, off in ((up_on, up_off), (dn_on, dn_off)):
            rise = on[(on >= start) & (on < stop)]
            if rise.size == 0:
                raise MeasureError(f"no switch pulse in the window at {start * 1e9:.3f} ns")
            fall = off[off > rise[0]]
            if fall.size == 0:
                raise MeasureError(f"a switch never opens after {rise[0] * 1e9:.3f} ns")
            found.append((rise[0], fall[0]))
        begin = max(found[0][0], found[1][0])
        end = min(found[0][1], found[1][1])
        if end <= begin:
            raise MeasureError(f"the output switches never conduct together in the window at {start * 1e9:.3f} ns")
        pulses.append(end - begin)
    return np.array(pulses)


def settling_time(time, error, step, stop, band=SETTLE_BAND, final_span=10e-9):
    # Time from a step until error stays within the band of its final value,
    # the mean over the last final_span before stop; None when it never does
    # or still moves by more than the band over that span
    if not time[0] <= step < stop - final_span or stop > time[-1]:
        raise MeasureError("the step and its final span do not fit in the table")
    tail = (time >= stop - final_span) & (time <= stop)
    final = float(np.mean(error[tail]))
    if np.ptp(error[tail]) > band:
        return None, final
    after = (time >= step) & (time <= stop)
    outside = np.flatnonzero(after & (np.abs(error - final) > band))
    if outside.size == 0:
        return 0.0, final
    last = time[outside[-1]]
    if last >= stop - final_span:
        return None, final
    return float(last - step), final


def detector_slope(errors, charges):
    # Least-squares slope of charge against error, and its zero
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size != charges.size or errors.size < 2:
        raise MeasureError("the slope needs at least two errors, each with its charge")
    if np.ptp(errors) <= 0:
        raise MeasureError("the errors do not differ")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise MeasureError(f"the charge falls as fb comes later (slope {slope:.4g} C/s)")
    return float(slope), float(-intercept / slope)


def measure_copies(table, tags, vdd, c1, c2, period, half, count, first, step_cycle, detail, against=None):
    # against: the unstepped copy's time and vctrl, read against the stepped ones
    time = table["time"]
    figures = {}
    for tag in tags:
        ref_edges, errors = cycle_errors(time, table[f"{tag}_ref"], table[f"{tag}_fb"], vdd, count)
        starts, stops = windows(ref_edges, period, time)
        vctrl_mean = period_mean(time, table[f"{tag}_vctrl"], half)
        vzero_mean = period_mean(time, table[f"{tag}_vzero"], half)
        charges = cycle_charges(time, vctrl_mean, vzero_mean, c1, c2, starts, stops)
        for k in range(first, count):
            figures[f"{tag}_error_ps_{k}"] = errors[k] * 1e12
            figures[f"{tag}_charge_fc_{k}"] = charges[k] * 1e15
            figures[f"{tag}_feedthrough_mv_{k}"] = feedthrough(time, vctrl_mean, starts[k], stops[k]) * 1e3
        if step_cycle is not None:
            if not first <= step_cycle < count:
                raise MeasureError(f"the step cycle {step_cycle} lies outside cycles {first} to {count - 1}")
            raw, _ = first_move(time, vctrl_mean, starts[step_cycle])
            figures[f"{tag}_first_move_raw"] = raw
            if against is None:
                raise MeasureError("a stepped copy needs the unstepped copy to be read against")
            other_time, other_vctrl = against
            direction, delay = first_move_against(time, vctrl_mean, other_time, period_mean(other_time, other_vctrl, half),
                                                  starts[step_cycle])
            figures[f"{tag}_first_move"] = direction
            if direction:
                figures[f"{tag}_first_move_ps"] = (starts[step_cycle] + delay - ref_edges[step_cycle]) * 1e12
            figures[f"{tag}_vctrl_start_v"] = float(np.interp(starts[step_cycle], time, vctrl_mean))
        if tag in detail:
            vctrl = table[f"{tag}_vctrl"]
            pulses = overlap(time, table[f"{tag}_upb"], table[f"{tag}_dn"], vdd, starts, stops)
            for k in range(first, count):
                figures[f"{tag}_sp_mv_{k}"] = excursion(time, table[f"{tag}_sp"], starts[k], stops[k]) * 1e3
                figures[f"{tag}_sn_mv_{k}"] = excursion(time, table[f"{tag}_sn"], starts[k], stops[k]) * 1e3
                figures[f"{tag}_vdum_mv_{k}"] = excursion(time, table[f"{tag}_vdum"] - vctrl, starts[k], stops[k]) * 1e3
                figures[f"{tag}_reset_ps_{k}"] = pulses[k] * 1e12
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines


def cycles_main(options):
    tags = [tag for tag in options.tags.split(",") if tag]
    detail = [tag for tag in options.detail.split(",") if tag]
    if not tags or not set(detail) <= set(tags):
        raise MeasureError("give copies, and detail copies among them")
    names = ["time"]
    for tag in tags:
        names += [f"{tag}_{column}" for column in ("ref", "fb", "vctrl", "vzero")]
        if tag in detail:
            names += [f"{tag}_{column}" for column in ("upb", "dn", "sp", "sn", "vdum")]
    table = read_table(options.table, names, names)
    if options.vdd <= 0 or options.c1 <= 0 or options.c2 <= 0 or options.period <= 0 or options.half <= 0:
        raise MeasureError("vdd, c1, c2, the period and the half period must be positive")
    if not 0 <= options.first < options.cycles:
        raise MeasureError(f"the first measured cycle {options.first} lies outside {options.cycles} cycles")
    against = None
    if options.against:
        name = f"{options.against_tag}_vctrl"
        other = read_table(options.against, ["time", name], ["time", name])
        against = (other["time"], other[name])
    elif options.step_cycle is not None:
        raise MeasureError("give the unstepped copy's table with --against for a stepped copy")
    return measure_copies(table, tags, options.vdd, options.c1, options.c2, options.period * 1e-9,
                          options.half * 1e-12, options.cycles, options.first, options.step_cycle, detail, against)


def settle_main(options):
    pairs = [pair.split(":") for pair in options.pairs.split(",") if pair]
    if not pairs or any(len(pair) != 2 for pair in pairs):
        raise MeasureError("give pairs as node:reference")
    names = sorted({"time"} | {name for pair in pairs for name in pair})
    table = read_table(options.table, names, names)
    time = table["time"]
    steps = [float(value) * 1e-9 for value in options.steps.split(",")]
    if len(steps) < 1 or any(b <= a for a, b in zip(steps, steps[1:])):
        raise MeasureError("give the step times in rising order")
    stops = steps[1:] + [time[-1]]
    figures = {}
    for node, reference in pairs:
        error = table[node] - table[reference]
        figures[f"{node}_static_mv"] = float(np.interp(steps[0] - 1e-9, time, error)) * 1e3
        worst = 0.0
        settled = 1
        for step, stop in zip(steps, stops):
            spent, _ = settling_time(time, error, step, stop)
            if spent is None:
                settled = 0
                spent = stop - step
            worst = max(worst, spent)
        figures[f"{node}_settle_ns"] = worst * 1e9
        figures[f"{node}_settled"] = settled
    return figures


def read_state(path, prefix):
    # Node voltages under an instance at the last point of an ASCII raw file;
    # the devices' own inner nodes carry a '#' and are left out
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path} is no ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}: cannot read the variable line {line.strip()!r}")
        names.append((fields[1], fields[2]))

    # Split the values into points of count numbers, the first after its index
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            numbers.append(fields[-1])
    if not numbers or len(numbers) % count:
        raise MeasureError(f"{path}: {len(numbers)} values do not make whole points of {count}")
    try:
        last = [float(value) for value in numbers[-count:]]
    except ValueError:
        raise MeasureError(f"{path}: the last point holds a value that is no number") from None
    state = {}
    for (name, kind), value in zip(names, last):
        inner = name[2:-1] if name.startswith("v(") and name.endswith(")") else ""
        if kind == "voltage" and inner.startswith(prefix) and "#" not in inner:
            state[inner[len(prefix):]] = value
    if not state:
        raise MeasureError(f"{path} holds no node under {prefix}")
    return state


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pump")
    commands = parser.add_subparsers(dest="command", required=True)
    cycles = commands.add_parser("cycles", help="per-cycle error, charge and vctrl of fixture copies")
    cycles.add_argument("--table", required=True)
    cycles.add_argument("--tags", required=True, help="copies, comma separated")
    cycles.add_argument("--detail", default="", help="copies whose switch nodes and gates are in the table")
    cycles.add_argument("--vdd", type=float, required=True, help="V")
    cycles.add_argument("--c1", type=float, required=True, help="filter's integral capacitor, F")
    cycles.add_argument("--c2", type=float, required=True, help="every capacitor on vctrl, F")
    cycles.add_argument("--period", type=float, required=True, help="reference period, ns")
    cycles.add_argument("--half", type=float, required=True, help="half oscillator period, ps")
    cycles.add_argument("--cycles", type=int, required=True, help="reference edges in the run")
    cycles.add_argument("--first", type=int, default=0, help="first cycle to report")
    cycles.add_argument("--step-cycle", type=int, help="cycle from whose start the first move is read")
    cycles.add_argument("--against", help="table of the unstepped copy that the first move is read against")
    cycles.add_argument("--against-tag", default="", help="that copy's tag")
    settle = commands.add_parser("settle", help="static error and settling of nodes after vctrl steps")
    settle.add_argument("--table", required=True)
    settle.add_argument("--pairs", required=True, help="node:reference, comma separated")
    settle.add_argument("--steps", required=True, help="step times, ns, comma separated")
    state = commands.add_parser("state", help="node voltages under one instance at the end of a run")
    state.add_argument("--raw", required=True, help="ASCII raw file")
    state.add_argument("--prefix", required=True, help="instance path, ending in a dot")
    options = parser.parse_args(argv)
    try:
        if options.command == "cycles":
            figures = cycles_main(options)
        elif options.command == "settle":
            figures = settle_main(options)
        else:
            figures = read_state(options.raw, options.prefix.lower())
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
