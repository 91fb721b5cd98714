# ---------------------------------------------------------------------------
# circuit.py: whole-circuit record at a DC input, states and gain
# ---------------------------------------------------------------------------

import numpy as np

from . import MeasurementError, charge, stream

# ---- Limits ----------------------------------------------------------------
CONDITION_MAX = 1e3     # of a fit's column-scaled regressors
RMS_MAX       = 1e-3    # volts of a fit's residual: a charge step is 0.16 V


def states(path, vdd, state_instants, bit_instants):
    """v1, v2 (differential) at state_instants and y1, y2 (+-1) at bit_instants from a wrdata file
    of v1p, v1n, v2p, v2n, y1, y2 on the simulator's own time points.

    The states are interpolated between time points; every instant must lie inside the record.
    """
    times, values = stream.read_columns(path, 6)
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{path}: the time points do not rise")
    instants = np.concatenate([state_instants, bit_instants])
    if len(state_instants) < 2 or instants.min() < times[0] or instants.max() > times[-1]:
        raise MeasurementError(f"{path}: an instant lies outside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    state = np.column_stack([np.interp(state_instants, times, values[:, k]) for k in range(4)])
    bits = np.column_stack([np.interp(bit_instants, times, values[:, k]) for k in (4, 5)])
    bits = 2.0 * stream.to_bits(bits, vdd) - 1
    return {"v1": state[:, 0] - state[:, 1], "v2": state[:, 2] - state[:, 3], "y1": bits[:, 0], "y2": bits[:, 1]}


def condition(columns):
    """The condition number of the regressors, each column scaled to unit norm."""
    matrix = np.column_stack([np.asarray(column, dtype=float) for column in columns])
    norms = np.linalg.norm(matrix, axis=0)
    if not (norms > 0).all():
        raise MeasurementError("a regressor is all zero")
    return float(np.linalg.cond(matrix / norms))


def checked_fit(steps, columns, names, label):
    """charge.fit, refused when the regressors are ill-conditioned or the residual is large."""
    found, rms = charge.fit(steps, columns, names)
    cond = condition(columns)
    if cond > CONDITION_MAX:
        raise MeasurementError(f"{label}: the regressors' condition is {cond:.3g}, above {CONDITION_MAX:g}")
    if rms > RMS_MAX:
        raise MeasurementError(f"{label}: the residual is {rms * 1e3:.3f} mV rms, above {RMS_MAX * 1e3:g} mV")
    return found, rms, cond


def gain(record, vref):
    """Inter-stage gain error from a DC-input record: v1, v2 (one more than the bits), y1, y2.

    Under a constant input, stage one's a1u*u and its offset make one constant step, so stage
    one's fit takes a1y, eps1 and that constant; stage two's takes all of its five.
    Returns {"delta", "one", "two", "rms1", "rms2", "cond1", "cond2"}.
    """
    try:
        v1, v2, y1, y2 = (np.asarray(record[key], dtype=float) for key in ("v1", "v2", "y1", "y2"))
    except KeyError as error:
        raise MeasurementError(f"the record has no {error}") from None
    if not (v1.ndim == v2.ndim == y1.ndim == y2.ndim == 1 and len(v1) == len(v2) == len(y1) + 1 == len(y2) + 1):
        raise MeasurementError("the record's states must be one longer than its bits")
    charge.check_signs(y1, "y1")
    charge.check_signs(y2, "y2")
    ones = np.ones_like(y1)
    one, rms1, cond1 = checked_fit(np.diff(v1), [-y1 * vref, -v1[:-1], ones], ["a1y", "eps1", "step1"], "stage one")
    two, rms2, cond2 = checked_fit(np.diff(v2), [v1[:-1], -y1 * vref, -y2 * vref, -v2[:-1], ones],
                                   ["alpha", "beta", "gamma", "eps2", "off2"], "stage two")
    # Refuse a stage two whose branches have lost their signs: a swapped y1 branch overloads stage
    # two yet leaves alpha and gamma, and so delta, as they were.
    wrong = [name for name in ("alpha", "beta", "gamma") if not two[name] > 0] + ([] if one["a1y"] > 0 else ["a1y"])
    if wrong:
        raise MeasurementError(f"{', '.join(wrong)} not positive: a branch has the wrong sign")
    return {"delta": charge.delta(two["alpha"], one["a1y"], two["gamma"]), "one": one, "two": two,
            "rms1": rms1, "rms2": rms2, "cond1": cond1, "cond2": cond2}
