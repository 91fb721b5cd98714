"""Known-answer tests of the measurement code that the benches use (jormash_meas)."""

from pathlib import Path

import numpy as np
import pytest

from jormash_meas import MeasurementError, charge, stream, window
from jormash_meas.deckinfo import read_params

CASES = Path(__file__).parent / "cases"
RNG = np.random.default_rng(20261223)


# ---- the triangular window ---------------------------------------------------------

def test_window_is_two_boxcars_convolved():
    weights = window.triangle()
    expected = np.convolve(np.ones(128), np.ones(128))
    assert len(expected) == 255
    assert np.array_equal(weights[:255], expected) and weights[255] == 0
    assert weights.sum() == 128**2


def test_windowed_mean_of_a_constant_and_a_ramp():
    assert window.windowed_mean(np.full(256, 0.3)) == pytest.approx(0.3, abs=1e-15)
    # A ramp's windowed mean is its value at the window's centre, sample 127.
    assert window.windowed_mean(np.arange(256.0)) == pytest.approx(127.0, abs=1e-9)


def test_windowed_mean_weighs_the_middle_not_the_ends():
    middle, end = np.zeros(256), np.zeros(256)
    middle[127] = end[0] = 1.0
    assert window.windowed_mean(middle) == pytest.approx(128 / 128**2)
    assert window.windowed_mean(end) == pytest.approx(1 / 128**2)


def test_windowed_mean_of_a_modulator_like_stream_sees_the_input():
    # A first-order modulator's stream of u = 0.3: the window's mean lands within 2/128**2*...
    u, state, bits = 0.3, 0.0, []
    for _ in range(256):
        bit = 1.0 if state >= 0 else -1.0
        state += u - bit
        bits.append(bit)
    assert window.windowed_mean(bits) == pytest.approx(u, abs=0.005)
    assert window.windowed_mean([-b for b in bits]) == pytest.approx(-u, abs=0.005)


@pytest.mark.parametrize("bad", [np.zeros(255), np.zeros(257), np.zeros((2, 128)), np.r_[np.zeros(255), np.nan]])
def test_windowed_mean_refuses_a_wrong_record(bad):
    with pytest.raises(MeasurementError):
        window.windowed_mean(bad)


# ---- charge steps and the inter-stage gain ---------------------------------------------

def stage_two_record(alpha, beta, gamma, eps2, vref=0.8, cycles=40):
    v1 = 0.3 * np.where(np.arange(cycles) % 2, 1.0, -1.0) * (1 + 0.1 * RNG.standard_normal(cycles))
    y1 = np.where(RNG.random(cycles) > 0.5, 1.0, -1.0)
    v2, rows = 0.05, []
    for k in range(cycles):
        y2 = 1.0 if v2 >= 0 else -1.0
        step = alpha * v1[k] - beta * y1[k] * vref - gamma * y2 * vref - eps2 * v2 + 1e-4
        rows.append((step, v1[k], y1[k], y2, v2))
        v2 += step
    return [np.array(column) for column in zip(*rows)]


def test_stage_two_fit_recovers_its_coefficients():
    dv2, v1, y1, y2, v2 = stage_two_record(0.8, 0.4, 0.41, 1e-3)
    found, rms = charge.stage_two(dv2, v1, y1, y2, v2, 0.8)
    assert rms < 1e-9
    assert found["alpha"] == pytest.approx(0.8, rel=1e-6)
    assert found["beta"] == pytest.approx(0.4, rel=1e-6)
    assert found["gamma"] == pytest.approx(0.41, rel=1e-6)
    assert found["eps2"] == pytest.approx(1e-3, rel=1e-3)


def joint_segments(alphas, beta, gamma, eps2, vref=0.8, cycles=10, echo_code=None):
    """Stage-two segments of one record, one code each; in echo_code's segment y2 repeats y1."""
    rng = np.random.default_rng(7)
    v2, segments = 0.05, {}
    for code, alpha in alphas.items():
        rows = []
        for _ in range(cycles):
            v1 = rng.uniform(-0.6, 0.6)
            y1 = 1.0 if rng.random() > 0.5 else -1.0
            y2 = y1 if code == echo_code else (1.0 if v2 >= 0 else -1.0)
            step = alpha * v1 - beta * y1 * vref - gamma * y2 * vref - eps2 * v2 + 1e-4
            rows.append((step, v1, y1, y2, v2))
            v2 += step
        segments[code] = [np.array(column) for column in zip(*rows)]
    return segments


