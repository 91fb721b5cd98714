# ---------------------------------------------------------------------------
# test_macro.py: gain fit of the whole-circuit record, known answers
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from jormash_meas import MeasurementError, circuit, stream

CASES = Path(__file__).parent / "cases"
VREF = 0.8
CYCLES = 256


def cascade(u=0.3, alpha=0.8, beta=0.4, gamma=0.4, a1y=0.5, eps1=2e-3, eps2=1e-3, off1=1e-3, off2=-2e-3,
            swing=1.2, jitter=20e-6, seed=1):
    """A DC-input record of the cascade's charge steps (volts, +-1 bits), states clipped at
    +-swing and read with a little noise, as a simulator's states are."""
    rng = np.random.default_rng(seed)
    v1, v2 = [0.0], [0.0]
    y1, y2 = [], []
    for _ in range(CYCLES):
        b1 = 1.0 if v1[-1] >= 0 else -1.0
        b2 = 1.0 if v2[-1] >= 0 else -1.0
        step1 = 0.5 * u * VREF - a1y * b1 * VREF - eps1 * v1[-1] + off1
        step2 = alpha * v1[-1] - beta * b1 * VREF - gamma * b2 * VREF - eps2 * v2[-1] + off2
        v1.append(float(np.clip(v1[-1] + step1, -swing, swing)))
        v2.append(float(np.clip(v2[-1] + step2, -swing, swing)))
        y1.append(b1)
        y2.append(b2)
    noisy = lambda values: np.array(values) + rng.normal(0, jitter, len(values))
    return {"v1": noisy(v1), "v2": noisy(v2), "y1": np.array(y1), "y2": np.array(y2)}


def gain_error_or_refusal(record):
    try:
        return circuit.gain(record, VREF)["delta"]
    except MeasurementError:
        return None


# ---- Known answers ---------------------------------------------------------
@pytest.mark.parametrize("delta", [0.0, 0.004, -0.007])
def test_an_ideal_cascade_reads_its_gain_error(delta):
    found = circuit.gain(cascade(alpha=0.8 * (1 + delta)), VREF)
    assert found["delta"] == pytest.approx(delta, abs=2e-4)
    assert found["two"]["gamma"] == pytest.approx(0.4, rel=1e-3)
    assert found["one"]["a1y"] == pytest.approx(0.5, rel=1e-3)
    assert found["cond1"] < circuit.CONDITION_MAX and found["cond2"] < circuit.CONDITION_MAX


def test_gain_errors_keep_their_order_in_either_order():
    low, high = (circuit.gain(cascade(alpha=0.8 * (1 + d)), VREF)["delta"] for d in (-0.003, 0.006))
    high2, low2 = (circuit.gain(cascade(alpha=0.8 * (1 + d)), VREF)["delta"] for d in (0.006, -0.003))
    assert low < high and low2 < high2
    assert (low, high) == pytest.approx((low2, high2))


@pytest.mark.parametrize("u", [0.3, -0.5, 0.05])
def test_the_fit_holds_at_other_inputs(u):
    assert circuit.gain(cascade(u=u, alpha=0.8 * 1.005), VREF)["delta"] == pytest.approx(0.005, abs=3e-4)


# ---- Stage two broken: the row fails or the fit refuses --------------------
@pytest.mark.parametrize("broken", [
    {"alpha": 0.0, "beta": 0.0, "gamma": 0.0, "eps2": 0.0, "off2": 0.0},   # stuck: v2 never moves
    {"off2": 0.5},                                                         # stuck at a rail
    {"alpha": -0.8},                                                       # stage one's output taken inverted
    {"gamma": -0.4},                                                       # its own DAC's sign swapped
    {"beta": -0.4},                                                        # stage one's DAC branch swapped
    {"alpha": 0.4},                                                        # half the inter-stage gain
])
def test_a_broken_stage_two_fails_the_row_or_the_fit(broken):
    found = gain_error_or_refusal(cascade(**broken))
    assert found is None or abs(found) > 0.01


# ---- Records that cannot be read -------------------------------------------
def test_a_record_of_wrong_shape_or_bits_is_refused():
    good = cascade()
    for key, value in (("v1", good["v1"][:-1]), ("y2", good["y2"] * 0.5), ("y1", np.r_[good["y1"][:-1], np.nan])):
        with pytest.raises(MeasurementError):
            circuit.gain({**good, key: value}, VREF)
    with pytest.raises(MeasurementError):
        circuit.gain({name: good[name] for name in ("v1", "v2", "y1")}, VREF)


def test_a_missing_garbled_or_short_states_file_fails(tmp_path):
    at_state, at_bits = np.array([0.5e-7, 1.5e-7]), np.array([0.6e-7])
    with pytest.raises(MeasurementError):
        circuit.states(tmp_path / "states.txt", 1.8, at_state, at_bits)
    with pytest.raises(MeasurementError):
        circuit.states(CASES / "states_garbled.txt", 1.8, at_state, at_bits)
    with pytest.raises(MeasurementError):
        circuit.states(CASES / "states_cut_short.txt", 1.8, at_state, at_bits)


def test_a_states_file_reads_between_its_time_points():
    found = circuit.states(CASES / "states_good.txt", 1.8, np.array([0.5e-7, 1.5e-7]), np.array([0.6e-7]))
    assert found["v1"] == pytest.approx([0.15, 0.3])
    assert found["v2"] == pytest.approx([-0.075, -0.15])
    assert list(found["y1"]) == [1.0] and list(found["y2"]) == [-1.0]


def test_a_combiner_that_did_not_run_fails():
    # Its outputs stay low: word 0, which y1[n-1] + y2[n] - y2[n-1] never is.
    with pytest.raises(MeasurementError):
        stream.combined_and_stage_one(CASES / "stream_combiner_dead.txt", 0.0, 1e-7, 3, 1.8)
