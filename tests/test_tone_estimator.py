"""The tone bench's estimator (jormash_meas.tone) on known answers, on ideal MASH 1-1 streams
and on the model's streams at the design's typical parameters.

Review R11: the 5-95% spread of the pooled figure over sets of the model's streams of the bench's
length, bin and record count (tone phase and noise seed fixed a set) must lie within +-3 dB of a
2**15-sample truth; and twice the noise must show.
"""

import math

import numpy as np
import pytest

from jormash_meas import MeasurementError, stream, tone
from jormash_meas.model import Model, combine

from pathlib import Path

CASES = Path(__file__).parent / "cases"

# The tone bench's parameters (benches/tone.py).
LENGTH, SKIP, BIN, RECORDS, OSR, AMPLITUDE = 512, 64, 1, 5, 64, 0.5
SETS = 100
TRUTH_LENGTH, TRUTH_BIN, TRUTH_RECORDS = 2**16, 129, 4   # bin 129 of 2**16: 5039 Hz, beside 5000 Hz
MODEL_SETS = 60
MODEL_TRUTH_LENGTH, MODEL_TRUTH_BIN = 2**15, 65          # 5078 Hz


def mash11(count, amplitude, signal_bin, length, phase, rng):
    """An ideal MASH 1-1 (architecture, "Signal flow", c = 1, delta = 0), normalised to Vref.

    Returns the combined stream y[n] = y1[n-1] + y2[n] - y2[n-1], stage one's stream y1, and
    the combined stream's noise (1 - z^-1)**2 q2, where q2 = y2 - w2 is stage two's error.
    The integrators start from random states.
    """
    w1, w2 = rng.uniform(-1, 1, 2)
    u = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / length + phase)
    y, y1s, q2s = np.empty(count), np.empty(count), np.empty(count)
    y1_last = y2_last = 1.0
    for k in range(count):
        y1 = 1.0 if w1 >= 0 else -1.0
        y2 = 1.0 if w2 >= 0 else -1.0
        q1 = y1 - w1
        y[k] = y1_last + y2 - y2_last
        y1s[k], q2s[k] = y1, y2 - w2
        w1 += u[k] - y1
        w2 += -q1 - y2          # stage two integrates -q1 and its own DAC
        y1_last, y2_last = y1, y2
    noise = q2s - 2 * np.r_[0.0, q2s[:-1]] + np.r_[0.0, 0.0, q2s[:-2]]
    return y, y1s, noise


def bench_like_sets(seed, noise_scale=1.0):
    """Pooled figures of SETS sets of RECORDS ideal records, each after SKIP discarded samples.

    noise_scale multiplies the stream's shaped noise (sqrt(2): twice the noise power).
    """
    rng = np.random.default_rng(seed)
    figures = []
    for _ in range(SETS):
        records = []
        for _ in range(RECORDS):
            y, _, noise = mash11(SKIP + LENGTH, AMPLITUDE, BIN, LENGTH, rng.uniform(0, 2 * np.pi), rng)
            records.append((y + (noise_scale - 1) * noise)[SKIP:])
        figures.append(tone.pooled_sndr_db(records, BIN, OSR)[0])
    return np.array(figures)


@pytest.fixture(scope="module")
def truth():
    """The same estimator on four records of 2**16 samples, pooled (one alone scatters +-0.8 dB)."""
    rng = np.random.default_rng(65536)
    records = [mash11(SKIP + TRUTH_LENGTH, AMPLITUDE, TRUTH_BIN, TRUTH_LENGTH, rng.uniform(0, 2 * np.pi), rng)[0][SKIP:]
               for _ in range(TRUTH_RECORDS)]
    return tone.pooled_sndr_db(records, TRUTH_BIN, OSR)[0]


@pytest.fixture(scope="module")
def healthy():
    return bench_like_sets(20261223)


@pytest.fixture(scope="module")
def doubled():
    return bench_like_sets(20261223, noise_scale=math.sqrt(2))


# ---- the spread on ideal streams (review R11) -------------------------------------------------

def test_truth_is_an_ideal_mash_11(truth):
    # Quantisation noise of an ideal MASH 1-1 at OSR 64 with c = 1: about 73 dB at -6 dBFS
    # (architecture's budget table); a wrong sign in the generator would read far lower.
    assert 71.5 < truth < 74.5


def test_pooled_spread_on_ideal_streams(healthy, truth):
    # Ideal streams from random integrator states scatter wider than the model's cold starts:
    # -3.2/+1.2 dB at 5 x 512 (-2.7/+2.2 at 4 x 1024); R11's bound is held on the model's streams.
    low, high = np.percentile(healthy, [5, 95])
    print(f"ideal, pooled {RECORDS} x {LENGTH}: 5% {low - truth:+.2f} dB, median {np.median(healthy) - truth:+.2f} dB, "
          f"95% {high - truth:+.2f} dB; truth {truth:.2f} dB")
    assert truth - 3.5 <= low and high <= truth + 3.5


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("tone_model"))


