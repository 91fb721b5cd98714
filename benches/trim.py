#!/usr/bin/env python3
"""trim bench (command): the trim search on the model, and the gain error before and after it on transistors.

Runs at one corner and mismatch sample, as the sign-off tool calls it, with the kit's models
in $SIGNOFF_HEADER and the leaf blocks in $SIGNOFF_NETLIST; works in $SIGNOFF_DIR.
Architecture, "Model and trim", steps 1-4:

1. Block simulations give delta(code) for all 32 codes. The macro's analog top
   (cells/jormash_mod.spice: stage one driving stage two, clkgen, bias, the estimated wire loads)
   converts a seeded input that steps cycle by cycle over +-0.6 FS, while the trim code steps
   through 0, 1, 2, 4, 8 and 16, one segment each (review R13: stage one's own transistors drive
   stage two). Least squares on the charge steps (jormash_meas.charge): stage one's give a1u,
   a1y, eps1, off1; one fit over all segments gives an alpha a code and shared beta, gamma, eps2,
   off2. delta(code) = alpha(code)*a1y/gamma - 1, superposing the bits' steps. The comparator's
   block run gives its decision time, and a .noise run of each integrator plus kT/C gives the
   model's thermal noise (an ESTIMATE, labelled so: jormash_meas.blocks.integrator_noise).
2. The model (model/jormash_model.sv) at each code's alpha, thermal noise and integrator
   leakage off (eps1 = eps2 = 0; review R2), driven by a seeded white input uniform in +-0.5 FS
   (review R7), the same samples for every code, 2**18 samples: the low band's quantisation
   noise, 100 Hz-2 kHz, Blackman-Harris window (jormash_meas.trimsearch); the code of least
   noise is picked (a tie to the code nearer 16). Printed beside it: the code of least
   |delta(code)| and the difference; more than one code apart is a printed miss (review R3),
   not a failure of the bench.
3. The transistors again, at the picked code (same stimulus seed and surroundings, one segment
   of PICK_CYCLES): stage two's fit joins this segment to the first run's six, so that beta,
   gamma, eps2 and off2 stay shared; gain_error_after_pct is delta at the pick from it, with the
   superposed figure of step 1 beside it. gain_error_before_pct is delta at mid code 16 (step 1).
4. The model at the picked code with everything on (thermal noise as estimated, leakage,
   offsets, comparator delay) gives sndr_db (-6 dBFS tone at the odd coherent bin 127 of 2**16,
   4960.9 Hz, 20 kHz band), with stage one's own stream's SNDR beside it. The leak-free,
   quantisation-only pair (step 2's run at the picked code against the same run with alpha set
   so that delta = 0) under the -6 dBFS tone at bin 511 of 2**18 (4990.2 Hz) gives
   qnoise_excess_db; the same pair under the search's white stimulus gives
   qnoise_excess_white_db (a row of the project's own). Beside them, labelled: the literal pair
   (the same with leakage on; blind to delta, review R2) and the eps1 floor (the leaky delta = 0
   run's low band over the leak-free one's).
Figures: gain errors from the transistors (schematic netlists of the blocks with the trim array's
extraction, which the tool hands over in $SIGNOFF_NETLIST; the bench reads no size of the array,
only its five code pins); pick, SNDR and low-band figures from the model with those parameters.
"""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jormash_meas import MeasurementError, charge, trimsearch  # noqa: E402
from jormash_meas.blocks import (SEGMENT_CYCLES, VREF, environment, lower_priority,  # noqa: E402
                                 model_blocks, model_parameters, segments_of, stage_record)
from jormash_meas.model import Model  # noqa: E402

SEED_STIMULUS = 1729     # the transistors' stimulus pattern is fixed; mismatch comes from the tool's seed
SEED_SEARCH = 1729       # the model's white stimulus: this plus the tool's seed, one per sample
PICK_CYCLES = 20         # measured cycles at the pick: a lone segment must fit stage two's five
                         # coefficients by itself too (stage_record fits each record alone first)

def print_stage_one(fit, suffix=""):
    found, rms = fit
    print(f"a1u{suffix} = {found['a1u']:.6f}")
    print(f"a1y{suffix} = {found['a1y']:.6f}")
    print(f"eps1{suffix} = {found['eps1']:.3e}")
    print(f"fit_rms_stage1{suffix}_mv = {rms * 1e3:.4f}")


