#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# macro.py: trimmed macro at one corner and sample
# ---------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jormash_meas import MeasurementError, charge, circuit, stream, trimsearch, window  # noqa: E402
from jormash_meas.blocks import (DAC_AT, RAMP_CYCLES, SEGMENT_CYCLES, SEGMENT_SETTLE, SETTLE_CYCLES,  # noqa: E402
                                 STATE_AT, STEPS_PER_CYCLE, T, VREF, environment, figures, lower_priority,
                                 input_noise, model_blocks, model_parameters, ngspice, root_link, stage_record)
from jormash_meas.deckinfo import read_params  # noqa: E402
from jormash_meas.model import Model, combine  # noqa: E402

# ---- Settings --------------------------------------------------------------
DECK          = ROOT / "benches" / "macro.sp"
SEED_STIMULUS = 1729    # the stage record's input; mismatch comes from the tool's seed
SEED_SEARCH   = 1729    # the search's white input: this plus the tool's seed
NSETTLE       = 3       # whole-circuit cycles after the ramp, before the window: 3 and 8 read the same gain to 0.0005 %
HELD_FROM_C   = 27      # the corner whose pick is held over temperature
HELD_AT_C     = (-40, 125)
HELD_CYCLES   = 10      # one code's record: stage two's five coefficients from 10 steps (20 moved the error 0.009 %)


# ---- Time ------------------------------------------------------------------
class Clock:
    """Core-seconds (this process and its finished children) and wall seconds of each part."""

    def __init__(self):
        self.parts = []
        self.mark = self._now()

    @staticmethod
    def _now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        return cpu, time.monotonic()

    def lap(self, name):
        now = self._now()
        self.parts.append((name, now[0] - self.mark[0], now[1] - self.mark[1]))
        self.mark = now

    def report(self, cycles):
        for name, cpu, wall in self.parts:
            print(f"macro_{name}_core_s = {cpu:.1f}")
            print(f"macro_{name}_wall_s = {wall:.1f}")
        print(f"macro_core_s = {sum(cpu for _, cpu, _ in self.parts):.1f}")
        print(f"macro_core_min = {sum(cpu for _, cpu, _ in self.parts) / 60:.2f}")
        print(f"macro_wall_s = {sum(wall for _, _, wall in self.parts):.1f}")
        print(f"macro_cycles = {cycles}")


# ---- Whole circuit ---------------------------------------------------------
def resolved(path, root, seen=()):
    """A deck's text with the project's bench includes inlined and $ROOT set to root."""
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
                out += [f"* ---- {target.relative_to(ROOT)}", resolved(target, root, (*seen, path))]
            else:
                out.append(f'.include "{target}"')
        else:
            out.append(line.replace("$ROOT", root))
    return "\n".join(out)


def set_param(text, name, value):
    text, count = re.subn(rf"(?im)^\.param\s+{name}\s*=\s*\S+\s*$", f".param {name}={value}", text)
    if count != 1:
        raise MeasurementError(f"{DECK.name}: no single '.param {name}=' line")
    return text


def run_circuit(env, code, nsettle):
    """benches/macro.sp at a code: (printed figures, folder)."""
    folder = Path(env["dir"]) / "circuit"
    folder.mkdir(parents=True, exist_ok=True)
    root_link(folder)
    lines = resolved(DECK, root="root").splitlines()
    text = "\n".join([lines[0], f'.include "{env["header"]}"', f'.include "{env["netlist"]}"', *lines[1:]]) + "\n"
    text = set_param(set_param(text, "code", int(code)), "nsettle", int(nsettle))
    return figures(ngspice(folder, text)), folder


def circuit_stream(folder, params, start):
    """The combined words and y1 over the window that starts `start` cycles after the ramp."""
    first = (RAMP_CYCLES + start + 0.75) * params["period"]
    return stream.combined_and_stage_one(folder / "stream.txt", first, params["period"], window.LENGTH,
                                         params["vdd"])


def circuit_states(folder, vdd, start, cycles):
    """v1[n], v2[n] late in phi1 and y1[n], y2[n] early in phi2, from `start` cycles after the ramp."""
    first = RAMP_CYCLES + start
    at_state = (first + np.arange(cycles + 1)) * T + STATE_AT * T / STEPS_PER_CYCLE
    at_bits = (first + np.arange(cycles)) * T + DAC_AT * T / STEPS_PER_CYCLE
    return circuit.states(folder / "states.txt", vdd, at_state, at_bits)


