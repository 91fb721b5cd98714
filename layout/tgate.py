# -------------------------------------------------------------------------
# tgate.py: draws the transmission gate, GDS and picture
# -------------------------------------------------------------------------
# $PYTHON_EXE layout/tgate.py (make layout) writes build/gds/tgate.gds and doc/img/tgate.png.
# Spacings follow these kit rules: n diffusion >= 0.34 from the n-well, p diffusion and ntap
# >= 0.18 inside it, poly licon >= 0.19 from diffusion, metal 1 spacing >= 0.14.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Drawing  # noqa: E402

W, LN, LP, SD = 7.0, 0.15, 0.35, 0.29   # cells/tgate.spice: both fingers 7 um; ad = 0.29 w
CON = 0.575                             # gate connector's centre beyond the diffusion
X1, X2 = -1.0, W + 1.0                  # rails and wells
STRAPS = (1.0, W / 2, W - 1.0)          # metal-2 straps joining the two b rows

d = Drawing("tgate")

# ---- ptap rail (vssa)
YB = 0.0
d.rect("tap", X1, YB, X2, YB + 0.4)
d.rect("psdm", X1 - 0.125, YB - 0.125, X2 + 0.125, YB + 0.525)
d.contact_row(YB + 0.2, X1, X2)
d.label("m1", "vssa", X1 + 0.3, YB + 0.2)

# ---- n device: b row below, a row above (toward the p device)
YN0 = YB + 0.85
yn_b, yn_g, yn_a = d.mos(0.0, YN0, W, LN, "nsdm", SD)
ntop = YN0 + 2 * SD + LN
d.rect("poly", -CON - 0.175, yn_g - LN / 2, 0.0, yn_g + LN / 2)
d.poly_contact(-CON, yn_g)
d.label("m1", "en", -CON, yn_g)

# ---- p device in the n-well: a row below, b row above
YW0 = ntop + 0.4
YP0 = YW0 + 0.2
yp_a, yp_g, yp_b = d.mos(0.0, YP0, W, LP, "psdm", SD)
ptop = YP0 + 2 * SD + LP
d.rect("poly", W, yp_g - LP / 2, W + CON + 0.175, yp_g + LP / 2)
d.poly_contact(W + CON, yp_g)
d.label("m1", "enb", W + CON, yp_g)

# ---- ntap rail (vdda) and the n-well
YT = ptop + 0.45
d.rect("tap", X1, YT, X2, YT + 0.4)
d.rect("nsdm", X1 - 0.125, YT - 0.125, X2 + 0.125, YT + 0.525)
d.contact_row(YT + 0.2, X1, X2)
d.label("m1", "vdda", X1 + 0.3, YT + 0.2)
d.rect("nwell", X1 - 0.4, YW0, X2 + 0.4, YT + 0.6)

# both devices are lvt
d.rect("lvtn", X1, YN0 - 0.3, X2, ptop + 0.3)

# ---- a: the two inner rows in one metal-1 plate
d.rect("m1", 0.1, yn_a - 0.15, W - 0.1, yp_a + 0.15)
d.label("m1", "a", W / 2, (yn_a + yp_a) / 2)

# ---- b: the two outer rows joined by metal-2 straps over the plate
for x in STRAPS:
    d.via1(x, yn_b)
    d.via1(x, yp_b)
    d.rect("m2", x - 0.15, yn_b - 0.16, x + 0.15, yp_b + 0.16)
d.label("m2", "b", STRAPS[1], (yn_b + yp_b) / 2)

if __name__ == "__main__":
    gds = d.write()
    print(f"wrote {gds.relative_to(gds.parents[2])}")
    png = d.picture(600, 450)
    print(f"wrote {png.relative_to(png.parents[2])}")
