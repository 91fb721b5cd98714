#!/usr/bin/env python3
# -------------------------------------------------------------------------
# plot_datasheet.py: draws the datasheet's plots (generated PNGs)
# -------------------------------------------------------------------------
# python3 tools/plot_datasheet.py --trim RUN --settle RUN [--out doc/img] [--work DIR]
# --trim takes a tt run of the trim search, --settle an ss_cold run of the settle bench. The
# model's streams are chaotic in its parameters, so the parameters are read from the run's own
# model files at full precision, and every figure drawn must equal the one the run printed.

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from jormash_meas import MeasurementError, charge, trimsearch  # noqa: E402
from jormash_meas.blocks import figures  # noqa: E402
from jormash_meas.model import Model, check_params, combine  # noqa: E402

SIZE_IN, DPI = (8.0, 5.0), 100          # 800 x 500 px
LEVEL_M6 = 20 * math.log10(trimsearch.TONE_AMPLITUDE)   # the bench's -6 dBFS tone (-6.02 dBFS)
LEVELS_DBFS = [*range(-100, -5, 5), LEVEL_M6, -4, -3, -2, -1, 0]
WAVE_WINDOW_NS = (-20.0, 200.0)         # the settle plot's span about phi2's rise


def printed(folder, log):
    path = Path(folder) / log
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file (give the bench run's folder)")
    return figures(path.read_text())


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{where}: printed no {', '.join(missing)}")
    return [found[name] for name in names]


def trim_inputs(folder):
    """The model's parameters at every code, deltas, the seed and the bench's pick, as the macro bench ran them."""
    found = printed(folder, "command.log")
    where = f"{folder}/command.log"
    seed, pick = (int(value) for value in need(found, ["search_seed", "pick_code"], where))
    params = bench_files(folder, found, where, pick)
    deltas = [charge.delta(p["alpha"], p["a1y"], p["gamma"]) for p in params]
    return found, params, deltas, seed, pick


def read_params(path):
    """A model parameter file as the bench wrote it (jormash_meas.model.write_params: "name value" lines)."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    check_params(values)
    return values


def bench_files(folder, found, where, pick):
    """The parameters of each code at full precision, from the files the bench wrote for its model
    runs: model/sndr_pick/params.txt (everything on, at the pick) with each code's alpha from
    model/search_cNN/params.txt; each checked against the figures the bench printed, to their
    rounding."""
    model = Path(folder) / "model"
    on = read_params(model / "sndr_pick" / "params.txt")
    exact = [dict(on, alpha=read_params(model / f"search_c{code:02d}" / "params.txt")["alpha"])
             for code in range(charge.CODES)]
    if exact[pick]["alpha"] != on["alpha"]:
        raise MeasurementError(f"model/sndr_pick's alpha is not code {pick}'s")
    checks = [(f"alpha_c{code:02d}", exact[code]["alpha"], 1) for code in (0, *charge.BIT_CODES)]
    checks += [("a1y", on["a1y"], 1), ("gamma", on["gamma"], 1), ("eps2", on["eps2"], 1),
               ("noise_estimate_n1_uv", on["n1_rms"], 1e6), ("noise_estimate_n2_uv", on["n2_rms"], 1e6),
               ("comparator_delay_ns", on["t_cmp1_ns"], 1)]
    for name, value, scale in checks:
        shown = need(found, [name], where)[0]
        if not math.isclose(value * scale, shown, rel_tol=1e-3, abs_tol=1.01e-6):
            raise MeasurementError(f"{name}: {value * scale!r} in the bench's model files, {shown!r} printed")
    print(f"# model parameters: the bench's files under {model} (full precision), checked against command.log")
    return exact


def figure(title):
    fig = plt.figure(figsize=SIZE_IN, dpi=DPI)
    fig.suptitle(title, fontsize=11)
    return fig


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def spectrum_dbfs(values):
    """The windowed spectrum in dBFS: a full-scale sine (amplitude 1) reads 0 dB on its bin."""
    w = trimsearch.blackman_harris(len(values))
    magnitude = np.abs(np.fft.rfft(w * (values - np.mean(values)))) / (np.sum(w) / 2)
    return 20 * np.log10(np.maximum(magnitude, 1e-12))


def agree(found, name, value, tolerance, run):
    """A figure drawn here against the same figure as the bench printed it (if it did)."""
    if name in found and abs(found[name] - value) > tolerance:
        raise MeasurementError(f"{name}: {value:.4f} here, {found[name]} as {run} printed it")


def plot_spectrum(records, at_pick, pick, out, run, found):
    length, signal_bin = trimsearch.SNDR_CYCLES, trimsearch.SNDR_BIN
    y, y1 = records.tone(at_pick, "plot_sndr_pick", signal_bin, length, leak=True, noise=True)
    sndr = trimsearch.sndr_db(y, levels=(-3.0, -1.0, 1.0, 3.0))
    sndr1 = trimsearch.sndr_db(y1, levels=(-1.0, 1.0))
    agree(found, "sndr_db", sndr, 0.0015, run)
    agree(found, "sndr_stage1_db", sndr1, 0.0015, run)
    f = np.arange(length // 2 + 1) * trimsearch.FS / length
    fig = figure(f"Output spectrum after trim (model; tt, code {pick}, -6 dBFS at {f[signal_bin]:.1f} Hz)")
    ax = fig.add_subplot(111)
    ax.semilogx(f[1:], spectrum_dbfs(y1)[1:], color="0.6", lw=0.6, label=f"stage one's stream y1: SNDR {sndr1:.1f} dB")
    ax.semilogx(f[1:], spectrum_dbfs(y)[1:], color="C0", lw=0.6, label=f"combined MASH 1-1 stream: SNDR {sndr:.1f} dB")
    band = trimsearch.FS / (2 * trimsearch.OSR)
    ax.axvline(band, color="C3", ls="--", lw=1, label=f"band edge {band / 1e3:.0f} kHz")
    ax.set_xlim(f[1], trimsearch.FS / 2)
    ax.set_ylim(-180, 10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS (full-scale sine = 0 dB; Blackman-Harris, 2^16 points)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(loc="lower right", fontsize=9)
    fig.tight_layout()
    save(fig, out / "model_spectrum.png")
    print(f"  model_spectrum: sndr_db = {sndr:.3f}, sndr_stage1_db = {sndr1:.3f} (model, tt, code {pick}; "
          f"parameters from {run})")
    return sndr, sndr1


def plot_codes(records, params, deltas, pick_printed, out, run, found):
    noises = records.search(params[0], [p["alpha"] for p in params], name="plot_search")
    pick = trimsearch.pick_code(noises)
    if pick != pick_printed:
        raise MeasurementError(f"the search picks code {pick} here, the bench printed pick_code = {pick_printed}")
    least = charge.least_error_code(deltas)
    excess = [trimsearch.excess_db(n, noises[pick]) for n in noises]
    for code in range(trimsearch.CODES):
        agree(found, f"search_c{code:02d}_db", excess[code], 0.0015, run)
    codes = np.arange(trimsearch.CODES)
    fig = figure("Trim codes at tt: delta from block simulations (drawn leaves extracted), noise from the model")
    top = fig.add_subplot(211)
    top.plot(codes, 100 * np.asarray(deltas), "o-", ms=3, color="C0")
    top.axhline(0, color="0.5", lw=0.6)
    top.axvline(pick, color="C3", ls="--", lw=1, label=f"picked code {pick}: delta {100 * deltas[pick]:+.4f} %")
    top.set_ylabel("delta (%)")
    top.set_title("delta(code) = alpha*a1y/gamma - 1, bits superposed (block simulations)", fontsize=9)
    top.grid(True, lw=0.3)
    top.legend(loc="upper left", fontsize=8)
    bottom = fig.add_subplot(212, sharex=top)
    bottom.plot(codes, excess, "s-", ms=3, color="C1")
    bottom.axvline(pick, color="C3", ls="--", lw=1)
    bottom.set_xlabel("trim code")
    bottom.set_ylabel("low-band noise over\nthe picked code's (dB)")
    bottom.set_title("model, leak- and noise-free, white input +-0.5 FS: quantisation noise 100 Hz-2 kHz", fontsize=9)
    bottom.set_xticks(range(0, 32, 2))
    bottom.grid(True, lw=0.3)
    fig.tight_layout()
    save(fig, out / "trim_codes.png")
    print(f"  trim_codes: pick_code = {pick}, least_delta_code = {least}, delta_pick_pct = {100 * deltas[pick]:.4f}, "
          f"delta_c00_pct = {100 * deltas[0]:.4f}, delta_c31_pct = {100 * deltas[31]:.4f}, "
          f"search_c00_db = {excess[0]:.2f}, search_c31_db = {excess[31]:.2f} (model and block simulations, tt; {run})")
    return pick, deltas[pick]


def tone_sndr(model, params, level_dbfs, seed, name):
    """The model's combined-stream SNDR for a tone of a level on bin 127 of 2**16, as Records.tone runs it."""
    length, signal_bin = trimsearch.SNDR_CYCLES, trimsearch.SNDR_BIN
    y1, y2 = trimsearch.streams(*model.run(params, cycles=2 * length, stimulus="tone",
                                           amplitude=10 ** (level_dbfs / 20), signal_bin=2 * signal_bin,
                                           seed=seed, noise=True, leak=True, name=name), 2 * length)
    return trimsearch.sndr_db(combine(y1, y2)[-length:], levels=(-3.0, -1.0, 1.0, 3.0))


def zero_crossing(levels, sndrs):
    """The lowest level at which SNDR reaches 0 dB, interpolated between the two levels about it."""
    for (l0, s0), (l1, s1) in zip(zip(levels, sndrs), zip(levels[1:], sndrs[1:])):
        if s0 < 0 <= s1:
            return l0 + (l1 - l0) * (0 - s0) / (s1 - s0)
    raise MeasurementError(f"SNDR does not cross 0 dB between {levels[0]} and {levels[-1]} dBFS")


def plot_levels(model, at_pick, seed, pick, out, run, found):
    sndrs = [tone_sndr(model, at_pick, level, seed, f"plot_level_{index:02d}") for index, level in enumerate(LEVELS_DBFS)]
    peak = int(np.argmax(sndrs))
    zero = zero_crossing(LEVELS_DBFS, sndrs)
    fig = figure(f"SNDR against input level (model; tt, code {pick}, everything on)")
    ax = fig.add_subplot(111)
    ax.plot(LEVELS_DBFS, sndrs, "o-", ms=3, color="C0", label="combined stream, 20 kHz band, tone at 4960.9 Hz")
    at6 = sndrs[LEVELS_DBFS.index(LEVEL_M6)]
    agree(found, "sndr_db", at6, 0.0015, run)
    ax.plot([LEVEL_M6 - at6, 0], [0, at6 - LEVEL_M6], color="0.6", ls=":", lw=1,
            label=f"slope 1 through -6 dBFS ({at6:.1f} dB): 0 dB at {LEVEL_M6 - at6:.1f} dBFS")
    ax.annotate(f"peak {sndrs[peak]:.1f} dB at {LEVELS_DBFS[peak]:.4g} dBFS", (LEVELS_DBFS[peak], sndrs[peak]),
                textcoords="offset points", xytext=(-150, -25), fontsize=9)
    ax.annotate(f"SNDR = 0 dB at {zero:.1f} dBFS\n(dynamic range {-zero:.1f} dB)", (zero, 0),
                textcoords="offset points", xytext=(10, -30), fontsize=9)
    ax.axhline(0, color="0.5", lw=0.6)
    ax.set_xlabel("input level (dBFS, sine)")
    ax.set_ylabel("SNDR (dB)")
    ax.set_xlim(LEVELS_DBFS[0], 1)
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", fontsize=9)
    fig.tight_layout()
    save(fig, out / "sndr_vs_level.png")
    table = ", ".join(f"{level:.4g}: {s:.1f}" for level, s in zip(LEVELS_DBFS, sndrs))
    print(f"  sndr_vs_level: peak_sndr_db = {sndrs[peak]:.2f} at {LEVELS_DBFS[peak]:.4g} dBFS, zero_sndr_dbfs = {zero:.2f}, "
          f"dynamic_range_db = {-zero:.2f}, sndr_at_m6_db = {at6:.2f} (model, tt, code {pick}; {run})")
    print(f"  sndr_vs_level (dBFS: dB): {table}")
    return sndrs[peak], LEVELS_DBFS[peak], zero


# ---- the settle bench's copy with a waveform --------------------------------------------------

WAVE_LINES = """\
echo "tp2r_s = $&tp2r"
echo "tend_s = $&tend"
wrdata settle_wave.txt v(v2p)-v(v2n)
"""


def settle_copy(run, work):
    """Run the settle deck's copy with one wrdata added; (printed figures, time s, v2 V)."""
    deck = (Path(run) / "run.sp").read_text() if (Path(run) / "run.sp").is_file() else None
    if deck is None:
        raise MeasurementError(f"{run}/run.sp: no such file (give the settle run's folder)")
    original = printed(run, "run.log")
    anchor = 'echo "settle_ns = $&settle_ns"\n'
    if deck.count(anchor) != 1:
        raise MeasurementError(f"{run}/run.sp: the settle_ns echo is not there once: the deck has changed")
    work.mkdir(parents=True, exist_ok=True)
    for name in ("cells.spice",):
        shutil.copy(Path(run) / name, work / name)
    init = Path(run).parents[2] / "spice" / ".spiceinit"
    if not init.is_file():
        raise MeasurementError(f"{init}: no such file (the run's ngspice settings)")
    shutil.copy(init, work / ".spiceinit")
    (work / "run.sp").write_text(deck.replace(anchor, WAVE_LINES + anchor))
    (work / "settle_wave.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(done.stdout + done.stderr)
    found = figures(done.stdout)
    if done.returncode != 0 or not (work / "settle_wave.txt").is_file():
        raise MeasurementError(f"{work}/run.log: ngspice exit {done.returncode}, or no waveform")
    for name in ("settle_ns", "step_v"):
        a, b = need(original, [name], f"{run}/run.log")[0], need(found, [name], f"{work}/run.log")[0]
        if not math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-9):
            raise MeasurementError(f"{name}: the copy prints {b}, the run printed {a}")
    data = np.loadtxt(work / "settle_wave.txt")
    # wrdata writes (time, value): columns 0, 1
    return found, data[:, 0], data[:, 1]


def plot_settle(run, work, out):
    found, t, v2 = settle_copy(run, work)
    settle_ns, step_v, final, start = need(found, ["settle_ns", "step_v", "v2_final_v", "v2_start_v"], "the copy")
    tp2r, tend = need(found, ["tp2r_s", "tend_s"], "the copy")
    ns = (t - tp2r) * 1e9
    keep = (ns >= WAVE_WINDOW_NS[0]) & (ns <= WAVE_WINDOW_NS[1])
    band = 1e-3 * abs(step_v)
    fig = figure("Stage two's largest step (drawn leaves extracted; ss_cold, code 16)")
    ax = fig.add_subplot(211)
    ax.plot(ns[keep], v2[keep], color="C0", lw=1, label="v2 = v2p - v2n")
    ax.axvline(0, color="0.5", lw=0.6)
    ax.axvline(settle_ns, color="C3", ls="--", lw=1, label=f"settled to 0.1%: {settle_ns:.1f} ns")
    ax.set_ylabel("v2 (V, differential)")
    ax.set_title(f"step {step_v:+.3f} V, from {start:+.3f} V to {final:+.3f} V", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(loc="lower right", fontsize=8)
    zoom = fig.add_subplot(212, sharex=ax)
    zoom.plot(ns[keep], 1e3 * (v2[keep] - final), color="C0", lw=1, label="v2 - final value")
    zoom.axhspan(-1e3 * band, 1e3 * band, color="C2", alpha=0.25, label=f"0.1% of the step: +-{1e3 * band:.2f} mV")
    zoom.axvline(settle_ns, color="C3", ls="--", lw=1)
    zoom.axvline((tend - tp2r) * 1e9, color="0.4", ls=":", lw=1, label="final value taken (1 ns before phi2 falls)")
    zoom.set_ylim(-8 * 1e3 * band, 8 * 1e3 * band)
    zoom.set_xlabel("time from phi2's rise (ns)")
    zoom.set_ylabel("error (mV)")
    zoom.grid(True, lw=0.3)
    zoom.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    save(fig, out / "settle_step.png")
    print(f"  settle_step: settle_ns = {settle_ns:.2f}, step_v = {step_v:.4f} (transistors, drawn leaves extracted, "
          f"ss_cold; {run}, copy with wrdata run in {work})")
    return settle_ns


def main():
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots.")
    parser.add_argument("--trim", help="a macro bench run folder at tt (holds command.log)")
    parser.add_argument("--settle", help="a settle bench run's folder at ss_cold (holds run.sp, run.log)")
    parser.add_argument("--out", default="doc/img")
    parser.add_argument("--work", default="build/D/plots", help="the model's and the deck copy's folder")
    args = parser.parse_args()
    if not (args.trim or args.settle):
        parser.error("give --trim, --settle or both")
    out, work = Path(args.out), Path(args.work)
    out.mkdir(parents=True, exist_ok=True)
    if args.trim:
        found, params, deltas, seed, pick = trim_inputs(args.trim)
        print(f"macro run {args.trim}: pick_code = {pick}, search_seed = {seed}, bench's sndr_db = "
              f"{found.get('sndr_db', 'not printed')}, sndr_stage1_db = {found.get('sndr_stage1_db', 'not printed')}")
        model = Model(work / "model")
        records = trimsearch.Records(model, seed)
        plot_spectrum(records, params[pick], pick, out, args.trim, found)
        plot_codes(records, params, deltas, pick, out, args.trim, found)
        plot_levels(model, params[pick], seed, pick, out, args.trim, found)
    if args.settle:
        print(f"settle run {args.settle}")
        plot_settle(args.settle, work / "settle", out)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"plot_datasheet: {error}")
