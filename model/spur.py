# Reference spur

import argparse
import cmath
import math
import re
import sys

import numpy as np

COLUMNS = ("time", "ref", "fb", "vctrl", "vzero", "lead")
COMPARE_MARGIN_DB = 25.0
MOS_MODEL = re.compile(r"sg13_(lv|hv)_(n|p)mos")


class SpurError(Exception):
    pass


# Extraction signature

def subcircuit(text, name):
    """Body lines of subcircuit NAME, continuation lines joined, or None."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if body is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
                body = []
        elif keyword == ".ends":
            return body
        elif not keyword.startswith("*"):
            body.append(line)
    return None


def defined_subcircuits(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def extraction_problem(text, name):
    """None for a cell that signoff's extraction wrote, else what gives the
    schematic away. signoff writes the extracted cell flat and adds
    pre_layout=0 to every kit MOS device of it, which no schematic here
    carries."""
    body = subcircuit(text, name)
    if body is None:
        return f"the netlist has no {name} subcircuit"
    defined = defined_subcircuits(text)
    devices = 0
    for line in body:
        fields = line.split()
        if fields[0][0].lower() != "x":
            continue
        models = [field for field in fields[1:] if "=" not in field]
        model = models[-1].lower() if models else ""
        if MOS_MODEL.fullmatch(model):
            devices += 1
            if not re.search(r"(?i)\bpre_layout\s*=\s*0\b", line):
                return f"{name} device {fields[0]} has no pre_layout=0, so {name} is the schematic"
        elif model in defined or model.startswith("sg13g2_"):
            return f"{name} instantiates the subcircuit {model}, so it is not the flat extraction"
    if not devices:
        return f"{name} holds no MOS device"
    return None


# Table

def read_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpurError(f"cannot read {path}: {error}") from None
    names = [name.lower() for name in header]
    table = {}
    for column in COLUMNS:
        if names.count(column) != 1:
            raise SpurError(f"{path} needs exactly one column {column}")
        table[column] = data[:, names.index(column)]
    if len(table["time"]) < 2 or np.any(np.diff(table["time"]) <= 0):
        raise SpurError(f"{path}: time does not rise")
    return table


def rising_edges(time, values, threshold):
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# Fourier amplitude and sideband

def clipped(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, v


def fourier_amplitude(time, values, frequency, start, stop, block=None):
    """Amplitude of the sinusoid at FREQUENCY in the samples between START
    and STOP, with the samples joined by straight lines, as ngspice's
    interpolation gives them. The span must hold a whole number of periods.
    With BLOCK, the period of the steady pattern, a slow drift is taken out
    first: a quadratic fitted to the means of whole blocks, which the
    pattern itself leaves alone."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise SpurError(f"the span holds {periods:.6f} periods of {frequency:.6g} Hz, not a whole number")

    # Clip to the span
    if start < time[0] or stop > time[-1]:
        raise SpurError("the span runs past the table")
    t, v = clipped(time, values, start, stop)

    if block is not None:
        count = (stop - start) / block
        if abs(count - round(count)) > 1e-6 or round(count) < 3:
            raise SpurError(f"the span holds {count:.6f} blocks, not a whole number of three or more")
        count = round(count)
        centres = []
        means = []
        for index in range(count):
            begin = start + index * block
            block_t, block_v = clipped(t, v, begin, begin + block)
            centres.append(begin + block / 2)
            means.append(np.trapezoid(block_v, block_t) / block)
        centres = np.array(centres)
        scale = stop - start
        drift = np.polyfit((centres - start) / scale, means, 2 if count >= 4 else 1)
        v = v - np.polyval(drift, (t - start) / scale)

    # Integral of each straight piece times exp(-j w t), exactly
    omega = 2 * math.pi * frequency
    t0, t1 = t[:-1], t[1:]
    v0, v1 = v[:-1], v[1:]
    h = t1 - t0
    e0 = np.exp(-1j * omega * t0)
    e1 = np.exp(-1j * omega * t1)
    slope = (v1 - v0) / h
    pieces = (v0 * e0 - v1 * e1) / (1j * omega) + slope * (e1 - e0) / (omega**2)
    coefficient = 2 * pieces.sum() / (stop - start)
    return abs(coefficient), cmath.phase(coefficient)


def sideband_dbc(kvco_hz_per_v, amplitude_v, offset_hz):
    """Narrowband FM: the ripple A at fm gives beta = Kvco A / fm, and each
    sideband lies at beta / 2 under the carrier."""
    beta = kvco_hz_per_v * amplitude_v / offset_hz
    if beta <= 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def phase_sideband_dbc(carrier_hz, lead_amplitude_s):
    beta = 2 * math.pi * carrier_hz * lead_amplitude_s
    if beta <= 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


# Per-cycle phase error

def cycle_errors(table, threshold, start, stop):
    """Feedback edge less reference edge, for each reference edge in the span."""
    ref = rising_edges(table["time"], table["ref"], threshold)
    fb = rising_edges(table["time"], table["fb"], threshold)
    ref = ref[(ref > start) & (ref < stop)]
    if len(ref) < 2 or len(fb) == 0:
        raise SpurError("too few reference or feedback edges in the span")
    errors = []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        errors.append(nearest - edge)
    return ref, np.array(errors)


def line_fit(x, y):
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def observer_gain(frequency, lead_tau):
    """Amplitude of a leaky integrator of time constant LEAD_TAU against an
    ideal one, at FREQUENCY."""
    if lead_tau is None:
        return 1.0
    wt = 2 * math.pi * frequency * lead_tau
    return wt / math.sqrt(1 + wt**2)


