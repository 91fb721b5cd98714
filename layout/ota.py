# -------------------------------------------------------------------------
# ota.py: draws the folded-cascode OTA, GDS and picture
# -------------------------------------------------------------------------
# $PYTHON_EXE layout/ota.py (make layout) writes build/gds/ota.gds and doc/img/ota.png.
# Drawn as the bias block: one column a device stack pair, nfets above the ptap rail (vssa),
# pfets below the ntap rail (vdda), each terminal on a metal-2 line to one metal-3 track a net
# in the channel between the rows. The outn half (fn, sn, Cs outn side) runs left of the axis
# and the outp half right, each column the mirror image of its partner. The input units stand
# in two rows, ABBA below and BAAB above, with shorted dummies at both row ends. The six MIM
# capacitors sit in a row under the ptap rail, their plates on metal-4 lines up to the tracks.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Drawing  # noqa: E402

SD = 0.29            # source/drain rows: ad = 0.29 w as in cells/ota.spice
CON = 0.575          # gate connector's centre beside the diffusion
LINE = 0.6           # metal-2 line pitch
TRACK = 0.7          # channel track pitch
GAP = 0.4            # between stacked fingers: diffusion spacing with room for both straps
RAILS = ("vssa", "vdda")

# ---- capacitors
CAPM = 9.85          # unit capm side (cells/ota.spice: 0.2 pF)
ENC = 0.14           # metal 3 around capm
CAP_PITCH = 12.5     # metal 3 of another net stays 1.34 um or more from a capm
CAP_GAP = 2.0        # capm's upper edge below the ptap rail


# ---- devices: one finger (gate, drain, source, w, l, lvt)
def fingers(g, dr, s, w, l, nf, lvt=False):
    return [(g, dr, s, w / nf, l, lvt)] * nf


def half(k):
    """The columns of one half from the axis outward, k = "n" (outn, left) or "p" (outp,
    right): (nfet stack bottom to top, pfet stack bottom to top)."""
    f, o = ("fn" if k == "n" else "fp"), "out" + k
    a = fingers("inp", "fn", "tail", 45, 1.5, 2, True)         # XM1*: input unit, side inp
    b = fingers("inn", "fp", "tail", 45, 1.5, 2, True)         # XM2*: input unit, side inn
    dummy = fingers("vssa", "vssa", "vssa", 45, 1.5, 2, True)
    top = fingers("vbp", f, "vdda", 96, 4, 4)                  # XMPA*/XMPB*: top source
    tail = fingers("vbn", "tail", "vssa", 13.5, 2, 1)          # XMT*: tail unit
    sink = fingers("cmc", "s" + k, "vssa", 13.5, 2, 1)         # XMS*: sink unit
    casn = fingers("vcasn", o, "s" + k, 48, 1, 2)              # XMCN*: NMOS cascode
    casp = fingers("vcasp", o, f, 192, 1, 8, True)             # XMCP*: PMOS cascode

    def sw(g, dr, s, p):
        return fingers(g, dr, s, 0.84 if p else 0.42, 0.35 if p else 0.15, 1, True)
    return [
        (b + a, top),                                          # lower row B, upper row A
        (a + b, top),                                          # lower row A, upper row B
        (dummy + dummy, top),                                  # both rows' ends
        (tail + tail, top),
        (casn, casp),
        (sink + sink, []),
        (sw("phi1", "csa" + k, "cmc", 0), sw("phi1b", "csa" + k, "cmc", 1)),   # apply, top plate
        (sw("phi1", "csb" + k, o, 0), sw("phi1b", "csb" + k, o, 1)),          # apply, bottom plate
        (sw("phi2", "csa" + k, "vbn", 0), sw("phi2b", "csa" + k, "vbn", 1)),  # refresh, top plate
        (sw("phi2", "csb" + k, "vcm", 0), sw("phi2b", "csb" + k, "vcm", 1)),  # refresh, bottom plate
    ]


