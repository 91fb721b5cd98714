# -------------------------------------------------------------------------
# model.py: compiles and runs the real-number model
# -------------------------------------------------------------------------
# The stimulus comes from jormash_rng's stream 0 of a seed and the noise from stream 1, one
# white sample and four noise draws a cycle, so a seed gives the same samples at every code.

import math
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("jormash_rng.sv", "jormash_model.sv", "jormash_model_tb.sv")]
TOP = "jormash_model_tb"

# The order of the parameter file (model/jormash_model_tb.sv reads them in this order).
PARAM_NAMES = ("a1u", "a1y", "eps1", "off1", "alpha", "beta", "gamma", "eps2", "off2", "vref",
               "n1_rms", "n2_rms", "t_cmp1_ns", "t_cmp2_ns", "t_budget_ns", "kf1_v2")
STIMULI = ("white", "tone", "dc")


def ideal_params(vref=0.8):
    """The ideal design (architecture, "Signal flow"): a1 = 0.5, alpha 0.8, beta = gamma = 0.4.

    No leak, no offsets, no noise, zero comparator delays against a 20 ns budget.
    """
    return {"a1u": 0.5, "a1y": 0.5, "eps1": 0.0, "off1": 0.0,
            "alpha": 0.8, "beta": 0.4, "gamma": 0.4, "eps2": 0.0, "off2": 0.0,
            "vref": float(vref), "n1_rms": 0.0, "n2_rms": 0.0,
            "t_cmp1_ns": 0.0, "t_cmp2_ns": 0.0, "t_budget_ns": 20.0, "kf1_v2": 0.0}


def combine(y1, y2, sign=+1):
    """The combined levels y[n] = y1[n-1] + sign*(y2[n] - y2[n-1]), n = 1 .. N-1 (rtl/combiner.sv).

    The first cycle has no y1[-1] or y2[-1] and is dropped: the result is one shorter than the
    streams. Levels -3, -1, 1, 3 (full-scale units).
    """
    y1 = np.asarray(y1)
    y2 = np.asarray(y2)
    if y1.shape != y2.shape or y1.ndim != 1 or len(y1) < 2:
        raise MeasurementError("combine needs two streams of the same length, at least 2")
    if sign not in (1, -1):
        raise MeasurementError(f"sign {sign}: expected +1 or -1")
    return y1[:-1] + sign * (y2[1:] - y2[:-1])


def check_params(params):
    """The parameters as floats in file order; a missing, unknown or non-finite one raises."""
    missing = [name for name in PARAM_NAMES if name not in params]
    unknown = sorted(set(params) - set(PARAM_NAMES))
    if missing or unknown:
        raise MeasurementError(f"model parameters: missing {missing}, unknown {unknown}")
    values = []
    for name in PARAM_NAMES:
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise MeasurementError(f"model parameter {name} = {params[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is not finite")
        values.append(value)
    if min(values[PARAM_NAMES.index(name)] for name in ("n1_rms", "n2_rms", "kf1_v2")) < 0:
        raise MeasurementError("a noise rms or the flicker coefficient is negative")
    return values


def write_params(path, params):
    values = check_params(params)
    Path(path).write_text("".join(f"{name} {value!r}\n" for name, value in zip(PARAM_NAMES, values)))


