"""CPU time of every bench run in signoff run folders, as a markdown table for doc/cpu.md.

A deck's time is the analysis time that ngspice prints at its end; a command bench's is the CPU time
that it prints itself as cpu_s or session_cpu_s. A run that printed neither is counted as missing.

    python3 bench/cpu_table.py build/signoff/speedwindow [build/signoff/sw_array ...]
"""

import os
import re
import sys
from collections import defaultdict

PATTERNS = (re.compile(r"Total analysis time \(seconds\) = ([0-9.]+)"),
            re.compile(r"^(?:session_)?cpu_s = ([0-9.]+)", re.MULTILINE))


def run_seconds(folder):
    """Summed figures of one run folder, or None where no log holds one."""
    total = None
    for name in ("run.log", "command.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            text = handle.read()
        for pattern in PATTERNS:
            values = [float(value) for value in pattern.findall(text)]
            if values:
                # the last report of a run is taken; a deck that resets between analyses, such as
                # the start-up deck, reports only its last one there
                total = (total or 0.0) + values[-1]
                break
    return total


def table(roots):
    rows = defaultdict(list)
    missing = defaultdict(int)
    for root in roots:
        config = os.path.basename(os.path.normpath(root))
        spec = os.path.join(root, "spec")
        if not os.path.isdir(spec):
            raise SystemExit(f"cpu_table: {spec} is not a folder")
        for bench in sorted(os.listdir(spec)):
            bench_folder = os.path.join(spec, bench)
            if not os.path.isdir(bench_folder):
                continue
            for run in sorted(os.listdir(bench_folder)):
                corner = run.split("_sample_")[0]
                seconds = run_seconds(os.path.join(bench_folder, run))
                key = (config, bench, corner)
                if seconds is None:
                    missing[key] += 1
                else:
                    rows[key].append(seconds)
    lines = ["| configuration | bench | corner | runs | CPU s a run, mean | max | total |",
             "|---|---|---|---|---|---|---|"]
    grand = 0.0
    for key in sorted(set(rows) | set(missing)):
        values = rows.get(key, [])
        total = sum(values)
        grand += total
        mean = f"{total / len(values):.0f}" if values else "-"
        peak = f"{max(values):.0f}" if values else "-"
        runs = f"{len(values)}" + (f" (+{missing[key]} without a figure)" if missing.get(key) else "")
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {runs} | {mean} | {peak} | {total:.0f} |")
    lines.append(f"| all | | | | | | {grand:.0f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    print(table(sys.argv[1:]))
