"""Reading the streams that a whole-circuit deck writes with ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np

from . import MeasurementError


def read_columns(path, count):
    """The value columns of a wrdata file that holds `count` vectors (time, value pairs).

    Every row must hold 2*count numbers, and every time column must be the same.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, expected {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no data")
    table = np.array(rows)
    times = table[:, 0::2]
    if np.ptp(times, axis=1).max() > 1e-15:
        raise MeasurementError(f"{path}: the vectors have different time points")
    return times[:, 0], table[:, 1::2]


def sample(times, values, instants, tolerance):
    """values (rows of times) at each instant; each instant must lie on a time point within tolerance."""
    index = np.searchsorted(times, np.asarray(instants) - tolerance)
    if len(instants) == 0 or index.max() >= len(times):
        raise MeasurementError("an instant lies after the end of the record")
    found = times[index]
    if np.abs(found - instants).max() > tolerance:
        raise MeasurementError("an instant falls between the record's time points")
    return values[index]


def to_bits(volts, high):
    """Logic levels from voltages: a voltage must lie within 20% of the swing from a rail."""
    volts = np.asarray(volts, dtype=float)
    bits = volts > high / 2
    if (np.abs(volts - np.where(bits, high, 0.0)) > 0.2 * high).any():
        raise MeasurementError("a logic level lies between the rails at its sampling instant")
    return bits.astype(int)


def word_levels(bits):
    """Signed values of 3-bit two's-complement words given as columns (b2, b1, b0)."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 2 or bits.shape[1] != 3:
        raise MeasurementError("a 3-bit word needs three bit columns")
    return -4 * bits[:, 0] + 2 * bits[:, 1] + bits[:, 2]


def combined_and_stage_one(path, first, period, count, vdd):
    """The combined stream's levels and stage one's stream (as +-1) at count cycles from first.

    Reads a wrdata file of yo2, yo1, yo0 (the combiner's signed word) and y1, sampled at
    first + k*period; every sample must fall on a time point and at a logic level.
    """
    times, values = read_columns(path, 4)
    instants = first + period * np.arange(count)
    bits = to_bits(sample(times, values, instants, period * 1e-3), vdd)
    words = word_levels(bits[:, :3])
    # y1[n-1] + y2[n] - y2[n-1] is always odd: an even word means that the combiner did not run.
    if (words % 2 == 0).any():
        raise MeasurementError(f"{path}: an even word ({int(words[words % 2 == 0][0])}): the combiner did not run")
    return words, 2 * bits[:, 3] - 1
