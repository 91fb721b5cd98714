# -------------------------------------------------------------------------
# clkgen.py: draws the clock generator, GDS and picture
# -------------------------------------------------------------------------
# $PYTHON_EXE layout/clkgen.py (make layout) writes build/gds/clkgen.gds and doc/img/clkgen.png.
# One column a gate: its nfet above the ptap rail (vssa), its pfet below the ntap rail (vdda),
# their terminals on metal-2 lines to one metal-3 track a net in the channel between the rows.
# Phase one's columns run left of the input inverters and phase two's right, mirrored, so that
# each phase line and its complement see the same wiring on both sides.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Drawing  # noqa: E402

SD = 0.29            # source/drain rows: ad = 0.29 w as in cells/clkgen.spice
CON = 0.575          # gate connector's centre left of the diffusion
LINE = 0.6           # metal-2 line pitch
TRACK = 0.7          # channel track pitch

# ---- columns: name, gate, (n drain, n source, w, l), (p drain, p source, w, l), lvt
def phase(k, early, other):
    """One phase's columns in the order of its chain; k = 1 or 2."""
    return [
        (f"NA{k}", early, ("a%d" % k, "vssa", 0.5, 0.15), (f"n{k}m", "vdda", 2, 0.15), False),
        (f"NB{k}", f"phi{other}d", ("a%d" % k, "vssa", 0.5, 0.15), ("a%d" % k, f"n{k}m", 2, 0.15), False),
        (f"E{k}1", f"a{k}", (f"e{k}1", "vssa", 1, 2), (f"e{k}1", "vdda", 1, 2), True),
        (f"E{k}2", f"e{k}1", (f"e{k}2", "vssa", 7, 2), (f"e{k}2", "vdda", 7, 2), True),
        (f"E{k}3", f"e{k}2", (f"e{k}3", "vssa", 1, 1), (f"e{k}3", "vdda", 1, 1), True),
        (f"E{k}4", f"e{k}3", (f"e{k}4", "vssa", 1, 1), (f"e{k}4", "vdda", 1, 1), True),
        (f"G{k}1", f"e{k}4", (f"g{k}1", "vssa", 1, 0.15), (f"g{k}1", "vdda", 2, 0.15), False),
        (f"G{k}2", f"g{k}1", (f"g{k}2", "vssa", 1, 0.15), (f"g{k}2", "vdda", 2, 0.15), False),
        (f"P{k}B", f"g{k}1", (f"phi{k}", "vssa", 3, 0.15), (f"phi{k}", "vdda", 6, 0.15), False),
        (f"P{k}C", f"g{k}2", (f"phi{k}b", "vssa", 3, 0.15), (f"phi{k}b", "vdda", 6, 0.15), False),
        (f"K{k}", f"g{k}1", (f"k{k}", "vssa", 1, 0.15), (f"k{k}", "vdda", 2, 0.15), False),
        (f"D{k}1", f"k{k}", (f"f{k}1", "vssa", 3, 2), (f"f{k}1", "vdda", 3, 2), True),
        (f"D{k}2", f"f{k}1", (f"f{k}2", "vssa", 5, 2), (f"f{k}2", "vdda", 5, 2), True),
        (f"H{k}1", f"f{k}2", (f"h{k}1", "vssa", 1, 0.15), (f"h{k}1", "vdda", 2, 0.15), False),
        (f"H{k}2", f"h{k}1", (f"h{k}2", "vssa", 1, 0.15), (f"h{k}2", "vdda", 2, 0.15), False),
        (f"Q{k}B", f"h{k}1", (f"phi{k}d", "vssa", 3, 0.15), (f"phi{k}d", "vdda", 6, 0.15), False),
        (f"Q{k}C", f"h{k}2", (f"phi{k}db", "vssa", 3, 0.15), (f"phi{k}db", "vdda", 6, 0.15), False),
    ]


INPUT = [
    ("I1", "clk", ("ckb", "vssa", 0.5, 0.15), ("ckb", "vdda", 1, 0.15), False),
    ("I2", "ckb", ("ck", "vssa", 0.5, 0.15), ("ck", "vdda", 1, 0.15), False),
]
COLUMNS = phase(1, "ckb", 2)[::-1] + INPUT + phase(2, "ck", 1)
PORTS = ["clk", "phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db"]
RAILS = ("vdda", "vssa")

