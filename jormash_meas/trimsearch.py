# ---------------------------------------------------------------------------
# trimsearch.py: low-band noise, trim pick and SNDR of the model
# ---------------------------------------------------------------------------
# Streams are in full-scale units: y1 and y2 are +-1 (Vref), the combined stream
# y[n] = y1[n-1] + (y2[n] - y2[n-1]) takes -3, -1, 1, 3, and a power in these units times
# Vref**2 is V2 differential.
#
# Low band, 100 Hz to 2 kHz: bins k1 = ceil(100 Hz*N/fs) to k2 = floor(2 kHz*N/fs) of a periodic
# 4-term Blackman-Harris window, each counted twice, over N*sum(w**2), so that white noise of
# variance s2 reads s2*2*(k2 - k1 + 1)/N. The window's DFT at bin k holds only bins k-3 to k+3,
# so DC and a coherent tone at bin 511 put nothing in the band.
#
# A white input does lie in the band, about 2e9 times stronger than the noise sought. It is
# removed by a least-squares fit, over the band's bins, of the windowed stream against the
# windowed input and its first difference. The difference is needed because a gain error delta
# on stage two's input path leaves delta*(u[m-1] - u[m-2]) in the model's stream beside u[m-1];
# left in, it reads as noise (about 1 dB at delta = 1%). Each fitted column takes one real
# value of the band's 2*(k2 - k1 + 1), lowering every figure alike by about 0.3%, which cancels
# in every ratio printed. A time-domain fit would not do: the stream's full-band noise
# (variance about 2) would set the input's gain to about 1% and leave some 2e5 times the noise.
#
# The model's white input is drawn here as model/jormash_rng.sv draws it (stream 0 of the seed);
# a record whose low band stays above NOT_REMOVED after the fit fails.

import math

import numpy as np

from . import MeasurementError, tone
from .charge import CODES, MID_CODE

FS = 2.56e6
OSR = 64
LOW_BAND_HZ = (100.0, 2000.0)
SEARCH_CYCLES = 2**18          # the search's record, and the low-band pairs'
WHITE_AMPLITUDE = 0.5          # the search's stimulus: uniform in +-0.5 FS
TONE_AMPLITUDE = 0.5           # -6 dBFS
LOW_BAND_TONE_BIN = 511        # of 2**18: 4990.2 Hz, odd so that stage one's error is not periodic
SNDR_CYCLES, SNDR_BIN = 2**16, 127   # 4960.9 Hz
INPUT_DELAY = 1                # the input's delay in the model's combined stream (above)
WHITE_SETTLE = 64              # cycles run before a white record
NOT_REMOVED = 1e-8             # FS**2 in the low band: far above any leak the trim range can give

MASK = 2**64 - 1
GOLDEN = 0x9E3779B97F4A7C15


def blackman_harris(length):
    """The periodic 4-term Blackman-Harris window (sidelobes -92 dB)."""
    phase = 2 * np.pi * np.arange(length) / length
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def band_bins(length, fs=FS, band=LOW_BAND_HZ):
    """(k1, k2): the first and last bin inside the band for a record of a length."""
    low, high = math.ceil(band[0] * length / fs), math.floor(band[1] * length / fs)
    if low < 4 or high < low:
        raise MeasurementError(f"a record of {length} holds no bin of {band[0]:g}-{band[1]:g} Hz clear of DC's four")
    return low, high


