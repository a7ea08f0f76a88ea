"""Drawing helpers shared by ISELDA's layout scripts (layout/*.py, each run by KLayout as
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/CELL.py -rd out=...`).

Only rectangles, vias, one kit PCell placed, a tie ring, a port label and the layout's picture: every device's
place and every wire is written out in the block's own script. No routing and no generation of devices here.
"""
import os

import pya

# GDS layer/datatype of the drawn layers (the kit's sg13g2.lyp)
LAYER = {"act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0),
         "m4": (50, 0), "m5": (67, 0), "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0),
         "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0), "tgo": (44, 0),
         "m1pin": (8, 2), "m1txt": (8, 25), "m2pin": (10, 2), "m2txt": (10, 25),
         "m3pin": (30, 2), "m3txt": (30, 25)}


class Drawing:
    """One top cell in a new layout (dbu 1 nm, technology sg13g2); all coordinates in um."""

    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.L = {key: self.ly.layer(*ld) for key, ld in LAYER.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, x, y, lower, cut, upper):
        """A 0.19 um cut with its two metal pads (end caps of 0.05 um on the narrow metals)."""
        self.rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect(lower, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.rect(upper, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def via1(self, x, y):
        """Via1 onto a 0.16 um Metal1 line (its pad 0.21 x 0.29 um), a 0.3 um Metal2 pad."""
        self.rect("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect("m2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def pcell(self, name, x, y, params, rot=0):
        """Place one kit PCell (library SG13_dev; parameters as strings); return its Metal1 and GatPoly boxes
        in the top cell's um, sorted left to right, as (left, bottom, right, top)."""
        cell = self.ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        trans = pya.DCplxTrans(1, rot, False, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

        def boxes(layer):
            found = set()
            it = cell.begin_shapes_rec(self.L[layer])
            while not it.at_end():
                box = it.shape().bbox().transformed(it.itrans()).to_dtype(self.ly.dbu).transformed(trans)
                found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
                it.next()
            return sorted(found)
        return boxes("m1"), boxes("poly")

    def ring(self, x1, y1, x2, y2, well):
        """Tie ring, 0.6 um of Activ, Cont and Metal1 with outer edges x1..x2, y1..y2: n+ in an n-well (well,
        the well 0.8 um beyond the ring) or a p+ substrate tie."""
        sides = [(x1, y1, x2, y1 + 0.6), (x1, y2 - 0.6, x2, y2), (x1, y1, x1 + 0.6, y2), (x2 - 0.6, y1, x2, y2)]
        for sx1, sy1, sx2, sy2 in sides:
            self.rect("act", sx1, sy1, sx2, sy2)
            self.rect("m1", sx1, sy1, sx2, sy2)
            if not well:
                self.rect("psd", sx1 - 0.1, sy1 - 0.1, sx2 + 0.1, sy2 + 0.1)
            horizontal = sx2 - sx1 > sy2 - sy1
            # contacts at 1 um pitch; the upright sides leave the corners to the lying ones
            n = int((sx2 - sx1) - 0.6) + 1 if horizontal else int((sy2 - sy1) - 2.2)
            for k in range(n):
                cx = sx1 + 0.3 + k if horizontal else (sx1 + sx2) / 2
                cy = (sy1 + sy2) / 2 if horizontal else sy1 + 1.3 + k
                self.rect("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        if well:
            self.rect("nwell", x1 - 0.8, y1 - 0.8, x2 + 0.8, y2 + 0.8)     # NW.e1: 0.62

    def label(self, metal, net, x1, y1, x2, y2):
        """A port: the pin shape (datatype 2) over the wire and its text (datatype 25) at the pin's centre."""
        self.rect(f"{metal}pin", x1, y1, x2, y2)
        self.top.shapes(self.L[f"{metal}txt"]).insert(pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.ly.write(path)
        box = self.top.dbbox()
        print(f"wrote {path}: {box.width():.1f} um x {box.height():.1f} um")


def picture(gds, png, width=900, height=1000):
    """A picture of a layout for the docs (a few layers, light to dark)."""
    view = pya.LayoutView()
    view.load_layout(gds)
    view.set_config("background-color", "#ffffff")
    view.clear_layers()
    for source, color, dither in [("31/0", 0xd8e8ff, 0), ("1/0", 0x40b040, 0), ("14/0", 0xe0a000, 1),
                                  ("5/0", 0xd02020, 0), ("8/0", 0x2040ff, 2), ("10/0", 0xa000c0, 2),
                                  ("30/0", 0x008080, 0), ("50/0", 0x804000, 0), ("67/0", 0x606060, 3),
                                  ("126/0", 0xb08000, 5), ("30/25", 0x000000, 1)]:
        node = pya.LayerPropertiesNode()
        node.source = source
        node.fill_color = node.frame_color = color
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
    print(f"wrote {png}")