def design_params():
    words = [line.split() for line in (CASES / "model_params_tt.txt").read_text().splitlines() if line.strip()]
    return {name: float(value) for name, value in words}


def model_record(model, params, length, offset, seed):
    """The model's combined stream over `length` cycles from SKIP + offset, cold start, thermal
    noise on; the tone is bin 1 of `length` (bin 4 over the run's 4*length cycles)."""
    y1, y2 = model.run(params, cycles=4 * length, stimulus="tone", amplitude=AMPLITUDE, signal_bin=4, seed=seed,
                       name="record")
    return combine(y1, y2)[SKIP + offset - 1: SKIP + offset - 1 + length]


def test_pooled_spread_on_the_model_lies_within_3_db_of_the_truth(model):
    params = design_params()
    truth_records = []
    for record in range(TRUTH_RECORDS):
        y1, y2 = model.run(params, cycles=2 * MODEL_TRUTH_LENGTH, stimulus="tone", amplitude=AMPLITUDE,
                           signal_bin=2 * MODEL_TRUTH_BIN, seed=900 + record, name="truth")
        truth_records.append(combine(y1, y2)[SKIP + 997 * record: SKIP + 997 * record + MODEL_TRUTH_LENGTH])
    truth = tone.pooled_sndr_db(truth_records, MODEL_TRUTH_BIN, OSR)[0]
    rng = np.random.default_rng(20261224)
    figures = []
    for index in range(MODEL_SETS):
        base = rng.uniform(0, 1)
        offsets = [int(round(LENGTH * ((base + record / RECORDS) % 1.0))) for record in range(RECORDS)]
        records = [model_record(model, params, LENGTH, offset, 1000 * index + record + 1)
                   for record, offset in enumerate(offsets)]
        figures.append(tone.pooled_sndr_db(records, BIN, OSR)[0])
    low, median, high = np.percentile(figures, [5, 50, 95])
    print(f"model, pooled {RECORDS} x {LENGTH}: 5% {low - truth:+.2f} dB, median {median - truth:+.2f} dB, "
          f"95% {high - truth:+.2f} dB; truth {truth:.2f} dB")
    assert truth - 3 <= low and high <= truth + 3


def test_twice_the_noise_is_caught(healthy, doubled, truth):
    # Same streams, stage two's error scaled by sqrt(2): every pooled figure drops by 3.01 dB,
    # and the set's median lies 3 dB below the truth while the healthy median stays within 1 dB.
    assert doubled - healthy == pytest.approx(np.full(SETS, -10 * math.log10(2)), abs=0.01)
    assert abs(np.median(healthy) - truth) < 1.0
    assert np.median(doubled) < truth - 2.0
    low, high = np.percentile(doubled, [5, 95])
    print(f"twice the noise: 5% {low:.2f} dB, median {np.median(doubled):.2f} dB, 95% {high:.2f} dB")


def test_stage_one_alone_is_far_worse_than_the_cascade():
    # Stage one's own stream is first-order shaped: the cascade must beat it by 15 dB or more
    # (architecture); the bench prints both from the same records.
    rng = np.random.default_rng(7)
    combined, stage_one = [], []
    for _ in range(RECORDS):
        y, y1, _ = mash11(SKIP + LENGTH, AMPLITUDE, BIN, LENGTH, rng.uniform(0, 2 * np.pi), rng)
        combined.append(y[SKIP:])
        stage_one.append(y1[SKIP:])
    assert tone.pooled_sndr_db(combined, BIN, OSR)[0] > tone.pooled_sndr_db(stage_one, BIN, OSR)[0] + 15


# ---- known answers ---------------------------------------------------------------------------

def tone_in_white_noise(length, signal_bin, amplitude, sigma, rng, dc=0.0, phase=0.3):
    n = np.arange(length)
    return dc + amplitude * np.sin(2 * np.pi * signal_bin * n / length + phase) + rng.normal(0, sigma, length)


def test_known_answer_tone_in_white_noise():
    # White noise of variance s2 puts s2/OSR in the band: SNDR = 10 log((A**2/2)/(s2/OSR)).
    rng = np.random.default_rng(1)
    records = [tone_in_white_noise(2**16, 7, 0.5, 1e-2, rng, phase=p) for p in (0.1, 1.7, 3.3, 4.9)]
    expected = 10 * math.log10((0.5**2 / 2) / (1e-2**2 / OSR))
    pooled, each = tone.pooled_sndr_db(records, 7, OSR)
    assert pooled == pytest.approx(expected, abs=0.3)
    assert len(each) == 4


