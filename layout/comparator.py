# -------------------------------------------------------------------------
# comparator.py: draws the comparator, GDS and picture
# -------------------------------------------------------------------------
# $PYTHON_EXE layout/comparator.py (make layout) writes build/gds/comparator.gds and
# doc/img/comparator.png. Drawn as the clock generator: one column a device pair, nfets above
# the ptap rail (vssa), pfets below the ntap rail (vdda), their terminals on metal-2 lines to
# one metal-3 track a net in the channel between the rows.
# The om half runs left of the tail and the on half right, each column the mirror image of
# its partner, so the input pair, both cross-coupled pairs and the om and on lines and tracks
# are equal about the tail's axis. Shorted dummies end both rows.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Drawing  # noqa: E402

SD = 0.29            # source/drain rows: ad = 0.29 w as in cells/comparator.spice
CON = 0.575          # gate connector's centre beside the diffusion
LINE = 0.6           # metal-2 line pitch
TRACK = 0.7          # channel track pitch
SHIFT = 0.6          # pfet offset when its gate is not the nfet's: room for a second gate line
RAILS = ("vdda", "vssa")


# ---- devices: (drain, gate, source, w, l, lvt)
def dev(d, g, s, w, l, lvt=False):
    return (d, g, s, w, l, lvt)


DUMMY = (dev("vssa", "vssa", "vssa", 1, 0.15), dev("vdda", "vdda", "vdda", 1, 0.15))

# ---- columns from the axis outward: (nfet, pfet)
OM_SIDE = [
    (dev("dp", "inp", "t", 12, 0.3, True), dev("dp", "clk", "vdda", 0.5, 0.15)),     # XM1, XM9
    (dev("om", "on", "dp", 4, 0.3), dev("om", "on", "vdda", 4, 0.3)),                 # XM3, XM5
    (None, dev("om", "clk", "vdda", 0.5, 0.15)),                                      # XM7
    (dev("omb", "om", "vssa", 0.5, 0.15), dev("omb", "om", "vdda", 0.5, 0.15)),       # XC2, XC1
    (dev("sn", "omb", "vssa", 0.5, 0.15), dev("sn", "omb", "vdda", 1, 0.15)),         # XC6, XC5
    (dev("qi", "sn", "a1", 0.5, 0.15), dev("qi", "sn", "vdda", 0.5, 0.15)),           # XA3, XA1
    (dev("a1", "qbi", "vssa", 0.8, 0.15), dev("qi", "qbi", "vdda", 0.5, 0.15)),       # XA4, XA2
    (dev("q", "qbi", "vssa", 2, 0.15), dev("q", "qbi", "vdda", 4, 0.15)),             # XQN, XQP
    DUMMY,
]
ON_SIDE = [
    (dev("dn", "inn", "t", 12, 0.3, True), dev("dn", "clk", "vdda", 0.5, 0.15)),     # XM2, XM10
    (dev("on", "om", "dn", 4, 0.3), dev("on", "om", "vdda", 4, 0.3)),                 # XM4, XM6
    (None, dev("on", "clk", "vdda", 0.5, 0.15)),                                      # XM8
    (dev("onb", "on", "vssa", 0.5, 0.15), dev("onb", "on", "vdda", 0.5, 0.15)),       # XC4, XC3
    (dev("rn", "onb", "vssa", 0.5, 0.15), dev("rn", "onb", "vdda", 1, 0.15)),         # XC8, XC7
    (dev("qbi", "rn", "b1", 0.5, 0.15), dev("qbi", "rn", "vdda", 0.5, 0.15)),         # XB3, XB1
    (dev("b1", "qi", "vssa", 0.5, 0.15), dev("qbi", "qi", "vdda", 0.5, 0.15)),        # XB4, XB2
    (dev("qb", "qi", "vssa", 2, 0.15), dev("qb", "qi", "vdda", 4, 0.15)),             # XRN, XRP
    (dev("vssa", "qi", "vssa", 2, 2), dev("vdda", "qbi", "vdda", 2, 2)),              # XKN, XKP
    DUMMY,
]
TAIL = (dev("t", "clk", "vssa", 2, 0.15), None)                                       # XMT

# Tracks bottom to top: inp and inn lowest, so that their gate lines are short and of one
# length beside the tail's clk lines; om and on each between its pair drain and the tail.
TRACKS = ["inp", "inn", "q", "qi", "a1", "sn", "omb", "dp", "om", "t", "on", "dn", "onb",
          "rn", "b1", "qbi", "qb", "clk"]
PORTS = ["inp", "inn", "clk", "q", "qb"]

d = Drawing("comparator")

# ---- rows
COLS = OM_SIDE + ON_SIDE + [TAIL]
YB = 0.0                                                          # ptap rail
YN0 = YB + 0.85                                                   # nfets' lower edge
NTOP = YN0 + 2 * SD + max(c[0][4] for c in COLS if c[0])          # tallest nfet's upper edge
Y_CH0 = NTOP + 0.6                                                # lowest track
track_y = {net: Y_CH0 + i * TRACK for i, net in enumerate(TRACKS)}
YW0 = Y_CH0 + (len(TRACKS) - 1) * TRACK + 0.6                     # n-well's lower edge
YP0 = YW0 + 0.2                                                   # pfets' lower edge
PTOP = YP0 + 2 * SD + max(c[1][4] for c in COLS if c[1])
YT = PTOP + 0.45                                                  # ntap rail
Y_RAIL = {"vssa": YB + 0.2, "vdda": YT + 0.2}

