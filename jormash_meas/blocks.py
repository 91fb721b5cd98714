"""The macro's analog top as a command bench simulates it: decks, runs and stage records.

Shared by the command benches that take block figures from one run of the macro's transistors
(trim, dc, model): the bench surroundings as the architecture's pin table gives them, a deck
around $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice run in its own folder, and the stage
record (stage_record) whose charge steps give stage one's and stage two's coefficients
(jormash_meas.charge). Moved here from benches/trim.py unchanged.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, charge, stream

ROOT = Path(__file__).resolve().parent.parent

T = 390.625e-9
VCM, VREFP, VREFN = 0.8, 1.2, 0.4
VREF = VREFP - VREFN
RAMP_CYCLES = 6
SETTLE_CYCLES = 6        # after the ramp, before the first measured cycle
SEGMENT_SETTLE = 1       # cycles after a code change that are not used
SEGMENT_CYCLES = 10      # measured cycles for each code (fit rms ~0.01 mV at reltol 1e-4)
STEPS_PER_CYCLE = 50     # linearised points a cycle: samples at 0.48 T and 0.60 T lie on them
STATE_AT, DAC_AT = 24, 30
INPUT_RANGE = 0.6        # FS: |v1| <= a1*(1 + 0.6)*Vref = 0.64 V, inside the OTA's swing


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as error:
        sys.exit(f"{error} is not set; the sign-off tool runs this bench")


SURROUND = """\
* Bench surroundings as the architecture's pin table gives them: supply, references, ibias
* and the clock ramp up or start with the supply; clk 2.56 MHz through 50 ohm, 1 ns edges.
.param T={T} tramp={tramp}
.include {root}/cells/jormash_mod.spice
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
xdut vinp vinn clk ibias vrefp vrefn vcm t0 t1 t2 t3 t4 y1 y2 vdda 0 jormash_mod
* y1, y2: 10 fF each, the logic's inputs.
Cy1 y1 0 10f
Cy2 y2 0 10f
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
        SURROUND.format(T=T, tramp=tramp, root=ROOT, vcm=VCM, vrefp=VREFP, vrefn=VREFN, half=T / 2 - 1e-9),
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


def stage_record(env, rng, codes, name):
    """One record of the macro through the codes in turn: (stage one's fit, stage two's fit).

    Each fit is (coefficients, rms residual). Stage one's fit takes every cycle after settling;
    stage two's takes each code's segment less its first cycle, one alpha a code and beta,
    gamma, eps2, off2 shared by all segments (jormash_meas.charge.stage_two_codes).
    """
    per = SEGMENT_SETTLE + SEGMENT_CYCLES
    start = RAMP_CYCLES + SETTLE_CYCLES
    total = start + per * len(codes) + 1
    ramp = RAMP_CYCLES * T
    vdd = float(env["vdd"])
    # The input: seeded, uniform over +-0.6 FS, a new value each cycle; it changes in the middle
    # of phi2 (0.75 T), while stage one's sampling capacitor sits on its DAC.
    u = rng.uniform(-INPUT_RANGE, INPUT_RANGE, total)
    half = [(0.0, 0.0)] + [((k + 0.75) * T, u[k + 1] * VREF / 2) for k in range(total - 1)]
    lines = [
        f"Vinc inc 0 pwl(0 0 {ramp} {VCM})",
        f"Vinp vinp_s inc {pwl(half)}",
        f"Vinn vinn_s inc {pwl([(t, -v) for t, v in half])}",
        "Rinp vinp_s vinp 100", "Cinp vinp 0 2p", "Rinn vinn_s vinn 100", "Cinn vinn 0 2p",
    ]
    # Code pins through 1 kohm, changing in the middle of phi2 when the array's bottom plates sit at vcm.
    for bit in range(5):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        text = f"pwl(0 0 {ramp:.9g} {levels[0]:.6g}"
        for index in range(1, len(codes)):
            when = (start + index * per - 1 + 0.75) * T
            text += f" {when:.9g} {levels[index - 1]:.6g} {when + 1e-9:.9g} {levels[index]:.6g}"
        lines += [f"Vt{bit} t{bit}_s 0 {text})", f"Rt{bit} t{bit}_s t{bit} 1k"]
    saves = ["xdut.v1p", "xdut.v1n", "xdut.v2p", "xdut.v2n", "vinp", "vinn", "y1", "y2"]
    record = run(name, deck(f"macro record, codes {codes}", "\n".join(lines), saves, total * T, env), env)
    times, values = stream.read_columns(record, len(saves))
    # State: late in phi1, when OTA1 holds v1[n] (loaded by Cs2) and stage two holds v2[n];
    # the bits: early in phi2, when the latches hold what the comparators decided on v1[n], v2[n].
    state = stream.sample(times, values, cycle_instants(start, total - start, STATE_AT), T * 1e-3)
    bits = stream.sample(times, values, cycle_instants(start, total - start - 1, DAC_AT), T * 1e-3)
    v1 = state[:, 0] - state[:, 1]
    v2 = state[:, 2] - state[:, 3]
    uu = (state[:-1, 4] - state[:-1, 5]) / VREF
    y1 = 2.0 * stream.to_bits(bits[:, 6], vdd) - 1
    y2 = 2.0 * stream.to_bits(bits[:, 7], vdd) - 1
    one = charge.stage_one(np.diff(v1), uu, y1, v1[:-1], VREF)
    segments = {}
    for index, code in enumerate(codes):
        cycles = slice(index * per + SEGMENT_SETTLE, (index + 1) * per)
        segments[code] = (np.diff(v2)[cycles], v1[:-1][cycles], y1[cycles], y2[cycles], v2[:-1][cycles])
    return one, charge.stage_two_codes(segments, VREF)
