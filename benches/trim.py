#!/usr/bin/env python3
"""trim bench (command): the inter-stage gain error before and after trim, from block simulations.

Runs at one corner and mismatch sample, as the sign-off tool calls it, with the kit's models
in $SIGNOFF_HEADER and the leaf blocks in $SIGNOFF_NETLIST; works in $SIGNOFF_DIR.

1. Stage one (stage1 level, clkgen, bias) runs 20 cycles after its ramp with the input stepping
   cycle by cycle; least squares on its charge steps give a1u, a1y and eps1
   (jormash_meas.charge.stage_one).
2. Stage two (stage2 level, clkgen, bias) runs with v1 and y1 from bench sources, as stage one
   would give them (v1 = a1*Vref*(y1 - q1), |q1| <= 0.8), through the codes 0, 1, 2, 4, 8 and
   16 in turn; each code's 10 measured cycles give alpha, beta, gamma and eps2. Every code's
   delta = alpha(code)*a1y/gamma - 1 follows by superposing the bits' steps.
3. gain_error_before_pct is delta at mid code 16, as simulated. The code of least |delta| is a
   stand-in for the model's pick (the model is not built yet); stage two is simulated again at
   that code for gain_error_after_pct.
Figures come from the schematic netlists of the blocks (transistors); once the array is drawn,
its extraction takes its place through the netlist that the tool hands over.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jormash_meas import MeasurementError, charge, stream  # noqa: E402

T = 390.625e-9
VCM, VREFP, VREFN = 0.8, 1.2, 0.4
VREF = VREFP - VREFN
RAMP_CYCLES = 6
SETTLE_CYCLES = 6        # after the ramp, before the first measured cycle
SEGMENT_SETTLE = 1       # cycles after a code change that are not used
SEGMENT_CYCLES = 10      # measured cycles for each code (fit rms ~0.01 mV at reltol 1e-4)
STEPS_PER_CYCLE = 50     # linearised points a cycle: samples at 0.48 T and 0.60 T lie on them
STATE_AT, DAC_AT = 24, 30
SEED_STIMULUS = 1729     # the stimulus pattern is fixed; mismatch comes from the tool's seed


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as error:
        sys.exit(f"trim: {error} is not set; the sign-off tool runs this bench")


SURROUND = """\
* Bench surroundings: supply and references ramp with the supply; clk 2.56 MHz through 50 ohm.
.param T={T} tramp={tramp}
Vdda vdda 0 pwl(0 0 {tramp} {{vdd}})
Vcm vcm_s 0 pwl(0 0 {tramp} {vcm})
Rcm vcm_s vcm 100
Ccm vcm 0 100p
Vrp vrefp_s 0 pwl(0 0 {tramp} {vrefp})
Rrp vrefp_s vrefp 100
Crp vrefp 0 100p
Vrn vrefn_s 0 pwl(0 0 {tramp} {vrefn})
Rrn vrefn_s vrefn 100
Crn vrefn 0 100p
Ib vdda ibias pwl(0 0 {tramp} 10u)
Rib vdda ibias 10meg
Cib vdda ibias 1p
Vclk clk_s 0 pulse(0 {{vdd}} 0 1n 1n {half} {T})
Rclk clk_s clk 50
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdda 0 clkgen
xbias ibias vbn vbp vcasn vcasp vdda 0 bias
"""


def pwl(points):
    """A PWL list from (time, value) steps: each value holds until the next, with 1 ns edges."""
    words, last = ["0", f"{points[0][1]:.6g}"], points[0][1]
    for time, value in points[1:]:
        words += [f"{time:.9g}", f"{last:.6g}", f"{time + 1e-9:.9g}", f"{value:.6g}"]
        last = value
    return "pwl(" + " ".join(words) + ")"


def deck(title, body, saves, stop, env):
    tramp = RAMP_CYCLES * T
    return "\n".join([
        f"* {title}",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        "* Charge steps to 0.05%: a tighter tolerance than the default 1e-3, which moved the same",
        "* code's alpha by 0.1% between two runs (design notes).",
        ".option reltol=1e-4",
        SURROUND.format(T=T, tramp=tramp, vcm=VCM, vrefp=VREFP, vrefn=VREFN, half=T / 2 - 1e-9),
        body,
        ".control",
        "set num_threads=1",
        f"save {' '.join(saves)}",
        f"tran {T / STEPS_PER_CYCLE:.9g} {stop:.9g}",
        f"linearize {' '.join(saves)}",
        f"wrdata record.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]) + "\n"


def run(name, text, env):
    folder = Path(env["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode != 0 or failed:
        raise MeasurementError(f"ngspice failed in {folder}: {failed[:1] or done.returncode}")
    return folder / "record.txt"


def cycle_instants(first, count, at):
    return (first + np.arange(count)) * T + at * T / STEPS_PER_CYCLE


def stage_one(env, rng):
    """a1u, a1y, eps1 from a stage-one record."""
    cycles = 20
    start = RAMP_CYCLES + SETTLE_CYCLES
    u = rng.uniform(-0.6, 0.6, start + cycles + 1)
    # The input changes in the middle of phi2 (0.75 T), while the sampling capacitor is on the DAC.
    half = [(0.0, 0.0)] + [((k + 0.75) * T, u[k + 1] * VREF / 2) for k in range(len(u) - 1)]
    ramp = RAMP_CYCLES * T
    body = "\n".join([
        ".include " + str(ROOT / "cells" / "stage1.spice"),
        f"Vinc inc 0 pwl(0 0 {ramp} {VCM})",
        f"Vinp vinp_s inc {pwl(half)}",
        f"Vinn vinn_s inc {pwl([(t, -v) for t, v in half])}",
        "Rinp vinp_s vinp 100", "Cinp vinp 0 2p", "Rinn vinn_s vinn 100", "Cinn vinn 0 2p",
        "xs1 vinp vinn v1p v1n y1 y1b vrefp vrefn vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcasn vcasp vdda 0 stage1",
        "Cy1 y1 0 10f",
        "Cl1p v1p 0 30f", "Cl1n v1n 0 30f",
    ])
    stop = (start + cycles + 1) * T
    record = run("stage1", deck("stage one record", body, ["v1p", "v1n", "vinp", "vinn", "y1"], stop, env), env)
    times, values = stream.read_columns(record, 5)
    rows = stream.sample(times, values, cycle_instants(start, cycles + 1, STATE_AT), T * 1e-3)
    v1 = rows[:, 0] - rows[:, 1]
    uu = (rows[:, 2] - rows[:, 3]) / VREF
    y1 = 2.0 * stream.to_bits(rows[:, 4], float(env["vdd"])) - 1
    return charge.stage_one(np.diff(v1), uu[:-1], y1[:-1], v1[:-1], VREF)


def stage_two(env, rng, codes, name):
    """{code: (coefficients, rms)} from one stage-two record that steps through the codes."""
    per = SEGMENT_SETTLE + SEGMENT_CYCLES
    start = RAMP_CYCLES + SETTLE_CYCLES
    total = start + per * len(codes) + 1
    y1 = np.where(rng.random(total) > 0.5, 1.0, -1.0)
    # Each measured window holds as many +1 as -1 of y1, in a shuffled order: a window of one
    # sign alone would leave beta out of the fit.
    for index in range(len(codes)):
        first = start + index * per + SEGMENT_SETTLE
        y1[first:first + SEGMENT_CYCLES] = rng.permutation(np.repeat([1.0, -1.0], SEGMENT_CYCLES // 2))
    q1 = rng.uniform(-0.8, 0.8, total)
    v1 = 0.5 * VREF * (y1 - q1)  # a1*Vref*(y1 - q1): what stage one would hold
    ramp = RAMP_CYCLES * T
    # v1 changes in the middle of phi2 (stage two samples it in phi1); y1 just after phi1 rises,
    # as the comparator's latch would (it is used in phi2).
    v1_steps = [(0.0, 0.0)] + [((k - 1 + 0.75) * T, v1[k] / 2) for k in range(1, total)]
    y1_steps = [(0.0, y1[0])] + [(k * T + 10e-9, y1[k]) for k in range(1, total)]
    vdd = float(env["vdd"])
    lines = [
        ".include " + str(ROOT / "cells" / "stage2.spice"),
        f"Vv1c v1c 0 pwl(0 0 {ramp} {VCM})",
        f"Vv1p v1p_s v1c {pwl(v1_steps)}",
        f"Vv1n v1n_s v1c {pwl([(t, -v) for t, v in v1_steps])}",
        "Rv1p v1p_s v1p 100", "Rv1n v1n_s v1n 100",
        f"Vy1 y1_s 0 {pwl([(t, vdd * (y > 0)) for t, y in y1_steps])}",
        f"Vy1b y1b_s 0 {pwl([(t, vdd * (y < 0)) for t, y in y1_steps])}",
        "Ry1 y1_s y1 100", "Ry1b y1b_s y1b 100",
        "xs2 v1p v1n y1 y1b v2p v2n y2 y2b vrefp vrefn vcm t0 t1 t2 t3 t4 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcasn vcasp vdda 0 stage2",
        "Cy2 y2 0 10f",
    ]
    # Code pins through 1 kohm, changing in the middle of phi2 when the array's bottom plates sit at vcm.
    for bit in range(5):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        text = f"pwl(0 0 {ramp:.9g} {levels[0]:.6g}"
        for index in range(1, len(codes)):
            when = (start + index * per - 1 + 0.75) * T
            text += f" {when:.9g} {levels[index - 1]:.6g} {when + 1e-9:.9g} {levels[index]:.6g}"
        lines += [f"Vt{bit} t{bit}_s 0 {text})", f"Rt{bit} t{bit}_s t{bit} 1k"]
    stop = total * T
    record = run(name, deck(f"stage two record, codes {codes}", "\n".join(lines), ["v2p", "v2n", "v1p", "v1n", "y2", "y1"], stop, env), env)
    times, values = stream.read_columns(record, 6)
    found = {}
    for index, code in enumerate(codes):
        first = start + index * per + SEGMENT_SETTLE
        state = stream.sample(times, values, cycle_instants(first, SEGMENT_CYCLES + 1, STATE_AT), T * 1e-3)
        dac = stream.sample(times, values, cycle_instants(first, SEGMENT_CYCLES, DAC_AT), T * 1e-3)
        v2 = state[:, 0] - state[:, 1]
        v1_held = state[:-1, 2] - state[:-1, 3]
        y2 = 2.0 * stream.to_bits(state[:-1, 4], vdd) - 1
        y1_used = 2.0 * stream.to_bits(dac[:, 5], vdd) - 1
        found[code] = charge.stage_two(np.diff(v2), v1_held, y1_used, y2, v2[:-1], VREF)
    return found


def main():
    env = environment()
    rng = np.random.default_rng(SEED_STIMULUS)
    one, rms1 = stage_one(env, rng)
    print(f"a1u = {one['a1u']:.6f}")
    print(f"a1y = {one['a1y']:.6f}")
    print(f"eps1 = {one['eps1']:.3e}")
    print(f"fit_rms_stage1_mv = {rms1 * 1e3:.4f}")
    codes = [0, *charge.BIT_CODES]
    two = stage_two(env, rng, codes, "stage2_bits")
    alpha = {code: two[code][0]["alpha"] for code in codes}
    gamma = two[charge.MID_CODE][0]["gamma"]
    alphas = charge.alpha_of_codes(alpha[0], {b: alpha[b] for b in charge.BIT_CODES})
    deltas = [charge.delta(a, one["a1y"], gamma) for a in alphas]
    before = charge.delta(alpha[charge.MID_CODE], one["a1y"], two[charge.MID_CODE][0]["gamma"])
    for code in codes:
        c, rms = two[code]
        print(f"alpha_c{code:02d} = {c['alpha']:.6f}")
        print(f"fit_rms_c{code:02d}_mv = {rms * 1e3:.4f}")
    print(f"beta = {two[charge.MID_CODE][0]['beta']:.6f}")
    print(f"gamma = {gamma:.6f}")
    print(f"eps2 = {two[charge.MID_CODE][0]['eps2']:.3e}")
    print(f"lsb_pct = {100 * (deltas[31] - deltas[0]) / 31:.4f}")
    print(f"delta_c00_pct = {100 * deltas[0]:.4f}")
    print(f"delta_c31_pct = {100 * deltas[31]:.4f}")
    print(f"gain_error_before_pct = {100 * before:.4f}")
    pick = charge.least_error_code(deltas)
    print(f"pick_code = {pick}")
    print(f"delta_pick_superposed_pct = {100 * deltas[pick]:.4f}")
    again = stage_two(env, rng, [pick], "stage2_pick")[pick][0]
    after = charge.delta(again["alpha"], one["a1y"], again["gamma"])
    print(f"gain_error_after_pct = {100 * after:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
