# ---------------------------------------------------------------------------
# test_blocks.py: the noise estimate's readers and flicker fit
# ---------------------------------------------------------------------------

import pytest

from jormash_meas import MeasurementError, blocks

ARRAY = """\
* extracted array, a few of its capacitors
.subckt trim_array inp inn tp tn vcm t0 t1 t2 t3 t4 vdda vssa
X0 tp b4p sky130_fd_pr__cap_mim_m3_1 l=1.05 w=1.05
Cw0 tp vssa 10f
Cw1 tn tp 5e-15
Cw2 inp tp 3f
Cw3 tp b4p 2f
Cw4 b0p tp 1.5e-15
Cw5 tn vssa 7f
Cw6 b0n b0p 4f
.ends
.subckt other tp tn
C1 tp 0 1p
.ends
"""


def test_spice_values_read_with_and_without_a_scale():
    assert blocks.spice_number("12.8f") == pytest.approx(1.28e-14)
    assert blocks.spice_number("1.28753e-14") == pytest.approx(1.28753e-14)
    assert blocks.spice_number("2pF") == pytest.approx(2e-12)
    with pytest.raises(MeasurementError):
        blocks.spice_number("tp")
    with pytest.raises(MeasurementError):
        blocks.spice_number("e-3")


def test_top_plate_parasitic_leaves_out_cs2_and_the_n_side(tmp_path):
    # tp to vssa and to an unselected bit count, in either terminal order; tp to inp and to bit
    # 4 belong to Cs2; tn's own and other subcircuits' capacitors do not count.
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY)
    ground, between = blocks.array_top_parasitic(netlist)
    assert ground == pytest.approx(11.5e-15)
    assert between == pytest.approx(5e-15)


def test_a_netlist_without_the_array_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ARRAY.replace("trim_array", "trim_arrays"))
    with pytest.raises(MeasurementError):
        blocks.array_top_parasitic(netlist)
    netlist.write_text(ARRAY.replace("Cw0 tp vssa 10f", "Cw0 tp vssa ten"))
    with pytest.raises(MeasurementError):
        blocks.array_top_parasitic(netlist)


def test_flicker_fit_returns_kf_of_a_one_over_f_spectrum():
    import numpy as np
    freq = np.logspace(2, 10, 161)
    white, kf = (16e-9) ** 2, 1e-11
    found = blocks.flicker_fit(freq, np.sqrt(white + kf / freq))
    assert found["kf1_v2"] == pytest.approx(kf, rel=0.01)
    # The floor is read at 1 MHz, where kf/f still adds 4% of its power.
    assert found["white1_nv"] == pytest.approx(1e9 * (white + kf / 1e6) ** 0.5, rel=1e-3)
    flicker, white_part = blocks.input_noise(kf, 100e-6, 0.5, 100, 2e3)
    assert flicker == pytest.approx((kf * np.log(20)) ** 0.5)
    assert white_part == pytest.approx(200e-6 * (1900 / 1.28e6) ** 0.5)


def test_flicker_fit_of_a_short_spectrum_fails():
    import numpy as np
    freq = np.logspace(3, 10, 141)
    with pytest.raises(MeasurementError):
        blocks.flicker_fit(freq, np.full(len(freq), 16e-9))
