#!/usr/bin/env python3
"""model bench (command): the real-number model's SNDR at mid code, its parameters from the macro's transistors.

Runs at one corner and mismatch sample, as the sign-off tool calls it, with the kit's models
in $SIGNOFF_HEADER and the leaf blocks in $SIGNOFF_NETLIST; works in $SIGNOFF_DIR.

1. One stage run of the macro's analog top at mid code 16 (jormash_meas.blocks.stage_record,
   one code, STAGE_CYCLES measured cycles, the macro bench's seeded input): stage one's charge
   steps give a1u, a1y, eps1, off1, stage two's alpha, beta, gamma, eps2, off2. The
   comparator's block run gives its decision time; a .noise run of each integrator plus kT/C
   gives the thermal noise (an ESTIMATE, labelled so: jormash_meas.blocks.integrator_noise).
2. The model (model/jormash_model.sv) with those parameters and everything on (thermal noise,
   leakage, offsets, comparator delay) converts a -6 dBFS tone on the odd coherent bin 31 of
   2**14 (4843.75 Hz; its third harmonic, 14.5 kHz, in band): it runs 2**15 cycles with the
   tone on bin 62 and keeps the last 2**14 samples. sndr_db is the combined stream's SNDR in the
   20 kHz band (jormash_meas.tone), sndr_stage1_db stage one's own stream's beside it.
The row on sndr_db is a short one of the project's own (tt), which the planted stage-two wiring
fault aims at: the model takes beta from the stage run, so a wiring slip in stage two's y1
branch reaches the model's figure.
Figures: the coefficients from the transistors (schematic netlists of the blocks with the trim
array's extraction); SNDR from the model with those parameters.
"""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jormash_meas import MeasurementError, charge, trimsearch  # noqa: E402
from jormash_meas.blocks import (RAMP_CYCLES, SEGMENT_SETTLE, SETTLE_CYCLES, environment,  # noqa: E402
                                 lower_priority, model_blocks, model_parameters, stage_record)
from jormash_meas.model import Model  # noqa: E402

SEED_STIMULUS = 1729     # the stage run's input pattern (the macro bench's); mismatch comes from the tool's seed
SEED_NOISE = 1729        # the model's thermal noise: this plus the tool's seed
STAGE_CYCLES = 20        # measured cycles at mid code: at 10 the record did not excite all five of stage two's coefficients
LENGTH, BIN = 2**14, 31  # the model's record and its tone's bin


def main():
    env = environment()
    lower_priority()   # the tone bench keeps its cores (jormash_meas.blocks)
    started = time.monotonic()
    code = charge.MID_CODE
    (one, rms1), (two, rms2) = stage_record(env, np.random.default_rng(SEED_STIMULUS), [code], "macro_mid",
                                            segment_cycles=STAGE_CYCLES)
    alpha = two["alpha"][code]
    print(f"a1u = {one['a1u']:.6f}")
    print(f"a1y = {one['a1y']:.6f}")
    print(f"eps1 = {one['eps1']:.3e}")
    print(f"off1_mv = {one['off1'] * 1e3:.4f}")
    print(f"fit_rms_stage1_mv = {rms1 * 1e3:.4f}")
    print(f"alpha_c16 = {alpha:.6f}")
    print(f"beta = {two['beta']:.6f}")
    print(f"gamma = {two['gamma']:.6f}")
    print(f"eps2 = {two['eps2']:.3e}")
    print(f"off2_mv = {two['off2'] * 1e3:.4f}")
    print(f"fit_rms_stage2_mv = {rms2 * 1e3:.4f}")
    print(f"delta_mid_pct = {100 * charge.delta(alpha, one['a1y'], two['gamma']):.4f}")
    # beta against a1*alpha: the y1 branch's own error (architecture, "Signal flow": harmless
    # when small, but its sign is the cascade's).
    print(f"beta_over_a1y_alpha = {two['beta'] / (one['a1y'] * alpha):.4f}")
    stage_seconds = time.monotonic() - started

    blocks_started = time.monotonic()
    delays, noise = model_blocks(env)
    params = model_parameters(one, two, alpha, noise, delays)
    blocks_seconds = time.monotonic() - blocks_started

    model_started = time.monotonic()
    model = Model(Path(env["dir"]) / "model")
    seed = SEED_NOISE + int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    records = trimsearch.Records(model, seed, length=LENGTH)
    y, y1 = records.tone(params, "tone_mid", BIN, LENGTH, leak=True, noise=True)
    print(f"sndr_db = {trimsearch.sndr_db(y, BIN, levels=(-3.0, -1.0, 1.0, 3.0)):.3f}")
    print(f"sndr_stage1_db = {trimsearch.sndr_db(y1, BIN, levels=(-1.0, 1.0)):.3f}")
    late1, late2 = model.late["tone_mid"]
    print(f"model_late_decisions = {late1 + late2}")
    print(f"stage_record_s = {stage_seconds:.1f}")
    print(f"blocks_s = {blocks_seconds:.1f}")
    print(f"model_s = {time.monotonic() - model_started:.1f}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    core = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"model_core_s = {core:.1f}")
    print(f"model_cycles = {RAMP_CYCLES + SETTLE_CYCLES + SEGMENT_SETTLE + STAGE_CYCLES + 1}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
