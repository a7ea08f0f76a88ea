"""Layout of iselda_bias (the bias mirror) on IHP SG13G2, drawn with the kit's PCells (SG13_dev).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py -rd out=build/gds/iselda_bias.gds
(add -rd png=doc/plots/bias_layout.png for the picture in the docs).

Floorplan, bottom to top, each row in its own tie ring (p+ substrate ring at VSS for NMOS rows, n+ well
ring for PMOS rows), the nets on Metal3 trunks in a channel right of the rows (as layout/core.py):
  R1 NMOS mirror: MN1 (diode on IBIAS) and MN2 (into the VBP diode), each its two 8 um x 4 um fingers,
     D A B B A D (A = MN1, B = MN2, D a dummy at VSS); then the level diode MN3.
  R2 the replica's NMOS mirror MNA (diode on DA) and MNB, each two 3 um x 8 um fingers, D A B D over D B A D.
  R3 the VBN diode MND: its 16 fingers of 1 um x 12 um (the trim unit's size) turned on their side, one poly
     bar their common gate, a Metal1 strap their drains, a dummy at VSS at each end; RDV (rppd 1 um x 26 um)
     on its side above them.
  R4 the replica pair in its own n-well at RS: MRA and MRB, each its two 7.2 um x 1 um fingers, D A B B A D
     (A = MRA on GA, B = MRB on GB, D a dummy with every terminal at RS).
  R5 the VDDA n-well: the 7 um x 1 um PMOS fingers on VBP, D B A C D (A = MP1, the diode, in the middle;
     B = MP2, C = MP3 on either side; D a dummy at VDDA).
Wiring, by hand and straight: Metal1 from each source, drain and gate contact up to the row's band of
Metal2 buses (one a net) above the devices; each bus runs right to its net's Metal3 trunk. Ports IBIAS,
VBP, VBN, VDDA and VSS are labelled on their Metal3 trunks in the top cell.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, picture  # noqa: E402  (the shared drawing helpers)

OUT = globals().get("out") or os.environ.get("OUT", "build/gds/iselda_bias.gds")

DR = Drawing("iselda_bias")
rect, via, via1, pcell = DR.rect, DR.via, DR.via1, DR.pcell

# ---- trunks: one Metal3 line a net in the channel right of the rows ----
TRUNKS = ["IBIAS", "VBP", "GA", "GB", "DA", "VBN", "RS", "VSS", "VDDA"]
PORTS = ["IBIAS", "VBP", "VBN", "VDDA", "VSS"]
X0 = 3.0            # left edge of the devices of every row
XT0 = 47.0          # first trunk
PITCH = 0.6         # bus and trunk pitch (0.3 um lines)
TX = {net: XT0 + i * PITCH for i, net in enumerate(TRUNKS)}
trunk_y = {net: [] for net in TRUNKS}
M = 1.4             # devices and bands to the inner edge of their tie ring


class Row:
    """Devices whose active starts at ydev; their terminals climb in Metal1 to a band of Metal2 buses above
    them. band() ends one row of devices with its buses, close() puts the tie ring around all of them.
    (The same drawing as layout/core.py's rows.)"""

    def __init__(self, y0, tie, well=False):
        self.y0, self.ydev, self.tie, self.well = y0, y0, tie, well
        self.pins = []      # (x, y from, net)
        self.acts = []      # PMOS actives of the current row of devices, for one pSD over them
        self.top = y0
        self.right = X0

    def mos(self, kind, x, w, l, d, g, s):
        """One single-finger kit MOS PCell at x: left strip the source, right strip the drain; a poly strap
        above the active with the gate's contact."""
        strips, gates = pcell("pmosHV" if kind == "p" else "nmosHV", x, self.ydev,
                              {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1})
        strips = [b for b in strips if b[3] - b[1] > 0.5]
        gates = [b for b in gates if b[3] - b[1] > 0.5]
        ytop = self.ydev + w
        self.pins.append(((strips[0][0] + strips[0][2]) / 2, ytop - 0.1, s))
        self.pins.append(((strips[1][0] + strips[1][2]) / 2, ytop - 0.1, d))
        # poly strap 0.18 um above the active (Gat.d), a contact on the finger
        b = gates[0]
        rect("poly", b[0], ytop + 0.18, b[2], ytop + 0.58)
        xc = (b[0] + b[2]) / 2
        rect("cont", xc - 0.08, ytop + 0.30, xc + 0.08, ytop + 0.46)
        rect("m1", xc - 0.08, ytop + 0.25, xc + 0.08, ytop + 0.87)   # 0.099 um2 (M1.d)
        self.pins.append((xc, ytop + 0.38, g))
        self.top = max(self.top, ytop + 0.6)
        right = strips[-1][2] + 0.07
        self.right = max(self.right, right)
        if kind == "p":
            self.acts.append((x, self.ydev, right, ytop))
        return right

    def band(self, order):
        """Stubs, vias and buses (in the order given, bottom up) of the devices placed since the last band."""
        base = self.top + 0.9
        self.ybus = {net: base + i * PITCH for i, net in enumerate(order)}
        for x, y, net in self.pins:
            yb = self.ybus[net]
            rect("m1", x - 0.08, y, x + 0.08, yb)
            via1(x, yb)
        for net in order:
            xs = [x for x, _, n in self.pins if n == net]
            rect("m2", min(xs) - 0.15, self.ybus[net] - 0.15, TX[net] + 0.15, self.ybus[net] + 0.15)
            via(TX[net], self.ybus[net], "m2", "v2", "m3")
            trunk_y[net].append(self.ybus[net])
        if self.acts:
            rect("psd", self.acts[0][0] - 0.3, min(a[1] for a in self.acts) - 0.4,
                 self.acts[-1][2] + 0.3, max(a[3] for a in self.acts) + 0.4)
        self.pins, self.acts = [], []
        self.top = base + len(order) * PITCH
        self.ydev = self.top + 1.2
        return self.top

    def close(self):
        """The tie ring around the row; returns the ring's outer top edge."""
        assert self.right + M + 2.0 < XT0, f"row {self.tie} at {self.y0} reaches the trunks"
        x1, y1, x2, y2 = X0 - M - 0.6, self.y0 - M - 0.6, self.right + M + 0.6, self.top + M + 0.6
        DR.ring(x1, y1, x2, y2, self.well)
        # the ring's corner to its net's trunk
        xv, yv = x2 - 0.3, y1 + 0.3
        via1(xv, yv)
        rect("m2", xv - 0.15, yv - 0.15, TX[self.tie] + 0.15, yv + 0.15)
        via(TX[self.tie], yv, "m2", "v2", "m3")
        trunk_y[self.tie].append(yv)
        return y2

    def finish(self, order):
        self.band(order)
        return self.close()


def group(row, x, kind, w, l, order, nets, gap=0.6):
    """A matched group of single fingers in the order given; nets maps a letter to (drain, gate, source)."""
    for dev in order:
        d, g, s = nets[dev]
        x = row.mos(kind, x, w, l, d, g, s) + gap
    return x


# ---- R1: the NMOS mirror on IBIAS (D A B B A D), then the level diode MN3 ----
r1 = Row(2.6, "VSS")
x = group(r1, X0, "n", 8, 4, "DABBAD", {"D": ("VSS", "VSS", "VSS"),         # dummy
                                        "A": ("IBIAS", "IBIAS", "VSS"),     # MN1: one of its two 8 um fingers
                                        "B": ("VBP", "IBIAS", "VSS")})      # MN2: one of its two 8 um fingers
r1.mos("n", x + 0.4, 6, 4, "GB", "GB", "VSS")                               # MN3, the level diode
y_next = r1.finish(["VSS", "IBIAS", "VBP", "GB"])

# ---- R2: the replica's NMOS mirror, two rows D A B D over D B A D (a common centroid in two dimensions) ----
r2 = Row(y_next + M + 1.6, "VSS")
MIRROR2 = {"D": ("VSS", "VSS", "VSS"),
           "A": ("DA", "DA", "VSS"),               # MNA, one of its two 3 um fingers: the diode on DA
           "B": ("VBN", "DA", "VSS")}              # MNB, one of its two 3 um fingers: takes I_A from VBN
group(r2, X0, "n", 3, 8, "DABD", MIRROR2)
r2.band(["VSS", "DA", "VBN"])
group(r2, X0, "n", 3, 8, "DBAD", MIRROR2)
y_next = r2.finish(["VSS", "DA", "VBN"])

# ---- R3: the VBN diode MND, 16 fingers of 1 um x 12 um on their side, dummies at the ends; RDV ----
y0 = y_next + M + 1.6
r3 = Row(y0, "VSS")
UP = 2.0                                           # finger pitch: 1 um active, 1 um apart
ux = [X0 + i * UP for i in range(18)]             # D, 16 fingers of MND, D
for xu in ux:
    pcell("nmosHV", xu + 1.0, y0, {"w": "1u", "l": "12u", "ng": 1}, rot=90)
# one poly bar over the gates of the 16 fingers (VBN), with its contact in the centre gap
rect("poly", ux[1] - 0.18, y0 + 0.34, ux[-2] + 1.18, y0 + 12.34)
xg = ux[8] + 1.5
rect("cont", xg - 0.08, y0 + 6.26, xg + 0.08, y0 + 6.42)
# MND is a diode: a Metal1 strap over the 16 upper strips (the drains) joins them and the gate's contact,
# and climbs to the band from the last finger
rect("m1", xg - 0.08, y0 + 6.21, xg + 0.08, y0 + 12.61)
rect("m1", ux[1], y0 + 12.45, ux[-2] + 1.0, y0 + 12.61)
r3.pins.append((ux[-2] + 0.5, y0 + 12.55, "VBN"))
# dummies: gate, drain and source at VSS
for xu, side in ((ux[0], -1), (ux[-1], 1)):
    xl = xu - 0.45 if side < 0 else xu + 1.29      # Metal1 line beside the dummy, down to the rail
    xp1, xp2 = (xu - 0.6, xu) if side < 0 else (xu + 1.0, xu + 1.6)
    rect("poly", xp1, y0 + 6.14, xp2, y0 + 6.54)
    rect("cont", xl, y0 + 6.26, xl + 0.16, y0 + 6.42)
    rect("m1", xl, y0 - 0.5, xl + 0.16, y0 + 12.61)
    rect("m1", min(xl, xu), y0 + 12.45, max(xl + 0.16, xu + 1.0), y0 + 12.61)
# the source rail at VSS, joined to the ring's left side
rect("m1", X0 - M, y0 - 0.5, ux[-1] + 1.45, y0 + 0.23)
# RDV: rppd 1 um x 26 um on its side above the fingers, 2 um clear of their active; its pads climb to the band
# left of the VBN line
xr, yr = X0 + 2.0, y0 + 12.68 + 2.0 + 1.2
pads, _ = pcell("rppd", xr, yr, {"w": "1u", "l": "26u", "b": 0}, rot=-90)
for pad, net in zip(sorted(pads), ["GA", "GB"]):
    r3.pins.append(((pad[0] + pad[2]) / 2, pad[3] - 0.1, net))
r3.top = yr + 0.2
r3.right = ux[-1] + 1.6
y_next = r3.finish(["VBN", "GA", "GB"])

# ---- R4: the replica pair in its own n-well at RS (D A B B A D) ----
r4 = Row(y_next + M + 3.0, "RS", well=True)
group(r4, X0, "p", 7.2, 1, "DABBAD", {"D": ("RS", "RS", "RS"),             # dummy, every terminal at RS
                                      "A": ("DA", "GA", "RS"),              # MRA: one of its two 7.2 um fingers
                                      "B": ("VBN", "GB", "RS")})            # MRB: one of its two 7.2 um fingers
y_next = r4.finish(["RS", "DA", "VBN", "GA", "GB"])

# ---- R5: the VDDA n-well: PMOS fingers on VBP (D B A C D) ----
# p-substrate between the RS well and the VDDA well: NW.b1 asks 1.80 um between wells on different nets
WELL_GAP = 2.2
r5 = Row(y_next + 0.8 + WELL_GAP + 0.8 + 0.6 + M, "VDDA", well=True)
group(r5, X0, "p", 7, 1, "DBACD", {"D": ("VDDA", "VDDA", "VDDA"),          # dummy at VDDA
                                   "A": ("VBP", "VBP", "VDDA"),             # MP1, the VBP diode
                                   "B": ("GA", "VBP", "VDDA"),              # MP2, the gate-level branch
                                   "C": ("RS", "VBP", "VDDA")})             # MP3, the replica tail
y_top = r5.finish(["VDDA", "VBP", "GA", "RS"])
# one thick-oxide layer over all rows
rect("tgo", X0 - M - 2.5, 0.0, max(r.right for r in [r1, r2, r3, r4, r5]) + M + 2.5, y_top + 1.0)

# ---- trunks and port labels ----
for net, ys in trunk_y.items():
    x = TX[net]
    lo, hi = min(ys) - 0.15, max(max(ys) + 0.15, min(ys) + 1.0)
    rect("m3", x - 0.15, lo, x + 0.15, hi)
    if net in PORTS:
        DR.label("m3", net, x - 0.15, hi - 0.6, x + 0.15, hi)

DR.write(OUT)

# a picture of the layout for the docs: -rd png=doc/plots/bias_layout.png
PNG = globals().get("png")
if PNG:
    picture(OUT, PNG)
