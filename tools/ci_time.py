#!/usr/bin/env python3
# -------------------------------------------------------------------------
# ci_time.py: core-minutes and cycles of each bench's runs
# -------------------------------------------------------------------------
# python3 tools/ci_time.py build/signoff/jormash [build/signoff/trim_array ...]
# A run's core time is the core_s figure that a command bench prints; for a plain deck, one
# ngspice thread, it is the time from the run's deck to its log's last write. Cycles come from
# the cycles figure where a bench prints one.

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(core_s|cycles)\s*=\s*([0-9.eE+-]+)\s*$")


def run_figures(folder):
    log = folder / "run.log"
    deck = next((path for path in (folder / "run.sp", folder / "cells.spice") if path.is_file()), None)
    if not log.is_file():
        return None
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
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
            runs = [figures for figures in map(run_figures, sorted(bench.iterdir())) if figures]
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
