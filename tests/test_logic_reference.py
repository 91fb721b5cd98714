"""The logic bench's reference (benches/logic.py): the sinc3 kernel, the word alignment, and
the combined stream's reset sample, checked on streams whose answer follows in closed form (an impulse, a constant)."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_kernel_is_three_boxcars():
    h = logic.kernel()
    assert len(h) == 190
    assert h.sum() == 64 ** 3
    assert h[0] == 1 and h[-1] == 1 and h[94] == h.max()
    assert np.array_equal(h, h[::-1])


def test_constant_input_gives_its_level_times_gain_once_the_window_is_full():
    cycles = 64 * 8
    words = logic.reference_words(np.full(cycles, 3), cycles)
    assert sorted(words) == [64 * k + 63 for k in range(8)]
    # word k sums x up to index 64k + 59: full from k = 3 on (190 taps)
    assert all(words[64 * k + 63] == 3 * 2 ** 18 for k in range(3, 8))
    assert words[63] == 3 * sum(logic.kernel()[:60])


def test_impulse_lands_on_the_stated_latency():
    cycles = 64 * 6
    x = np.zeros(cycles, dtype=np.int64)
    x[59] = 1   # word 0 sees it at tap 0, word 1 at tap 64, word 2 at tap 128
    words = logic.reference_words(x, cycles)
    h = logic.kernel()
    assert [words[64 * k + 63] for k in range(4)] == [h[0], h[64], h[128], 0]


def test_combined_stream_starts_from_the_reset_state():
    y1 = np.array([1, -1, 1, 1, -1])
    y2 = np.array([-1, 1, 1, -1, -1])
    x = logic.combined_stream(y1, y2)
    assert x[0] == y2[0]
    assert list(x[1:]) == [y1[n - 1] + y2[n] - y2[n - 1] for n in range(1, 5)]


def test_wraps_count_the_crossings_of_the_21_bit_range():
    assert logic.wraps(np.zeros(100, dtype=np.int64)) == [0, 0]
    assert logic.wraps(np.full(4096, 3))[1] > 0


def test_garbled_words_file_reads_as_unknown(tmp_path):
    path = tmp_path / "words"
    path.write_text("63 12\n127 x\n127 5\n")
    words, lines = logic.read_words(path)
    assert lines == 3 and words[63] == 12 and words[127] == 5
    path.write_text("63 x\n")
    assert logic.read_words(path)[0][63] is None
