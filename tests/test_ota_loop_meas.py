"""The OTA loop measurement (benches/include/ota_loop_meas.sp) on an ideal OTA of known gain.

The ideal OTA is a behavioural source whose differential output is vod = u + c*u^2 with
u = A0*(inp - inn), so its small-signal gain at the output level vod is A0*(1 + 2*c*u): with
c > 0 the gain is lowest on the negative swing, with c < 0 on the positive one. The block must
print each level's gain (the smaller of the two phases), take the smallest over 0 to +-0.65 V as
gain_db and the smaller at +-0.815 V as gain_fs_db, and withhold both when the output common mode
is more than 10 mV from vcm.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MEAS = ROOT / "benches" / "include" / "ota_loop_meas.sp"
A0 = 3000.0

# ---- the loop: the OTA under test in phi1 (a) and in phi2 (b), each around its own integrator;
# {inj_a} and {inj_b} hold the extra sources of a test
LOOP = """.subckt loop
Vdd vdda 0 1.8
Ib vdda ibias 10u
Rib ibias 0 10k
Vbn vbn 0 0.7
Vcms vcms 0 0.8
Rcm vcms vcm 100
Xoa vgpa vgna xpa xna vcm vbn 0 0 0 vdda 0 0 vdda vdda 0 ota
VZPCa mpa xpa DC 0 AC 0
VZPDa ypa mpa DC 0 AC 0
VZNCa mna xna DC 0 AC 0
VZNDa mna yna DC 0 AC 0
IZPDa 0 ypa DC 0 AC 0
IZNDa yna 0 DC 0 AC 0
{inj_a}LAPa ypa vgna 1e9
LANa yna vgpa 1e9
CFaP vgna ypa 1p
CFaN vgpa yna 1p
CSaP vgna 0 0.5p
CSaN vgpa 0 0.5p
Xob vgpb vgnb xpb xnb vcm vbn 0 0 0 0 vdda vdda 0 vdda 0 ota
VZPCb mpb xpb DC 0 AC 0
VZPDb ypb mpb DC 0 AC 0
VZNCb mnb xnb DC 0 AC 0
VZNDb mnb ynb DC 0 AC 0
IZPDb 0 ypb DC 0 AC 0
IZNDb ynb 0 DC 0 AC 0
{inj_b}LAPb ypb vgnb 1e9
LANb ynb vgpb 1e9
CFbP vgnb ypb 1p
CFbN vgpb ynb 1p
CSbP vgnb 0 1p
CSbN vgpb 0 1p
.ends loop
"""

NETWORK = """ideal OTA loop
.subckt ota inp inn outp outn vcm vbn vbp vcasn vcasp phi1 phi1b phi2 phi2b vdda vssa
Bd dp 0 V = {cmoff} + v(vcm) + 0.5*({a0}*(v(inp)-v(inn)) + {c}*({a0}*(v(inp)-v(inn)))^2)
Bn dn 0 V = {cmoff} + v(vcm) - 0.5*({a0}*(v(inp)-v(inn)) + {c}*({a0}*(v(inp)-v(inn)))^2)
Rp dp outp 1k
Rn dn outn 1k
Cp outp 0 10p
Cn outn 0 10p
Ccmc cmc 0 1p
Rcmc cmc 0 1meg
.ends ota
{loop}Xloop loop
.include {meas}
.end
"""


def run(tmp_path, c, cmoff=0.0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the measurement cannot be checked")
    deck = tmp_path / "loop.sp"
    deck.write_text(NETWORK.format(a0=A0, c=c, cmoff=cmoff, meas=MEAS,
                                   loop=LOOP.format(inj_a="", inj_b="")))
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120).stdout
    figures = {}
    for line in out.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return figures


def expected_gain_db(vod, c):
    """Gain of the ideal OTA at differential output vod: A0*(1 + 2*c*u), u + c*u^2 = vod."""
    u = vod if c == 0 else (-1 + math.sqrt(1 + 4 * c * vod)) / (2 * c)
    return 20 * math.log10(A0 * (1 + 2 * c * u))


NOMINAL = {"m815": -0.815, "m650": -0.65, "m325": -0.325, "p325": 0.325, "p650": 0.65, "p815": 0.815}


@pytest.mark.parametrize("c, worst, worst_fs", [(0.2, "m650", "m815"), (-0.2, "p650", "p815")])
def test_gain_over_swing_takes_the_smallest(tmp_path, c, worst, worst_fs):
    f = run(tmp_path, c)
    assert abs(f["gain_000_db"] - 20 * math.log10(A0)) < 0.1
    for level, nominal in NOMINAL.items():
        vod = f[f"swing_{level}_v"]
        assert abs(vod - nominal) < 0.005
        assert abs(f[f"gain_{level}_db"] - expected_gain_db(vod, c)) < 0.2
    assert f["gain_db"] == pytest.approx(f[f"gain_{worst}_db"], abs=1e-3)
    assert f["gain_db"] < f["gain_000_db"] - 2.5
    assert f["gain_fs_db"] == pytest.approx(f[f"gain_{worst_fs}_db"], abs=1e-3)
    assert f["gain_fs_db"] < f["gain_db"] - 1


def test_common_mode_error_withholds_gain(tmp_path):
    f = run(tmp_path, 0.2, cmoff=0.02)
    assert abs(f["out_cm_err_mv"] - 20) < 1
    assert "gain_db" not in f
    assert "gain_fs_db" not in f
    assert "gain_m650_db" in f
    assert "gain_p815_db" in f


# ---- common-mode loop: a transconductance OTA with a known common-mode return ratio
# The differential and common-mode outputs are currents into go || co per side; cmc senses the
# outputs through Cc (Cp and Rcmc to ground), and the common-mode source gmc acts on cmc through
# a one-pole low-pass (Rlp, Clp), so that the loop has a margin well below 90 deg.
GO, CO, CC, CP, RCMC, GMC, RLP, CLP = 1e-6, 0.2e-12, 0.4e-12, 0.2e-12, 1e6, 1e-4, 5.3e3, 1e-12

NETWORK_CM = """ideal OTA with a common-mode loop
.subckt ota inp inn outp outn vcm vbn vbp vcasn vcasp phi1 phi1b phi2 phi2b vdda vssa
Gdp vcm outp inp inn 1e-3
Gdn vcm outn inn inp 1e-3
Rop outp vcm {ro}
Ron outn vcm {ro}
Cop outp 0 {co}
Con outn 0 {co}
Ccp outp cmc {cc}
Ccn outn cmc {cc}
Cp cmc 0 {cp}
Rcmc cmc 0 {rcmc}
Ecm cmb 0 cmc 0 1
Rlp cmb mf {rlp}
Clp mf 0 {clp}
Gcp outp 0 mf 0 {gmc}
Gcn outn 0 mf 0 {gmc}
.ends ota
{loop}Xloop loop
.control
set ota_full
.endc
.include {meas}
.end
"""
CM_INJECT = """ICMP{x} 0 xp{x} DC 0 AC 0
ICMN{x} 0 xn{x} DC 0 AC 0
ICC{x} 0 xo{x}.cmc DC 0 AC 0
"""


def expected_cm_loop(cl):
    """UGF (Hz) and phase margin (deg) of T = gmc*beta*Hlp/Yout, cl the load's series CF-CS."""
    f = np.logspace(2, 10, 200001)
    s = 2j * np.pi * f
    beta = 2 * s * CC / (s * (2 * CC + CP) + 1 / RCMC)
    yout = GO + s * (CO + cl + CC) - s * CC * beta
    t = GMC * beta / (1 + s * RLP * CLP) / yout
    mag = np.abs(t)
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0][0]
    phase = np.degrees(np.unwrap(np.angle(t)))
    return f[k], 180 + phase[k]


def test_common_mode_loop_from_node_voltages(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the measurement cannot be checked")
    deck = tmp_path / "cm.sp"
    deck.write_text(NETWORK_CM.format(ro=1 / GO, co=CO, cc=CC, cp=CP, rcmc=RCMC, rlp=RLP, clp=CLP,
                                      gmc=GMC, meas=MEAS,
                                      loop=LOOP.format(inj_a=CM_INJECT.format(x="a"), inj_b=CM_INJECT.format(x="b"))))
    out = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120).stdout
    f = {m.group(1): float(m.group(2)) for m in
         (re.match(r"^(\w+) = (\S+)$", line.strip()) for line in out.splitlines()) if m}
    for phase, cl in (("phi1", 1e-12 * 0.5e-12 / 1.5e-12), ("phi2", 0.5e-12)):
        ugf, pm = expected_cm_loop(cl)
        assert f[f"cm_ugf_{phase}_mhz"] == pytest.approx(ugf / 1e6, rel=0.02)
        assert f[f"cm_pm_{phase}_deg"] == pytest.approx(pm, abs=0.5)
