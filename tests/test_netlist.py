"""Parallel fingers merged (jormash_meas.netlist) on small netlists written here."""

import pytest

from jormash_meas import MeasurementError
from jormash_meas.netlist import merge_parallel

FINGERS = """* extracted cell
.subckt cell a b c vdda vssa
X0 a b c vssa sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=3 ps=12 w=5 l=1
X1 c b a vssa sky130_fd_pr__nfet_01v8 ad=3 pd=12 as=2 ps=10 w=5 l=1
X2 a b c vssa sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=1 ps=6 w=5 l=1
X3 a b c vssa sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=2 ps=10 w=2.5 l=1
X4 a b c vdda sky130_fd_pr__pfet_01v8 ad=2 pd=10 as=2 ps=10 w=5 l=1 m=2
C0 a c 1.5e-15
.ends
.subckt other a b c vssa
X9 a b c vssa sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=2 ps=10 w=5 l=1
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_on_the_same_nets_become_one_instance():
    text, merged = merge_parallel(FINGERS)
    assert merged == 2
    found = {words[0]: dict(word.split("=") for word in words[6:]) for words in devices(text)}
    assert set(found) == {"X0", "X3", "X4", "X9"}
    x0 = found["X0"]
    assert (x0["m"], x0["mult"], x0["w"], x0["l"]) == ("3", "3", "5", "1")
    # X1's drain is X0's source: its areas count on the side they face
    assert float(x0["ad"]) * 3 == pytest.approx(2 + 2 + 1)
    assert float(x0["as"]) * 3 == pytest.approx(3 + 3 + 1)
    assert float(x0["pd"]) * 3 == pytest.approx(10 + 10 + 6)
    assert float(x0["ps"]) * 3 == pytest.approx(12 + 12 + 6)


def test_other_widths_multipliers_subcircuits_and_capacitors_stay():
    text, _ = merge_parallel(FINGERS)
    lines = text.splitlines()
    assert "X3 a b c vssa sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=2 ps=10 w=2.5 l=1" in lines
    assert "X4 a b c vdda sky130_fd_pr__pfet_01v8 ad=2 pd=10 as=2 ps=10 w=5 l=1 m=2" in lines
    assert "X9 a b c vssa sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=2 ps=10 w=5 l=1" in lines
    assert "C0 a c 1.5e-15" in lines
    assert lines.count(".ends") == 2


def test_a_continued_instance_is_refused():
    text = ".subckt cell a b c vssa\nX0 a b c vssa sky130_fd_pr__nfet_01v8 w=5\n+ l=1\n.ends\n"
    with pytest.raises(MeasurementError):
        merge_parallel(text)
