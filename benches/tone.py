#!/usr/bin/env python3
"""tone bench (command): the whole circuit on transistors under a -6 dBFS tone, pooled records.

Row transistor_sndr (typical only). Runs at one corner and sample, as the sign-off tool calls
it, with the kit's models in $SIGNOFF_HEADER and the leaf blocks in $SIGNOFF_NETLIST; works in
$SIGNOFF_DIR. Source of every figure: transistors (schematic netlists of the blocks, the trim array's
extraction).

Five records run side by side, each its own one-thread ngspice process: the whole macro
(benches/include/surround.sp, the combiner of benches/include/combiner.sp as logic), mid trim
code 16, u = 0.5 (-6 dBFS), noiseless transient from a supply ramp. Each record discards 8
cycles, then keeps 512 cycles of the combined stream and of stage one's own stream y1.
- The tone is bin 1 of 512 (5000 Hz): odd and coprime with the record (review R1); its third
  harmonic (15 kHz) lies in the 20 kHz band (bin 4).
- The records start at tone phases 36, 108, 180, 252 and 324 degrees and from their own start-up,
  so their noise is independent.
- sndr_db is the pooled figure of jormash_meas.tone (a Hann-weighted fit of the tone and DC,
  the residual's power over the whole band, signal and noise summed over the records); each
  record's own figure and stage one's (architecture: every run that reports the cascade's noise
  also reports stage one's) are printed beside it.
Spread (tests/test_tone_estimator.py, the model's streams at the design's typical parameters,
this length, bin and count): the pooled figure lies within -2.4/+1.9 dB of a 2**15-sample truth
at 5078 Hz, 5-95% of 60 sets (-2.7/+2.4 dB over 100 sets; four records: -3.3/+2.0 dB).
Time: 527 cycles a record (6 ramp + 8 + 512 + 1); the five run at once on five cores.

Options (development only, never in the configuration): --length, --skip and --records shorten
the run to check the plumbing; the figure of a short record says nothing.
"""

import argparse
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jormash_meas import MeasurementError, stream, tone  # noqa: E402
from jormash_meas.blocks import root_link  # noqa: E402
from jormash_meas.netlist import merged_netlist  # noqa: E402

T = 390.625e-9
RAMP_CYCLES = 6
OSR = 64
BIN = 1
AMPLITUDE = 0.5          # u = 0.5: -6 dBFS
CODE = 16                # mid trim code: the untrimmed state
SAMPLE_AT = 0.75         # the combiner's word is sampled at 0.75 T, inside phi2


def environment():
    """The sign-off tool's settings; the netlist with its parallel fingers merged (jormash_meas.netlist)."""
    try:
        env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as error:
        sys.exit(f"tone: {error} is not set; the sign-off tool runs this bench")
    env["netlist"] = merged_netlist(env["netlist"], env["dir"])
    return env


def deck(env, record, records, length, skip):
    """The deck of one record: the macro, its surroundings, the combiner and a tone at its own phase."""
    phase = 360.0 * (record + 0.5) / records
    # ngspice lowercases d_cosim's sim_args: the combiner is reached through start()'s lowercase link (blocks.root_link).
    combiner = (ROOT / "benches" / "include" / "combiner.sp").read_text().replace("$ROOT", "root")
    stop = (RAMP_CYCLES + skip + length + 1) * T
    return "\n".join([
        f"* jormash tone record {record}: -6 dBFS at bin {BIN} of {length}, tone phase {phase:.1f} deg",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        f".param tramp={{{RAMP_CYCLES}*T}} code={CODE}",
        f".include {ROOT / 'benches' / 'include' / 'surround.sp'}",
        combiner,
        "* Input: vcm +- u(t)*Vref/2, 100 ohm per side, 2 pF to ground; the DC part ramps with the",
        "* supply, the tone runs from t = 0 at its record's phase.",
        "Vinpdc vinp_d 0 pwl(0 0 {tramp} {vcmv})",
        f"Vinp vinp_s vinp_d sin(0 {{{AMPLITUDE}*(vrefpv-vrefnv)/2}} {BIN / (length * T):.9g} 0 0 {phase:.3f})",
        "Rinp vinp_s vinp 100",
        "Cinp vinp 0 2p",
        "Vinndc vinn_d 0 pwl(0 0 {tramp} {vcmv})",
        f"Vinn vinn_s vinn_d sin(0 {{-{AMPLITUDE}*(vrefpv-vrefnv)/2}} {BIN / (length * T):.9g} 0 0 {phase:.3f})",
        "Rinn vinn_s vinn 100",
        "Cinn vinn 0 2p",
        ".control",
        "set num_threads=1",
        "* ngspice tightens trtol to 1 once the deck holds XSPICE devices (the combiner and its bridges).",
        "save yo2 yo1 yo0 y1",
        f"tran {T / 4:.9g} {stop:.9g}",
        "linearize yo2 yo1 yo0 y1",
        "wrdata stream.txt yo2 yo1 yo0 y1",
        ".endc",
        ".end",
    ]) + "\n"


def start(env, record, text):
    folder = Path(env["dir"]) / f"record{record}"
    folder.mkdir(parents=True, exist_ok=True)
    root_link(folder)
    (folder / "deck.sp").write_text(text)
    (folder / "stream.txt").unlink(missing_ok=True)
    log = open(folder / "run.log", "w")
    return folder, subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(folder, process, log):
    code = process.wait()
    log.close()
    lines = (folder / "run.log").read_text().splitlines()
    failed = [line for line in lines if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if code != 0 or failed:
        raise MeasurementError(f"ngspice failed in {folder}: {failed[:1] or code}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--length", type=int, default=512)
    parser.add_argument("--skip", type=int, default=8)
    parser.add_argument("--records", type=int, default=5)
    args = parser.parse_args()
    env = environment()
    tone.check_bin(BIN, args.length, OSR)
    started = time.monotonic()
    vdd = float(env["vdd"])
    runs = [start(env, record, deck(env, record, args.records, args.length, args.skip)) for record in range(args.records)]
    errors = []
    for run in runs:
        try:
            finish(*run)
        except MeasurementError as error:
            errors.append(str(error))
    if errors:
        raise MeasurementError("; ".join(errors))
    first = (RAMP_CYCLES + args.skip + SAMPLE_AT) * T
    combined, stage_one = [], []
    for folder, _, _ in runs:
        words, y1 = stream.combined_and_stage_one(folder / "stream.txt", first, T, args.length, vdd)
        combined.append(words)
        stage_one.append(y1)
    pooled, each = tone.pooled_sndr_db(combined, BIN, OSR)
    pooled1, each1 = tone.pooled_sndr_db(stage_one, BIN, OSR)
    for record, (figure, figure1) in enumerate(zip(each, each1)):
        print(f"sndr_db_rec{record} = {figure:.2f}")
        print(f"stage1_sndr_db_rec{record} = {figure1:.2f}")
    signal = sum(tone.powers(words, BIN, OSR)[0] for words in combined) / len(combined)
    print(f"tone_amplitude_fs = {math.sqrt(2 * signal):.4f}")
    print(f"stage1_sndr_db = {pooled1:.2f}")
    print(f"sndr_db = {pooled:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = used.ru_utime + used.ru_stime
    print(f"tone_core_s = {core:.1f}")
    print(f"tone_core_min = {core / 60:.2f}")
    print(f"tone_wall_s = {time.monotonic() - started:.1f}")
    print(f"tone_cycles = {args.records * (RAMP_CYCLES + args.skip + args.length + 1)}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"tone: {error}")
