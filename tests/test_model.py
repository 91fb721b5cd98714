# -------------------------------------------------------------------------
# test_model.py: real-number model, short runs
# -------------------------------------------------------------------------
# A missing simulator fails these tests; it never skips them.

import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jormash_meas import MeasurementError, tone  # noqa: E402
from jormash_meas.model import Model, combine, ideal_params  # noqa: E402

# tests/cases/model_params_garbled.txt and model_params_misnamed.txt: the ideal parameters as
# write_params writes them, with one entry broken (gamma not a number; alpha misspelt).
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def model(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("model_verilator"))


@pytest.fixture(scope="session")
def icarus(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("model_icarus"), simulator="icarus")


@pytest.mark.parametrize("level", [0.3, -0.55, 0.0])
def test_ideal_combined_mean_is_the_input(model, level):
    y1, y2 = model.run(ideal_params(), cycles=4097, stimulus="dc", amplitude=level, name="mean")
    y = combine(y1, y2)
    assert set(np.unique(y)) <= {-3, -1, 1, 3}
    # The combined stream telescopes: its mean is u within a few counts over the record.
    assert abs(y.mean() - level) < 8 / len(y)
    assert abs(y1.mean() - level) < 4 / len(y1)


def test_tone_cascade_beats_stage_one_by_15_db(model):
    # -6 dBFS at odd bin 127 of 2**16 (review R1); coherent over the last 2**16 of 2**17 cycles.
    n, b = 2**16, 127
    y1, y2 = model.run(ideal_params(), cycles=2 * n, stimulus="tone", amplitude=0.5, signal_bin=2 * b, name="tone")
    cascade = tone.sndr_db(combine(y1, y2)[-n:], b, 64)
    alone = tone.sndr_db(y1[-n:], b, 64)
    print(f"model, ideal: cascade {cascade:.1f} dB, stage one {alone:.1f} dB (bin 127 of 2**16, OSR 64)")
    assert cascade > 70
    assert cascade > alone + 15


def test_speed_two_to_the_18_cycles(model):
    started = time.monotonic()
    y1, y2 = model.run(ideal_params(), cycles=2**18, stimulus="white", amplitude=0.5, seed=7, name="speed")
    seconds = time.monotonic() - started
    print(f"model_run_s = {seconds:.3f} for 2**18 cycles (Verilator; compile {model.compile_seconds:.1f} s)")
    assert len(y1) == len(y2) == 2**18
    assert seconds < 10


def test_icarus_and_verilator_agree_with_noise(model, icarus):
    params = ideal_params()
    params.update(n1_rms=2e-3, n2_rms=2e-3, eps1=5e-4, off1=1e-3)
    runs = [m.run(params, cycles=3000, stimulus="white", amplitude=0.5, seed=11, name="agree") for m in (model, icarus)]
    assert all(np.array_equal(a, b) for a, b in zip(*runs))


def test_seeds_and_switches(model):
    params = ideal_params()
    params.update(n1_rms=5e-3, n2_rms=5e-3)
    base = model.run(params, cycles=2000, stimulus="white", amplitude=0.5, seed=3, name="s1")
    again = model.run(params, cycles=2000, stimulus="white", amplitude=0.5, seed=3, name="s2")
    quiet = model.run(params, cycles=2000, stimulus="white", amplitude=0.5, seed=3, noise=False, name="s3")
    clean = model.run(ideal_params(), cycles=2000, stimulus="white", amplitude=0.5, seed=3, name="s4")
    assert np.array_equal(base[0], again[0]) and np.array_equal(base[1], again[1])
    assert not np.array_equal(base[1], quiet[1])
    assert np.array_equal(quiet[0], clean[0]) and np.array_equal(quiet[1], clean[1])


@pytest.mark.parametrize("offset_sigmas, share", [(0.0, 0.5), (1.0, 0.8413), (2.0, 0.9772)])
def test_noise_is_gaussian_with_its_rms(model, offset_sigmas, share):
    # eps1 = 1 and no input or DAC: v1[n+1] = off1 + n1[n], so y1 is +1 with probability
    # Phi(off1/n1_rms) (the normal distribution's cumulative), and its samples are independent.
    params = ideal_params()
    params.update(a1u=0.0, a1y=0.0, eps1=1.0, n1_rms=1e-3, off1=offset_sigmas * 1e-3)
    y1, _ = model.run(params, cycles=20001, stimulus="dc", seed=5, name="gauss")
    bits = y1[1:] > 0
    assert abs(bits.mean() - share) < 0.015
    centred = y1[1:] - y1[1:].mean()
    assert abs(np.mean(centred[1:] * centred[:-1])) / np.var(centred) < 0.05


