# -------------------------------------------------------------------------
# bias.py: draws the bias block, GDS and picture
# -------------------------------------------------------------------------
# $PYTHON_EXE layout/bias.py (make layout) writes build/gds/bias.gds and doc/img/bias.png.
# One column a device pair: its nfet above the ptap rail (vssa), its pfet below the ntap rail
# (vdda), each terminal on a metal-2 line of its own to one metal-3 track a net in the channel.
# The three PMOS mirror units stand side by side, each under its cascode's column neighbour,
# in one orientation, so that the copies of vbp match; the NMOS reference and its two copies
# likewise.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Drawing  # noqa: E402

SD = 0.29            # source/drain rows: ad = 0.29 w as in cells/bias.spice
CON = 0.575          # gate connector's centre left of the diffusion
LINE = 0.6           # metal-2 line pitch
TRACK = 0.7          # channel track pitch
RAILS = ("vdda", "vssa")

# ---- devices: name, gate, drain, source, w, l, lvt
N = {
    "MNC4": ("vcasn", "vbn", "nc4", 24, 1, False),
    "MN4":  ("vbn", "nc4", "vssa", 13.5, 2, False),
    "MNR":  ("ibias", "ibias", "vssa", 6, 2, False),
    "MN1":  ("ibias", "vbp", "vssa", 6, 2, False),
    "MN2":  ("ibias", "vcasp", "vssa", 6, 2, False),
    "MND":  ("vcasn", "vcasn", "vssa", 2.1, 2, False),
    "MSC1": ("sud", "vssa", "vssa", 2, 2, False),
    "MSU":  ("sux", "vbp", "vssa", 1, 0.5, False),
    "MSIN": ("sud", "sux", "vssa", 1, 0.5, False),
    "MSS":  ("sux", "sur", "vssa", 1, 0.5, False),
    "MSR":  ("ibias", "sud", "sur", 0.6, 2, False),
}
P = {
    "MP0":  ("vbp", "pc0", "vdda", 96, 4, False),
    "MPC0": ("vcasp", "vbp", "pc0", 96, 1, True),
    "MP3":  ("vbp", "pc3", "vdda", 96, 4, False),
    "MPC3": ("vcasp", "vcasn", "pc3", 96, 1, True),
    "MP4":  ("vbp", "pc4", "vdda", 96, 4, False),
    "MPC4": ("vcasp", "vbn", "pc4", 96, 1, True),
    "MSD":  ("vbp", "sud", "vdda", 19.2, 4, False),
    "MPD":  ("vcasp", "vcasp", "vdda", 5, 1, True),
    "MSC2": ("sux", "vdda", "vdda", 2, 2, False),
    "MSIP": ("sud", "sux", "vdda", 1, 0.5, False),
}
PAIRS = [("MNC4", "MP0"), ("MN4", "MPC0"), ("MNR", "MP3"), ("MN1", "MPC3"), ("MN2", "MP4"),
         ("MND", "MPC4"), ("MSC1", "MSD"), ("MSU", "MPD"), ("MSIN", "MSIP"), ("MSS", "MSC2"),
         ("MSR", None)]
PORTS = ["ibias", "vbn", "vbp", "vcasn", "vcasp"]

d = Drawing("bias")

# ---- rows
YB = 0.0                                              # ptap rail
YN0 = YB + 0.85                                       # nfets' lower edge
NTOP = YN0 + 2 * SD + max(dev[4] for dev in N.values())
nets = []
for dev in list(N.values()) + list(P.values()):
    for net in dev[:3]:
        if net not in RAILS and net not in nets:
            nets.append(net)
Y_CH0 = NTOP + 0.6                                    # lowest track
track_y = {net: Y_CH0 + i * TRACK for i, net in enumerate(nets)}
YW0 = Y_CH0 + (len(nets) - 1) * TRACK + 0.6           # n-well's lower edge
YP0 = YW0 + 0.2                                       # pfets' lower edge
PTOP = YP0 + 2 * SD + max(dev[4] for dev in P.values())
YT = PTOP + 0.45                                      # ntap rail

lines = {}   # net -> x of its lines