# Tracks bottom to top: each side's nets nested about tail, which keeps inp from inn, so that
# every signal net couples to its own side's neighbours alone; cmc between two bias lines, the
# clocks furthest from inp and inn.
TRACKS = ["vcasn", "cmc", "vbn", "csbn", "csan", "sn", "outn", "fn", "inp", "tail", "inn", "fp",
          "outp", "sp", "csap", "csbp", "vcm", "vcasp", "vbp", "phi1", "phi1b", "phi2", "phi2b"]
# Labels: the ports, and cmc, which the loop benches reach by name
LABELS = ["inp", "inn", "outp", "outn", "vcm", "vbn", "vbp", "vcasn", "vcasp", "phi1", "phi1b",
          "phi2", "phi2b", "cmc"]

d = Drawing("ota")


def height(stack):
    """A stack of fingers, bottom of the first to top of the last."""
    if not stack:
        return 0.0
    return sum(2 * SD + f[4] for f in stack) + (len(stack) - 1) * GAP


COLS = {k: half(k) for k in ("n", "p")}

# ---- rows
YB = 0.0                                                            # ptap rail
YN0 = YB + 0.85                                                     # nfets' lower edge
NTOP = YN0 + max(height(c[0]) for c in COLS["n"])
Y_CH0 = NTOP + 0.6                                                  # lowest track
track_y = {net: Y_CH0 + i * TRACK for i, net in enumerate(TRACKS)}
YW0 = Y_CH0 + (len(TRACKS) - 1) * TRACK + 0.6                       # n-well's lower edge
YTB = YW0 + 0.25                                                    # lower ntap strip
YP0 = YTB + 0.85                                                    # pfets' lower edge
PTOP = YP0 + max(height(c[1]) for c in COLS["n"])
YT = PTOP + 0.45                                                    # ntap rail
Y_RAIL = {"vssa": YB + 0.2, "vdda": YT + 0.2}

lines = {}   # net -> x of its lines and landings on its track


def line(net, x, ys):
    """A metal-2 line at x through the rows ys, with via2 onto its track or via1 onto its rail."""
    ye = Y_RAIL[net] if net in RAILS else track_y[net]
    d.rect("m2", x - 0.15, min(ys + [ye]) - 0.16, x + 0.15, max(ys + [ye]) + 0.16)
    if net in RAILS:
        d.via1(x, ye)
    else:
        d.via2(x, ye)
        lines.setdefault(net, []).append(x)


def via3_track(x, net):
    """via3 onto a track, its metal 3 widened to 0.09 um around the via in x and y."""
    d.via3(x, track_y[net])
    d.sq("m3", x, track_y[net], 0.38)
    lines[net].append(x)


def column(u0, s, axis, nstack, pstack):
    """One column from u0 (distance from the axis) outward; s = +1 right, -1 left (mirrored).
    Gate lines lie between u0 and the devices, one a gate net; source and drain lines beyond
    the devices, one a net. Returns the column's outer u."""
    def X(u):
        return axis + s * u

    def box(layer, ua, y1, ub, y2):
        d.rect(layer, X(ua), y1, X(ub), y2)

    gnets = []
    for f in pstack + nstack:
        if f[0] not in gnets:
            gnets.append(f[0])
    ug = {net: u0 + 0.35 + i * LINE for i, net in enumerate(gnets)}
    u1 = u0 + 0.35 + (len(gnets) - 1) * LINE + CON
    wmax = max(f[3] for f in pstack + nstack)
    stubs = []   # (net, y)
    gates = {}   # net -> gate ys
    for stack, y0, imp in ((nstack, YN0, "nsdm"), (pstack, YP0, "psdm")):
        y = y0
        for gn, dn, sn, w, l, lvt in stack:
            xa = X(u1) if s > 0 else X(u1 + w)
            ylo, yg, yhi = d.mos(xa, y, w, l, imp, SD)
            box("poly", ug[gn] - 0.175, yg - l / 2, u1, yg + l / 2)
            d.poly_contact(X(ug[gn]), yg)
            d.via1(X(ug[gn]), yg)
            gates.setdefault(gn, []).append(yg)
            yd, ysrc = (yhi, ylo) if imp == "nsdm" else (ylo, yhi)
            stubs += [(dn, yd, w), (sn, ysrc, w)]
            y += 2 * SD + l + GAP
        if stack:    # one implant over the stack: the fingers' own are closer than 0.38 um
            ws = max(f[3] for f in stack)
            box(imp, u1 - 0.125, y0 - 0.125, u1 + ws + 0.125, y - GAP + 0.125)
        if stack and stack[0][5]:
            box("lvtn", u0, y0 - 0.3, u1 + wmax + 0.45 + 0.3, y - GAP + 0.3)
    for net, ys in gates.items():
        line(net, X(ug[net]), ys)
    # sources and drains: one line a net beyond the devices
    ul = u1 + wmax + 0.45
    order = []
    for net, y, w in stubs:
        if net not in order:
            order.append(net)
    for i, net in enumerate(order):
        ux = ul + i * LINE
        ys = []
        for nn, y, w in stubs:
            if nn == net:
                box("m1", u1 + 0.1, y - 0.15, ux, y + 0.15)
                d.via1(X(ux), y)
                ys.append(y)
        line(net, X(ux), ys)
    return ul + (len(order) - 1) * LINE + 0.5


