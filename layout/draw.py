"""Drawing helpers shared by ISELDA's layout scripts (layout/*.py, each run by KLayout as
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/CELL.py -rd out=...`).

Only rectangles, vias, one kit PCell placed, a tie ring, a port label, the layout's picture, and the shifters'
rows between a rail and a band of buses (RailCell): every device's place and every wire is written out in the
block's own script. No routing and no generation of devices here.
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


class RailCell:
    """The up- and down-shifter's kit (layout/lsup.py, layout/lsdn.py): rows of devices between a supply rail on
    its tap row and a band of Metal2 buses, every terminal climbing in Metal1 to its rail or its bus; the
    vertical Metal1 stubs are kept and checked for clashes before the layout is written. x0: the devices' left
    edge; pitch: of the buses; strip: the tap rows' and rails' width; gap: tap row to the devices' Activ."""

    def __init__(self, drawing, x0, pitch, strip, gap):
        self.dr, self.x0, self.pitch, self.strip, self.gap = drawing, x0, pitch, strip, gap
        self.stubs = []     # vertical Metal1 stubs (x, y1, y2, net)

    def tap_row(self, y, width, well):
        """A tap row at y..y+self.strip: Activ inset from the cell's sides (NW.e1 keeps 0.62 um of well round an n+
        tie under thick oxide), Cont every 1 um, Metal1 full width (the rail that abuts the next copy)."""
        x1, x2 = 0.7, width - 0.7
        self.dr.rect("act", x1, y, x2, y + self.strip)
        if not well:
            self.dr.rect("psd", x1 - 0.1, y - 0.1, x2 + 0.1, y + self.strip + 0.1)
        for k in range(int(x2 - x1 - 0.3) + 1):
            cx = x1 + 0.3 + k
            self.dr.rect("cont", cx - 0.08, y + 0.22, cx + 0.08, y + 0.38)
        self.dr.rect("m1", 0, y, width, y + self.strip)

    def band(self, rows, order, base, extra=()):
        """Metal2 buses at base + i * self.pitch (bottom up); every pin of the rows climbs in Metal1 to its bus."""
        ybus = {net: base + i * self.pitch for i, net in enumerate(order)}
        xs = {net: [] for net in order}
        for row in rows:
            for x, y, net in row.pins:
                if net not in ybus:
                    continue
                yb = ybus[net]
                self.dr.rect("m1", x - 0.08, min(y, yb), x + 0.08, max(y, yb))
                self.dr.via1(x, yb)
                self.stubs.append((x, min(y, yb) - 0.15, max(y, yb) + 0.15, net))
                xs[net].append(x)
        for x, net in extra:
            xs[net].append(x)
        for net in order:
            self.dr.rect("m2", min(xs[net]) - 0.15, ybus[net] - 0.15, max(xs[net]) + 0.15, ybus[net] + 0.15)
        return ybus


    def check_stubs(self):
        """No two Metal1 stubs of different nets within 0.39 um side by side (via pads 0.21 um, M1.b 0.18 um)."""
        for i, (x1, a1, b1, n1) in enumerate(self.stubs):
            for x2, a2, b2, n2 in self.stubs[i + 1:]:
                if n1 != n2 and abs(x1 - x2) < 0.39 and a1 < b2 + 0.18 and a2 < b1 + 0.18:
                    raise RuntimeError(f"stubs clash: {n1} at x={x1:.3f} and {n2} at x={x2:.3f}")


class RailRow:
    """Devices in one row between a rail and a band of Metal2 buses. up=True: the band is above the devices
    (gate contacts above the Activ), the rail below; up=False mirrors it. Terminals on the rail's net run
    straight to the rail; the others climb to their bus."""

    def __init__(self, cell, rail_net, rail_edge, up, gap=None):
        self.cell, self.rail_net, self.rail_edge, self.up = cell, rail_net, rail_edge, up
        gap = cell.gap if gap is None else gap
        self.pins = []      # (x, y of the pad's far end, net)
        self.reach = []     # the y of each gate pad's end toward the band
        self.right = cell.x0
        # the Activ edge on the rail's side
        self.yact = rail_edge + gap if up else rail_edge - gap

    def stub_to_rail(self, x, y):
        y2 = self.rail_edge
        self.cell.dr.rect("m1", x - 0.08, min(y, y2), x + 0.08, max(y, y2))

    def mos(self, kind, x, w, l, ng, d, g, s):
        """A kit MOS PCell at x; strips alternate source, drain from the left. Thin-oxide gates (l < 0.3 um)
        leave no room for a contact between the strips: their contact sits over the source column on the
        band's side (the source runs to the rail on the other)."""
        wf = w / ng
        y = self.yact if self.up else self.yact - wf
        strips, gates = self.cell.dr.pcell(kind, x, y, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        strips = [b for b in strips if b[3] - b[1] > 0.25]
        gates = [b for b in gates if b[3] - b[1] > 0.5]
        sgn = 1 if self.up else -1
        edge = y + wf if self.up else y           # the Activ edge on the band's side
        for i, b in enumerate(strips):
            net = s if i % 2 == 0 else d
            xc = (b[0] + b[2]) / 2
            if net == self.rail_net:
                self.stub_to_rail(xc, y if self.up else y + wf)
            else:
                self.pins.append((xc, edge - sgn * 0.1, net))
        if l < 0.3:
            assert strips[0] and s == self.rail_net
            xg = (strips[0][0] + strips[0][2]) / 2
            px1, px2 = xg - 0.15, gates[0][2]
        else:
            mid = gates[len(gates) // 2]
            xg = (mid[0] + mid[2]) / 2
            px1, px2 = gates[0][0], gates[-1][2]
        # poly strap 0.18 um beyond the Activ (Gat.c), its contact and a Metal1 pad (M1.d)
        p1, p2 = edge + sgn * 0.18, edge + sgn * 0.58
        self.cell.dr.rect("poly", px1, min(p1, p2), px2, max(p1, p2))
        c1, c2 = edge + sgn * 0.30, edge + sgn * 0.46
        self.cell.dr.rect("cont", xg - 0.08, min(c1, c2), xg + 0.08, max(c1, c2))
        m1, m2 = edge + sgn * 0.25, edge + sgn * 0.87
        self.cell.dr.rect("m1", xg - 0.08, min(m1, m2), xg + 0.08, max(m1, m2))
        self.pins.append((xg, edge + sgn * 0.38, g))
        self.reach.append(edge + sgn * 0.87)
        self.right = max(self.right, strips[-1][2] + 0.07)
        return strips[-1][2] + 0.07, xg, edge + sgn * 0.7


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
