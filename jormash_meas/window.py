"""The DC figure: the combined stream averaged over 256 cycles by a 128-by-128 triangular window.

The window is two 128-sample boxcars convolved: 255 taps, w[k] = min(k + 1, 255 - k),
which sum to 128**2. Over the 256 cycles that follow settling it is laid on the first
255; the 256th sample has weight zero (the formula gives w[255] = 0).
"""

import math

import numpy as np

from . import MeasurementError

LENGTH = 256
TAPS = 128


def triangle(length=LENGTH, taps=TAPS):
    k = np.arange(length)
    weights = np.minimum(k + 1, 2 * taps - 1 - k).clip(min=0).astype(float)
    return weights


def windowed_mean(samples):
    """The triangular-window mean of exactly 256 samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) != LENGTH:
        raise MeasurementError(f"the window needs {LENGTH} samples, got {samples.shape}")
    if not np.isfinite(samples).all():
        raise MeasurementError("a sample is not finite")
    weights = triangle()
    total = weights.sum()
    if not math.isclose(total, TAPS**2):
        raise MeasurementError("the window's weights do not sum to 128**2")
    return float(weights @ samples / total)
