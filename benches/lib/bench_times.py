# Run times of signoff runs

import os
import re
import sys
from collections import defaultdict

TIMES = re.compile(r"^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$")


def ngspice_seconds(path):
    # CPU seconds of the children in the shell's times output, user and system
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) != 2:
        raise ValueError(f"{path}: {len(lines)} lines, 2 expected")
    found = TIMES.match(lines[1].strip())
    if not found:
        raise ValueError(f"{path}: cannot read {lines[1].strip()!r}")
    user_minutes, user, system_minutes, system = found.groups()
    return 60 * int(user_minutes) + float(user) + 60 * int(system_minutes) + float(system)


# Run folders hold the command that signoff started and the log it wrote at
# the end, and every ngspice run leaves its CPU time beside its log
def run_times(root):
    runs = []
    for folder, _, files in sorted(os.walk(root)):
        if "command.log.cmd" not in files:
            continue
        where = os.path.relpath(folder, root)
        started = os.path.getmtime(os.path.join(folder, "command.log.cmd"))
        cpu = sum(ngspice_seconds(os.path.join(folder, name)) for name in files if name.endswith(".cpu"))
        if "command.log" not in files:
            runs.append((where, None, cpu))
            continue
        runs.append((where, os.path.getmtime(os.path.join(folder, "command.log")) - started, cpu))
    return runs


def main(argv):
    if not argv:
        print("usage: bench_times.py BUILD_SIGNOFF_FOLDER...")
        return 2
    status = 0
    total = 0.0
    total_cpu = 0.0
    benches = defaultdict(lambda: [0.0, 0.0])
    print(f"{'run':60s}  {'wall':>8s}    {'ngspice CPU':>11s}")
    for root in argv:
        if not os.path.isdir(root):
            print(f"run times: no folder {root}")
            status = 1
            continue
        try:
            runs = run_times(root)
        except (OSError, ValueError) as error:
            print(f"run times: {error}")
            status = 1
            continue
        if not runs:
            print(f"run times: no runs under {root}")
            status = 1
        for where, seconds, cpu in runs:
            if seconds is None:
                print(f"{where:60s}  unfinished (no command.log)")
                status = 1
                continue
            print(f"{where:60s}  {seconds:8.0f} s  {cpu:9.0f} s")
            total += seconds
            total_cpu += cpu
            parts = where.split(os.sep)
            bench = parts[1] if len(parts) > 2 and parts[0] == "spec" else parts[0]
            benches[os.path.basename(root) + ":" + bench][0] += seconds
            benches[os.path.basename(root) + ":" + bench][1] += cpu

    # Totals by bench, and the whole against 120 minutes on two cores
    for name, (seconds, cpu) in sorted(benches.items(), key=lambda item: -item[1][1]):
        print(f"{name:60s}  {seconds:8.0f} s  {cpu:9.0f} s")
    print(f"runs in total: {total:.0f} wall s, {total_cpu:.0f} ngspice CPU s, "
          f"against 14000 CPU s for 120 minutes on two cores")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
