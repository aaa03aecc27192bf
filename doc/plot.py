# Datasheet plots

import argparse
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
    upper.set_title(f"20 ps phase step at 7.5 GHz, {run}")
    inside = time >= ref[0] - 2e-9
    cycles = (time[inside] - ref[0]) / np.median(np.diff(ref)) + 1
    lower.plot(cycles, table["vctrl"][inside] * 1e3, linewidth=0.8)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/plot.py")
    commands = parser.add_subparsers(dest="command", required=True)
    lock = commands.add_parser("lock", help="phase error and vctrl of the loop bench")
    lock.add_argument("--table", required=True)
    lock.add_argument("--vdd", type=float, required=True)
    lock.add_argument("--start-ns", type=float, required=True)
    lock.add_argument("--run", required=True, help="the run that made the table, for the title")
    lock.add_argument("--output", required=True)
    options = parser.parse_args()

    print(f"plotting {options.command} into {options.output}")
    try:
        lock_transient(options.table, options.vdd, options.start_ns, options.output, options.run)
    except MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
