# Datasheet plots

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.measure import MeasureError, read_table, rising_edges


def lock_transient(table_path, vdd, start_ns, output, run):
    table = read_table(table_path)
    time = table["time"]
    ref = rising_edges(time, table["ref"], vdd / 2, 0.4 * vdd)
    fb = rising_edges(time, table["fb"], vdd / 2, 0.4 * vdd)
    ref = ref[ref >= start_ns * 1e-9]
    if ref.size < 2 or fb.size < 2:
        raise MeasureError("too few edges to plot")

    # Pair each reference edge with its nearest feedback edge
    nearest = np.abs(fb[None, :] - ref[:, None]).argmin(axis=1)
    error_ps = (fb[nearest] - ref) * 1e12

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(np.arange(1, ref.size + 1), error_ps, "o-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("fb − ref (ps)")
    upper.set_title(f"20 ps phase step at 7.5 GHz, {run}", fontsize=9)
    inside = time >= ref[0] - 2e-9
    cycles = (time[inside] - ref[0]) / np.median(np.diff(ref)) + 1
    lower.plot(cycles, table["vctrl"][inside] * 1e3, linewidth=0.8)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def tuning_curves(log_path, output, run):
    values = {}
    for line in Path(log_path).read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError:
                continue

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6))
    for axis, band, channel in ((axes[0], "low", (3900, 4100)), (axes[1], "high", (7312.5, 7687.5))):
        codes = sorted({int(name[len(band) + 5:len(band) + 7]) for name in values
                        if name.startswith(f"{band}_code") and name.endswith("_vc03_mhz")})
        if not codes:
            raise MeasureError(f"no {band}-band tuning figures in {log_path}")
        bottom = [values[f"{band}_code{code:02d}_vc03_mhz"] for code in codes]
        top = [values[f"{band}_code{code:02d}_vc09_mhz"] for code in codes]
        axis.vlines(codes, bottom, top, linewidth=3)
        axis.axhspan(*channel, color="orange", alpha=0.3)
        axis.set_xlabel("bank code")
        axis.set_ylabel("frequency (MHz)")
        axis.set_title(f"{band} band, vctrl 0.3 to 0.9 V")
    figure.suptitle(run, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/plot.py")
    commands = parser.add_subparsers(dest="command", required=True)
    lock = commands.add_parser("lock", help="phase error and vctrl of the loop bench")
    lock.add_argument("--table", required=True)
    lock.add_argument("--vdd", type=float, required=True)
    lock.add_argument("--log", required=True, help="output of the loop bench, which gives the window start")
    lock.add_argument("--run", required=True, help="the run that made the table, for the title")
    lock.add_argument("--output", required=True)
    tuning = commands.add_parser("tuning", help="tuning range of every bank code in both bands")
    tuning.add_argument("--log", required=True, help="output of the oscillator bench")
    tuning.add_argument("--run", required=True, help="the run that made the log, for the title")
    tuning.add_argument("--output", required=True)
    options = parser.parse_args()

    print(f"plotting {options.command} into {options.output}")
    try:
        if options.command == "lock":
            found = re.search(r"window starts at (\S+) ns", Path(options.log).read_text())
            if not found:
                raise MeasureError(f"{options.log} gives no window start")
            lock_transient(options.table, options.vdd, float(found.group(1)), options.output, options.run)
        else:
            tuning_curves(options.log, options.output, options.run)
    except MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
