#!/usr/bin/env python3
"""trim bench (command): the inter-stage gain error before and after trim, from the macro's transistors.

Runs at one corner and mismatch sample, as the sign-off tool calls it, with the kit's models
in $SIGNOFF_HEADER and the leaf blocks in $SIGNOFF_NETLIST; works in $SIGNOFF_DIR.

1. The macro's analog top (cells/jormash_mod.spice: stage one driving stage two, clkgen, bias,
   the estimated wire loads) converts a seeded input that steps cycle by cycle over +-0.6 FS,
   so that v1, stage one's error q1 and y1 take many values and both stages' comparators
   toggle (review R13: stage one's own transistors drive stage two, with OTA1's re-settling
   when Cs2 connects and CMP1's kickback in the figures). The trim code steps through 0, 1, 2,
   4, 8 and 16, one segment each.
2. Least squares on the charge steps (jormash_meas.charge): stage one's over the whole record
   give a1u, a1y, eps1 and off1; stage two's in each code's segment give alpha, beta, gamma
   and eps2. Every code's delta = alpha(code)*a1y/gamma - 1 follows by superposing the bits'
   steps. Stage one's input-referred offset, off1/a1u (review R8), is what the model takes.
3. gain_error_before_pct is delta at mid code 16, as simulated. The code of least |delta| is a
   stand-in for the model's pick (the model is not built yet); gain_error_after_pct is delta at
   that code, superposed from the same run's bit segments. (An earlier version ran the macro
   again at the pick: the superposed and re-simulated figures agreed within 0.001% at tt,
   -0.0788% and -0.0794%; the second run was dropped for CI time.)
Figures come from the schematic netlists of the blocks (transistors) with the trim array's
extraction, which the tool hands over in $SIGNOFF_NETLIST (signoff/jormash.toml gives the array
its layout). The bench reads
no size of the array: only its five code pins.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jormash_meas import MeasurementError, charge  # noqa: E402
from jormash_meas.blocks import VREF, environment, stage_record  # noqa: E402

SEED_STIMULUS = 1729     # the stimulus pattern is fixed; mismatch comes from the tool's seed


def print_stage_one(fit, suffix=""):
    found, rms = fit
    print(f"a1u{suffix} = {found['a1u']:.6f}")
    print(f"a1y{suffix} = {found['a1y']:.6f}")
    print(f"eps1{suffix} = {found['eps1']:.3e}")
    print(f"fit_rms_stage1{suffix}_mv = {rms * 1e3:.4f}")


def main():
    env = environment()
    rng = np.random.default_rng(SEED_STIMULUS)
    codes = [0, *charge.BIT_CODES]
    (one, rms1), (two, rms2) = stage_record(env, rng, codes, "macro_bits")
    print_stage_one((one, rms1))
    # Stage one's input-referred offset (review R8): the constant step off1 is what an input of
    # off1/a1u would give; in full scale, over Vref (0.8 V differential).
    offset_v, offset_fs = charge.input_offset(one, VREF)
    print(f"off1_mv = {one['off1'] * 1e3:.4f}")
    print(f"offset1_mv = {offset_v * 1e3:.4f}")
    print(f"offset1_fs = {offset_fs:.6f}")
    alpha, gamma = two["alpha"], two["gamma"]
    alphas = charge.alpha_of_codes(alpha[0], {b: alpha[b] for b in charge.BIT_CODES})
    deltas = [charge.delta(a, one["a1y"], gamma) for a in alphas]
    before = charge.delta(alpha[charge.MID_CODE], one["a1y"], gamma)
    for code in codes:
        print(f"alpha_c{code:02d} = {alpha[code]:.6f}")
    print(f"fit_rms_stage2_mv = {rms2 * 1e3:.4f}")
    print(f"beta = {two['beta']:.6f}")
    print(f"gamma = {gamma:.6f}")
    print(f"eps2 = {two['eps2']:.3e}")
    print(f"lsb_pct = {100 * (deltas[31] - deltas[0]) / 31:.4f}")
    print(f"delta_c00_pct = {100 * deltas[0]:.4f}")
    print(f"delta_c31_pct = {100 * deltas[31]:.4f}")
    print(f"gain_error_before_pct = {100 * before:.4f}")
    pick = charge.least_error_code(deltas)
    print(f"pick_code = {pick}")
    # At the pick, delta from the bits' own alphas, superposed (the array's switches are static,
    # so the bits' charges add); no second run, for CI time (README, "Runs").
    print(f"gain_error_after_pct = {100 * deltas[pick]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