def line(net, x, y1, y2):
    """A metal-2 line from y1 to y2 at x, with via2 onto its track."""
    yt = track_y[net]
    d.rect("m2", x - 0.15, min(y1, y2, yt) - 0.16, x + 0.15, max(y1, y2, yt) + 0.16)
    d.via2(x, yt)
    lines.setdefault(net, []).append(x)


def device(x1, y0, dev, imp, xl, near_rail_y, rail):
    """One device at x1; its drain row faces the channel, its source row the rail. Non-rail
    terminals go right to lines from xl on; returns the next free line x."""
    gate, drain, source, w, l, lvt = dev
    if imp == "nsdm":
        ys, yg, yd = d.mos(x1, y0, w, l, imp, SD)
    else:
        yd, yg, ys = d.mos(x1, y0, w, l, imp, SD)
    if drain == rail:           # both rows on the rail: one plate
        d.rect("m1", x1 + 0.1, min(yd, near_rail_y) - 0.15, x1 + w - 0.1, max(yd, near_rail_y) + 0.15)
    else:
        d.rect("m1", x1 + 0.1, yd - 0.15, xl, yd + 0.15)
        d.via1(xl, yd)
        line(drain, xl, yd, yd)
        xl += LINE
    if source == rail:
        d.rect("m1", x1 + 0.1, min(ys, near_rail_y) - 0.15, x1 + w - 0.1, max(ys, near_rail_y) + 0.15)
    else:
        d.rect("m1", x1 + 0.1, ys - 0.15, xl, ys + 0.15)
        d.via1(xl, ys)
        line(source, xl, ys, ys)
        xl += LINE
    return yg, xl


# ---- columns: n gate connector left of the p one's, each on its own line
x = 1.0
for nname, pname in PAIRS:
    xgp = x + 0.35
    xgn = xgp + LINE
    x1 = xgn + CON
    ndev, pdev = N[nname], P.get(pname)
    wmax = max(ndev[3], pdev[3] if pdev else 0)
    xl = x1 + wmax + 0.45
    yng, xl_n = device(x1, YN0, ndev, "nsdm", xl, YB + 0.2, "vssa")
    xl = xl_n
    d.rect("poly", xgn - 0.175, yng - ndev[4] / 2, x1, yng + ndev[4] / 2)
    d.poly_contact(xgn, yng)
    d.via1(xgn, yng)
    line(ndev[0], xgn, yng, yng)
    if pdev:
        ypg, xl = device(x1, YP0, pdev, "psdm", xl, YT + 0.2, "vdda")
        d.rect("poly", xgp - 0.175, ypg - pdev[4] / 2, x1, ypg + pdev[4] / 2)
        d.poly_contact(xgp, ypg)
        d.via1(xgp, ypg)
        line(pdev[0], xgp, ypg, ypg)
        if pdev[5]:
            d.rect("lvtn", x, YP0 - 0.3, xl - LINE + 0.5, YP0 + 2 * SD + pdev[4] + 0.3)
    x = xl - LINE + 0.5
X2 = x + 1.0

# ---- tracks: each spans its net's lines; ports labelled at their left end
for net, xs in lines.items():
    y = track_y[net]
    xa, xb = min(xs) - 0.165, max(xs) + 0.165
    d.rect("m3", xa, y - 0.17, xb, y + 0.17)
    if net in PORTS:
        d.label("m3", net, min(xs), y)

# ---- rails, taps and the n-well
for y, imp, rail in ((YB, "psdm", "vssa"), (YT, "nsdm", "vdda")):
    d.rect("tap", 0.0, y, X2, y + 0.4)
    d.rect(imp, -0.125, y - 0.125, X2 + 0.125, y + 0.525)
    d.contact_row(y + 0.2, 0.0, X2)
    d.label("m1", rail, 0.4, y + 0.2)
d.rect("nwell", -0.4, YW0, X2 + 0.4, YT + 0.6)

if __name__ == "__main__":
    gds = d.write()
    print(f"wrote {gds.relative_to(gds.parents[2])}")
    png = d.picture(900, 300)
    print(f"wrote {png.relative_to(png.parents[2])}")
