"""Inter-stage gain from charge steps (architecture, "Model and trim").

Each stage is an SC integrator; over one integrating phase its output moves by

  stage one:  dv1 = a1u*u*Vref - a1y*y1*Vref - eps1*v1 + off1
  stage two:  dv2 = alpha*v1 - beta*y1*Vref - gamma*y2*Vref - eps2*v2 + off2

with y = +1 or -1. A record of many cycles with the inputs stepping up and down and the
comparators toggling gives each coefficient by least squares. Stage two's normalised
state is v2/(gamma*Vref) and stage one's error q1 enters it as -alpha*a1y/gamma*q1, so

  delta = alpha*a1y/gamma - 1        (c = 1)

and for the trim array alpha(code) = alpha(0) + sum over set bits of (alpha(2**i) - alpha(0)).
"""

import numpy as np

from . import MeasurementError

CODES = 32
MID_CODE = 16
BIT_CODES = (1, 2, 4, 8, 16)


def fit(steps, columns, names):
    """Least squares of steps on the named columns; returns ({name: coefficient}, rms residual).

    Every column must vary over the record, or its coefficient is not determined.
    """
    steps = np.asarray(steps, dtype=float)
    matrix = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    if matrix.shape[0] != len(steps) or len(steps) < 2 * matrix.shape[1]:
        raise MeasurementError(f"{len(steps)} steps cannot fit {matrix.shape[1]} coefficients")
    if not (np.isfinite(matrix).all() and np.isfinite(steps).all()):
        raise MeasurementError("a step or a regressor is not finite")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("the record does not excite every coefficient (a regressor is constant or repeats another)")
    solution, *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    residual = steps - matrix @ solution
    return dict(zip(names, map(float, solution))), float(np.sqrt(np.mean(residual**2)))


def stage_one(dv1, u, y1, v1, vref):
    """a1u, a1y, eps1, off1 from a stage-one record (u in full-scale units, y1 as +-1)."""
    u, y1, v1 = (np.asarray(x, dtype=float) for x in (u, y1, v1))
    check_signs(y1, "y1")
    found, rms = fit(dv1, [u * vref, -y1 * vref, -v1, np.ones_like(u)], ["a1u", "a1y", "eps1", "off1"])
    return found, rms


def stage_two(dv2, v1, y1, y2, v2, vref):
    """alpha, beta, gamma, eps2, off2 from a stage-two record."""
    v1, y1, y2, v2 = (np.asarray(x, dtype=float) for x in (v1, y1, y2, v2))
    check_signs(y1, "y1")
    check_signs(y2, "y2")
    names = ["alpha", "beta", "gamma", "eps2", "off2"]
    return fit(dv2, [v1, -y1 * vref, -y2 * vref, -v2, np.ones_like(v1)], names)


def stage_two_codes(segments, vref):
    """alpha for each code, with beta, gamma, eps2 and off2 shared, from one record's segments.

    segments maps each code to its cycles (dv2, v1, y1, y2, v2). Cy2, Cd2 and Cf2 are the same
    at every code, so one fit over all segments shares beta, gamma, eps2 and off2 and gives each
    code its own alpha: no short segment alone has to excite every coefficient (ten cycles in
    which y2 repeats y1 once made a segment's own fit singular). Returns ({"alpha": {code: a},
    "beta", "gamma", "eps2", "off2"}, rms residual).
    """
    codes = list(segments)
    if not codes:
        raise MeasurementError("no segment to fit")
    steps, columns = [], []
    for index, code in enumerate(codes):
        dv2, v1, y1, y2, v2 = (np.asarray(x, dtype=float) for x in segments[code])
        check_signs(y1, "y1")
        check_signs(y2, "y2")
        if not len(dv2) == len(v1) == len(y1) == len(y2) == len(v2):
            raise MeasurementError(f"code {code}: the segment's columns differ in length")
        own = [v1 if other == index else np.zeros_like(v1) for other in range(len(codes))]
        columns.append(np.column_stack(own + [-y1 * vref, -y2 * vref, -v2, np.ones_like(v1)]))
        steps.append(dv2)
    matrix = np.vstack(columns)
    names = [f"alpha_{code}" for code in codes] + ["beta", "gamma", "eps2", "off2"]
    found, rms = fit(np.concatenate(steps), matrix.T, names)
    result = {name: found[name] for name in ("beta", "gamma", "eps2", "off2")}
    result["alpha"] = {code: found[f"alpha_{code}"] for code in codes}
    return result, rms


def check_signs(bits, name):
    if not np.isin(bits, (-1.0, 1.0)).all():
        raise MeasurementError(f"{name} must hold only +1 and -1")


def delta(alpha, a1y, gamma):
    if gamma == 0:
        raise MeasurementError("gamma is zero")
    return alpha * a1y / gamma - 1.0


def alpha_of_codes(alpha_zero, alpha_bits):
    """alpha for every code 0..31 by superposing the five bits' own steps.

    alpha_bits maps each of 1, 2, 4, 8, 16 to alpha measured at that code alone.
    """
    if sorted(alpha_bits) != list(BIT_CODES):
        raise MeasurementError(f"the bits measured are {sorted(alpha_bits)}, not {list(BIT_CODES)}")
    weights = {code: alpha_bits[code] - alpha_zero for code in BIT_CODES}
    return [alpha_zero + sum(weights[b] for b in BIT_CODES if code & b) for code in range(CODES)]


def least_error_code(deltas):
    """The code of least |delta|; a tie goes to the code nearer 16, then to the lower code."""
    if len(deltas) != CODES:
        raise MeasurementError(f"{len(deltas)} codes, expected {CODES}")
    return min(range(CODES), key=lambda code: (abs(deltas[code]), abs(code - MID_CODE), code))


def input_offset(stage_one_fit, vref):
    """Stage one's input-referred offset (review R8) from its fit: (volts differential, full scale).

    A constant step off1 is what a differential input of off1/a1u would give; full scale is
    Vref differential. Its sign is the input's: a positive offset reads as a larger input.
    """
    a1u, off1 = stage_one_fit["a1u"], stage_one_fit["off1"]
    if not a1u > 0:
        raise MeasurementError(f"a1u = {a1u}: stage one does not integrate its input")
    return off1 / a1u, off1 / (a1u * vref)
