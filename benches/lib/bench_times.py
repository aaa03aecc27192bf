# Run times of signoff runs

import os
import sys
from collections import defaultdict


# Run folders hold the command that signoff started and the log it wrote at the end
def run_times(root):
    runs = []
    for folder, _, files in sorted(os.walk(root)):
        if "command.log.cmd" not in files:
            continue
        where = os.path.relpath(folder, root)
        started = os.path.getmtime(os.path.join(folder, "command.log.cmd"))
        if "command.log" not in files:
            runs.append((where, None))
            continue
        runs.append((where, os.path.getmtime(os.path.join(folder, "command.log")) - started))
    return runs


def main(argv):
    if not argv:
        print("usage: bench_times.py BUILD_SIGNOFF_FOLDER...")
        return 2
    status = 0
    total = 0.0
    benches = defaultdict(float)
    for root in argv:
        if not os.path.isdir(root):
            print(f"run times: no folder {root}")
            status = 1
            continue
        runs = run_times(root)
        if not runs:
            print(f"run times: no runs under {root}")
            status = 1
        for where, seconds in runs:
            if seconds is None:
                print(f"{where:60s}  unfinished (no command.log)")
                status = 1
                continue
            print(f"{where:60s}  {seconds:8.0f} s")
            total += seconds
            parts = where.split(os.sep)
            bench = parts[1] if len(parts) > 2 and parts[0] == "spec" else parts[0]
            benches[os.path.basename(root) + ":" + bench] += seconds

    # Totals by bench, and the whole against 30 minutes on eight cores
    for name, seconds in sorted(benches.items(), key=lambda item: -item[1]):
        print(f"{name:60s}  {seconds:8.0f} core-s")
    print(f"runs in total: {total:.0f} core-s, against 14400 core-s for 30 minutes on eight cores")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