@pytest.mark.parametrize("start", [0.3, -0.3])
def test_start_state_sets_the_first_decision(model, start):
    y1, y2 = model.run_samples(ideal_params(), np.zeros(4), start=(start, -start), name="start")
    assert y1[0] == np.sign(start) and y2[0] == -np.sign(start)


def test_late_comparator_uses_the_previous_decision(model):
    params = ideal_params()
    on_time = model.run(params, cycles=500, stimulus="dc", amplitude=0.3, name="late0")
    assert model.late["late0"] == (0, 0)
    params["t_cmp2_ns"] = params["t_budget_ns"] + 1
    late = model.run(params, cycles=500, stimulus="dc", amplitude=0.3, name="late1")
    assert model.late["late1"] == (0, 500)
    assert not (np.array_equal(on_time[0], late[0]) and np.array_equal(on_time[1], late[1]))


def test_garbled_parameter_file_fails(model):
    with pytest.raises(MeasurementError):
        model.run_file(CASES / "model_params_garbled.txt", cycles=100, stimulus="dc", name="garbled")


def test_parameter_file_with_a_misnamed_entry_fails(model):
    with pytest.raises(MeasurementError):
        model.run_file(CASES / "model_params_misnamed.txt", cycles=100, stimulus="dc", name="misnamed")


def test_bad_parameters_fail(model):
    missing = ideal_params()
    del missing["gamma"]
    nan = ideal_params()
    nan["alpha"] = math.nan
    for params in (missing, nan, {**ideal_params(), "delta": 0.0}):
        with pytest.raises(MeasurementError):
            model.run(params, cycles=100, stimulus="dc", name="bad")
    with pytest.raises(MeasurementError):
        model.run(ideal_params(), cycles=100, stimulus="square", name="bad")


def test_combine_drops_the_first_cycle():
    y = combine(np.array([1, -1, 1, 1]), np.array([-1, 1, 1, -1]))
    assert list(y) == [1 + 2, -1 + 0, 1 - 2]
    assert list(combine(np.array([1, 1]), np.array([1, -1]), sign=-1)) == [1 + 2]


def band_power(y, low_hz, high_hz, fs=2.56e6):
    """Power of y between low_hz and high_hz from a Hann-windowed periodogram (FS^2)."""
    window = np.hanning(len(y))
    spectrum = np.abs(np.fft.rfft((y - y.mean()) * window)) ** 2
    density = 2 * spectrum / (fs * np.sum(window**2))
    freq = np.fft.rfftfreq(len(y), 1 / fs)
    inside = (freq >= low_hz) & (freq <= high_hz)
    return float(np.sum(density[inside]) * (freq[1] - freq[0]))


def test_flicker_term_follows_kf_over_f(model):
    # kf1/f at stage one's input reaches the combined output as u does: kf1*ln(20)/vref^2 from
    # 100 Hz to 2 kHz, far above the shaped quantization noise there. 2**18 cycles hold about 195
    # bins in that band, an estimator scatter near 0.3 dB.
    params = ideal_params()
    params["kf1_v2"] = 1e-9
    y1, y2 = model.run(params, cycles=2**18, stimulus="dc", seed=9, name="flicker")
    quiet = model.run(ideal_params(), cycles=2**18, stimulus="dc", seed=9, name="flicker0")
    found = band_power(combine(y1, y2).astype(float), 100, 2000)
    floor = band_power(combine(*quiet).astype(float), 100, 2000)
    expected = params["kf1_v2"] * math.log(20) / params["vref"] ** 2
    print(f"flicker 100 Hz-2 kHz: {10 * math.log10(found / expected):+.2f} dB against kf1*ln(20)/vref^2,"
          f" floor without it {10 * math.log10(floor / expected):+.1f} dB")
    assert abs(10 * math.log10(found / expected)) < 1.0
    assert floor < expected / 100
