# -------------------------------------------------------------------------
# bias.py: draws the bias block, GDS and picture
# -------------------------------------------------------------------------
# $PYTHON_EXE layout/bias.py (make layout) writes build/gds/bias.gds and doc/img/bias.png.
# One column a device pair: its nfet above the ptap rail (vssa), its pfet below the ntap rail
# (vdda), each terminal on a metal-2 line of its own to one metal-3 track a net in the channel.
# The three PMOS mirror units alternate with their cascodes in six columns of one width, all in
# one orientation, so that the copies of vbp match; the NMOS reference and its two copies stand
# side by side beneath them in the same way.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Drawing  # noqa: E402

SD = 0.29            # source/drain rows: ad = 0.29 w as in cells/bias.spice
CON = 0.575          # gate connector's centre left of the diffusion
LINE = 0.6           # metal-2 line pitch
TRACK = 0.7          # channel track pitch
GAP = 0.4            # between stacked fingers: diffusion spacing with room for both straps
RAILS = ("vdda", "vssa")

# ---- devices: name, gate, drain, source, w, l, lvt, fingers
# The 96 um PMOS units are four 24 um fingers stacked in their column, as wide as the NMOS
# cascode beside them, so that every mirror column has one width and one pitch.
N = {
    "MNC4": ("vcasn", "vbn", "nc4", 24, 1, False, 1),
    "MN4":  ("vbn", "nc4", "vssa", 13.5, 2, False, 1),
    "MNR":  ("ibias", "ibias", "vssa", 6, 2, False, 1),
    "MN1":  ("ibias", "vbp", "vssa", 6, 2, False, 1),
    "MN2":  ("ibias", "vcasp", "vssa", 6, 2, False, 1),
    "MND":  ("vcasn", "vcasn", "vssa", 2.1, 2, False, 1),
    "MSC1": ("sud", "vssa", "vssa", 2, 2, False, 1),
    "MSU":  ("sux", "vbp", "vssa", 1, 0.5, False, 1),
    "MSIN": ("sud", "sux", "vssa", 1, 0.5, False, 1),
    "MSS":  ("sux", "sur", "vssa", 1, 0.5, False, 1),
    "MSR":  ("ibias", "sud", "sur", 0.6, 2, False, 1),
}
P = {
    "MP0":  ("vbp", "pc0", "vdda", 96, 4, False, 4),
    "MPC0": ("vcasp", "vbp", "pc0", 96, 1, True, 4),
    "MP3":  ("vbp", "pc3", "vdda", 96, 4, False, 4),
    "MPC3": ("vcasp", "vcasn", "pc3", 96, 1, True, 4),
    "MP4":  ("vbp", "pc4", "vdda", 96, 4, False, 4),
    "MPC4": ("vcasp", "vbn", "pc4", 96, 1, True, 4),
    "MSD":  ("vbp", "sud", "vdda", 19.2, 4, False, 1),
    "MPD":  ("vcasp", "vcasp", "vdda", 5, 1, True, 1),
    "MSC2": ("sux", "vdda", "vdda", 2, 2, False, 1),
    "MSIP": ("sud", "sux", "vdda", 1, 0.5, False, 1),
}
PAIRS = [("MNC4", "MP0"), ("MN4", "MPC0"), ("MNR", "MP3"), ("MN1", "MPC3"), ("MN2", "MP4"),
         ("MND", "MPC4"), ("MSC1", "MSD"), ("MSU", "MPD"), ("MSIN", "MSIP"), ("MSS", "MSC2"),
         ("MSR", None)]
PORTS = ["ibias", "vbn", "vbp", "vcasn", "vcasp"]

d = Drawing("bias")

# ---- rows
YB = 0.0                                              # ptap rail
YN0 = YB + 0.85                                       # nfets' lower edge


def height(dev):
    """A device's stack of fingers, bottom of the first to top of the last."""
    return dev[6] * (2 * SD + dev[4]) + (dev[6] - 1) * GAP


NTOP = YN0 + max(height(dev) for dev in N.values())
nets = []
for dev in list(N.values()) + list(P.values()):
    for net in dev[:3]:
        if net not in RAILS and net not in nets:
            nets.append(net)
