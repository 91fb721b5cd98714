"""SNDR of a coherent record: a tone on an odd bin of a power-of-two length (review R1).

The record is Hann-windowed, so the tone takes its bin and one on either side and
the shaped noise above the band cannot leak into it through a rectangular window's
sidelobes. Noise and distortion are every in-band bin but DC's two and the tone's
three, scaled up to the band's whole bin count, since the bins left out hold noise too.
"""

import math

import numpy as np

from . import MeasurementError

SIGNAL_HALF_WIDTH = 1   # Hann: the tone on bin b also fills b - 1 and b + 1
DC_BINS = 2             # Hann: DC fills bins 0 and 1


def band_bins(length, osr):
    """The last bin inside the band fs / (2 * OSR)."""
    return length // (2 * osr)


def power_spectrum(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 64 or len(record) & (len(record) - 1):
        raise MeasurementError(f"a coherent record needs a power-of-two length of 64 or more, got {record.shape}")
    if not np.isfinite(record).all():
        raise MeasurementError("a sample is not finite")
    window = np.hanning(len(record) + 1)[:-1]   # periodic Hann
    spectrum = np.fft.rfft((record - record.mean()) * window)
    return np.abs(spectrum) ** 2


def sndr_db(record, signal_bin, osr):
    """SNDR in dB of the tone on signal_bin, over the band of an oversampling ratio osr."""
    length = len(record)
    top = band_bins(length, osr)
    if signal_bin % 2 == 0 or math.gcd(signal_bin, length) != 1:
        raise MeasurementError(f"bin {signal_bin} is not odd and coprime with {length} (review R1)")
    if not DC_BINS + SIGNAL_HALF_WIDTH <= signal_bin <= top - SIGNAL_HALF_WIDTH:
        raise MeasurementError(f"bin {signal_bin} is not inside the band's bins 2..{top}")
    power = power_spectrum(record)
    tone = set(range(signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH + 1))
    signal = sum(power[b] for b in tone)
    noise_bins = [b for b in range(DC_BINS, top + 1) if b not in tone]
    noise = sum(power[b] for b in noise_bins) * (top + 1 - DC_BINS) / len(noise_bins)
    if signal <= 0:
        raise MeasurementError("the record holds no tone")
    if noise <= 0:
        raise MeasurementError("the record holds no noise: it is not a modulator's output")
    return 10 * math.log10(signal / noise)
