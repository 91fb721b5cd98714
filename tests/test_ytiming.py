# ---------------------------------------------------------------------------
# test_ytiming.py: y1 and y2 timing against known waveforms
# ---------------------------------------------------------------------------

import re

import numpy as np
import pytest

from jormash_meas import MeasurementError, ytiming

T = 390.625e-9
VDD = 1.8
EDGE = 1e-9


# ---- synthetic records -----------------------------------------------------------

def clock(times, rise_at=0.0):
    """clk with 1 ns edges, rising at rise_at + k*T, falling half a period later."""
    phase = np.mod(times - rise_at, T)
    up = np.clip(phase / EDGE, 0, 1)
    down = np.clip((phase - T / 2) / EDGE, 0, 1)
    return VDD * (up - down)


def bit(times, changes, start=0.0):
    """A bit that starts at start and toggles at each change, 1 ns edges centred on the change."""
    value = np.zeros_like(times) + start
    for moment in sorted(changes):
        step = np.clip((times - moment) / EDGE + 0.5, 0, 1)
        value = value * (1 - step) + (1 - value) * step
    return VDD * value


def record(folder, delays1, delays2, cycles=12, log="Total analysis time (seconds) = 4.25E+01\n"):
    times = np.arange(0, cycles * T, 0.05e-9)
    changes1 = [k * T + d for k, d in enumerate(delays1, start=1)]
    changes2 = [k * T + d for k, d in enumerate(delays2, start=1)]
    columns = [clock(times), bit(times, changes1), bit(times, changes2, start=1.0)]
    with open(folder / "ytiming.txt", "w") as out:
        for row in zip(times, *columns):
            t = row[0]
            out.write(" ".join(f"{t:.9e} {v:.6e}" for v in row[1:]) + "\n")
    (folder / "ytiming.params").write_text(f"vdd = {VDD}\nstart = 0\n")
    (folder / "run.log").write_text(log)


def figures(capsys):
    printed = capsys.readouterr().out
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", printed, re.M)}


# ---- crossings ---------------------------------------------------------------------

def test_crossings_interpolate_and_keep_their_direction():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    assert ytiming.crossings(times, values, 0.5, +1) == pytest.approx([0.25, 3.5])
    assert ytiming.crossings(times, values, 0.5, -1) == pytest.approx([2.75])
    assert ytiming.crossings(times, values, 0.5) == pytest.approx([0.25, 2.75, 3.5])


@pytest.mark.parametrize("times, values", [([0.0, 1.0], [0.0]), ([0.0, 0.0, 1.0], [0.0, 1.0, 0.0]), ([0.0], [1.0])])
def test_crossings_refuse_a_garbled_waveform(times, values):
    with pytest.raises(MeasurementError):
        ytiming.crossings(times, values, 0.5)


# ---- the capture window -------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_the_worst_change_in_either_order(order):
    edges = T / 2 + T * np.arange(8)
    delays = np.array([12e-9, 30e-9, 8e-9, 20e-9, 15e-9, 9e-9])
    changes = (T * np.arange(1, 7) + delays)[::order]
    setup, hold, count = ytiming.capture_window(edges, changes)
    assert count == 6
    assert setup == pytest.approx(T / 2 - 30e-9)
    assert hold == pytest.approx(T / 2 + 8e-9)


def test_window_refuses_too_few_changes():
    edges = T / 2 + T * np.arange(8)
    with pytest.raises(MeasurementError):
        ytiming.capture_window(edges, T * np.arange(1, 4) + 10e-9)


def test_launch_delay_is_taken_from_the_rise_before():
    rises = T * np.arange(6)
    changes = T * np.array([1, 3, 4]) + np.array([5e-9, 17e-9, 11e-9])
    assert sorted(ytiming.launch_delays(rises, changes)) == pytest.approx([5e-9, 11e-9, 17e-9])


# ---- the post on a written record -----------------------------------------------------

def test_post_reads_the_falling_edge_as_the_capturing_edge(tmp_path, capsys):
    delays1 = [12e-9, 14e-9, 13e-9, 12.5e-9, 16e-9, 12e-9, 13e-9, 12e-9, 14e-9, 13e-9]
    delays2 = [10e-9, 11e-9, 10.5e-9, 18e-9, 10e-9, 11e-9, 10e-9, 12e-9, 10e-9, 11e-9]
    record(tmp_path, delays1, delays2)
    ytiming.main(tmp_path)
    f = figures(capsys)
    # clk crosses vdd/2 half an edge after each nominal edge
    assert f["y_delay_max_ns"] == pytest.approx(18 - 0.5, abs=0.05)
    assert f["y_delay_min_ns"] == pytest.approx(10 - 0.5, abs=0.05)
    assert f["y_setup_ns"] == pytest.approx(T / 2 * 1e9 + 0.5 - 18, abs=0.05)
    assert f["y_hold_ns"] == pytest.approx(T / 2 * 1e9 + 10 - 0.5, abs=0.05)
    assert f["y1_changes"] == 10 and f["y2_changes"] == 10
    assert f["core_seconds"] == pytest.approx(42.5)


def test_post_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(MeasurementError):
        ytiming.main(tmp_path)
    record(tmp_path, [12e-9] * 10, [10e-9] * 10)
    lines = (tmp_path / "ytiming.txt").read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    (tmp_path / "ytiming.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        ytiming.main(tmp_path)


def test_post_refuses_a_log_without_the_analysis_time(tmp_path):
    record(tmp_path, [12e-9] * 10, [10e-9] * 10, log="no time here\n")
    with pytest.raises(MeasurementError):
        ytiming.main(tmp_path)