Y_CH0 = NTOP + 0.6                                    # lowest track
track_y = {net: Y_CH0 + i * TRACK for i, net in enumerate(nets)}
YW0 = Y_CH0 + (len(nets) - 1) * TRACK + 0.6           # n-well's lower edge
YTB = YW0 + 0.25                                      # lower ntap strip
YP0 = YTB + 0.85                                      # pfets' lower edge
PTOP = YP0 + max(height(dev) for dev in P.values())
YT = PTOP + 0.45                                      # ntap rail

lines = {}   # net -> x of its lines


def line(net, x, y1, y2):
    """A metal-2 line from y1 to y2 at x, with via2 onto its track."""
    yt = track_y[net]
    d.rect("m2", x - 0.15, min(y1, y2, yt) - 0.16, x + 0.15, max(y1, y2, yt) + 0.16)
    d.via2(x, yt)
    lines.setdefault(net, []).append(x)


def device(x1, y0, dev, imp, xl, rail_y, rail):
    """One device at x1, its fingers stacked up from y0; each drain row faces the channel, each
    source row the rail. Non-rail terminals go right to lines from xl on; a rail terminal of a
    stack goes to the rail on a line too. Returns the gates' centres and the next free line x."""
    _, drain, source, w, l, _, nf = dev
    wf = w / nf
    rows = {"d": [], "s": []}
    gates = []
    for k in range(nf):
        ya, yg, yb = d.mos(x1, y0 + k * (2 * SD + l + GAP), wf, l, imp, SD)
        rows["s"].append(ya if imp == "nsdm" else yb)
        rows["d"].append(yb if imp == "nsdm" else ya)
        gates.append(yg)
    d.rect(imp, x1 - 0.125, y0 - 0.125, x1 + wf + 0.125, y0 + height(dev) + 0.125)
    for key, net in (("d", drain), ("s", source)):
        ys = rows[key]
        if net == rail and nf == 1:     # a single finger's rail rows: a plate to the rail
            d.rect("m1", x1 + 0.1, min(ys[0], rail_y) - 0.15, x1 + wf - 0.1, max(ys[0], rail_y) + 0.15)
            continue
        for y in ys:
            d.rect("m1", x1 + 0.1, y - 0.15, xl, y + 0.15)
            d.via1(xl, y)
        if net == rail:
            d.via1(xl, rail_y)
            d.rect("m2", xl - 0.15, min(ys + [rail_y]) - 0.16, xl + 0.15, max(ys + [rail_y]) + 0.16)
        else:
            line(net, xl, min(ys), max(ys))
        xl += LINE
    return gates, xl


def gate(xg, x1, dev, gates):
    """Each finger's gate out to a poly contact at xg, all on one line to the gate's track."""
    for yg in gates:
        d.rect("poly", xg - 0.175, yg - dev[4] / 2, x1, yg + dev[4] / 2)
        d.poly_contact(xg, yg)
        d.via1(xg, yg)
    line(dev[0], xg, min(gates), max(gates))


# ---- columns: the pfet's gate connector left of the nfet's, each on its own line
x = 1.0
for nname, pname in PAIRS:
    xgp = x + 0.35
    xgn = xgp + LINE
    x1 = xgn + CON
    ndev, pdev = N[nname], P.get(pname)
    wmax = max(ndev[3] / ndev[6], pdev[3] / pdev[6] if pdev else 0)
    xl = x1 + wmax + 0.45
    gates, xl = device(x1, YN0, ndev, "nsdm", xl, YB + 0.2, "vssa")
    gate(xgn, x1, ndev, gates)
    if pdev:
        gates, xl = device(x1, YP0, pdev, "psdm", xl, YT + 0.2, "vdda")
        gate(xgp, x1, pdev, gates)
        if pdev[5]:
            d.rect("lvtn", x, YP0 - 0.3, xl - LINE + 0.5, YP0 + height(pdev) + 0.3)
    x = xl - LINE + 0.5
X2 = x + 1.0

# ---- tracks, ports labelled; rails, taps and the n-well
# The lower ntap strip keeps the stacked pfets' lowest fingers within the latch-up distance of
# a tap; it reaches vdda through the well.
d.tracks(track_y, lines, PORTS)
d.rails(0.0, X2, ((YB, "psdm", "vssa"), (YT, "nsdm", "vdda"), (YTB, "nsdm", None)), (YW0, YT + 0.6))

if __name__ == "__main__":
    gds = d.write()
    print(f"wrote {gds.relative_to(gds.parents[2])}")
    png = d.picture(900, 250)
    print(f"wrote {png.relative_to(png.parents[2])}")
