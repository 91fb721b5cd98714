#!/usr/bin/env python3
# -------------------------------------------------------------------------
# ci_time.py: core-minutes and cycles of each bench's runs
# -------------------------------------------------------------------------
# python3 tools/ci_time.py build/signoff/jormash [build/signoff/trim_array ...]
# A run's core time is the BENCH_core_s (or core_seconds) figure that a bench prints; otherwise,
# for one ngspice thread, the time from the run's deck to its log's last write. Cycles come from
# the BENCH_cycles figure where a bench prints one.

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([0-9.eE+-]+)\s*$")


def run_figures(folder, bench):
    log = next((path for path in (folder / "run.log", folder / "command.log") if path.is_file()), None)
    deck = next((path for path in (folder / "run.sp", folder / "cells.spice") if path.is_file()), None)
    if log is None:
        return None
    names = {f"{bench}_core_s": "core_s", "core_s": "core_s", "core_seconds": "core_s",
             f"{bench}_cycles": "cycles", "cycles": "cycles"}
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[names[match.group(1)]] = float(match.group(2))
    if "core_s" not in found:
        if deck is None:
            return None
        found["core_s"] = max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
        found["wall"] = True
    return found


def main(argv):
    if not argv:
        sys.exit("usage: tools/ci_time.py BUILD_FOLDER [...]")
    status = 0
    for top in map(Path, argv):
        spec = top / "spec"
        if not spec.is_dir():
            print(f"ci_time: {spec}: no run folders")
            status = 1
            continue
        print(f"---- {top}: core-minutes and cycles a bench ----")
        print(f"{'bench':<16} {'runs':>5} {'core-min':>9} {'longest min':>12} {'cycles':>9}")
        total = 0.0
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            runs = [figures for figures in (run_figures(folder, bench.name) for folder in sorted(bench.iterdir())) if figures]
            if not runs:
                continue
            core = sum(run["core_s"] for run in runs) / 60
            longest = max(run["core_s"] for run in runs) / 60
            cycles = sum(run.get("cycles", 0) for run in runs)
            total += core
            mark = " (deck: wall time of one thread)" if any(run.get("wall") for run in runs) else ""
            print(f"{bench.name:<16} {len(runs):>5} {core:>9.1f} {longest:>12.1f} {int(cycles) or '-':>9}{mark}")
        print(f"{'total':<16} {'':>5} {total:>9.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