class Model:
    """The compiled model in `folder` (nothing is cached outside it)."""

    def __init__(self, folder, simulator="verilator"):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.simulator = simulator
        self.late = {}          # name -> (late1, late2) of each run
        self.seconds = {}       # name -> wall seconds of each run
        started = time.monotonic()
        if simulator == "verilator":
            self._compile_verilator()
        elif simulator == "icarus":
            self._compile_icarus()
        else:
            raise MeasurementError(f"simulator {simulator}: expected verilator or icarus")
        self.compile_seconds = time.monotonic() - started

    def _tool(self, name):
        path = shutil.which(name)
        if path is None:
            raise MeasurementError(f"{name} is not on the PATH: the model cannot be compiled")
        return path

    def _compile_verilator(self):
        build = self.folder / "verilator"
        # One make job: a bench run holds one core (the sign-off runs benches side by side).
        command = [self._tool("verilator"), "--binary", "-j", "1", "--top-module", TOP,
                   "-Mdir", str(build), "-o", "jormash_model", *map(str, SOURCES)]
        self._check(subprocess.run(command, cwd=self.folder, capture_output=True, text=True), "compile.log")
        self.command = [str(build / "jormash_model")]

    def _compile_icarus(self):
        binary = self.folder / "jormash_model.vvp"
        command = [self._tool("iverilog"), "-g2012", "-o", str(binary), *map(str, SOURCES)]
        self._check(subprocess.run(command, cwd=self.folder, capture_output=True, text=True), "compile.log")
        self.command = [self._tool("vvp"), "-n", str(binary)]

    def _check(self, done, log):
        (self.folder / log).write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
            raise MeasurementError(f"model: {self.folder / log}: exit {done.returncode}: {' | '.join(tail)}")

    def run(self, params, *, cycles, stimulus, amplitude=0.0, signal_bin=0, seed=1, noise=True,
            leak=True, name):
        """(y1, y2) over `cycles` cycles, numpy int arrays of +-1.

        stimulus: 'white' (uniform in +-amplitude FS, seeded), 'tone' (amplitude*sin(2 pi
        signal_bin n / cycles)) or 'dc' (amplitude). leak=False sets eps1 = eps2 = 0;
        noise=False sets n1_rms = n2_rms = kf1_v2 = 0. The run's folder is folder/name.
        """
        params = dict(params)
        check_params(params)
        if not leak:
            params["eps1"] = params["eps2"] = 0.0
        if not noise:
            params["n1_rms"] = params["n2_rms"] = params["kf1_v2"] = 0.0
        where = self.folder / name
        where.mkdir(parents=True, exist_ok=True)
        write_params(where / "params.txt", params)
        return self.run_file(where / "params.txt", cycles=cycles, stimulus=stimulus, amplitude=amplitude,
                             signal_bin=signal_bin, seed=seed, name=name)

    def run_samples(self, params, u, *, start=(0.0, 0.0), name):
        """(y1, y2) with the input u[n] given (FS, one a cycle) and the states starting at
        start = (v1, v2) volts: the model driven by a transistor record's own input. No noise."""
        u = np.asarray(u, dtype=float)
        if u.ndim != 1 or len(u) < 2 or not np.isfinite(u).all():
            raise MeasurementError("the input samples must be a finite sequence of 2 or more")
        if not all(math.isfinite(float(v)) for v in start):
            raise MeasurementError("a start state is not finite")
        params = dict(params)
        check_params(params)
        params["n1_rms"] = params["n2_rms"] = params["kf1_v2"] = 0.0
        where = self.folder / name
        where.mkdir(parents=True, exist_ok=True)
        write_params(where / "params.txt", params)
        (where / "u.txt").write_text("".join(f"{value:.17g}\n" for value in u))
        extra = [f"+u_file={where / 'u.txt'}", f"+v1_start={float(start[0]):.17g}", f"+v2_start={float(start[1]):.17g}"]
        return self.run_file(where / "params.txt", cycles=len(u), stimulus="file", name=name, extra=extra)

    def run_file(self, params_path, *, cycles, stimulus, amplitude=0.0, signal_bin=0, seed=1, name, extra=()):
        """As run, from a parameter file as written (the bench's own checks read it)."""
        if not (isinstance(cycles, (int, np.integer)) and cycles >= 2):
            raise MeasurementError(f"cycles = {cycles!r}: expected an integer >= 2")
        if stimulus not in STIMULI and not (stimulus == "file" and extra):
            raise MeasurementError(f"stimulus {stimulus!r}: expected one of {STIMULI}")
        if not math.isfinite(float(amplitude)):
            raise MeasurementError("the amplitude is not finite")
        if not (isinstance(seed, (int, np.integer)) and 0 <= seed < 2**63):
            raise MeasurementError(f"seed = {seed!r}: expected a non-negative integer")
        where = self.folder / name
        where.mkdir(parents=True, exist_ok=True)
        out = where / "streams.txt"
        out.unlink(missing_ok=True)
        command = self.command + [
            f"+params={Path(params_path).resolve()}", f"+out={out}", f"+cycles={int(cycles)}",
            f"+stimulus={stimulus}", f"+amplitude={float(amplitude):.17g}", f"+bin={int(signal_bin)}",
            f"+seed={int(seed)}", f"+noise_seed={int(seed)}", *extra]
        started = time.monotonic()
        done = subprocess.run(command, cwd=where, capture_output=True, text=True)
        self.seconds[name] = time.monotonic() - started
        (where / "run.log").write_text(done.stdout + done.stderr)
        text = done.stdout + done.stderr
        if done.returncode != 0 or "fatal" in text.lower() or "error" in text.lower():
            lines = [line for line in text.splitlines() if "fatal" in line.lower() or "error" in line.lower()]
            raise MeasurementError(f"model run {name} failed (exit {done.returncode}): {' | '.join(lines[:2])}")
        late = {}
        for line in done.stdout.splitlines():
            key, equal, value = line.partition("=")
            if equal and key.strip() in ("late1", "late2"):
                late[key.strip()] = int(value)
        if sorted(late) != ["late1", "late2"]:
            raise MeasurementError(f"model run {name}: no count of late decisions in its output")
        self.late[name] = (late["late1"], late["late2"])
        return read_streams(out, cycles)


def read_streams(path, cycles):
    """y1, y2 from the bench's "b1 b2" lines (1 or 0 each), exactly `cycles` of them."""
    try:
        data = np.frombuffer(Path(path).read_bytes(), dtype=np.uint8)
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if len(data) != 4 * cycles:
        raise MeasurementError(f"{path}: {len(data)} bytes, expected {4 * cycles} ({cycles} lines)")
    rows = data.reshape(cycles, 4)
    if not (np.isin(rows[:, [0, 2]], (ord("0"), ord("1"))).all() and (rows[:, 1] == ord(" ")).all()
            and (rows[:, 3] == ord("\n")).all()):
        raise MeasurementError(f"{path}: a line is not two bits")
    bits = (rows[:, [0, 2]] == ord("1")).astype(int)
    return 2 * bits[:, 0] - 1, 2 * bits[:, 1] - 1


def main(argv):
    """Times the model: python3 -m jormash_meas.model FOLDER [verilator|icarus]."""
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/model_speed")
    simulator = argv[2] if len(argv) > 2 else "verilator"
    model = Model(folder, simulator)
    print(f"model_compile_s = {model.compile_seconds:.2f}")
    cycles = 2**18
    y1, y2 = model.run(ideal_params(), cycles=cycles, stimulus="white", amplitude=0.5, name="speed")
    print(f"model_cycles = {cycles}")
    print(f"model_run_s = {model.seconds['speed']:.3f}")
    print(f"model_white_mean_fs = {combine(y1, y2).mean():.6f}")


if __name__ == "__main__":
    import sys
    try:
        main(sys.argv)
    except MeasurementError as error:
        sys.exit(f"model: {error}")
