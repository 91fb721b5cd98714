"""SNDR from the whole band (review R11): a fit of the tone at its known frequency, pooled records.

One record of a modulator's stream, x[n], n = 0..N-1, holds a tone on bin b (b cycles in
the record; b odd and coprime with N, review R1), DC and shaped noise. The estimator:

1. fits a*cos(2 pi b n/N) + c*sin(2 pi b n/N) + d to x by least squares weighted with a
   periodic Hann window w; the signal power is (a**2 + c**2)/2;
2. takes the windowed residual w*(x - fit) and its power in the band 0..fs/(2*OSR): bins 0 to
   K = N/(2*OSR) of its DFT, bin 0 once, bins 1..K-1 twice (both signs of frequency) and the
   edge bin K once (half of it lies in the band), over N*sum(w**2) so that white noise of
   variance s2 reads s2/OSR. Distortion (the tone's harmonics) and idle tones in the band
   count as noise; DC and the tone's own bin do not, beyond what the fit takes of the noise.

Why the fit is weighted: shaped noise is 1e8 times stronger above the band than in it, so the
record must be windowed; an unweighted fit zeroes the residual's rectangular bins 0 and b,
which the window then mixes with their neighbours and leaves the record's end effects in the
band (an ideal stream read 47 dB in place of 73). Fitted under the same window, the tone and
DC go and the window keeps its sidelobes.

Why records are pooled: second-order shaped noise sits in the few bins at the band's edge, so
one record of 1024 holds few degrees of freedom; the pooled figure is the sum of the records'
signal powers over the sum of their noise powers (tests/test_tone_estimator.py measures its
spread on ideal streams against a 2**16-sample truth).
"""

import math

import numpy as np

from . import MeasurementError


def hann(length):
    """The periodic Hann window of a length."""
    return np.hanning(length + 1)[:-1]


def band_edge(length, osr):
    """K, the bin at the band's edge fs/(2*OSR), for a record of a length."""
    if length % (2 * osr):
        raise MeasurementError(f"a record of {length} does not hold the band's edge fs/{2 * osr} on a bin")
    return length // (2 * osr)


def check_bin(signal_bin, length, osr):
    """A tone's bin must be odd, coprime with the record's length (review R1) and inside the band."""
    top = band_edge(length, osr)
    if signal_bin % 2 == 0 or math.gcd(signal_bin, length) != 1:
        raise MeasurementError(f"bin {signal_bin} is not odd and coprime with {length} (review R1)")
    if not 1 <= signal_bin <= top:
        raise MeasurementError(f"bin {signal_bin} is not inside the band's bins 1..{top}")
    return top


def powers(record, signal_bin, osr):
    """(signal power, in-band noise and distortion power) of one record."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 2 * osr:
        raise MeasurementError(f"a record needs one dimension and at least {2 * osr} samples, got {record.shape}")
    if not np.isfinite(record).all():
        raise MeasurementError("a sample is not finite")
    length = len(record)
    top = check_bin(signal_bin, length, osr)
    n = np.arange(length)
    phase = 2 * np.pi * signal_bin * n / length
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(length)])
    window = hann(length)
    coefficients, *_ = np.linalg.lstsq(basis * window[:, None], record * window, rcond=None)
    residual = (record - basis @ coefficients) * window
    bins = np.abs(np.fft.rfft(residual)[: top + 1]) ** 2
    noise = (bins[0] + 2 * bins[1:top].sum() + bins[top]) / (length * np.sum(window**2))
    signal = (coefficients[0] ** 2 + coefficients[1] ** 2) / 2
    if not signal > 0:
        raise MeasurementError("the record holds no tone")
    if not noise > 1e-15 * signal:
        raise MeasurementError("the record holds no noise (150 dB or more below the tone): it is not a modulator's output")
    return float(signal), float(noise)


def sndr_db(record, signal_bin, osr):
    """SNDR in dB of one record."""
    signal, noise = powers(record, signal_bin, osr)
    return 10 * math.log10(signal / noise)


def pooled_sndr_db(records, signal_bin, osr):
    """(pooled SNDR in dB, [each record's SNDR in dB]) of records of one length and bin."""
    records = list(records)
    if not records:
        raise MeasurementError("no record")
    if len({len(record) for record in records}) != 1:
        raise MeasurementError("the records differ in length")
    found = [powers(record, signal_bin, osr) for record in records]
    signal = sum(s for s, _ in found)
    noise = sum(n for _, n in found)
    return 10 * math.log10(signal / noise), [10 * math.log10(s / n) for s, n in found]
