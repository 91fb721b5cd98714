"""The macro's analog top as a command bench simulates it: decks, runs and stage records.

Shared by the command benches that take block figures from one run of the macro's transistors
(macro, model): the bench surroundings as the architecture's pin table gives them, a deck
around $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice run in its own folder, and the stage
record (stage_record) whose charge steps give stage one's and stage two's coefficients
(jormash_meas.charge).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, charge, stream
from .netlist import merged_netlist

ROOT = Path(__file__).resolve().parent.parent

T = 390.625e-9
VCM, VREFP, VREFN = 0.8, 1.2, 0.4
VREF = VREFP - VREFN
RAMP_CYCLES = 6
SETTLE_CYCLES = 3        # after the ramp, before the first measured cycle: the bias is awake at the ramp's end (start-up branch)
SEGMENT_SETTLE = 1       # cycles after a code change that are not used
SEGMENT_CYCLES = 6       # measured cycles for each code: delta within 0.001% of ten cycles' at every corner
STAGE_RELTOL = 1e-4       # 1e-3 moved delta by 0.06% at ff_hot and a1u by 0.1%
STEPS_PER_CYCLE = 50     # linearised points a cycle: samples at 0.48 T and 0.60 T lie on them
STATE_AT, DAC_AT = 24, 30
INPUT_RANGE = 0.6        # FS: |v1| <= a1*(1 + 0.6)*Vref = 0.64 V, inside the OTA's swing
# The comparators' budget in the model, phi1's rise to phi2's start: phi1's width plus the gap
# after it, at least 185 + 4 ns (architecture, "Timing"); the clock generator's block bench
# (benches/blocks/clkgen.sp) reads 195.3 ns at tt but takes a minute, and the decisions take
# about 1 ns, so the architecture's bound serves every bench that builds the model.
PHASE_BUDGET_NS = 189.0


# The tone bench (five one-thread records side by side, about 25 minutes in CI) is the
# longest run of the sign-off and starts after the macro runs. The other command benches that run
# beside it (macro, model) lower their own scheduling priority, which their ngspice and model
# runs inherit, so that on a full machine the tone's records keep their cores. It changes no
# figure: each run is one thread with its own folder and fixed seeds.
NICENESS = 5


def lower_priority():
    os.nice(NICENESS)


def environment():
    """The sign-off tool's settings for a command bench; the netlist with its parallel fingers
    merged (jormash_meas.netlist: the same circuit, a third less core time a cycle)."""
    try:
        env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd", "temp")}
    except KeyError as error:
        sys.exit(f"{error} is not set; the sign-off tool runs this bench")
    env["netlist"] = merged_netlist(env["netlist"], env["dir"])
    return env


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


def deck(title, body, saves, stop, env, reltol=STAGE_RELTOL, temp=None):
    tramp = RAMP_CYCLES * T
    # temp: another die temperature than the corner's, the mismatch draw unchanged; the later
    # .temp card holds (ngspice leaves .option temp under the header's .temp)
    held = [f".temp {temp:g}"] if temp is not None else []
    return "\n".join([
        f"* {title}",
        f'.include "{env["header"]}"',
        *held,
        f'.include "{env["netlist"]}"',
        "* Charge steps to 0.05%: a tighter tolerance than the default 1e-3, which moved the same",
        "* code's alpha by 0.1% between two runs (design notes).",
        f".option reltol={reltol:g}",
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


def root_link(folder):
    """A lowercase link "root" to the project in folder, for decks that hold the combiner.

    ngspice lowercases d_cosim's sim_args, so under a path with capitals the combiner's image is
    not found and it puts out zeros; the decks name it through this link instead.
    """
    link = Path(folder) / "root"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT)
    return link


def ngspice(folder, text):
    """One ngspice run of the deck text in its own folder (deck.sp, run.log); returns its output.

    A non-zero exit, or an error, fatal or aborted line, raises MeasurementError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode != 0 or failed:
        raise MeasurementError(f"ngspice failed in {folder}: {failed[:1] or done.returncode}")
    return done.stdout


def run(name, text, env):
    folder = Path(env["dir"]) / name
    ngspice(folder, text)
    return folder / "record.txt"


