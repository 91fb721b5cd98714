#!/usr/bin/env python3
"""dc bench (command): the windowed mean of the whole circuit at a DC input, and the model's beside it.

Runs at one corner and mismatch sample, as the sign-off tool calls it, with the kit's models
in $SIGNOFF_HEADER and the leaf blocks in $SIGNOFF_NETLIST; works in $SIGNOFF_DIR.

1. A short stage run of the macro at mid code (jormash_meas.blocks.stage_record, one code, 40
   measured cycles, the trim bench's seeded input) and the comparator's block run (decision
   time) give the model's parameters at mid code (jormash_meas.blocks.model_parameters). They
   go first, so that a failing one stops the bench before the long deck. Same corner and
   mismatch draw as the deck: both include the same header (its seed and mismatch switch) and
   hold the kit's devices only in the one instance xdut of the same jormash_mod, and draw no
   random number before it; at tt sample 1 the MIM capacitors of stage one, stage two and the
   array read the same drawn values in both decks.
2. The deck benches/dc.sp, as written, with the header and the netlist included after its title
   line, its relative bench includes inlined and $ROOT set: the whole circuit on transistors at
   u = 0.3, mid code 16; dc_post (jormash_meas.dc_post) prints mean_error_fs and
   stage1_mean_fs from its stream, and the deck prints analog_power_mw: the figures of the
   plain deck that this bench replaces, unchanged.
3. The model (model/jormash_model.sv) under the same DC input, from a cold start at the end of
   the supply ramp, over the same window (jormash_meas.window: the words of the 256 cycles
   after 32 settling cycles), with thermal noise off because the transistor run is a noiseless
   transient: model_diff_fs = the model's windowed mean - the transistors'.
Figures: transistors (schematic netlists of the blocks, the trim array's extraction) for the
deck's and the stage run's; model_mean_fs and model_diff_fs from the model with those parameters.
"""

import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jormash_meas import MeasurementError, charge, dc_post, window  # noqa: E402
from jormash_meas.blocks import (RAMP_CYCLES, VREF, environment, figures, lower_priority,  # noqa: E402
                                 model_blocks, model_parameters, ngspice, stage_record)
from jormash_meas.model import Model, combine  # noqa: E402

DECK = ROOT / "benches" / "dc.sp"
SEED_STIMULUS = 1729     # the stage run's input pattern (the trim bench's); mismatch comes from the tool's seed
STAGE_CYCLES = 40        # measured cycles of the stage run at mid code
NSETTLE = 32             # the deck's settling cycles before the window (dc.sp: nsettle)

def resolved(path, seen=()):
    """A deck's text with its includes resolved: the project's bench includes inlined (their own
    relative includes made absolute), $ROOT replaced by the project's root."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    out = []
    for line in path.read_text().splitlines():
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            target = (path.parent / match.group(1)).resolve()
            if not target.is_file():
                raise MeasurementError(f"{path}: {match.group(1)}: no such file")
            if ROOT / "benches" in target.parents:
                out += [f"* ---- {target.relative_to(ROOT)}", resolved(target, (*seen, path))]
            else:
                out.append(f'.include "{target}"')
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out)


def run_deck(env):
    """benches/dc.sp in $SIGNOFF_DIR/dc: (its printed figures, its folder)."""
    lines = resolved(DECK).splitlines()
    text = "\n".join([lines[0], f'.include "{env["header"]}"', f'.include "{env["netlist"]}"', *lines[1:]]) + "\n"
    folder = Path(env["dir"]) / "dc"
    return figures(ngspice(folder, text)), folder


def main():
    env = environment()
    lower_priority()   # the tone bench keeps its cores (jormash_meas.blocks)
    started = time.monotonic()
    rng = np.random.default_rng(SEED_STIMULUS)
    one, two = stage_record(env, rng, [charge.MID_CODE], "stage_mid", segment_cycles=STAGE_CYCLES)
    delays, _ = model_blocks(env, noise=False)
    print(f"stage_run_s = {time.monotonic() - started:.0f}")
    print(f"a1u = {one[0]['a1u']:.6f}")
    print(f"a1y = {one[0]['a1y']:.6f}")
    print(f"eps1 = {one[0]['eps1']:.3e}")
    print(f"off1_mv = {one[0]['off1'] * 1e3:.4f}")
    print(f"offset1_fs = {charge.input_offset(one[0], VREF)[1]:.6f}")
    print(f"fit_rms_stage1_mv = {one[1] * 1e3:.4f}")
    print(f"alpha_c16 = {two[0]['alpha'][charge.MID_CODE]:.6f}")
    print(f"gamma = {two[0]['gamma']:.6f}")
    print(f"fit_rms_stage2_mv = {two[1] * 1e3:.4f}")
    model_params = model_parameters(one, two, two[0]["alpha"][charge.MID_CODE], None, delays)
    model = Model(Path(env["dir"]) / "model")

    started = time.monotonic()
    found, folder = run_deck(env)
    if "analog_power_mw" not in found:
        raise MeasurementError("the dc deck printed no analog_power_mw")
    print(f"analog_power_mw = {found['analog_power_mw']:.6g}")
    mean, params = dc_post.main(folder)               # prints mean_fs, stage1_mean_fs, mean_error_fs
    print(f"dc_deck_s = {time.monotonic() - started:.0f}")

    # The model from a cold start at the end of the supply ramp (cycle RAMP_CYCLES of the deck):
    # the deck's window covers the combined words of its cycles RAMP_CYCLES + NSETTLE on, whose
    # word is y1[n-1] + y2[n] - y2[n-1] with n counted from the model's start.
    deck_first = round((params["first"] / params["period"]) - 0.75)
    if deck_first != RAMP_CYCLES + NSETTLE:
        raise MeasurementError(f"the deck's window starts at cycle {deck_first}, not {RAMP_CYCLES + NSETTLE}")
    cycles = NSETTLE + window.LENGTH + 1
    y1, y2 = model.run(model_params, cycles=cycles, stimulus="dc", amplitude=params["u"], noise=False,
                       name="dc")
    words = combine(y1, y2)[NSETTLE - 1: NSETTLE - 1 + window.LENGTH]
    model_mean = window.windowed_mean(words)
    late1, late2 = model.late["dc"]
    print("# model: thermal noise off (the transistor run is a noiseless transient)")
    print(f"model_late_decisions = {late1 + late2}")
    print(f"model_mean_fs = {model_mean:.6f}")
    print(f"model_diff_fs = {model_mean - mean:.6f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"dc: {error}")
