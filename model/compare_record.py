#!/usr/bin/env python3
"""The model against a stage record of the macro's transistors, cycle by cycle.

Reads a stage record at one code (jormash_meas.blocks.stage_record at [16], 40 measured
cycles), fits the model's parameters to it (jormash_meas.charge), drives the
model (noise off, comparators on time) with the record's own input u[n] from the record's
first measured state v1[0], v2[0], and prints how many cycles' y1 and y2 agree, with the first
cycle that differs. A second comparison restarts the model from the transistors' state every
cycle (one step each), which leaves out the drift that a free-running loop accumulates.

    python3 model/compare_record.py RECORD.txt [--cycles 40] [--vdd 1.8] [--folder build/model_compare]

Figures from the transistor record (schematic blocks with the trim array's extraction, as the
bench ran them) and from the model with the parameters fitted to that same record.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jormash_meas import MeasurementError, charge  # noqa: E402
from jormash_meas.blocks import SEGMENT_SETTLE, VREF, record_samples, model_parameters  # noqa: E402
from jormash_meas.model import Model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record")
    parser.add_argument("--cycles", type=int, default=40, help="measured cycles of the one code")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--folder", default="build/model_compare")
    args = parser.parse_args()
    states = SEGMENT_SETTLE + args.cycles + 1
    found = record_samples(args.record, states, args.vdd)
    u, v1, v2, y1, y2 = (found[key] for key in ("u", "v1", "v2", "y1", "y2"))
    one = charge.stage_one(np.diff(v1), u, y1, v1[:-1], VREF)
    cycles = slice(SEGMENT_SETTLE, states - 1)
    two = charge.stage_two_codes({16: (np.diff(v2)[cycles], v1[:-1][cycles], y1[cycles], y2[cycles], v2[:-1][cycles])}, VREF)
    delays = {"t_cmp1_ns": 0.0, "t_cmp2_ns": 0.0, "t_budget_ns": 189.0}
    params = model_parameters(one, two, two[0]["alpha"][16], None, delays)
    for key, value in params.items():
        print(f"{key} = {value:.6g}")
    model = Model(args.folder)
    n = len(y1)
    m1, m2 = model.run_samples(params, u[:n], start=(v1[0], v2[0]), name="free")
    for label, mine, theirs in (("y1", m1, y1), ("y2", m2, y2)):
        same = mine == theirs
        first = int(np.argmin(same)) if not same.all() else n
        print(f"free_{label}_agree = {same.sum()} of {n}; first difference at cycle {first}")
    # One step from the transistors' own state each cycle: the decisions only (sgn of the state).
    step1 = np.where(v1[:n] >= 0, 1, -1)
    step2 = np.where(v2[:n] >= 0, 1, -1)
    print(f"state_y1_agree = {(step1 == y1).sum()} of {n}")
    print(f"state_y2_agree = {(step2 == y2).sum()} of {n}")
    # The one-step prediction of the states from the transistors' own state and bits.
    p1 = v1[:-1] + params["a1u"] * u * VREF - params["a1y"] * y1 * VREF - params["eps1"] * v1[:-1] + params["off1"]
    p2 = (v2[:-1] + params["alpha"] * v1[:-1] - params["beta"] * y1 * VREF - params["gamma"] * y2 * VREF
          - params["eps2"] * v2[:-1] + params["off2"])
    print(f"step_v1_rms_mv = {1e3 * np.sqrt(np.mean((p1 - v1[1:]) ** 2)):.4f}")
    print(f"step_v2_rms_mv = {1e3 * np.sqrt(np.mean((p2[cycles] - v2[1:][cycles]) ** 2)):.4f}")
    print(f"min_abs_v1_mv = {1e3 * np.abs(v1).min():.3f}")
    print(f"min_abs_v2_mv = {1e3 * np.abs(v2).min():.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"compare_record: {error}")
