"""tone bench: SNDR of the combined stream from a coherent record (runs after the deck).

Reads $SIGNOFF_DIR/stream.txt (wrdata of the combiner's three output bits and y1) and
$SIGNOFF_DIR/tone.params, and prints sndr_db for the combined stream and, beside it,
stage1_sndr_db for stage one's own stream (architecture: every run that reports the
cascade's noise also reports stage one's).
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, spectrum, stream
from .deckinfo import read_params


def main(folder):
    params = read_params(folder / "tone.params", ["period", "first", "vdd", "length", "bin", "osr"])
    length, signal_bin, osr = (int(params[name]) for name in ("length", "bin", "osr"))
    times, values = stream.read_columns(folder / "stream.txt", 4)
    instants = params["first"] + params["period"] * np.arange(length)
    bits = stream.to_bits(stream.sample(times, values, instants, params["period"] * 1e-3), params["vdd"])
    combined = stream.word_levels(bits[:, :3])
    y1 = 2 * bits[:, 3] - 1
    print(f"stage1_sndr_db = {spectrum.sndr_db(y1, signal_bin, osr):.2f}")
    print(f"sndr_db = {spectrum.sndr_db(combined, signal_bin, osr):.2f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasurementError, KeyError) as error:
        sys.exit(f"tone_post: {error}")
