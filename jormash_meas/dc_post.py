"""dc bench: the windowed mean of the combined stream minus the input (benches/dc.py runs it after the deck).

Reads $SIGNOFF_DIR/stream.txt (wrdata of the combiner's three output bits) and
$SIGNOFF_DIR/dc.params (the deck's echo of its timing and input), and prints
mean_error_fs, with the stage-one stream's windowed mean beside it.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, stream, window
from .deckinfo import read_params


def main(folder):
    params = read_params(folder / "dc.params", ["period", "first", "vdd", "u"])
    times, values = stream.read_columns(folder / "stream.txt", 4)
    instants = params["first"] + params["period"] * np.arange(window.LENGTH)
    rows = stream.sample(times, values, instants, params["period"] * 1e-3)
    bits = stream.to_bits(rows, params["vdd"])
    combined = stream.word_levels(bits[:, :3])
    y1 = 2 * bits[:, 3] - 1
    mean = window.windowed_mean(combined)
    print(f"mean_fs = {mean:.6f}")
    print(f"stage1_mean_fs = {window.windowed_mean(y1):.6f}")
    print(f"mean_error_fs = {mean - params['u']:.6f}")
    return mean, params


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasurementError, KeyError) as error:
        sys.exit(f"dc_post: {error}")