# ---- columns: the outn half mirrored left of the axis, the outp half right
AXIS = 0.0
edges = []
for k, s in (("n", -1), ("p", 1)):
    u = 0.3
    for nstack, pstack in COLS[k]:
        u = column(u, s, AXIS, nstack, pstack)
    edges.append(AXIS + s * round(u + 0.5, 2))
X1, X2 = edges

# ---- capacitors: Cs outn, Cc outn x2 | Cc outp x2, Cs outp
# Each top plate rises on a metal-4 line from a row of via3 inside its capm; each bottom
# plate on a metal-4 line from a via3 on a metal-3 tab above the plate, each to its track.
YC1 = YB - 0.125 - CAP_GAP                      # capm's upper edge
YC0 = YC1 - CAPM
CAPS = {-1: [("csan", "csbn"), ("cmc", "outn"), ("cmc", "outn")],
        1: [("csap", "csbp"), ("cmc", "outp"), ("cmc", "outp")]}
for s in (-1, 1):
    for i, (tnet, bnet) in enumerate(CAPS[s]):
        cx = AXIS + s * (CAP_PITCH / 2 + (2 - i) * CAP_PITCH)
        d.rect("capm", cx - CAPM / 2, YC0, cx + CAPM / 2, YC1)
        d.rect("m3", cx - CAPM / 2 - ENC, YC0 - ENC, cx + CAPM / 2 + ENC, YC1 + ENC)
        xt, xb = cx - s * 2.0, cx + s * 2.5
        for j in range(12):
            d.via3(xt, YC0 + 0.6 + j * 0.78, m3=False)
        d.rect("m4", xt - 0.25, YC0 + 0.35, xt + 0.25, track_y[tnet] + 0.25)
        via3_track(xt, tnet)
        yv = YC1 + ENC + 1.0
        d.rect("m3", xb - 0.25, YC1, xb + 0.25, yv + 0.25)
        d.via3(xb, yv)
        d.rect("m4", xb - 0.25, yv - 0.25, xb + 0.25, track_y[bnet] + 0.25)
        via3_track(xb, bnet)

# ---- tracks, labelled; rails, taps and the n-well
# The lower ntap strip keeps the stacked pfets' lowest fingers within the latch-up distance of
# a tap; it reaches vdda through the well.
d.tracks(track_y, lines, LABELS)
d.rails(X1, X2, ((YB, "psdm", "vssa"), (YT, "nsdm", "vdda"), (YTB, "nsdm", None)), (YW0, YT + 0.6))

if __name__ == "__main__":
    gds = d.write()
    print(f"wrote {gds.relative_to(gds.parents[2])}")
    png = d.picture(900, 200)
    print(f"wrote {png.relative_to(png.parents[2])}")