def print_gain(gain, suffix=""):
    print(f"circuit_a1y{suffix} = {gain['one']['a1y']:.6f}")
    print(f"circuit_eps1{suffix} = {gain['one']['eps1']:.3e}")
    print(f"circuit_alpha{suffix} = {gain['two']['alpha']:.6f}")
    print(f"circuit_beta{suffix} = {gain['two']['beta']:.6f}")
    print(f"circuit_gamma{suffix} = {gain['two']['gamma']:.6f}")
    print(f"circuit_eps2{suffix} = {gain['two']['eps2']:.3e}")
    print(f"fit_rms_circuit1{suffix}_mv = {gain['rms1'] * 1e3:.4f}")
    print(f"fit_rms_circuit2{suffix}_mv = {gain['rms2'] * 1e3:.4f}")
    print(f"fit_condition_circuit1{suffix} = {gain['cond1']:.2f}")
    print(f"fit_condition_circuit2{suffix} = {gain['cond2']:.2f}")


# ---- Bench -----------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="trimmed macro at one corner and sample")
    parser.add_argument("--settle", type=int, default=NSETTLE,
                        help="settling cycles before the window; above the default, both windows are read")
    args = parser.parse_args(argv)
    if args.settle < NSETTLE:
        parser.error(f"--settle must be at least {NSETTLE}")
    env = environment()
    lower_priority()
    clock = Clock()

    # Stage record: delta(code) and the model's parameters
    codes = [0, *charge.BIT_CODES]
    rng = np.random.default_rng(SEED_STIMULUS)
    (one, rms1), (two, rms2) = stage_record(env, rng, codes, "stage")
    stage_cycles = RAMP_CYCLES + SETTLE_CYCLES + (SEGMENT_SETTLE + SEGMENT_CYCLES) * len(codes) + 1
    print(f"a1u = {one['a1u']:.6f}")
    print(f"a1y = {one['a1y']:.6f}")
    print(f"eps1 = {one['eps1']:.3e}")
    print(f"fit_rms_stage1_mv = {rms1 * 1e3:.4f}")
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
    clock.lap("stage")

    delays, noise = model_blocks(env)
    print("# Input-referred noise from the fitted .noise spectrum (ESTIMATES, uV rms, differential)")
    for label, low, high in (("100hz_2khz", 100.0, 2e3), ("0p1_10hz", 0.1, 10.0)):
        flicker, white = input_noise(noise["kf1_v2"], noise["n1_rms"], one["a1u"], low, high)
        print(f"input_noise_flicker_{label}_uv = {flicker * 1e6:.3f}")
        print(f"input_noise_white_{label}_uv = {white * 1e6:.3f}")
    clock.lap("blocks")

    # Search on the model
    model = Model(Path(env["dir"]) / "model")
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
        print(f"# MISS: the model picks code {pick}, the stage record's least |delta| is code {least}, "
              f"{abs(pick - least)} codes apart")
    for code in sorted({0, least - 1, least, least + 1, pick, 31} & set(range(32))):
        print(f"search_c{code:02d}_db = {trimsearch.excess_db(noises[code], noises[pick]):.3f}")
    print(f"delta_least_pct = {100 * deltas[least]:.4f}")
    print(f"delta_pick_superposed_pct = {100 * deltas[pick]:.4f}")
    clock.lap("search")

    # The code picked at 27 C, held at the ends of the temperature range (typical corner only)
    held_cycles = 0
    if float(env["temp"]) == HELD_FROM_C:
        for temp in HELD_AT_C:
            held_cycles += RAMP_CYCLES + SETTLE_CYCLES + SEGMENT_SETTLE + HELD_CYCLES + 1
            label = f"m{-temp}" if temp < 0 else f"{temp}"
            held_rng = np.random.default_rng(SEED_STIMULUS)
            (held_one, _), (held_two, _) = stage_record(env, held_rng, [pick], f"held_{label}",
                                                        segment_cycles=HELD_CYCLES, temp=temp)
            error = charge.delta(held_two["alpha"][pick], held_one["a1y"], held_two["gamma"])
            print(f"gain_error_held_{label}_pct = {100 * error:.4f}")
        clock.lap("held")

    # Model figures at the pick
    at_pick = search_params[pick]
    ideal = trimsearch.ideal_gain(at_pick)
    tone_pick = records.low_band_tone(at_pick, "pair_tone_pick")
    tone_zero = records.low_band_tone(ideal, "pair_tone_zero")
    white_zero = records.low_band_white(ideal, "pair_white_zero")
    print("# Low band 100 Hz-2 kHz, quantisation only; V2 differential")
    print(f"qnoise_excess_db = {trimsearch.excess_db(tone_pick, tone_zero):.3f}")
    print(f"qnoise_excess_white_db = {trimsearch.excess_db(noises[pick], white_zero):.3f}")
    print(f"qnoise_tone_zero_v2 = {tone_zero * VREF**2:.4e}")
    print(f"qnoise_white_zero_v2 = {white_zero * VREF**2:.4e}")
    # Leakage on in both runs of a literal pair: blind to delta under stage one's leakage floor.
    literal_pick = records.low_band_tone(at_pick, "literal_tone_pick", leak=True)
    literal_zero = records.low_band_tone(ideal, "literal_tone_zero", leak=True)
    literal_white_pick = records.low_band_white(at_pick, "literal_white_pick", leak=True)
    literal_white_zero = records.low_band_white(ideal, "literal_white_zero", leak=True)
    print(f"literal_qnoise_excess_db = {trimsearch.excess_db(literal_pick, literal_zero):.3f}")
    print(f"literal_qnoise_excess_white_db = {trimsearch.excess_db(literal_white_pick, literal_white_zero):.3f}")
    print(f"eps1_floor_v2 = {literal_white_zero * VREF**2:.4e}")
    print(f"eps1_floor_over_qnoise_db = {trimsearch.excess_db(literal_white_zero, white_zero):.3f}")
    sndr, sndr_stage1 = records.sndr(at_pick, "sndr_pick", leak=True, noise=True)
    print(f"sndr_db = {sndr:.3f}")
    print(f"sndr_stage1_db = {sndr_stage1:.3f}")
    late1, late2 = model.late["sndr_pick"]
    print(f"model_late_decisions = {late1 + late2}")
    clock.lap("model")

    # Whole circuit at the pick
    found, folder = run_circuit(env, pick, args.settle)
    params = read_params(folder / "macro.params", ["period", "first", "vdd", "u", "code"])
    if params["code"] != pick or abs(params["period"] - T) > 1e-15:
        raise MeasurementError(f"the deck ran code {params['code']:g} at period {params['period']:g}")
    power = found.get("analog_power_mw")
    if power is None or not power > 0:
        raise MeasurementError(f"the deck printed no positive analog_power_mw ({power})")
    print(f"analog_power_mw = {power:.6g}")
    circuit_cycles = RAMP_CYCLES + args.settle + window.LENGTH + 1
    starts = sorted({NSETTLE, args.settle})
    results = {}
    for start in starts:
        words, y1 = circuit_stream(folder, params, start)
        gain = circuit.gain(circuit_states(folder, params["vdd"], start, window.LENGTH), VREF)
        results[start] = (window.windowed_mean(words), window.windowed_mean(y1), gain)
    mean, stage1_mean, gain = results[args.settle]
    print(f"mean_fs = {mean:.6f}")
    print(f"stage1_mean_fs = {stage1_mean:.6f}")
    print(f"mean_error_fs = {mean - params['u']:.6f}")
    print_gain(gain)
    print(f"gain_error_after_pct = {100 * gain['delta']:.4f}")
    print(f"gain_error_after_superposed_pct = {100 * deltas[pick]:.4f}")
    if len(starts) > 1:
        early_mean, _, early_gain = results[NSETTLE]
        print(f"# The window {NSETTLE} cycles after the ramp, beside the one {args.settle} after it")
        print(f"mean_error_settle{NSETTLE}_fs = {early_mean - params['u']:.6f}")
        print(f"gain_error_after_settle{NSETTLE}_pct = {100 * early_gain['delta']:.4f}")
        print(f"settle_mean_shift_fs = {early_mean - mean:.6f}")
        print(f"settle_gain_shift_pct = {100 * (early_gain['delta'] - gain['delta']):.4f}")
    clock.lap("circuit")

    # Model beside the circuit: cold start at the ramp's end, thermal noise off
    y1, y2 = model.run(dict(at_pick), cycles=args.settle + window.LENGTH + 1, stimulus="dc",
                       amplitude=params["u"], noise=False, name="dc")
    model_mean = window.windowed_mean(combine(y1, y2)[args.settle - 1: args.settle - 1 + window.LENGTH])
    late1, late2 = model.late["dc"]
    print(f"model_dc_late_decisions = {late1 + late2}")
    print(f"model_mean_fs = {model_mean:.6f}")
    print(f"model_diff_fs = {model_mean - mean:.6f}")
    clock.lap("model_dc")

    clock.report(stage_cycles + held_cycles + circuit_cycles)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"macro: {error}")
