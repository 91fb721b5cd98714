#!/usr/bin/env python3
"""logic bench (command, no corners): jormash_dig in Icarus, driven by the model's streams.

The model (jormash_meas.model, ideal parameters, no noise) converts three records; each
record's y1 and y2 drive the RTL (rtl/combiner.sv, rtl/sinc3_dec64.sv, rtl/jormash_dig.sv
under benches/logic_tb.sv), and every word that dvalid marks is checked against a reference
computed here: the model's combined stream (jormash_meas.model.combine) filtered by the sinc3
kernel as a direct convolution in integers, h = the 190 coefficients of
((1 - z^-64)/(1 - z^-1))^3, and taken every 64th sample. The RTL's own recursion (integrators
that wrap modulo 2^21, then combs) is not used here.

Alignment, fixed (derived in rtl/sinc3_dec64.sv, not searched): with x[n] the word that the
combiner registers at the core's edge n (n = 0 the first edge after the reset synchroniser),
the word after edge 64k + 63 is sum_j h[j] x[64k + 59 - j], x[n < 0] = 0. x[0] follows from the
combiner's reset state (y1[-1] and y2[-1] read as bit 0, level -1): x[0] = y2[0]; from n = 1
on, x[n] = y1[n-1] + y2[n] - y2[n-1], the model's combine.

Records: a -6 dBFS tone (u = 0.5) over 2^14 cycles (256 words), and dc inputs at +0.9 and
-0.9 FS over 2^12 cycles each (64 words), near full scale of either sign. In every record
the second and third integrators wrap (printed as wraps_i2, wraps_i3: the number of times
the reference's exact sums cross a multiple of 2^21 outside the 21-bit range).

Prints words_checked = N (the words expected), failures = N (words that differ, are unknown,
missing or extra), and each record's counts. Exit non-zero when a tool or the model fails or no
word is checked.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jormash_meas.model import Model, combine, ideal_params  # noqa: E402

DECIMATION = 64
WIDTH = 21
LATENCY = 59          # word k is the filter's output at x index 64k + 59 (see above)
RTL = ["rtl/combiner.sv", "rtl/sinc3_dec64.sv", "rtl/jormash_dig.sv", "benches/logic_tb.sv"]
# name, stimulus, amplitude (FS), signal bin, cycles
RECORDS = [
    ("tone", "tone", 0.5, 31, 2**14),
    ("dc_pos", "dc", 0.9, 0, 2**12),
    ("dc_neg", "dc", -0.9, 0, 2**12),
]


def kernel():
    """The sinc3 kernel's 190 integer coefficients (sum 64^3 = 2^18)."""
    box = np.ones(DECIMATION, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def reference_words(x, cycles):
    """{edge n: expected dout} for every word whose edge n = 64k + 63 lies in 0 .. cycles-1."""
    filtered = np.convolve(x.astype(np.int64), kernel())
    words = {}
    for k in range((cycles - DECIMATION) // DECIMATION + 1):
        edge = DECIMATION * k + DECIMATION - 1
        words[edge] = int(filtered[DECIMATION * k + LATENCY])
    return words


def wraps(x):
    """How often the exact second and third integrator sums leave and re-enter the 21-bit range."""
    s1 = np.cumsum(x.astype(np.int64))
    s2 = np.cumsum(s1)
    s3 = np.cumsum(s2)
    half = 2 ** (WIDTH - 1)
    return [int(np.count_nonzero(np.diff(np.floor_divide(s + half, 2 * half)))) for s in (s2, s3)]


def combined_stream(y1, y2):
    """x[n] as the RTL registers it (see the module's docstring), from the model's +-1 streams.

    The model's combine gives n = 1 .. N-1 (it drops the first cycle); x[0] is the reset
    state's word y2[0].
    """
    later = np.asarray(combine(y1, y2), dtype=np.int64)
    if len(later) != len(y1) - 1:
        raise RuntimeError(f"combine gave {len(later)} samples for {len(y1)} cycles, expected one fewer")
    x = np.concatenate([np.array([y2[0]], dtype=np.int64), later])
    if np.any(np.abs(x) > 3) or np.any(x % 2 == 0):
        raise RuntimeError("the combined stream holds a level outside -3, -1, 1, 3")
    return x


def read_words(path):
    """{edge n: dout or None if unknown}, and the count of lines (a repeated edge counts twice)."""
    words, lines = {}, 0
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        lines += 1
        edge = int(parts[0])
        try:
            words[edge] = int(parts[1])
        except (IndexError, ValueError):
            words[edge] = None
    return words, lines


def run(cmd, cwd):
    done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise RuntimeError(f"{cmd[0]} failed ({done.returncode})")
    return done.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    vvp = work / "logic_tb.vvp"
    run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(vvp), *[str(ROOT / f) for f in RTL]], work)

    model = Model(work / "model")
    params = ideal_params()
    checked = failures = 0
    for name, stimulus, amplitude, signal_bin, cycles in RECORDS:
        y1, y2 = model.run(params, cycles=cycles, stimulus=stimulus, amplitude=amplitude,
                           signal_bin=signal_bin, seed=1, noise=False, name=f"logic_{name}")
        y1 = np.asarray(y1, dtype=np.int64)
        y2 = np.asarray(y2, dtype=np.int64)
        if len(y1) != cycles or len(y2) != cycles or not np.all(np.isin(y1, (-1, 1))) \
                or not np.all(np.isin(y2, (-1, 1))):
            raise RuntimeError(f"{name}: the model's streams are not {cycles} values of +-1")
        x = combined_stream(y1, y2)
        expected = reference_words(x, cycles)

        stream = work / f"{name}.stream"
        stream.write_text("".join(f"{int(a > 0)} {int(b > 0)}\n" for a, b in zip(y1, y2)))
        words_file = work / f"{name}.words"
        run(["vvp", "-n", str(vvp), f"+stream={stream}", f"+words={words_file}",
             f"+cycles={cycles}"], work)
        got, lines = read_words(words_file)

        differ = sum(1 for e, v in expected.items() if e in got and got[e] != v)
        missing = sum(1 for e in expected if e not in got)
        extra = sum(1 for e in got if e not in expected) + (lines - len(got))
        w2, w3 = wraps(x)
        print(f"{name}_words = {len(expected)}")
        print(f"{name}_differ = {differ}")
        print(f"{name}_missing = {missing}")
        print(f"{name}_extra = {extra}")
        print(f"{name}_wraps_i2 = {w2}")
        print(f"{name}_wraps_i3 = {w3}")
        print(f"{name}_dout_min = {min(expected.values())}")
        print(f"{name}_dout_max = {max(expected.values())}")
        checked += len(expected)
        failures += differ + missing + extra

    if checked == 0:
        raise RuntimeError("no word checked")
    print(f"words_checked = {checked}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()   # any exception (a tool, the model, a file) exits non-zero