def cycle_instants(first, count, at):
    return (first + np.arange(count)) * T + at * T / STEPS_PER_CYCLE


SAVES = ["xdut.v1p", "xdut.v1n", "xdut.v2p", "xdut.v2n", "vinp", "vinn", "y1", "y2"]


def record_samples(record, cycles, vdd):
    """A stage record's samples from its wrdata file (the SAVES vectors), over `cycles` cycles from
    the first measured one: u[n] (FS), v1[n], v2[n] (volts, `cycles` of them) and y1[n], y2[n]
    (+-1, one fewer)."""
    start = RAMP_CYCLES + SETTLE_CYCLES
    times, values = stream.read_columns(record, len(SAVES))
    # State: late in phi1, when OTA1 holds v1[n] (loaded by Cs2) and stage two holds v2[n];
    # the bits: early in phi2, when the latches hold what the comparators decided on v1[n], v2[n].
    state = stream.sample(times, values, cycle_instants(start, cycles, STATE_AT), T * 1e-3)
    bits = stream.sample(times, values, cycle_instants(start, cycles - 1, DAC_AT), T * 1e-3)
    return {"u": (state[:-1, 4] - state[:-1, 5]) / VREF,
            "v1": state[:, 0] - state[:, 1], "v2": state[:, 2] - state[:, 3],
            "y1": 2.0 * stream.to_bits(bits[:, 6], vdd) - 1, "y2": 2.0 * stream.to_bits(bits[:, 7], vdd) - 1}


def stage_record(env, rng, codes, name, segment_cycles=SEGMENT_CYCLES, samples=None, reltol=STAGE_RELTOL,
                 temp=None):
    """One record of the macro through the codes in turn: (stage one's fit, stage two's fit).

    Each fit is (coefficients, rms residual). Stage one's fit takes every cycle after settling;
    stage two's takes each code's segment less its first cycle, one alpha a code and beta,
    gamma, eps2, off2 shared by all segments (jormash_meas.charge.stage_two_codes).
    segment_cycles: measured cycles a code (a single code's record needs more than the default
    to fit stage one's four and stage two's five coefficients with margin).
    samples: a dict, if given, that receives the sampled record: u[n] (FS), v1[n], v2[n] (volts,
    one more than the bits) and y1[n], y2[n] (+-1) from the first measured cycle on.
    temp: a die temperature (C) in place of the corner's, with the same mismatch draw.
    """
    per = SEGMENT_SETTLE + segment_cycles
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
    record = run(name, deck(f"macro record, codes {codes}", "\n".join(lines), SAVES, total * T, env, reltol, temp), env)
    found = record_samples(record, total - start, vdd)
    if samples is not None:
        samples.update(found)
    uu, v1, v2, y1, y2 = (found[key] for key in ("u", "v1", "v2", "y1", "y2"))
    one = charge.stage_one(np.diff(v1), uu, y1, v1[:-1], VREF)
    return one, charge.stage_two_codes(segments_of(found, codes, segment_cycles), VREF)


def segments_of(samples, codes, segment_cycles):
    """Each code's cycles (dv2, v1, y1, y2, v2) from a stage record's samples: a code's segment
    less its first cycle (SEGMENT_SETTLE), as stage_record fits them."""
    v1, v2, y1, y2 = (np.asarray(samples[key]) for key in ("v1", "v2", "y1", "y2"))
    per = SEGMENT_SETTLE + segment_cycles
    found = {}
    for index, code in enumerate(codes):
        cycles = slice(index * per + SEGMENT_SETTLE, (index + 1) * per)
        found[code] = (np.diff(v2)[cycles], v1[:-1][cycles], y1[cycles], y2[cycles], v2[:-1][cycles])
        if len(found[code][0]) != segment_cycles:
            raise MeasurementError(f"code {code}: the record holds {len(found[code][0])} of its {segment_cycles} cycles")
    return found


# ---- the model's other parameters from block simulations ---------------------------------------

FIGURE_LINE = r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$"