def test_twice_the_amplitude_reads_6_db_more_and_dc_is_not_noise():
    rng = np.random.default_rng(2)
    noise = tone_in_white_noise(4096, 5, 0.0, 1e-2, rng)
    unit = tone_in_white_noise(4096, 5, 1.0, 0.0, rng)
    quiet = tone.sndr_db(0.25 * unit + noise, 5, OSR)
    loud = tone.sndr_db(0.5 * unit + noise, 5, OSR)
    assert loud - quiet == pytest.approx(6.02, abs=0.05)
    assert tone.sndr_db(0.5 * unit + noise + 0.3, 5, OSR) == pytest.approx(loud, abs=0.05)


def test_in_band_harmonics_count_and_out_of_band_tones_do_not():
    rng = np.random.default_rng(3)
    n = np.arange(4096)
    base = tone_in_white_noise(4096, 5, 0.5, 1e-4, rng)
    third = base + 0.005 * np.sin(2 * np.pi * 15 * n / 4096)     # bin 15 < 32: -40 dBc in band
    far = base + 0.5 * np.sin(2 * np.pi * 1001 * n / 4096)       # far above the band
    assert tone.sndr_db(third, 5, OSR) == pytest.approx(40.0, abs=0.3)
    assert tone.sndr_db(far, 5, OSR) == pytest.approx(tone.sndr_db(base, 5, OSR), abs=0.5)


def test_a_weaker_record_pulls_the_pooled_figure_down_in_either_order():
    rng = np.random.default_rng(4)
    good = tone_in_white_noise(4096, 5, 0.5, 1e-3, rng)
    bad = tone_in_white_noise(4096, 5, 0.5, 1e-2, rng)
    first = tone.pooled_sndr_db([good, bad], 5, OSR)
    second = tone.pooled_sndr_db([bad, good], 5, OSR)
    assert first[0] == pytest.approx(second[0])
    assert first[1] == pytest.approx(second[1][::-1])
    # Pooled powers: nearly 3 dB above the bad record alone, far below the good one.
    assert first[0] == pytest.approx(tone.sndr_db(bad, 5, OSR) + 10 * math.log10(2 / 1.01), abs=0.3)


# ---- refusals ----------------------------------------------------------------------------------

@pytest.mark.parametrize("length, signal_bin", [(1024, 2), (1024, 0), (1536, 3), (1024, 9), (1000, 1)])
def test_refuses_an_even_non_coprime_or_out_of_band_bin(length, signal_bin):
    # 2 and 0: even; 3 of 1536 (3 x 512): odd but not coprime; 9 of 1024: above the band's bin 8;
    # 1000: the band's edge falls between bins.
    record = tone_in_white_noise(length, 1, 0.5, 1e-2, np.random.default_rng(5))
    with pytest.raises(MeasurementError):
        tone.sndr_db(record, signal_bin, OSR)


def test_refuses_a_record_with_no_noise_no_tone_or_a_bad_sample():
    n = np.arange(1024)
    with pytest.raises(MeasurementError):
        tone.sndr_db(np.sin(2 * np.pi * n / 1024), 1, OSR)            # no noise at all
    with pytest.raises(MeasurementError):
        tone.sndr_db(np.zeros(1024), 1, OSR)                         # no tone
    broken = tone_in_white_noise(1024, 1, 0.5, 1e-2, np.random.default_rng(6))
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        tone.sndr_db(broken, 1, OSR)
    with pytest.raises(MeasurementError):
        tone.pooled_sndr_db([], 1, OSR)
    with pytest.raises(MeasurementError):
        tone.pooled_sndr_db([broken[:512], broken], 1, OSR)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        stream.combined_and_stage_one(tmp_path / "stream.txt", 0.0, 1e-7, 2, 1.8)
    with pytest.raises(MeasurementError):
        stream.combined_and_stage_one(CASES / "stream_garbled.txt", 0.0, 1e-7, 2, 1.8)
    with pytest.raises(MeasurementError):
        stream.combined_and_stage_one(CASES / "stream_short_row.txt", 0.0, 1e-7, 2, 1.8)
    # A record that ends before its last cycle (a run cut short) fails too.
    with pytest.raises(MeasurementError):
        stream.combined_and_stage_one(CASES / "tone_record_cut_short.txt", 0.0, 1e-7, 4, 1.8)


def test_a_record_reads_as_words_and_stage_one_bits():
    words, y1 = stream.combined_and_stage_one(CASES / "tone_record_cut_short.txt", 0.0, 1e-7, 3, 1.8)
    assert list(words) == [1, -1, 3] and list(y1) == [1, -1, -1]