def test_joint_fit_gives_each_code_its_alpha_where_one_segment_alone_is_singular():
    alphas = {0: 0.72, 1: 0.73, 8: 0.76, 16: 0.80}
    segments = joint_segments(alphas, 0.4, 0.41, 1e-3, echo_code=8)
    with pytest.raises(MeasurementError):
        charge.stage_two(*segments[8][:4], segments[8][4], 0.8)
    found, rms = charge.stage_two_codes(segments, 0.8)
    assert rms < 1e-9
    for code, alpha in alphas.items():
        assert found["alpha"][code] == pytest.approx(alpha, rel=1e-6)
    assert found["gamma"] == pytest.approx(0.41, rel=1e-6)
    assert found["beta"] == pytest.approx(0.4, rel=1e-6)


def test_joint_fit_keeps_codes_apart_in_either_order():
    forward = charge.stage_two_codes(joint_segments({0: 0.72, 16: 0.80}, 0.4, 0.4, 0.0), 0.8)[0]
    backward = charge.stage_two_codes(joint_segments({16: 0.80, 0: 0.72}, 0.4, 0.4, 0.0), 0.8)[0]
    for found in (forward, backward):
        assert found["alpha"][16] == pytest.approx(0.80, rel=1e-6)
        assert found["alpha"][0] == pytest.approx(0.72, rel=1e-6)


def test_joint_fit_refuses_garbled_segments():
    segments = joint_segments({0: 0.72, 16: 0.80}, 0.4, 0.4, 0.0)
    bad = dict(segments)
    bad[16] = [segments[16][0][:-1]] + segments[16][1:]
    with pytest.raises(MeasurementError):
        charge.stage_two_codes(bad, 0.8)
    bad[16] = list(segments[16])
    bad[16][2] = np.where(segments[16][2] > 0, 0.5, -1.0)
    with pytest.raises(MeasurementError):
        charge.stage_two_codes(bad, 0.8)
    with pytest.raises(MeasurementError):
        charge.stage_two_codes({}, 0.8)


def test_stage_one_fit_keeps_the_signs_of_input_and_dac():
    cycles = 40
    u = 0.4 * np.where(np.arange(cycles) % 3, 1.0, -1.0)
    v1, rows = 0.0, []
    for k in range(cycles):
        y1 = 1.0 if v1 >= 0 else -1.0
        step = 0.5 * u[k] * 0.8 - 0.49 * y1 * 0.8 - 2e-3 * v1
        rows.append((step, u[k], y1, v1))
        v1 += step
    dv1, uu, y1, vv = (np.array(c) for c in zip(*rows))
    found, _ = charge.stage_one(dv1, uu, y1, vv, 0.8)
    assert found["a1u"] == pytest.approx(0.5, rel=1e-6) and found["a1y"] == pytest.approx(0.49, rel=1e-6)
    assert found["eps1"] == pytest.approx(2e-3, rel=1e-3)


def test_stage_one_offset_is_referred_to_the_input_with_its_sign():
    # A converter with 2 mV of differential input offset: stage one integrates a1*(u*Vref + 2 mV).
    rng = np.random.default_rng(8)
    cycles, vref, a1 = 60, 0.8, 0.5
    u = rng.uniform(-0.6, 0.6, cycles)
    for offset in (2e-3, -2e-3):
        v1, rows = 0.0, []
        for k in range(cycles):
            y1 = 1.0 if v1 >= 0 else -1.0
            step = a1 * (u[k] * vref + offset) - a1 * y1 * vref - 1e-3 * v1
            rows.append((step, u[k], y1, v1))
            v1 += step
        dv1, uu, y1, vv = (np.array(c) for c in zip(*rows))
        found, _ = charge.stage_one(dv1, uu, y1, vv, vref)
        volts, fs = charge.input_offset(found, vref)
        assert volts == pytest.approx(offset, rel=1e-6)
        assert fs == pytest.approx(offset / vref, rel=1e-6)
    with pytest.raises(MeasurementError):
        charge.input_offset({"a1u": -0.5, "off1": 1e-3}, vref)