lines = {}   # net -> x of its lines


def line(net, x, ys):
    """A metal-2 line at x through the rows ys, with via2 onto its track or via1 onto its rail."""
    ye = Y_RAIL[net] if net in RAILS else track_y[net]
    d.rect("m2", x - 0.15, min(ys + [ye]) - 0.16, x + 0.15, max(ys + [ye]) + 0.16)
    if net in RAILS:
        d.via1(x, ye)
    else:
        d.via2(x, ye)
        lines.setdefault(net, []).append(x)


def column(u0, s, axis, nfet, pfet):
    """One column from u0 (distance from the axis) outward; s = +1 right, -1 left (mirrored).
    Returns the column's outer u."""
    def X(u):
        return axis + s * u

    def box(layer, ua, y1, ub, y2):
        d.rect(layer, X(ua), y1, X(ub), y2)

    ug = u0 + 0.35
    u1 = ug + CON
    shift = SHIFT if (nfet and pfet and nfet[1] != pfet[1]) else 0.0
    wmax = max(nfet[3] if nfet else 0, shift + pfet[3] if pfet else 0)
    stubs = []   # (net, y, u of the device's inner edge)
    gates = []   # (net, y, ug)
    for mos, y0, imp, uo in ((nfet, YN0, "nsdm", 0.0), (pfet, YP0, "psdm", shift)):
        if mos is None:
            continue
        dn, gn, sn, w, l, lvt = mos
        ua = u1 + uo
        xa = X(ua) if s > 0 else X(ua + w)
        ylo, yg, yhi = d.mos(xa, y0, w, l, imp, SD)
        box("poly", ug + uo - 0.175, yg - l / 2, ua, yg + l / 2)
        d.poly_contact(X(ug + uo), yg)
        gates.append((gn, yg, ug + uo))
        n = imp == "nsdm"
        yd, ys = (yhi, ylo) if n else (ylo, yhi)
        rail = "vssa" if n else "vdda"
        stubs.append((dn, yd, ua))
        if sn == rail:
            box("m1", ua + 0.1, ys, ua + w - 0.1, Y_RAIL[rail] + (-0.15 if n else 0.15))
        else:
            stubs.append((sn, ys, ua))
        if lvt:
            box("lvtn", u0, y0 - 0.3, ua + w + 0.3, y0 + 2 * SD + l + 0.3)
    # gates: a shared line when both gates are one net, a rail by metal 1
    if len(gates) == 2 and gates[0][0] == gates[1][0]:
        net = gates[0][0]
        d.via1(X(ug), gates[0][1])
        d.via1(X(ug), gates[1][1])
        line(net, X(ug), [gates[0][1], gates[1][1]])
    else:
        for net, yg, ugg in gates:
            if net in RAILS:
                box("m1", ugg - 0.145, yg, ugg + 0.145, Y_RAIL[net])
            else:
                d.via1(X(ugg), yg)
                line(net, X(ugg), [yg])
    # sources and drains: one line a net, right of the devices
    ul = u1 + wmax + 0.45
    order = []
    for net, y, ua in stubs:
        if net not in order:
            order.append(net)
    for i, net in enumerate(order):
        ux = ul + i * LINE
        ys = []
        for nn, y, ua in stubs:
            if nn == net:
                box("m1", ua + 0.1, y - 0.15, ux, y + 0.15)
                d.via1(X(ux), y)
                ys.append(y)
        line(net, X(ux), ys)
    return ul + (len(order) - 1) * LINE + 0.35


# ---- tail centred on the axis, the om half mirrored to its left, the on half to its right
# The tail's gate is contacted at both ends and its drain lifted at two mirrored points, so
# that clk and t couple equally into inp and inn; one clk line beside the inp line alone
# coupled 0.5 fF more into inp than into inn, 1.8 mV of kickback through the 2 kohm source.
AXIS = 60.0
wt = TAIL[0][3]
yts, ytg, ytd = d.mos(AXIS - wt / 2, YN0, wt, TAIL[0][4], "nsdm", SD)
d.rect("m1", AXIS - wt / 2 + 0.1, YB + 0.05, AXIS + wt / 2 - 0.1, yts)
d.rect("poly", AXIS - wt / 2 - CON - 0.175, ytg - TAIL[0][4] / 2, AXIS + wt / 2 + CON + 0.175, ytg + TAIL[0][4] / 2)
for s in (-1, 1):
    xg = AXIS + s * (wt / 2 + CON)
    d.poly_contact(xg, ytg)
    d.via1(xg, ytg)
    line("clk", xg, [ytg])
    xd = AXIS + s * wt / 4
    d.via1(xd, ytd)
    line("t", xd, [ytd])
HALF = wt / 2 + CON + 0.175 + 0.35
edges = []
for side, s in ((OM_SIDE, -1), (ON_SIDE, 1)):
    u = HALF
    for nfet, pfet in side:
        u = column(u, s, AXIS, nfet, pfet)
    edges.append(AXIS + s * round(u + 0.655, 2))
X1, X2 = edges

# ---- tracks, ports labelled; rails, taps and the n-well
d.tracks(track_y, lines, PORTS)
d.rails(X1, X2, ((YB, "psdm", "vssa"), (YT, "nsdm", "vdda")), (YW0, YT + 0.6))

if __name__ == "__main__":
    gds = d.write()
    print(f"wrote {gds.relative_to(gds.parents[2])}")
    png = d.picture(900, 400)
    print(f"wrote {png.relative_to(png.parents[2])}")
