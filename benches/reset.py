#!/usr/bin/env python3
"""reset bench (command, no corners): jormash_dig in Icarus from an undefined start.

benches/reset_tb.sv lets unknown inputs reach every register, then applies rst_n, releases it
and clocks 260 cycles (two for the reset synchroniser, then four decimated words) with seeded
bits on y1 and y2. It prints unknown_outputs: how many of the 27 output bits (dout, dvalid, trim_out) are x or z at any
edge after the release; unknown_during_reset, the same just before the release; and the
number of dvalid pulses seen (words_after_release, 4 expected). Works in $SIGNOFF_DIR. Exits
non-zero when Icarus fails or a figure is missing.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/combiner.sv", "rtl/sinc3_dec64.sv", "rtl/jormash_dig.sv", "benches/reset_tb.sv"]
CYCLES = 260
FIGURES = ("cycles_after_release", "words_after_release", "unknown_during_reset", "unknown_outputs")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    vvp = work / "reset_tb.vvp"
    for cmd in (["iverilog", "-g2012", "-s", "reset_tb", "-o", str(vvp), *[str(ROOT / f) for f in RTL]],
                ["vvp", "-n", str(vvp), f"+cycles={CYCLES}"]):
        done = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
        (work / f"{cmd[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            sys.stderr.write(done.stdout + done.stderr)
            raise RuntimeError(f"{cmd[0]} failed ({done.returncode})")
    found = dict(re.findall(r"^(\w+) = (-?\d+)$", done.stdout, re.MULTILINE))
    for name in FIGURES:
        if name not in found:
            raise RuntimeError(f"Icarus printed no {name}")
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    main()   # any exception (a tool, a missing figure) exits non-zero