def test_fit_refuses_a_record_that_leaves_a_coefficient_unexcited():
    dv2, v1, y1, y2, v2 = stage_two_record(0.8, 0.4, 0.4, 0.0)
    with pytest.raises(MeasurementError):
        charge.stage_two(dv2, v1, np.ones_like(y1), y2, v2, 0.8)
    with pytest.raises(MeasurementError):
        charge.stage_two(dv2, v1, y1 * 0.5, y2, v2, 0.8)


def test_delta_has_the_sign_of_too_much_stage_two_gain():
    assert charge.delta(0.8, 0.5, 0.4) == pytest.approx(0.0)
    assert charge.delta(0.816, 0.5, 0.4) == pytest.approx(0.02)
    assert charge.delta(0.8, 0.5, 0.408) == pytest.approx(0.4 / 0.408 - 1)
    assert charge.delta(0.8, 0.5, 0.408) < 0


def test_superposition_rebuilds_every_code():
    unit = 0.004
    alpha_bits = {b: 0.7 + b * unit for b in charge.BIT_CODES}
    alphas = charge.alpha_of_codes(0.7, alpha_bits)
    assert alphas == pytest.approx([0.7 + code * unit for code in range(32)])
    with pytest.raises(MeasurementError):
        charge.alpha_of_codes(0.7, {1: 0.7, 2: 0.7})


def test_least_error_code_in_both_orders_and_on_a_tie():
    rising = [(code - 20.3) * 0.005 for code in range(32)]
    assert charge.least_error_code(rising) == 20
    falling = [-(code - 11.6) * 0.005 for code in range(32)]
    assert charge.least_error_code(falling) == 12
    tie = [abs(code - 15.5) for code in range(32)]     # codes 15 and 16 tie: nearer 16 wins
    assert charge.least_error_code(tie) == 16
    with pytest.raises(MeasurementError):
        charge.least_error_code(rising[:31])


# ---- reading what the decks wrote ----------------------------------------------------------

def test_stream_reads_and_samples_a_wrdata_file(tmp_path):
    path = tmp_path / "stream.txt"
    rows = [f"{t:.6e} {b2} {t:.6e} {b1} {t:.6e} {b0}" for t, (b2, b1, b0) in
            zip(np.arange(4) * 1e-7, [(0, 0, 1.8), (1.8, 1.8, 1.8), (0, 1.8, 1.8), (1.8, 0, 1.8)])]
    path.write_text("\n".join(rows) + "\n")
    times, values = stream.read_columns(path, 3)
    bits = stream.to_bits(stream.sample(times, values, [0, 1e-7, 2e-7, 3e-7], 1e-10), 1.8)
    assert list(stream.word_levels(bits)) == [1, -1, 3, -3]


def test_stream_refuses_a_garbled_or_short_file(tmp_path):
    with pytest.raises(MeasurementError):
        stream.read_columns(CASES / "stream_garbled.txt", 4)
    with pytest.raises(MeasurementError):
        stream.read_columns(CASES / "stream_short_row.txt", 4)
    with pytest.raises(MeasurementError):
        stream.read_columns(tmp_path / "absent.txt", 4)


def test_sampling_refuses_an_instant_off_the_grid_or_after_the_end():
    times, values = np.arange(4) * 1e-7, np.zeros((4, 1))
    with pytest.raises(MeasurementError):
        stream.sample(times, values, [0.5e-7], 1e-10)
    with pytest.raises(MeasurementError):
        stream.sample(times, values, [5e-7], 1e-10)


def test_a_level_between_the_rails_is_refused():
    with pytest.raises(MeasurementError):
        stream.to_bits([0.0, 0.9, 1.8], 1.8)


def test_deck_params_must_all_be_there():
    with pytest.raises(MeasurementError):
        read_params(CASES / "dc_params_missing_u.txt", ["period", "first", "vdd", "u"])