def figures(text):
    """The "name = number" lines of a run's output, as a dict (a non-number is skipped)."""
    found = {}
    for line in text.splitlines():
        match = re.match(FIGURE_LINE, line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def block_deck(env, path, name, mismatch=True):
    """A block bench deck (a plain deck that the sign-off would run) run here through the header
    and the netlist: its title line, $SIGNOFF_HEADER, $SIGNOFF_NETLIST, then the rest as written.
    mismatch=False runs it on a copy of the header with the kit's mismatch switch at 0 (the
    corner's nominal devices). Returns its printed figures; ngspice errors raise."""
    folder = Path(env["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    header = env["header"]
    if not mismatch:
        text, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", ".param MC_MM_SWITCH=0",
                              Path(header).read_text())
        if count != 1:
            raise MeasurementError(f"{header}: no single '.param MC_MM_SWITCH=' line to switch mismatch off")
        header = folder / "header_no_mismatch.spice"
        header.write_text(text)
    lines = Path(path).read_text().splitlines()
    text = "\n".join([lines[0], f'.include "{header}"', f'.include "{env["netlist"]}"', *lines[1:]]) + "\n"
    return figures(ngspice(folder, text))


OFFSET_BENCH = ROOT / "benches" / "comparator_offset.sp"


def comparator_decision(env):
    """The comparator's decision time (ns) at 1 mV past its own trip point, the slower of the two
    directions, clock edge to output at vdd/2, with its input-referred offset and hysteresis
    (mV), under the sample's own mismatch draw: benches/comparator_offset.sp, whose 5 ps
    breakpoints resolve the regeneration.

    The model has no comparator offset, so the delay at 1 mV of overdrive is the figure it
    takes; one figure serves both comparators (the same cell, loads alike).
    """
    found = block_deck(env, OFFSET_BENCH, "comparator_offset")
    missing = {"offset_mv", "hyst_mv", "decide_ns", "wrong", "undecided"} - found.keys()
    if missing:
        raise MeasurementError(f"{OFFSET_BENCH.name} printed no {sorted(missing)}")
    if found["wrong"] or found["undecided"]:
        raise MeasurementError(f"the comparator decided wrongly or not at all "
                               f"(wrong = {found['wrong']:g}, undecided = {found['undecided']:g})")
    delay = found["decide_ns"]
    if not 0 < delay < T * 1e9:
        raise MeasurementError(f"the comparator gave no decision time (decide_ns = {delay})")
    return delay, found["offset_mv"], found["hyst_mv"]


# The kit's typical MIM model, C = 2.0 fF/um2 * (w + 0.15)*(l + 0.15) with no perimeter term;
# the estimate takes the typical value at every corner.
MIM_FF_PER_UM2, MIM_DW_UM = 2.0, 0.15
BOLTZMANN = 1.380649e-23
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def mim_ff(w, l):
    return MIM_FF_PER_UM2 * (w + MIM_DW_UM) * (l + MIM_DW_UM)


def cell_plates(cell, prefix):
    """The plate sizes (w, l in um) of the cap_mim_m3_1 instances of cells/CELL.spice whose names
    start with prefix (one side), in the file's order."""
    plates = []
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if len(words) < 4 or words[3] != "sky130_fd_pr__cap_mim_m3_1" or not words[0].upper().startswith(prefix):
            continue
        size = dict(re.findall(r"(\w+)=([0-9.]+)", line))
        plates.append((float(size["w"]), float(size["l"])))
    if not plates:
        raise MeasurementError(f"cells/{cell}.spice: no capacitor named {prefix}*")
    return plates


def plates_farad(plates):
    """Total typical capacitance (F) of a list of plates."""
    return sum(mim_ff(w, l) for w, l in plates) * 1e-15


def spice_number(word):
    """A SPICE value (1.28e-14, 12.8f) in SI units."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)[a-zA-Z]*", word)
    try:
        return float(match.group(1)) * SPICE_SCALE.get(match.group(2).lower(), 1.0)
    except (AttributeError, ValueError):
        raise MeasurementError(f"{word!r} is not a SPICE value") from None


def array_top_parasitic(netlist, selected=("inp", "b4p")):
    """The trim array's top-plate parasitic on the p side from the netlist that the benches
    simulate: (F to every other node, F between tp and tn). Capacitors to the selected bottom
    plates at code 16 (selected) are left out, since they are part of Cs2 as alpha gives it."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+trim_array\b(.*?)^\.ends", text)
    if not match:
        raise MeasurementError(f"{netlist}: no trim_array subcircuit")
    ground = between = 0.0
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C") or "tp" not in words[1:3]:
            continue
        other = words[2] if words[1] == "tp" else words[1]
        value = spice_number(words[3])
        if other == "tn":
            between += value
        elif other not in selected:
            ground += value
    return ground, between


NOISE_DECK = """\
* {title}: .noise of the integrator in its integrating phase (phi2), OTA noise alone
.include "{header}"
.include "{netlist}"
* .noise breaks under KLU, which the configuration's options set through the header: this deck
* takes the sparse solver back. Switches are 1 kohm resistors made noiseless (noisy=0): their
* noise is in the kT/C terms that integrator_noise adds; here the OTA alone. The 1 GH anchors
* resonate with Cf near 5 Hz, so the sweep starts at 100 Hz.
.option sparse
Vdd vdda 0 {{vdd}}
Ib vdda ibias 10u
Rib vdda ibias 10meg
Xbias ibias vbn vbp vcasn vcasp vdda 0 bias
Vcms vcm 0 0.8
* The OTA in phi2 (its SC CMFB's phase pins as the ota loop benches set them for phi2)
Xo vgp vgn outp outn vcm vbn vbp vcasn vcasp 0 vdda vdda 0 vdda 0 ota
* R6 anchors: no DC path at the virtual grounds and the CMFB node; 1 GH to their DC values
Lap outp vgn 1e9
Lan outn vgp 1e9
Bcm cmeq 0 V = 0.5*(v(outp)+v(outn)) - v(vcm) + v(vbn)
Lcm xo.cmc cmeq 1e9
{network}
* The noise input: in series with the p side's sampling capacitors' bottom plates
Vin bpin 0 dc 0 ac 1
.control
set num_threads=1
noise v(tp, tn) Vin dec 20 100 10g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def _side(side, feedback, sampling, out, vg, top, bottom):
    lines = [f"* side {side}: Cf from the virtual ground to the output; the sampling capacitors' top plate"
             f" reaches the virtual ground through the phi2 switch, their bottom plates the DAC or vcm"]
    lines += [f"XCF{side}{k} {vg} {out} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}" for k, (w, l) in enumerate(feedback)]
    lines += [f"Rt{side} {vg} {top} 1k noisy=0"]
    for k, (w, l) in enumerate(sampling):
        lines += [f"XCS{side}{k} {top} {bottom}{k} sky130_fd_pr__cap_mim_m3_1 w={w} l={l}",
                  f"Rb{side}{k} {bottom}{k} {'bpin' if side == 'p' else '0'} 1k noisy=0"]
    return lines


WHITE_FROM_HZ = 1e3
FLICKER_BAND_HZ = (100.0, 2e3)
PLATEAU_HZ = 1e6


def flicker_fit(freq, density):
    """OTA1's input-referred flicker coefficient from its .noise density at the top plates.

    The white floor is the density at 1 MHz; kf1 is chosen so that kf1/f holds the spectrum's
    excess over that floor from 100 Hz to 2 kHz. The measured slope there is near f^-0.86, so a
    least-squares fit of white + kf/f over a wider span would misstate the band. At these frequencies the loop holds the top plates
    at the OTA's input noise, which stage one takes with its input (the model's kf1_v2, V^2,
    differential). Returns {"kf1_v2", "white1_nv", "flicker_corner_hz"}.
    """
    low, high = FLICKER_BAND_HZ
    inside = (freq >= low) & (freq <= high)
    if inside.sum() < 20 or freq.max() < PLATEAU_HZ:
        raise MeasurementError(f"the noise spectrum does not cover {low:g} Hz to {PLATEAU_HZ:g} Hz")
    white = float(np.interp(PLATEAU_HZ, freq, density)) ** 2
    excess = float(np.trapezoid(density[inside] ** 2 - white, freq[inside]))
    kf = excess / math.log(freq[inside][-1] / freq[inside][0])
    if not (white > 0 and kf > 0):
        raise MeasurementError(f"the flicker fit is not positive: white {white:.3g} V^2/Hz, kf {kf:.3g} V^2")
    return {"kf1_v2": kf, "white1_nv": 1e9 * white**0.5, "flicker_corner_hz": kf / white}


def input_noise(kf1_v2, n1_rms, a1u, low_hz, high_hz, fs=1 / T):
    """Input-referred noise (V rms, differential) from low_hz to high_hz: the fitted flicker
    term and the white part, n1 a cycle at v1 referred through a1u and spread over fs/2."""
    flicker = (kf1_v2 * math.log(high_hz / low_hz)) ** 0.5
    white = n1_rms / a1u * ((high_hz - low_hz) / (fs / 2)) ** 0.5
    return flicker, white


def integrator_noise(env):
    """Thermal noise a cycle at each integrator's output (volts rms, differential): an ESTIMATE,
    kT/C of both phases and the OTA in the integrating phase, added in power.

    kT/C: each side's top-plate node (capacitance C) leaves kT*C of charge on Cf in each phase,
    4*kT*C/Cf**2 at the output for two sides and two phases. The OTA: .noise at the top plates
    with noiseless switch resistors, integrated over 1 kHz-10 GHz; the charge it leaves on C
    when phi2 ends reaches the output times C/Cf. Typical capacitor values from the cells'
    geometry; stage two's top-plate node holds Cs2 at code 16, the unselected units (their
    bottom plates at vcm), Cy2, Cd2 and the array's extracted top-plate parasitic.
    Returns {"n1_rms", "n2_rms", and the parts}. Two .noise runs of about 2 s each.
    """
    # Plates of one side
    cs1, cf1 = cell_plates("stage1", "XCS1P"), cell_plates("stage1", "XCF1P")
    cf2 = cell_plates("stage2", "XCF2P")
    unselected = [plate for bit in range(4) for plate in cell_plates("trim_array", f"XCB{bit}P")]
    references = cell_plates("stage2", "XCY2P") + cell_plates("stage2", "XCD2P")
    in2 = cell_plates("trim_array", "XCFP") + cell_plates("trim_array", "XCB4P") + unselected + references
    ground, between = array_top_parasitic(env["netlist"])

    # Cs2 is alpha*Cf2 at code 16 (the extraction's 529 fF; the plates alone give 524 fF). A
    # capacitor between tp and tn counts twice in one side's share of the differential node.
    c2 = 0.8 * plates_farad(cf2) + plates_farad(unselected + references) + ground + 2 * between
    parasitic = [f"Cpar_p tp 0 {ground:.6g}", f"Cpar_n tn 0 {ground:.6g}", f"Cpar_pn tp tn {between:.6g}"]
    kt = BOLTZMANN * (float(env["temp"]) + 273.15)
    result = {"c2_ff": c2 * 1e15, "array_parasitic_ff": (ground + 2 * between) * 1e15,
              "unselected_ff": plates_farad(unselected) * 1e15}
    stages = {
        "1": (plates_farad(cs1), plates_farad(cf1), cf1, cs1, []),
        "2": (c2, plates_farad(cf2), cf2, in2, parasitic),
    }
    for stage, (c, cf, feedback, sampling, extra) in stages.items():
        network = (_side("p", feedback, sampling, "outp", "vgn", "tp", "bsp")
                   + _side("n", feedback, sampling, "outn", "vgp", "tn", "bsn") + extra)
        deck_text = NOISE_DECK.format(title=f"stage {stage} integrator noise", header=env["header"],
                                      netlist=env["netlist"], network="\n".join(network))
        folder = Path(env["dir"]) / f"noise{stage}"
        ngspice(folder, deck_text)
        freq, density = stream.read_columns(folder / "noise.txt", 1)
        density = density[:, 0]
        if len(freq) < 20 or not (density > 0).all():
            raise MeasurementError(f"{folder}: the noise spectrum is empty or not positive")
        if stage == "1":
            result.update(flicker_fit(freq, density))
        white = freq >= WHITE_FROM_HZ
        top_v2 = float(np.trapezoid(density[white]**2, freq[white]))
        ota_v2 = (c / cf) ** 2 * top_v2
        ktc_v2 = 4 * kt * c / cf**2
        result[f"ota{stage}_uv"] = 1e6 * ota_v2**0.5
        result[f"ktc{stage}_uv"] = 1e6 * ktc_v2**0.5
        result[f"n{stage}_rms"] = (ota_v2 + ktc_v2) ** 0.5
    return result


def model_blocks(env, noise=True):
    """The model's parameters that block benches give besides the stage record, printed: the
    comparators' delay held against the phase budget, and (noise=True) the .noise estimate.
    Returns (delays, noise or None) for model_parameters."""
    delay, offset_mv, hyst_mv = comparator_decision(env)
    print(f"comparator_delay_ns = {delay:.3f}")
    print(f"comparator_offset_mv = {offset_mv:.3f}")
    print(f"comparator_hyst_mv = {hyst_mv:.3f}")
    delays = {"t_cmp1_ns": delay, "t_cmp2_ns": delay, "t_budget_ns": PHASE_BUDGET_NS}
    if not noise:
        return delays, None
    found = integrator_noise(env)
    print("# Thermal noise a cycle at each integrator's output: an ESTIMATE from .noise of each OTA")
    print("# loaded by its integrator plus kT/C of both phases (jormash_meas.blocks.integrator_noise).")
    print(f"noise_estimate_c2_ff = {found['c2_ff']:.1f}")
    print(f"noise_estimate_array_parasitic_ff = {found['array_parasitic_ff']:.1f}")
    print(f"noise_estimate_unselected_ff = {found['unselected_ff']:.1f}")
    for stage in ("1", "2"):
        print(f"noise_estimate_n{stage}_uv = {found[f'n{stage}_rms'] * 1e6:.2f}")
        print(f"noise_estimate_ota{stage}_uv = {found[f'ota{stage}_uv']:.2f}")
        print(f"noise_estimate_ktc{stage}_uv = {found[f'ktc{stage}_uv']:.2f}")
    print("# OTA1's input noise as white + kf1/f, kf1 from 100 Hz to 2 kHz (.noise, an ESTIMATE)")
    print(f"noise_estimate_kf1_v2 = {found['kf1_v2']:.4g}")
    print(f"noise_estimate_white1_nv = {found['white1_nv']:.2f}")
    print(f"noise_estimate_flicker_corner_khz = {found['flicker_corner_hz'] / 1e3:.2f}")
    return delays, found


def model_parameters(stage_one_fit, stage_two_fit, alpha, noise, delays, vref=VREF):
    """The model's parameters (jormash_meas.model) from the block simulations of one corner and seed.

    stage_one_fit: stage one's coefficients (a1u, a1y, eps1, off1), or (them, rms) as stage_record
    returns; stage_two_fit: stage two's (beta, gamma, eps2, off2), or (them, rms); alpha: stage
    two's alpha at the code run; noise: {"n1_rms", "n2_rms"} (volts a cycle) and "kf1_v2" (V^2,
    taken as zero when absent), or None for none;
    delays: {"t_cmp1_ns", "t_cmp2_ns", "t_budget_ns"}.
    """
    one = stage_one_fit[0] if isinstance(stage_one_fit, tuple) else stage_one_fit
    two = stage_two_fit[0] if isinstance(stage_two_fit, tuple) else stage_two_fit
    noise = noise or {"n1_rms": 0.0, "n2_rms": 0.0, "kf1_v2": 0.0}
    params = {"a1u": one["a1u"], "a1y": one["a1y"], "eps1": one["eps1"], "off1": one["off1"],
              "alpha": float(alpha), "beta": two["beta"], "gamma": two["gamma"],
              "eps2": two["eps2"], "off2": two["off2"], "vref": float(vref),
              "n1_rms": noise["n1_rms"], "n2_rms": noise["n2_rms"],
              "t_cmp1_ns": delays["t_cmp1_ns"], "t_cmp2_ns": delays["t_cmp2_ns"],
              "t_budget_ns": delays["t_budget_ns"], "kf1_v2": noise.get("kf1_v2", 0.0)}
    from .model import check_params
    check_params(params)
    return params
