# -------------------------------------------------------------------------
# test_trim_search.py: trim search estimators and pick on known answers
# -------------------------------------------------------------------------
# LSB: 0.58 % of delta a code, the drawn array's step at tt.

import math

import numpy as np
import pytest

from jormash_meas import MeasurementError, trimsearch
from jormash_meas.model import Model, ideal_params

N = trimsearch.SEARCH_CYCLES
LSB = 0.0058
SEED = 1729
PAIR_SEEDS = range(100, 124)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return Model(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def records(model):
    return trimsearch.Records(model, SEED)


def with_delta(params, delta):
    return dict(params, alpha=(1.0 + delta) * params["gamma"] / params["a1y"])


def excesses(model, deltas, params, seed):
    """Leak-free low-band powers of one white record: the delta = 0 run's, and each delta's."""
    records = trimsearch.Records(model, seed)
    reference = records.low_band_white(trimsearch.ideal_gain(params), f"pair{seed}_zero")
    powers = [records.low_band_white(with_delta(params, d), f"pair{seed}_{i}") for i, d in enumerate(deltas)]
    return reference, powers


# ---- the estimator on known answers -------------------------------------------------------------

def test_the_window_is_four_cosines():
    # The periodic window's DFT holds bins 0 to 3 only: DC and a coherent tone stay out of the band.
    spectrum = np.abs(np.fft.rfft(trimsearch.blackman_harris(4096)))
    assert spectrum[4:].max() < 1e-9 * spectrum[0]
    assert trimsearch.band_bins(N) == (11, 204)


def test_white_noise_reads_its_share_of_the_band():
    rng = np.random.default_rng(11)
    sigma = 1e-3
    low, high = trimsearch.band_bins(N)
    expected = sigma**2 * 2 * (high - low + 1) / N
    found = np.mean([trimsearch.low_band_power(rng.normal(0, sigma, N)) for _ in range(4)])
    assert found == pytest.approx(expected, rel=0.1)


def test_second_order_shaped_noise_reads_its_band_integral():
    # (1 - z^-1)**2 e, e uniform in +-1 (variance 1/3): the band's sum of |2 sin(pi k/N)|**4 / 3 * 2/N.
    rng = np.random.default_rng(12)
    low, high = trimsearch.band_bins(N)
    k = np.arange(low, high + 1)
    expected = np.sum((2 * np.sin(np.pi * k / N)) ** 4) / 3 * 2 / N
    found = []
    for _ in range(8):
        e = rng.uniform(-1, 1, N + 2)
        found.append(trimsearch.low_band_power(e[2:] - 2 * e[1:-1] + e[:-2]))
    assert np.mean(found) == pytest.approx(expected, rel=0.15)
    # In V2 (Vref = 0.8 V): the architecture's 3.9e-14 for stage two's shaped noise there.
    assert expected * 0.64 == pytest.approx(3.9e-14, rel=0.05)


def test_a_white_input_is_removed_and_a_misaligned_one_shows():
    rng = np.random.default_rng(13)
    u = rng.uniform(-0.5, 0.5, N)
    e = rng.uniform(-1, 1, N + 2)
    noise = e[2:] - 2 * e[1:-1] + e[:-2]
    y = 0.998 * trimsearch.delayed(u, 2, N) + noise
    alone = trimsearch.low_band_power(noise)
    removed = trimsearch.low_band_power(y, [trimsearch.delayed(u, 2, N)])
    assert removed == pytest.approx(alone, rel=0.01)
    assert trimsearch.low_band_power(y) > 1e8 * alone
    assert trimsearch.low_band_power(y, [trimsearch.delayed(u, 1, N)]) > 100 * alone


def test_the_model_s_white_input_is_drawn_alike_and_removed(records):
    # The input the model ran is the one white_input draws: after its fit, the low band of the
    # ideal model's stream holds only stage two's shaped noise, near 6.0e-14 FS**2 (3.9e-14 V2).
    y = records.white(ideal_params(), "white_check")
    power = trimsearch.low_band_power(y, [records.white_aligned()])
    print(f"ideal model, white input removed: {power * 0.64:.3g} V2 in 100 Hz-2 kHz")
    assert 3e-14 < power < 1.2e-13
    # Another seed's samples are not removed, and a record that holds its input fails.
    other = trimsearch.Records(records.model, SEED + 1).white_aligned()
    assert trimsearch.low_band_power(y, [other]) > 1e6 * power
    wrong = trimsearch.Records(records.model, SEED)
    wrong._white = trimsearch.Records(records.model, SEED + 1)._drawn()
    with pytest.raises(MeasurementError):
        wrong.low_band_white(ideal_params(), "white_wrong")


def test_twice_the_noise_reads_3_db_in_the_low_band_and_in_sndr(records):
    # The same ideal stream with its error (all but the input) scaled by sqrt(2). The ideal
    # model's signal is exactly u[m-1] in the combined stream (a1u = a1y).
    y = records.white(ideal_params(), "white_twice")
    signal = records.white_aligned()
    one = trimsearch.low_band_power(y, [signal])
    two = trimsearch.low_band_power(signal + math.sqrt(2) * (y - signal), [signal])
    assert trimsearch.excess_db(two, one) == pytest.approx(10 * math.log10(2), abs=0.01)
    length = trimsearch.SNDR_CYCLES
    y, _ = records.tone(ideal_params(), "tone_twice", trimsearch.SNDR_BIN, length)
    m = np.arange(-1, length - 1) + length     # u[m-1] of the kept record: a whole number of periods on
    signal = trimsearch.TONE_AMPLITUDE * np.sin(2 * np.pi * trimsearch.SNDR_BIN * m / length)
    quiet = trimsearch.sndr_db(y)
    loud = trimsearch.sndr_db(signal + math.sqrt(2) * (y - signal))
    print(f"ideal model SNDR {quiet:.2f} dB, twice the noise {loud:.2f} dB")
    assert 71.5 < quiet < 75.0
    assert quiet - loud == pytest.approx(10 * math.log10(2), abs=0.05)


def test_a_known_delta_reads_the_pure_quantisation_figure(records):
    # R20: a gain error delta on stage two's input path leaves delta*(u[m-1] - u[m-2]) in the
    # ideal model's stream beside u[m-1]. Subtracting both exactly leaves the quantisation-only
    # stream; its excess over the delta = 0 record is the pure figure, which the fitted pair must
    # read within 0.1 dB. A fit of the input alone reads about 1.3 dB above it at +-1%.
    params = ideal_params()
    u = records.white_aligned()
    difference = records.white_difference()
    zero = records.white(params, "pure_zero")
    pure_zero = trimsearch.low_band_power(zero - u)
    fitted_zero = records.low_band_white(params, "pure_zero_fit")
    for index, delta in enumerate([-0.01, -0.005, 0.005, 0.01]):
        y = records.white(with_delta(params, delta), f"pure_{index}")
        pure = trimsearch.excess_db(trimsearch.low_band_power(y - u - delta * difference), pure_zero)
        fitted = trimsearch.excess_db(records.low_band_white(with_delta(params, delta), f"pure_fit_{index}"),
                                      fitted_zero)
        input_only = trimsearch.excess_db(trimsearch.low_band_power(y, [u]), pure_zero)
        print(f"delta {delta * 100:+.1f}%: pure {pure:+.3f} dB, fitted {fitted:+.3f} dB, input alone {input_only:+.3f} dB")
        assert fitted == pytest.approx(pure, abs=0.1)
        if abs(delta) == 0.01:
            assert input_only > pure + 0.5


# ---- the pick (R3) and the codes' spread (R1, R7) -----------------------------------------------

PLACEMENTS = [(13, +0.3), (13, -0.3)]


@pytest.fixture(scope="module")
def searches(records):
    """For each placement, the 32 codes' low-band noise with delta(code) = LSB*(code - zero)."""
    params = ideal_params()
    found = {}
    for code, shift in PLACEMENTS:
        deltas = LSB * (np.arange(32) - (code + shift))
        alphas = (1.0 + deltas) * params["gamma"] / params["a1y"]
        found[(code, shift)] = np.array(records.search(params, alphas, f"search_{code}_{shift:+.1f}"))
    return found


@pytest.mark.parametrize("placement", PLACEMENTS)
def test_the_pick_lands_on_the_code_nearest_delta_zero(searches, placement):
    code, shift = placement
    noises = searches[placement]
    best = noises.min()
    row = " ".join(f"{c}:{trimsearch.excess_db(noises[c], best):+.1f}" for c in range(code - 3, code + 4))
    print(f"zero at code {code}{shift:+.1f} LSB: dB over the least, codes {row}")
    assert trimsearch.pick_code(noises) == code


def test_codes_0_and_31_lie_clearly_above_the_best(searches):
    # R1, under the search's white stimulus: codes 0 and 31 sit 13.3 and 17.7 LSB (7.7% and
    # 10.3%) off the zero.
    noises = searches[PLACEMENTS[0]]
    best = noises[trimsearch.pick_code(noises)]
    for code in (0, 31):
        assert trimsearch.excess_db(noises[code], best) > 15


def test_the_tone_low_band_is_printed_beside_and_not_used(records):
    # R7: under the -6 dBFS tone at bin 511 of 2**18 the low band hardly sees delta. Printed, not
    # picked on.
    params = ideal_params()
    deltas = [-0.09, -0.01, 0.01, 0.09]
    reference = records.low_band_tone(params, "tone_zero")
    found = [trimsearch.excess_db(records.low_band_tone(with_delta(params, d), f"tone_{i}"), reference)
             for i, d in enumerate(deltas)]
    row = ", ".join(f"{d * 100:+.0f}%: {f:+.2f} dB" for d, f in zip(deltas, found))
    print(f"tone at bin 511, low band against delta = 0 (printed only, R7): {row}")
    assert all(math.isfinite(f) for f in found)


# ---- the pairs (R2) -------------------------------------------------------------------------------

def test_the_leak_free_pair_sees_delta(model):
    # Theory for a white stage-one error: 10 log(1 + 6.9e4*delta**2): 9.0 dB at 1%, 0.82 dB at
    # 0.3 LSB. One 2**18 pair scatters: over these 24 seeds the single pairs read 6.5 to 9.6 dB at
    # +-1% and -1.8 to +3.0 dB at 0.3 LSB (std 0.8 to 1.2 dB; the band's noise sits in its top
    # bins, few degrees of freedom). So +-1% is held on each of the first four seeds, and 0.3 LSB
    # on the pooled powers of all 24 (0.78 and 0.80 dB when this test was written).
    params = ideal_params()
    references, rows = [], []
    for index, seed in enumerate(PAIR_SEEDS):
        deltas = [-0.3 * LSB, 0.3 * LSB] + ([-0.01, 0.01] if index < 4 else [])
        reference, powers = excesses(model, deltas, params, seed)
        references.append(reference)
        rows.append(powers[:2])
        if index < 4:
            print(f"seed {seed}: " + ", ".join(f"{d * 100:+.3f}%: {trimsearch.excess_db(p, reference):+.2f} dB"
                                               for d, p in zip(deltas, powers)))
            assert trimsearch.excess_db(powers[2], reference) > 6
            assert trimsearch.excess_db(powers[3], reference) > 6
    rows = np.array(rows)
    for column, delta in enumerate([-0.3 * LSB, 0.3 * LSB]):
        pooled = trimsearch.excess_db(rows[:, column].sum(), sum(references))
        print(f"pooled over {len(PAIR_SEEDS)} seeds, delta {delta * 100:+.3f}%: {pooled:+.2f} dB")
        assert pooled < 1.0


def test_the_literal_pair_is_blind(model):
    # R2's blind case: with stage one's leak eps1 = 5e-4 in both runs, 1% of delta reads < 1 dB.
    leaky = dict(ideal_params(), eps1=5e-4)
    records = trimsearch.Records(model, SEED)
    reference = records.low_band_white(trimsearch.ideal_gain(leaky), "literal_zero", leak=True)
    found = [trimsearch.excess_db(records.low_band_white(with_delta(leaky, d), f"literal_{i}", leak=True), reference)
             for i, d in enumerate([-0.01, 0.01])]
    clean = records.low_band_white(ideal_params(), "clean_zero")
    floor_db = trimsearch.excess_db(reference, clean)
    print(f"literal pair, eps1 = 5e-4 (blind case): -1%: {found[0]:+.3f} dB, +1%: {found[1]:+.3f} dB; "
          f"eps1 floor {reference * 0.64:.2e} V2, {floor_db:.1f} dB over the leak-free delta = 0")
    assert all(abs(f) < 1.0 for f in found)
    assert floor_db > 20


# ---- the cascade against stage one, and wrong signs ----------------------------------------------

def test_the_cascade_beats_stage_one_by_15_db_and_a_wrong_combiner_sign_is_caught(records):
    cascade, alone = records.sndr(ideal_params(), "sndr_ideal")
    wrong, _ = records.sndr(ideal_params(), "sndr_sign", sign=-1)
    print(f"SNDR: cascade {cascade:.2f} dB, stage one alone {alone:.2f} dB, combiner sign swapped {wrong:.2f} dB")
    assert cascade > alone + 15
    assert wrong < alone
    # The low band too: the swapped sign doubles stage one's error there.
    right = records.low_band_white(ideal_params(), "low_sign_right")
    swapped = records.low_band_white(ideal_params(), "low_sign_wrong", sign=-1)
    assert trimsearch.excess_db(swapped, right) > 30


def test_a_swapped_sign_of_stage_twos_y1_branch_is_caught(records):
    # beta = -0.4: stage two takes alpha*v1 + 0.4*y1*Vref, not -alpha*a1*q1*Vref: no cancellation.
    found, _ = records.sndr(dict(ideal_params(), beta=-0.4), "sndr_beta")
    print(f"SNDR with beta's sign swapped: {found:.2f} dB")
    assert found < 62


# ---- the pick's rules and refusals ---------------------------------------------------------------

def test_a_tie_goes_to_the_code_nearer_16():
    noises = np.full(32, 2.0)
    noises[[10, 19, 25]] = 1.0
    assert trimsearch.pick_code(noises) == 19
    noises[13] = 1.0
    assert trimsearch.pick_code(noises) == 13      # 3 from 16, as 19 is: the lower code


def test_ideal_gain_sets_delta_to_zero():
    params = dict(ideal_params(), a1y=0.4987, gamma=0.3994, alpha=0.77)
    ideal = trimsearch.ideal_gain(params)
    assert ideal["alpha"] * ideal["a1y"] / ideal["gamma"] == pytest.approx(1.0, abs=1e-15)
    assert ideal["beta"] == params["beta"] and params["alpha"] == 0.77


def test_a_missing_or_garbled_stream_fails():
    good = np.where(np.arange(64) % 3, 1.0, -1.0)
    for y1, y2, cycles in [(None, good, 64), (good, good[:-1], 64), (good, good, 65),
                           (good * 0.5, good, 64), (np.r_[good[:-1], np.nan], good, 64),
                           (good, np.r_[good[:-1], 0.0], 64), (good.reshape(8, 8), good, 64)]:
        with pytest.raises(MeasurementError):
            trimsearch.streams(y1, y2, cycles)
    assert len(trimsearch.streams(good, good, 64)[0]) == 64
    with pytest.raises(MeasurementError):
        trimsearch.low_band_power(np.ones(1024))                   # no band bin clear of DC
    y = np.random.default_rng(14).normal(0, 1, N)
    with pytest.raises(MeasurementError):
        trimsearch.low_band_power(np.r_[y[:-1], np.inf])
    with pytest.raises(MeasurementError):
        trimsearch.low_band_power(y, [y[:-1]])                     # an input of another length
    with pytest.raises(MeasurementError):
        trimsearch.low_band_power(y, [np.zeros(N)])                # an input with nothing in band
    with pytest.raises(MeasurementError):
        trimsearch.low_band_power(y, tone_bin=200)                 # a tone inside the band
    with pytest.raises(MeasurementError):
        trimsearch.pick_code(np.ones(31))
    with pytest.raises(MeasurementError):
        trimsearch.pick_code(np.r_[np.ones(31), np.nan])
    with pytest.raises(MeasurementError):
        trimsearch.pick_code(np.r_[np.ones(31), 0.0])
    with pytest.raises(MeasurementError):
        trimsearch.excess_db(0.0, 1e-13)
