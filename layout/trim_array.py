# -------------------------------------------------------------------------
# trim_array.py: draws the trim array, GDS and picture
# -------------------------------------------------------------------------
# $PYTHON_EXE layout/trim_array.py (make layout) writes build/gds/trim_array.gds and
# doc/img/trim_array.png. Spacings follow these kit rules: capm width >= 1.0 um, spacing >= 0.84,
# at most 20 um a side, metal 3 around capm >= 0.14, metal 3 of another net >= 1.34 from a capm
# (Magic), via3 on capm >= 0.14 inside it, metal 2 >= 0.14 from a capm it does not cover (KLayout).

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "trim_array.gds"
PNG = ROOT / "doc" / "img" / "trim_array.png"

L = {  # sky130 GDS layers (layer, datatype)
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

UNIT = 1.05          # unit capm side (cells/trim_array.spice: u2)
PLATE = 7.58         # Cfix plate capm side (a multiple of 10 nm: its half is on the grid)
ENC = 0.14           # metal 3 around capm
PX, PY = 5.5, 2.6    # unit column and row pitch
TRACK0, TRACK = 0.35, 0.6   # first metal-2 track's centre from the plate's metal 3, track pitch
P_COLS, N_COLS = (0, 3, 4, 7), (1, 2, 5, 6)
# bits of the p side's columns 0 and 3, rows 0..7 (-1: bit 0's partner place, a dummy)
REP = {0: [4, 3, 4, 2, 4, 3, 4, 1], 3: [3, 4, 2, 0, 4, 4, 3, 4]}
N_OF_P = {0: 1, 3: 2, 4: 5, 7: 6}   # the n side's column for each p column
CFIX_X = (-38.4, -28.1, 28.1, 38.4)
CFIX_Y = 4.6
RING_X, RING_Y = 45.4, 11.7
RING_PITCH = 2.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("trim_array")
idx = {name: layout.layer(*ld) for name, ld in L.items()}


def g(v):
    """Snap to the kit's 5 nm grid, in database units."""
    return int(round(v / 0.005)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(idx[layer]).insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def sq(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(db.Point(g(x), g(y)))))


def via2(x, y):
    """via2 with its metal-2 and metal-3 landing."""
    sq("via2", x, y, 0.2)
    rect("m2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
    rect("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(x, y, m3=True):
    """via3 with its metal-4 landing (and metal 3 unless it lands on a capm)."""
    sq("via3", x, y, 0.2)
    rect("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    if m3:
        rect("m3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def cap(x, y, side):
    """One cap_mim_m3_1: capm and its metal-3 bottom plate, centred at (x, y)."""
    h = side / 2
    rect("capm", x - h, y - h, x + h, y + h)
    rect("m3", x - h - ENC, y - h - ENC, x + h + ENC, y + h + ENC)


m4_lines = []      # (x1, x2) of the metal-4 lines that go up across the ring
m2_tracks = []     # (x1, x2) of the metal-2 tracks that go down across the ring
bottom_taps = []   # (x, net, y_from): metal-2 tracks to land on a bottom bus

# ---- unit block
cell_bit = {}
for c, bits in REP.items():
    for r, b in enumerate(bits):
        cell_bit[(c, r)] = b
        cell_bit[(7 - c, 7 - r)] = -1 if b == 0 else b
units = {}
for c in P_COLS:
    for r in range(8):
        units[(c, r)] = ("p", cell_bit[(c, r)])
        units[(N_OF_P[c], r)] = ("n", cell_bit[(c, r)])
ytop_unit = (3.5) * PY + UNIT / 2
for c in range(8):
    cx = (c - 3.5) * PX
    side = units[(c, 0)][0]
    xs = cx + UNIT / 2 + ENC          # metal 3 plate's right edge: the channel starts here
    bits_here = sorted({b for (cc, r), (s, b) in units.items() if cc == c and b >= 0})
    for r in range(8):
        cy = (r - 3.5) * PY
        s, b = units[(c, r)]
        cap(cx, cy, UNIT)
        via3(cx, cy, m3=False)
        if b >= 0:
            xt = xs + TRACK0 + TRACK * b
            rect("m3", xs - 0.01, cy - 0.25, xt + 0.165, cy + 0.25)
            via2(xt, cy)
        else:   # the dummy: bottom plate tied to its own top plate's line (shorted, on t<side>)
            rect("m3", xs - 0.01, cy - 0.25, xs + 0.5, cy + 0.25)
            via3(xs + 0.3, cy)
            rect("m4", cx, cy - 0.165, xs + 0.465, cy + 0.165)
    # metal-4 line over the column, up to the top-plate buses
    m4_lines.append((cx - 0.25, cx + 0.25, "t" + side, -ytop_unit + 0.2))
    for b in bits_here:
        xt = xs + TRACK0 + TRACK * b
        ytrk = max((r - 3.5) * PY for (cc, r), (s, bb) in units.items() if cc == c and bb == b)
        m2_tracks.append((xt - 0.15, xt + 0.15, f"b{b}{side}", ytrk + 0.185))

# ---- Cfix: 2 x 2 plates a group; (column, upper) -> side
CFIX_SIDE = {(0, True): "p", (0, False): "n", (1, True): "n", (1, False): "p",
             (2, True): "p", (2, False): "n", (3, True): "n", (3, False): "p"}
for k, cx in enumerate(CFIX_X):
    xs = cx + PLATE / 2 + ENC
    for upper in (True, False):
        cy = CFIX_Y if upper else -CFIX_Y
        s = CFIX_SIDE[(k, upper)]
        cap(cx, cy, PLATE)
        # top plate: via3 column under this plate's metal-4 line (left line: upper plate)
        xl = cx - 1.5 if upper else cx + 1.5
        for i in range(14):
            via3(xl, cy - PLATE / 2 + 0.55 + i * 0.5, m3=False)
        m4_lines.append((xl - 0.5, xl + 0.5, "t" + s, cy - PLATE / 2 + 0.3))
        # bottom plate: tab to its track (upper plate: outer track), down to inp/inn
        xt = xs + TRACK0 + (TRACK if upper else 0)
        rect("m3", xs - 0.01, cy - 0.25, xt + 0.165, cy + 0.25)
        via2(xt, cy)
        m2_tracks.append((xt - 0.15, xt + 0.15, "in" + s, cy + 0.185))

# ---- dummy ring: capm units on one metal-3 frame (vssa), top plates tied through metal 4
fr = UNIT / 2 + ENC
rect("m3", -RING_X - fr, RING_Y - fr, RING_X + fr, RING_Y + fr)
rect("m3", -RING_X - fr, -RING_Y - fr, RING_X + fr, -RING_Y + fr)
rect("m3", -RING_X - fr, -RING_Y - fr, -RING_X + fr, RING_Y + fr)
rect("m3", RING_X - fr, -RING_Y - fr, RING_X + fr, RING_Y + fr)


def clear(lo, hi, spans, margin):
    """True when [lo, hi] keeps margin from every span (x1, x2, ...)."""
    return all(hi + margin <= a or lo - margin >= b for a, b, *_ in spans)


def dummy_h(x, y):
    """A ring dummy on a horizontal side: its top plate to the frame beside it (toward the centre)."""
    d = -1 if x > 0 else 1
    rect("capm", x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)
    via3(x, y, m3=False)
    via3(x + d * (UNIT / 2 + 0.3), y, m3=False)
    rect("m4", x - d * 0.165, y - 0.165, x + d * (UNIT / 2 + 0.465), y + 0.165)


def dummy_v(x, y):
    rect("capm", x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)
    via3(x, y, m3=False)
    d = -1 if y > 0 else 1
    via3(x, y + d * (UNIT / 2 + 0.3), m3=False)
    rect("m4", x - 0.165, y - d * 0.165, x + 0.165, y + d * (UNIT / 2 + 0.465))


n_h = int(2 * RING_X / RING_PITCH)
for i in range(n_h + 1):
    x = -RING_X + i * (2 * RING_X / n_h)
    # top side: capm and its metal-4 patch clear of the lines; bottom side: capm clear of tracks
    if clear(x - UNIT / 2 - 0.465, x + UNIT / 2 + 0.465, m4_lines, 0.3):
        dummy_h(x, RING_Y)
    if clear(x - UNIT / 2, x + UNIT / 2, m2_tracks, 0.2):
        dummy_h(x, -RING_Y)
n_v = int(2 * RING_Y / RING_PITCH)
for i in range(1, n_v):
    y = -RING_Y + i * (2 * RING_Y / n_v)
    dummy_v(-RING_X, y)
    dummy_v(RING_X, y)

# ---- top-plate buses (metal 3): tn lower, tp upper; every metal-4 line reaches the upper one
Y_TN, Y_TP = 13.9, 15.1
X_BUS = RING_X + fr
for net, y in (("tn", Y_TN), ("tp", Y_TP)):
    rect("m3", -X_BUS, y - 0.3, X_BUS, y + 0.3)
    label("m3", net, -X_BUS + 0.5, y)
for x1, x2, net, y0 in m4_lines:
    rect("m4", x1, y0, x2, Y_TP + 0.3)
    xc = (x1 + x2) / 2
    yb = Y_TP if net == "tp" else Y_TN
    via3(xc - 0.2, yb)
    via3(xc + 0.2, yb)

# ---- bottom buses (metal 3), top to bottom: the array's nets, then the switches' own
BUS_NETS = (["inp", "inn"] + [f"b{k}p" for k in range(5)] + [f"b{k}n" for k in range(5)]
            + ["vcm"] + [f"t{k}" for k in range(5)] + [f"t{k}b" for k in range(5)] + ["vdda", "vssa"])
PORTS = {"inp", "inn", "vcm", "vdda", "vssa"} | {f"t{k}" for k in range(5)}
Y_BUS0, BUS_PITCH = -13.9, 0.7
X_SW = 54.5                       # the switch row's half width; the bottom buses span it
bus_y = {net: Y_BUS0 - i * BUS_PITCH for i, net in enumerate(BUS_NETS)}
for net, y in bus_y.items():
    rect("m3", -X_SW, y - 0.17, X_SW, y + 0.17)
    if net in PORTS:
        label("m3", net, -X_SW + 0.5, y)
for x1, x2, net, y0 in m2_tracks:
    y = bus_y[net]
    rect("m2", x1, y0, x2, y - 0.185)
    via2((x1 + x2) / 2, y)

# ---- switches and inverters: a ptap rail (vssa), the n devices, an n-well with the p devices
# and an ntap rail (vdda), across the whole row
SD, LN, LP, WSW = 0.40, 0.15, 0.35, 7.0    # source/drain row, gate lengths, switch width
YB = bus_y["vssa"] - 12.5                  # bottom of the ptap rail
YN0 = YB + 0.85                            # n devices' diffusion
YW0 = YN0 + 5 * SD + 4 * LN + 0.4          # n-well's lower edge (n diffusion + 0.34 and more)
YP0 = YW0 + 0.2                            # p devices' diffusion
YT = YP0 + 5 * SD + 4 * LP + 0.45          # ntap rail
YTOP = YT + 0.4 + 0.2                      # n-well's upper edge
Y_STACK = YTOP + 0.6                       # via stacks of the slices' array nets


def licons(layer_y, x1, x2):
    """A row of licons (and li over them) along a source/drain or tap row centred at layer_y."""
    n = int((x2 - x1 - 0.4 - 0.17) / 0.34) + 1
    for i in range(n):
        sq("licon", x1 + 0.2 + 0.085 + i * 0.34, layer_y, 0.17)
    rect("li", x1 + 0.1, layer_y - 0.085, x2 - 0.1, layer_y + 0.085)
    for i in range(0, n, 2):
        sq("mcon", x1 + 0.2 + 0.085 + i * 0.34, layer_y, 0.17)
    rect("m1", x1 + 0.1, layer_y - 0.15, x2 - 0.1, layer_y + 0.15)


def via1(x, y):
    sq("via", x, y, 0.15)
    rect("m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    rect("m2", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def poly_contact(x, y):
    """licon on poly, npc around it, li, mcon, metal 1 and via1: a gate's way up to metal 2."""
    rect("poly", x - 0.175, y - 0.25, x + 0.175, y + 0.25)
    sq("licon", x, y, 0.17)
    rect("npc", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("li", x - 0.085, y - 0.25, x + 0.085, y + 0.25)
    sq("mcon", x, y, 0.17)
    via1(x, y)


def stack(x0, w, y0, rows, gates, l, right_gate):
    """A column of devices on one diffusion: rows of source/drain nets, gates between them.
    gates[i] is True for a gate tied on the left connector, False for the right one."""
    x1, x2 = x0 - w / 2, x0 + w / 2
    y = y0
    ys = {}
    for i, net in enumerate(rows):
        ys.setdefault(net, []).append(y + SD / 2)
        licons(y + SD / 2, x1, x2)
        y += SD
        if i < len(gates):
            left = gates[i]
            rect("poly", x1 - (0.75 if left else 0.13), y, x2 + (0.13 if left else 0.75), y + l)
            y += l
    rect("diff", x1, y0, x2, y)
    return ys, y


def slice_(xc, f, k, s):
    """One bit's two tgate_trim (to in<s> when t<k> = 1, to vcm when 0) on side s; f = +1 or -1
    mirrors it. Rows and gates follow cells/tgate_trim.spice: two n and two p fingers each."""
    ins, bk, tk, tkb = "in" + s, f"b{k}{s}", f"t{k}", f"t{k}b"
    o = f > 0                           # outer gates on the t<k> connector, inner on t<k>b's
    gl = [o, not o, not o, o]
    ysn, ntop = stack(xc, WSW, YN0, [ins, bk, "vcm", bk, ins], gl, LN, False)
    ysp, ptop = stack(xc, WSW, YP0, ["vcm", bk, ins, bk, "vcm"], gl, LP, False)
    # gate connectors: left one t<k> (n: T1's gates, p: T0's), right one t<k>b; mirrored with f
    for y0, y1, yc in ((YN0 + SD, ntop - SD, YN0 + 2.5 * SD + 2 * LN),
                       (YP0 + SD, ptop - SD, YP0 + 2.5 * SD + 2 * LP)):
        for side_x in (-1, 1):
            xcon = xc + side_x * (WSW / 2 + 0.575)
            rect("poly", xcon - 0.175, y0, xcon + 0.175, y1)
            poly_contact(xcon, yc)
    rect("nsdm", xc - WSW / 2 - 0.125, YN0 - 0.125, xc + WSW / 2 + 0.125, ntop + 0.125)
    rect("psdm", xc - WSW / 2 - 0.125, YP0 - 0.125, xc + WSW / 2 + 0.125, ptop + 0.125)
    rect("lvtn", xc - WSW / 2 - 1.0, YN0 - 0.3, xc + WSW / 2 + 1.0, ntop + 0.3)
    rect("lvtn", xc - WSW / 2 - 1.0, YP0 - 0.3, xc + WSW / 2 + 1.0, ptop + 0.3)
    # metal-2 columns: t<k> at the left connector, t<k>b at the right (as mirrored), the
    # source/drain nets in between
    xs = {tk: xc - f * (WSW / 2 + 0.575), tkb: xc + f * (WSW / 2 + 0.575),
          ins: xc - f * 1.3, bk: xc, "vcm": xc + f * 1.3}
    ylow = {ins: min(ysn[ins]), bk: min(ysn[bk]), "vcm": ysn["vcm"][0]}
    for net in (ins, bk, "vcm"):
        for y in ysn[net] + ysp[net]:
            via1(xs[net], y)
    for net in (tk, tkb):
        ylow[net] = YN0 + 2.5 * SD + 2 * LN
    for net in (tk, tkb, "vcm"):        # metal 2 up to the switches' buses
        rect("m2", xs[net] - 0.15, ylow[net], xs[net] + 0.15, bus_y[net] - 0.185)
        via2(xs[net], bus_y[net])
    for net in (ins, bk):               # metal 2 to a stack, metal 4 up to the array's buses
        x = xs[net]
        rect("m2", x - 0.15, ylow[net], x + 0.15, Y_STACK + 0.185)
        sq("via2", x, Y_STACK, 0.2)
        rect("m3", x - 0.25, Y_STACK - 0.25, x + 0.25, Y_STACK + 0.25)
        via3(x, Y_STACK, m3=False)
        rect("m4", x - 0.2, Y_STACK - 0.165, x + 0.2, bus_y[net] + 0.165)
        via3(x, bus_y[net], m3=False)


def inverter(xc, k):
    """t<k>b = not t<k>: n 0.65/0.15 on vssa, p 1/0.15 on vdda (cells/trim_array.spice)."""
    # n device: source row on the ptap side, drain row above; p: drain row below, source on top
    yn = YN0
    rect("diff", xc - 0.325, yn, xc + 0.325, yn + 2 * SD + LN)
    rect("poly", xc - 1.1, yn + SD, xc + 0.455, yn + SD + LN)
    yp = YT - 0.45 - (2 * SD + LN)
    rect("diff", xc - 0.5, yp, xc + 0.5, yp + 2 * SD + LN)
    rect("poly", xc - 1.1, yp + SD, xc + 0.63, yp + SD + LN)
    rect("poly", xc - 1.1, yn + SD, xc - 0.75, yp + SD + LN)       # gate to gate
    for x1, x2, y in ((xc - 0.325, xc + 0.325, yn + SD / 2), (xc - 0.325, xc + 0.325, yn + 1.5 * SD + LN),
                      (xc - 0.5, xc + 0.5, yp + SD / 2), (xc - 0.5, xc + 0.5, yp + 1.5 * SD + LN)):
        sq("licon", xc, y, 0.17)
        rect("li", xc - 0.085, y - 0.165, xc + 0.085, y + 0.165)
    # sources to the rails in li, drains joined in li
    rect("li", xc - 0.085, YB + 0.2, xc + 0.085, yn + SD / 2)
    rect("li", xc - 0.085, yp + 1.5 * SD + LN, xc + 0.085, YT + 0.2)
    rect("li", xc - 0.085, yn + 1.5 * SD + LN, xc + 0.085, yp + SD / 2)
    ymid = (yn + 1.5 * SD + LN + yp + SD / 2) / 2
    sq("mcon", xc, ymid, 0.17)
    rect("m1", xc - 0.15, ymid - 0.2, xc + 0.15, ymid + 0.2)
    via1(xc, ymid)
    rect("m2", xc - 0.15, ymid, xc + 0.15, bus_y[f"t{k}b"] - 0.185)
    via2(xc, bus_y[f"t{k}b"])
    poly_contact(xc - 0.925, ymid)
    rect("m2", xc - 1.075, ymid, xc - 0.775, bus_y[f"t{k}"] - 0.185)
    via2(xc - 0.925, bus_y[f"t{k}"])
    rect("nsdm", xc - 0.45, yn - 0.125, xc + 0.45, yn + 2 * SD + LN + 0.125)
    rect("psdm", xc - 0.625, yp - 0.125, xc + 0.625, yp + 2 * SD + LN + 0.125)


SLICE = 9.4
X_INV0, INV_PITCH = -5.0, 2.5
for k in range(5):
    inverter(X_INV0 + INV_PITCH * k + 0.3, k)
for i, k in enumerate(range(5)):
    x = 6.5 + SLICE / 2 + i * SLICE
    slice_(-x, 1, k, "p")
    slice_(x, -1, k, "n")

# rails, taps, wells
for y, imp, rail in ((YB, "psdm", "vssa"), (YT, "nsdm", "vdda")):
    rect("tap", -X_SW + 1.0, y, X_SW - 1.0, y + 0.4)
    rect(imp, -X_SW + 0.875, y - 0.125, X_SW - 0.875, y + 0.525)
    licons(y + 0.2, -X_SW + 1.0, X_SW - 1.0)
    rect("m1", -X_SW + 0.2, y + 0.05, X_SW - 1.1, y + 0.35)
    xr = -X_SW + 0.4 if rail == "vssa" else -X_SW + 1.0
    via1(xr, y + 0.2)
    rect("m2", xr - 0.15, y + 0.2, xr + 0.15, bus_y[rail] - 0.185)
    via2(xr, bus_y[rail])
rect("nwell", -X_SW + 0.6, YW0, X_SW - 0.6, YTOP)
# the dummy ring's frame to vssa: metal 4 from its lower left corner down to the bus
rect("m3", -RING_X - fr, -RING_Y - fr - 0.9, -RING_X + fr, -RING_Y - fr + 0.01)
via3(-RING_X, -RING_Y - fr - 0.5, m3=False)
rect("m4", -RING_X - 0.2, bus_y["vssa"], -RING_X + 0.2, -RING_Y - fr - 0.5)
via3(-RING_X, bus_y["vssa"], m3=False)

def picture():
    """A small PNG of the drawing for the datasheet, drawn by this script (KLayout's view)."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.max_hier()
    shown = ["nwell", "diff", "poly", "li", "m1", "m2", "m3", "m4", "capm"]
    colours = {"nwell": 0xbfbf00, "diff": 0x00cc66, "poly": 0xcc0000, "li": 0x9966ff,
               "m1": 0x0066ff, "m2": 0xff66cc, "m3": 0x00cccc, "m4": 0xaa8844, "capm": 0x333333}
    view.clear_layers()
    for name in shown:
        props = lay.LayerPropertiesNode()
        props.source = f"{L[name][0]}/{L[name][1]}@1"
        props.fill_color = props.frame_color = colours[name]
        props.dither_pattern = 2 if name in ("nwell", "m3", "m4") else 1
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 900, 700)


if __name__ == "__main__":
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"wrote {GDS.relative_to(ROOT)}")
    picture()
    print(f"wrote {PNG.relative_to(ROOT)}")