def spur_figures(table, kvco, reference_hz, ratio, start, cycles, vdd, c1, lead_tau=None):
    if cycles < 2 or cycles % 2:
        raise SpurError(f"the span must hold an even number of reference cycles, not {cycles}")
    period = 1 / reference_hz
    stop = start + cycles * period
    time = table["time"]
    figures = {}

    # Ripple of vctrl at the reference and at half of it, and the same
    # sidebands from the integrated phase as a cross-check, both with what
    # is left of the loop's slow drift taken out
    for suffix, frequency, spur in (("ref", reference_hz, "ref_spur"), ("half", reference_hz / 2, "spur_half")):
        amplitude, _ = fourier_amplitude(time, table["vctrl"], frequency, start, stop, block=2 * period)
        lead, _ = fourier_amplitude(time, table["lead"] * 1e-12, frequency, start, stop, block=2 * period)
        lead /= observer_gain(frequency, lead_tau)
        figures[f"{spur}_dbc"] = sideband_dbc(kvco, amplitude, frequency)
        figures[f"{spur}_phase_dbc"] = phase_sideband_dbc(ratio * reference_hz, lead)
        figures[f"ripple_{suffix}_uv"] = amplitude * 1e6

    # Numerical floor of both estimates at the reference
    # A settled loop repeats every two reference cycles, so the window's
    # bins off the multiples of half the reference hold only what the
    # time steps, the interpolation and the drift's residue leave. The
    # largest of the four bins beside the reference is each estimate's
    # floor. An error of that size can add to a spur in any phase, so two
    # estimates agree within 1 dB, each within 0.5 dB, only where the spur
    # lies at least 25 dB (a ratio of 1 / (10^(0.5/20) - 1)) over the floor.
    floors = []
    for column, convert in (("vctrl", lambda a: sideband_dbc(kvco, a, reference_hz)),
                            ("lead", lambda a: phase_sideband_dbc(ratio * reference_hz, a * 1e-12))):
        worst = 0.0
        for bin_offset in (-2, -1, 1, 2):
            frequency = reference_hz * (1 + bin_offset / cycles)
            amplitude, _ = fourier_amplitude(time, table[column], frequency, start, stop, block=2 * period)
            if column == "lead":
                amplitude /= observer_gain(frequency, lead_tau)
            worst = max(worst, amplitude)
        floors.append(convert(worst))
    figures["ref_spur_floor_dbc"] = floors[0]
    figures["ref_spur_phase_floor_dbc"] = floors[1]
    floor = max(floors)
    above = min(figures["ref_spur_dbc"], figures["ref_spur_phase_dbc"]) - floor
    figures["ref_spur_compared"] = 1 if above >= COMPARE_MARGIN_DB else 0

    # Phase error over the span: mean, drift of a line fit, even-odd pattern
    # The drift is fitted to the means of cycle pairs, which the halvers'
    # even-odd pattern leaves alone
    edges, errors = cycle_errors(table, vdd / 2, start, stop)
    if len(errors) != cycles:
        raise SpurError(f"{len(errors)} reference edges in a span of {cycles} cycles")
    slope, _ = line_fit(edges.reshape(-1, 2).mean(axis=1), errors.reshape(-1, 2).mean(axis=1))
    figures["offset_ps"] = errors.mean() * 1e12
    figures["error_drift_ps"] = slope * (stop - start) * 1e12
    figures["even_odd_ps"] = (errors[0::2].mean() - errors[1::2].mean()) * 1e12
    figures["error_cycles"] = len(errors)

    # Integral node: a steady slope is a DC current into C1
    inside = (time >= start) & (time <= stop)
    slope, _ = line_fit(time[inside], table["vzero"][inside])
    figures["vzero_drift_uv"] = slope * (stop - start) * 1e6
    figures["filter_dc_current_na"] = slope * c1 * 1e9
    figures["vctrl_mean_v"] = np.mean(np.interp(np.linspace(start, stop, 4001), time, table["vctrl"]))
    return figures


FORMATS = {"error_cycles": "%d", "ref_spur_compared": "%d"}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {FORMATS.get(name, '%.6g') % value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.spur")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("extracted", help="fail unless each cell is signoff's extraction")
    check.add_argument("--netlist", required=True)
    check.add_argument("--cell", action="append", required=True)
    figures = commands.add_parser("figures", help="spur figures of a run in lock")
    figures.add_argument("--table", required=True)
    figures.add_argument("--kvco", type=float, required=True, help="Hz/V")
    figures.add_argument("--reference-hz", type=float, required=True)
    figures.add_argument("--ratio", type=int, required=True)
    figures.add_argument("--start-ns", type=float, required=True)
    figures.add_argument("--cycles", type=int, required=True)
    figures.add_argument("--vdd", type=float, required=True)
    figures.add_argument("--c1", type=float, required=True)
    figures.add_argument("--lead-tau-ns", type=float, help="time constant of a leaky phase observer")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "extracted":
            try:
                with open(arguments.netlist) as handle:
                    text = handle.read()
            except OSError as error:
                raise SpurError(f"cannot read {arguments.netlist}: {error.strerror}") from None
            problems = [problem for cell in arguments.cell if (problem := extraction_problem(text, cell))]
            if problems:
                raise SpurError("; ".join(problems))
            print(f"extracted: {' '.join(arguments.cell)}")
        else:
            table = read_table(arguments.table)
            print_figures(spur_figures(table, arguments.kvco, arguments.reference_hz, arguments.ratio,
                                       arguments.start_ns * 1e-9, arguments.cycles, arguments.vdd, arguments.c1,
                                       None if arguments.lead_tau_ns is None else arguments.lead_tau_ns * 1e-9))
    except SpurError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
