# -------------------------------------------------------------------------
# kit.py: sky130 layers, contacts and vias for the leaf scripts
# -------------------------------------------------------------------------
# Each leaf script draws one cell with these primitives. Sizes follow the kit's rules:
# licon and mcon 0.17 um, via1 0.15, via2 0.2, via3 0.2, with their minimum enclosures.

from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}


def g(v):
    """Snap to the kit's 5 nm grid, in database units."""
    return int(round(v / 0.005)) * 5


class Drawing:
    """One flat cell in its own layout."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.idx = {k: self.layout.layer(*ld) for k, ld in LAYERS.items()}

    # ---- shapes
    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2)))
        self.cell.shapes(self.idx[layer]).insert(box)

    def sq(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        lid = self.layout.layer(*TEXT[layer])
        self.cell.shapes(lid).insert(db.Text(text, db.Trans(db.Point(g(x), g(y)))))

    # ---- contacts and vias
    def licon(self, x, y):
        """licon on diffusion or tap with its li (0.08 um li end enclosure)."""
        self.sq("licon", x, y, 0.17)
        self.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def mcon(self, x, y):
        """mcon with its li and metal-1 landing."""
        self.sq("mcon", x, y, 0.17)
        self.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.rect("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via1(self, x, y):
        self.sq("via", x, y, 0.15)
        self.rect("m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect("m2", x - 0.15, y - 0.16, x + 0.15, y + 0.16)

    def via2(self, x, y):
        self.sq("via2", x, y, 0.2)
        self.rect("m2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
        self.rect("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y, m3=True):
        """via3 with its metal-4 landing (and metal 3 unless it lands on a capm)."""
        self.sq("via3", x, y, 0.2)
        self.rect("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        if m3:
            self.rect("m3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def poly_contact(self, x, y):
        """licon on poly with npc, li and mcon: a gate's way up to metal 1."""
        self.rect("poly", x - 0.175, y - 0.25, x + 0.175, y + 0.25)
        self.sq("licon", x, y, 0.17)
        self.rect("npc", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.mcon(x, y)

    # ---- devices
    def contact_row(self, y, x1, x2):
        """licons along a source/drain row centred at y from x1 to x2, li over them, mcon on
        every other one and a metal-1 strip."""
        n = max(1, int((x2 - x1 - 0.4 - 0.17) / 0.34) + 1)
        x0 = (x1 + x2) / 2 - (n - 1) * 0.17
        for i in range(n):
            self.sq("licon", x0 + i * 0.34, y, 0.17)
        self.rect("li", min(x1 + 0.1, x0 - 0.165), y - 0.085, max(x2 - 0.1, x0 + (n - 1) * 0.34 + 0.165), y + 0.085)
        for i in range(0, n, 2):
            self.sq("mcon", x0 + i * 0.34, y, 0.17)
        self.rect("m1", min(x1 + 0.1, x0 - 0.145), y - 0.15, max(x2 - 0.1, x0 + (n - 1) * 0.34 + 0.145), y + 0.15)

    def mos(self, x1, y0, w, l, imp, sd=0.29):
        """One finger with its gate across x: a source/drain row, the gate, a source/drain row,
        each row contacted. The gate's poly ends 0.13 beyond the diffusion; the caller draws
        its connector. sd = 0.29 is the ad = 0.29 w of the schematics. Returns the rows' and
        the gate's centres."""
        x2 = x1 + w
        self.rect("diff", x1, y0, x2, y0 + 2 * sd + l)
        self.rect("poly", x1 - 0.13, y0 + sd, x2 + 0.13, y0 + sd + l)
        self.rect(imp, x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + 2 * sd + l + 0.125)
        ya, yb = y0 + sd / 2, y0 + 1.5 * sd + l
        self.contact_row(ya, x1, x2)
        self.contact_row(yb, x1, x2)
        return ya, y0 + sd + l / 2, yb

    # ---- tracks and rails of the column-and-channel cells
    def tracks(self, track_y, lines, labels):
        """Metal-3 tracks, each spanning its net's metal-2 lines (lines: net -> their x), at
        track_y[net]; the nets in labels labelled at their track's left end."""
        for net, xs in lines.items():
            y = track_y[net]
            xa, xb = min(xs) - 0.165, max(xs) + 0.165
            if xb - xa < 0.8:    # a net of one line: its track still needs the metal-3 minimum area
                xa, xb = (xa + xb) / 2 - 0.4, (xa + xb) / 2 + 0.4
            self.rect("m3", xa, y - 0.17, xb, y + 0.17)
            if net in labels:
                self.label("m3", net, min(xs), y)

    def rails(self, x1, x2, rows, well):
        """Tap rails from x1 to x2, rows of (y, implant, rail label or None), each contacted
        along its length; the n-well over well = (y1, y2), 0.4 um beyond the rails' ends."""
        for y, imp, rail in rows:
            self.rect("tap", x1, y, x2, y + 0.4)
            self.rect(imp, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.525)
            self.contact_row(y + 0.2, x1, x2)
            if rail:
                self.label("m1", rail, x1 + 0.4, y + 0.2)
        self.rect("nwell", x1 - 0.4, well[0], x2 + 0.4, well[1])

    # ---- output
    def write(self):
        gds = ROOT / "build" / "gds" / f"{self.name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))
        return gds

    def picture(self, width=900, height=700):
        """A small PNG of the drawing for the datasheet (KLayout's view)."""
        import klayout.lay as lay
        gds = ROOT / "build" / "gds" / f"{self.name}.gds"
        png = ROOT / "doc" / "img" / f"{self.name}.png"
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.max_hier()
        colours = {"nwell": 0xbfbf00, "diff": 0x00cc66, "tap": 0x008844, "poly": 0xcc0000,
                   "li": 0x9966ff, "m1": 0x0066ff, "m2": 0xff66cc, "m3": 0x00cccc,
                   "m4": 0xaa8844, "capm": 0x333333}
        view.clear_layers()
        for name, colour in colours.items():
            props = lay.LayerPropertiesNode()
            props.source = f"{LAYERS[name][0]}/{LAYERS[name][1]}@1"
            props.fill_color = props.frame_color = colour
            props.dither_pattern = 2 if name in ("nwell", "m3", "m4") else 1
            props.width = 1
            view.insert_layer(view.end_layers(), props)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.zoom_fit()
        png.parent.mkdir(parents=True, exist_ok=True)
        view.save_image(str(png), width, height)
        return png