d = Drawing("clkgen")

# ---- rows
YB = 0.0                                              # ptap rail
YN0 = YB + 0.85                                       # nfets' lower edge
NTOP = YN0 + 2 * SD + max(c[2][3] for c in COLUMNS)   # tallest nfet's upper edge
nets = []
for c in COLUMNS:
    for net in (c[1], c[2][0], c[2][1], c[3][0], c[3][1]):
        if net not in RAILS and net not in nets:
            nets.append(net)
Y_CH0 = NTOP + 0.6                                    # lowest track
track_y = {net: Y_CH0 + i * TRACK for i, net in enumerate(nets)}
YW0 = Y_CH0 + (len(nets) - 1) * TRACK + 0.6           # n-well's lower edge
YP0 = YW0 + 0.2                                       # pfets' lower edge
PTOP = YP0 + 2 * SD + max(c[3][3] for c in COLUMNS)
YT = PTOP + 0.45                                      # ntap rail

lines = {}   # net -> x of its lines


def line(net, x, y1, y2):
    """A metal-2 line from y1 to y2 at x, with via2 onto its track."""
    yt = track_y[net]
    d.rect("m2", x - 0.15, min(y1, y2, yt) - 0.16, x + 0.15, max(y1, y2, yt) + 0.16)
    d.via2(x, yt)
    lines.setdefault(net, []).append(x)


# ---- columns
x = 1.0
for name, gate, (nd, ns, wn, ln), (pd, ps, wp, lp), lvt in COLUMNS:
    xg = x + 0.35
    x1 = xg + CON
    wmax = max(wn, wp)
    # n device: source row by the rail, drain row toward the channel
    yns, yng, ynd = d.mos(x1, YN0, wn, ln, "nsdm", SD)
    # p device: drain row toward the channel, source row by the rail
    ypd, ypg, yps = d.mos(x1, YP0, wp, lp, "psdm", SD)
    for yg, l in ((yng, ln), (ypg, lp)):
        d.rect("poly", xg - 0.175, yg - l / 2, x1, yg + l / 2)
        d.poly_contact(xg, yg)
        d.via1(xg, yg)
    line(gate, xg, yng, ypg)
    xl = x1 + wmax + 0.45
    if nd == pd:
        d.rect("m1", x1 + 0.1, ynd - 0.15, xl, ynd + 0.15)
        d.rect("m1", x1 + 0.1, ypd - 0.15, xl, ypd + 0.15)
        d.via1(xl, ynd)
        d.via1(xl, ypd)
        line(nd, xl, ynd, ypd)
    else:
        for net, y in ((nd, ynd), (pd, ypd)):
            d.rect("m1", x1 + 0.1, y - 0.15, xl, y + 0.15)
            d.via1(xl, y)
            line(net, xl, y, y)
            xl += LINE
    # sources: to the rail in metal 1, or a line of their own
    if ns == "vssa":
        d.rect("m1", x1 + 0.1, YB + 0.05, x1 + wn - 0.1, yns)
    else:
        xl += LINE
        d.rect("m1", x1 + 0.1, yns - 0.15, xl, yns + 0.15)
        d.via1(xl, yns)
        line(ns, xl, yns, yns)
    if ps == "vdda":
        d.rect("m1", x1 + 0.1, yps, x1 + wp - 0.1, YT + 0.35)
    else:
        xl += LINE
        d.rect("m1", x1 + 0.1, yps - 0.15, xl, yps + 0.15)
        d.via1(xl, yps)
        line(ps, xl, yps, yps)
    if lvt:
        d.rect("lvtn", x, YN0 - 0.3, xl + 0.35, YN0 + 2 * SD + ln + 0.3)
        d.rect("lvtn", x, YP0 - 0.3, xl + 0.35, YP0 + 2 * SD + lp + 0.3)
    x = xl + 0.35
X2 = x + 1.0

# ---- tracks, ports labelled; rails, taps and the n-well
d.tracks(track_y, lines, PORTS)
d.rails(0.0, X2, ((YB, "psdm", "vssa"), (YT, "nsdm", "vdda")), (YW0, YT + 0.6))

if __name__ == "__main__":
    gds = d.write()
    print(f"wrote {gds.relative_to(gds.parents[2])}")
    png = d.picture(900, 500)
    print(f"wrote {png.relative_to(png.parents[2])}")