def record(values, name="record", levels=None):
    """A stream as a finite 1-D float array; with levels, every sample must be one of them."""
    if values is None:
        raise MeasurementError(f"{name}: missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise MeasurementError(f"{name}: expected one dimension of samples, got shape {array.shape}")
    if not np.isfinite(array).all():
        raise MeasurementError(f"{name}: a sample is not finite")
    if levels is not None and not np.isin(array, levels).all():
        raise MeasurementError(f"{name}: a sample is not one of the levels {list(levels)}")
    return array


def streams(y1, y2, cycles):
    """A model run's (y1, y2), each +-1 and `cycles` long, or MeasurementError."""
    y1 = record(y1, "y1", (-1.0, 1.0))
    y2 = record(y2, "y2", (-1.0, 1.0))
    if len(y1) != cycles or len(y2) != cycles:
        raise MeasurementError(f"the streams hold {len(y1)} and {len(y2)} samples, expected {cycles}")
    return y1, y2


def delayed(u, delay, length):
    """u[m - delay] for m = 0..length-1, zero before the input starts."""
    u = record(u, "input")
    if not 0 <= delay < length or len(u) < length - delay:
        raise MeasurementError(f"an input of {len(u)} samples cannot be delayed by {delay} over {length}")
    return np.concatenate([np.zeros(delay), u[: length - delay]])


def low_band_power(values, inputs=(), tone_bin=None, fs=FS, band=LOW_BAND_HZ):
    """The stream's power in 100 Hz-2 kHz (full-scale units squared), known inputs removed.

    inputs: sequences as long as the stream, each aligned with the stream (the input as the
    stream carries it, e.g. delayed(u, 1, len(y))); their windowed spectra are fitted to the
    stream's over the band's bins and removed. tone_bin, for a coherent tone in the record:
    it must lie four bins or more outside the band, where the window keeps it out.
    """
    y = record(values, "stream")
    length = len(y)
    low, high = band_bins(length, fs, band)
    if tone_bin is not None and not (tone_bin > high + 3 or tone_bin < low - 3):
        raise MeasurementError(f"a tone on bin {tone_bin} lies within the window's reach of the band's bins {low}-{high}")
    w = blackman_harris(length)
    spectrum = np.fft.rfft(w * y)[low: high + 1]
    if len(inputs):
        columns = []
        for number, values_in in enumerate(inputs):
            x = record(values_in, f"input {number}")
            if len(x) != length:
                raise MeasurementError(f"input {number} holds {len(x)} samples, the stream {length}")
            columns.append(np.fft.rfft(w * x)[low: high + 1])
        matrix = np.column_stack(columns)
        stacked = np.vstack([matrix.real, matrix.imag])
        scale = np.linalg.norm(stacked, axis=0)
        if not (scale > 0).all():
            raise MeasurementError("an input holds nothing in the band: it cannot be removed")
        target = np.concatenate([spectrum.real, spectrum.imag])
        gains, *_ = np.linalg.lstsq(stacked / scale, target, rcond=None)
        spectrum = spectrum - matrix @ (gains / scale)
    return float(2 * np.sum(np.abs(spectrum) ** 2) / (length * np.sum(w**2)))


def pick_code(noises):
    """The code of least low-band noise; a tie goes to the code nearer 16, then the lower code."""
    noises = record(noises, "noises")
    if len(noises) != CODES:
        raise MeasurementError(f"{len(noises)} noise figures, expected {CODES}")
    if not (noises > 0).all():
        raise MeasurementError("a code's low-band noise is not positive: its stream holds no noise")
    return min(range(CODES), key=lambda code: (noises[code], abs(code - MID_CODE), code))


def excess_db(noise, reference):
    """10 log10(noise/reference): the low-band noise against the same run with delta = 0."""
    if not (noise > 0 and reference > 0 and math.isfinite(noise) and math.isfinite(reference)):
        raise MeasurementError(f"low-band noise {noise} against {reference}: not two positive powers")
    return 10 * math.log10(noise / reference)


def ideal_gain(params):
    """The same model parameters with alpha set so that alpha*a1y/gamma = 1 (delta = 0)."""
    if not params["a1y"] > 0 or not params["gamma"] > 0:
        raise MeasurementError(f"a1y = {params['a1y']}, gamma = {params['gamma']}: not a working modulator")
    changed = dict(params)
    changed["alpha"] = params["gamma"] / params["a1y"]
    return changed


def sndr_db(values, signal_bin=SNDR_BIN, levels=None):
    """SNDR in the 20 kHz band (OSR 64) of one record with a tone on an odd coherent bin."""
    return tone.sndr_db(record(values, "stream", levels), signal_bin, OSR)


# ---- the model's white input, drawn as model/jormash_rng.sv draws it -----------------------------

def _splitmix64(x):
    z = (x + GOLDEN) & MASK
    z = ((z ^ (z >> 30)) * 0xBF58476D1CE4E5B9) & MASK
    z = ((z ^ (z >> 27)) * 0x94D049BB133111EB) & MASK
    return z ^ (z >> 31)


def white_input(cycles, amplitude, seed):
    """u[n] = amplitude*(2*r[n] - 1), r[n] from xorshift64* on stream 0 of seed (jormash_rng)."""
    state = _splitmix64((seed ^ (GOLDEN * 1)) & MASK) or GOLDEN
    draws = np.empty(cycles, dtype=np.uint64)
    for n in range(cycles):
        state ^= state >> 12
        state ^= (state << 25) & MASK
        state ^= state >> 27
        draws[n] = ((state * 0x2545F4914F6CDD1D) & MASK) >> 11
    r = (draws.astype(np.float64) + 0.5) * 1.1102230246251565e-16
    return amplitude * (2.0 * r - 1.0)


class Records:
    """The model's records behind the search and the pairs at one corner and seed.

    model: a jormash_meas.model.Model; seed: the white stimulus's seed (the same samples for
    every code and every run). Each call runs the model once (folder model/NAME).
    """

    def __init__(self, model, seed, length=SEARCH_CYCLES):
        self.model, self.seed, self.length = model, seed, length
        self._white = None

    def _combined(self, params, name, cycles, sign, **run):
        from .model import combine
        y1, y2 = streams(*self.model.run(params, cycles=cycles, name=name, **run), cycles)
        return combine(y1, y2, sign), y1[:-1]

    def _drawn(self):
        """The white input as drawn, WHITE_SETTLE cycles longer than the record (drawn once)."""
        if self._white is None:
            self._white = white_input(self.length + WHITE_SETTLE, WHITE_AMPLITUDE, self.seed)
        return self._white

    def white_aligned(self):
        """The white input as the kept record carries it, u[m-1]."""
        u = self._drawn()
        return delayed(u, INPUT_DELAY, len(u) - 1)[-self.length:]

    def white_difference(self):
        """The aligned white input's first difference, u[m-1] - u[m-2]."""
        u = self._drawn()
        return self.white_aligned() - delayed(u, INPUT_DELAY + 1, len(u) - 1)[-self.length:]

    def white(self, params, name, *, leak=False, noise=False, sign=+1):
        """The combined stream's last `length` samples under the white stimulus."""
        y, _ = self._combined(params, name, self.length + WHITE_SETTLE, sign, stimulus="white",
                              amplitude=WHITE_AMPLITUDE, seed=self.seed, noise=noise, leak=leak)
        return y[-self.length:]

    def low_band_white(self, params, name, *, leak=False, noise=False, sign=+1):
        """Low-band power of the combined stream under the white stimulus, the input and its
        first difference removed."""
        y = self.white(params, name, leak=leak, noise=noise, sign=sign)
        power = low_band_power(y, [self.white_aligned(), self.white_difference()])
        if not power < NOT_REMOVED:
            raise MeasurementError(f"model run {name}: low band {power:.3g} FS**2 after the input's fit: "
                                   "the input was not the model's (generator or alignment)")
        return power

    def tone(self, params, name, signal_bin, length, *, leak=True, noise=True, sign=+1, seed=None):
        """(combined, stage one's) streams' last `length` samples under the -6 dBFS tone on signal_bin."""
        y, y1 = self._combined(params, name, 2 * length, sign, stimulus="tone", amplitude=TONE_AMPLITUDE,
                               signal_bin=2 * signal_bin, seed=self.seed if seed is None else seed,
                               noise=noise, leak=leak)
        return y[-length:], y1[-length:]

    def low_band_tone(self, params, name, *, leak=False, noise=False):
        """Low-band power under the -6 dBFS tone at bin 511 of 2**18 (the locked row's pair)."""
        y, _ = self.tone(params, name, LOW_BAND_TONE_BIN, self.length, leak=leak, noise=noise)
        return low_band_power(y, tone_bin=LOW_BAND_TONE_BIN)

    def sndr(self, params, name, *, leak=True, noise=True, sign=+1):
        """(SNDR of the combined stream, of stage one's own) at bin 127 of 2**16, in dB."""
        y, y1 = self.tone(params, name, SNDR_BIN, SNDR_CYCLES, leak=leak, noise=noise, sign=sign)
        return sndr_db(y, levels=(-3.0, -1.0, 1.0, 3.0)), sndr_db(y1, levels=(-1.0, 1.0))

    def search(self, params, alphas, name="search"):
        """The leak-free, noise-free low-band power at each code's alpha (one run each)."""
        if len(alphas) != CODES:
            raise MeasurementError(f"{len(alphas)} alphas, expected {CODES}")
        return [self.low_band_white(dict(params, alpha=float(alpha)), f"{name}_c{code:02d}")
                for code, alpha in enumerate(alphas)]