def main():
    env = environment()
    lower_priority()   # the tone bench keeps its cores (jormash_meas.blocks)
    started = time.monotonic()

    # 1. Block simulations: delta(code) for all 32 codes, the comparator's delay, the noise estimate.
    codes = [0, *charge.BIT_CODES]
    bits_samples = {}
    (one, rms1), (two, rms2) = stage_record(env, np.random.default_rng(SEED_STIMULUS), codes, "macro_bits",
                                            samples=bits_samples)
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
    for code in codes:
        print(f"alpha_c{code:02d} = {alpha[code]:.6f}")
    print(f"fit_rms_stage2_mv = {rms2 * 1e3:.4f}")
    print(f"beta = {two['beta']:.6f}")
    print(f"gamma = {gamma:.6f}")
    print(f"eps2 = {two['eps2']:.3e}")
    print(f"lsb_pct = {100 * (deltas[31] - deltas[0]) / 31:.4f}")
    print(f"delta_c00_pct = {100 * deltas[0]:.4f}")
    print(f"delta_c31_pct = {100 * deltas[31]:.4f}")
    print(f"gain_error_before_pct = {100 * charge.delta(alpha[charge.MID_CODE], one['a1y'], gamma):.4f}")
    stage_seconds = time.monotonic() - started

    blocks_started = time.monotonic()
    delays, noise = model_blocks(env)
    blocks_seconds = time.monotonic() - blocks_started

    # 2. The search: the model at each code, leakage and thermal noise off, white stimulus.
    model_started = time.monotonic()
    model = Model(Path(env["dir"]) / "model")
    compile_seconds = model.compile_seconds
    seed = SEED_SEARCH + int(os.environ.get("SIGNOFF_SEED", "0") or 0)
    records = trimsearch.Records(model, seed)
    search_params = [model_parameters(one, two, a, noise, delays) for a in alphas]
    noises = records.search(search_params[0], alphas)
    pick = trimsearch.pick_code(noises)
    least = charge.least_error_code(deltas)
    print(f"search_seed = {seed}")
    print(f"pick_code = {pick}")
    print(f"least_delta_code = {least}")
    print(f"pick_diff_codes = {pick - least}")
    miss = abs(pick - least) > 1
    print(f"pick_miss = {int(miss)}")
    if miss:
        print(f"# MISS (review R3): the model picks code {pick}, the block simulations' least |delta| "
              f"is code {least}, {abs(pick - least)} codes apart")
    for code in sorted({0, least - 1, least, least + 1, pick, 31} & set(range(32))):
        print(f"search_c{code:02d}_db = {trimsearch.excess_db(noises[code], noises[pick]):.3f}")
    print(f"delta_least_pct = {100 * deltas[least]:.4f}")
    print(f"delta_pick_superposed_pct = {100 * deltas[pick]:.4f}")
    search_seconds = time.monotonic() - model_started

    # 4, on the model (before the second transistor run, so that a model failure stops the bench early).
    pairs_started = time.monotonic()
    at_pick = search_params[pick]
    ideal = trimsearch.ideal_gain(at_pick)
    # The leak-free, quantisation-only pairs: under the tone (the locked row) and the white stimulus.
    tone_pick = records.low_band_tone(at_pick, "pair_tone_pick")
    tone_zero = records.low_band_tone(ideal, "pair_tone_zero")
    white_zero = records.low_band_white(ideal, "pair_white_zero")
    print("# Low band 100 Hz-2 kHz, quantisation only (thermal noise off); V2 differential (FS**2 * Vref**2).")
    print(f"qnoise_excess_db = {trimsearch.excess_db(tone_pick, tone_zero):.3f}")
    print(f"qnoise_excess_white_db = {trimsearch.excess_db(noises[pick], white_zero):.3f}")
    print(f"qnoise_tone_zero_v2 = {tone_zero * VREF**2:.4e}")
    print(f"qnoise_white_zero_v2 = {white_zero * VREF**2:.4e}")
    # The literal pair, leakage on in both runs (blind to delta, review R2), and the eps1 floor.
    literal_pick = records.low_band_tone(at_pick, "literal_tone_pick", leak=True)
    literal_zero = records.low_band_tone(ideal, "literal_tone_zero", leak=True)
    literal_white_pick = records.low_band_white(at_pick, "literal_white_pick", leak=True)
    literal_white_zero = records.low_band_white(ideal, "literal_white_zero", leak=True)
    print("# Literal pairs (leakage on in both runs): blind to delta under stage one's leakage floor.")
    print(f"literal_qnoise_excess_db = {trimsearch.excess_db(literal_pick, literal_zero):.3f}")
    print(f"literal_qnoise_excess_white_db = {trimsearch.excess_db(literal_white_pick, literal_white_zero):.3f}")
    print(f"eps1_floor_v2 = {literal_white_zero * VREF**2:.4e}")
    print(f"eps1_floor_over_qnoise_db = {trimsearch.excess_db(literal_white_zero, white_zero):.3f}")
    # The model with everything on at the pick: thermal noise (estimate), leakage, offsets, delays.
    sndr, sndr_stage1 = records.sndr(at_pick, "sndr_pick", leak=True, noise=True)
    print(f"sndr_db = {sndr:.3f}")
    print(f"sndr_stage1_db = {sndr_stage1:.3f}")
    late1, late2 = model.late["sndr_pick"]
    print(f"model_late_decisions = {late1 + late2}")
    pairs_seconds = time.monotonic() - pairs_started

    # 3. The transistors at the picked code, joined with the first run's segments.
    pick_started = time.monotonic()
    pick_samples = {}
    (one_pick, rms1_pick), _ = stage_record(env, np.random.default_rng(SEED_STIMULUS), [pick], "macro_pick",
                                            segment_cycles=PICK_CYCLES, samples=pick_samples)
    joined = segments_of(bits_samples, codes, SEGMENT_CYCLES)
    joined["pick"] = segments_of(pick_samples, [pick], PICK_CYCLES)[pick]
    (both, rms_both) = charge.stage_two_codes(joined, VREF)
    after = charge.delta(both["alpha"]["pick"], one["a1y"], both["gamma"])
    print_stage_one((one_pick, rms1_pick), "_pick")
    print(f"alpha_pick = {both['alpha']['pick']:.6f}")
    print(f"fit_rms_stage2_joined_mv = {rms_both * 1e3:.4f}")
    print(f"gamma_joined = {both['gamma']:.6f}")
    print(f"gain_error_after_pct = {100 * after:.4f}")
    pick_seconds = time.monotonic() - pick_started

    print(f"stage_record_s = {stage_seconds:.1f}")
    print(f"blocks_s = {blocks_seconds:.1f}")
    print(f"model_compile_s = {compile_seconds:.1f}")
    print(f"model_search_s = {search_seconds:.1f}")
    print(f"model_pairs_s = {pairs_seconds:.1f}")
    print(f"stage_record_pick_s = {pick_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
