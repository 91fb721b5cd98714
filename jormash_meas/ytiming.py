# ---------------------------------------------------------------------------
# ytiming.py: y1 and y2 timing against the logic's clock edge
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, stream
from .deckinfo import read_params

MIN_CHANGES = 4


# ---- crossings ---------------------------------------------------------------

def crossings(times, values, level, direction=0):
    """Interpolated times at which values pass level: direction +1 rising, -1 falling, 0 both."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise MeasurementError("a waveform needs matching time and value vectors of two points or more")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("the time points do not rise")
    above = values >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = times[index], times[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ---- the window around the capturing edge ---------------------------------------

def capture_window(edges, changes):
    """Smallest time from a change to the next edge and from an edge to the next change.

    Only changes with an edge on both sides count, so that each gap is measured whole.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    changes = np.sort(np.asarray(changes, dtype=float))
    inside = changes[(changes > edges[0]) & (changes < edges[-1])] if len(edges) else changes[:0]
    if len(inside) < MIN_CHANGES:
        raise MeasurementError(f"{len(inside)} changes between the first and last edge, at least {MIN_CHANGES} needed")
    if np.any(np.isin(inside, edges)):
        raise MeasurementError("a change falls exactly on an edge")
    after = np.searchsorted(edges, inside)
    setup = edges[after] - inside
    hold = inside - edges[after - 1]
    return setup.min(), hold.min(), len(inside)


def launch_delays(rises, changes):
    """Each change's delay after the rising clock edge before it (changes before the first rise are left out)."""
    rises = np.sort(np.asarray(rises, dtype=float))
    changes = np.asarray(changes, dtype=float)
    changes = changes[changes > rises[0]] if len(rises) else changes[:0]
    if len(changes) == 0:
        raise MeasurementError("no change after a rising clock edge")
    return changes - rises[np.searchsorted(rises, changes) - 1]


# ---- the bench's post ----------------------------------------------------------

def analysis_seconds(log):
    """The transient's CPU time, from the line that ngspice's 'rusage time' writes."""
    try:
        text = log.read_text()
    except OSError as error:
        raise MeasurementError(f"{log}: {error.strerror}") from None
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if not found:
        raise MeasurementError(f"{log}: no analysis time")
    return float(found[-1])


def main(folder):
    params = read_params(folder / "ytiming.params", ["vdd", "start"])
    times, values = stream.read_columns(folder / "ytiming.txt", 3)
    keep = times >= params["start"]
    times, values = times[keep], values[keep]
    level = params["vdd"] / 2
    clk, y1, y2 = values.T

    falls = crossings(times, clk, level, -1)
    rises = crossings(times, clk, level, +1)
    changes = {name: crossings(times, bit, level) for name, bit in (("y1", y1), ("y2", y2))}

    setups, holds = [], []
    for name, moments in changes.items():
        setup, hold, count = capture_window(falls, moments)
        print(f"{name}_changes = {count}")
        setups.append(setup)
        holds.append(hold)
    every = np.concatenate(list(changes.values()))
    delays = launch_delays(rises, every)
    print(f"y_delay_min_ns = {1e9 * delays.min():.3f}")
    print(f"y_delay_max_ns = {1e9 * delays.max():.3f}")
    print(f"y_setup_ns = {1e9 * min(setups):.3f}")
    print(f"y_hold_ns = {1e9 * min(holds):.3f}")
    print(f"core_seconds = {analysis_seconds(folder / 'run.log'):.1f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasurementError, KeyError) as error:
        sys.exit(f"ytiming: {error}")
