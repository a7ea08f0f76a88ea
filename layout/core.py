"""Layout of iselda_core (iselda_buf + iselda_trimdac) on IHP SG13G2, drawn with the kit's PCells (SG13_dev).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd out=build/gds/iselda_core.gds
(make layout); add -rd png=doc/plots/core_layout.png for the picture in the docs.

Floorplan, bottom to top, each row in its own tie ring (p+ substrate ring at VSS for NMOS rows, n+ well
ring for PMOS rows), with the core's port nets on Metal3 trunks in a channel right of the rows:
  R1 trim units: one row of 1 um x 12 um NMOS units turned on their side, binary order about the centre
     (bit 0 in the middle, then bit 1, bit 2, bit 3 on both sides), the two half-unit devices at the ends,
     a dummy (all terminals at VSS) at each end; one poly bar is the common VBN gate.
  R2 trim switches, the dump node's NMOS diode.
  R3 mirror M3/M4 in single fingers D A B B A D (D a dummy at VSS), the second stage M6, the buffer's NMOS
     switches and Rz (rppd, on its side).
  R4 input pair in the tail's own n-well: two rows of single 9 um fingers, ABBA ABBA over BAAB BAAB
     (A = M1 on INP, B = M2 on INN), a dummy (all terminals at TAIL) at both ends of each row.
  R5 the VDDA n-well: M7 and M5 from 7 um x 1 um fingers of one size (the bias diode's), the dump node's
     PMOS, the PMOS switches.
  Cc (cmim) right of the channel, beside the OUT trunk.
Wiring, by hand and straight: Metal1 vertical from each source, drain and gate contact up to the row's
band of Metal2 buses (one a net) above the devices; each bus runs right to its net's Metal3 trunk; Metal4
joins Cc's plates to their trunks. Ports are labelled on their Metal3 trunks in the top cell.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, picture  # noqa: E402  (the shared drawing helpers)

OUT = globals().get("out") or os.environ.get("OUT", "build/gds/iselda_core.gds")

DR = Drawing("iselda_core")
rect, via, via1, pcell = DR.rect, DR.via, DR.via1, DR.pcell


# ---- trunks: one Metal3 line a net in the channel right of the rows ----
TRUNKS = ["TRP", "OUT", "CCB", "TAIL", "TRN", "INN", "INP", "FB", "VBP", "VBN", "DMP", "NH", "N0", "N1", "N2",
          "N3", "VSS", "VDDA", "CAL", "CALB", "TS", "TSB", "T0", "T0B", "T1", "T1B", "T2", "T2B", "T3", "T3B"]
# (the high-impedance nodes first, where their buses are shortest; TRP and TRN apart, TRP beside its Miller
# partners OUT and CCB)
PORTS = ["INP", "FB", "OUT", "T3", "T2", "T1", "T0", "T3B", "T2B", "T1B", "T0B", "TS", "TSB", "CAL", "CALB",
         "VBP", "VBN", "VDDA", "VSS"]
X0 = 3.0            # left edge of the devices of every row
XT0 = 62.0          # first trunk
PITCH = 0.6         # bus and trunk pitch (0.3 um lines)
TX = {net: XT0 + i * PITCH for i, net in enumerate(TRUNKS)}
trunk_y = {net: [] for net in TRUNKS}
M = 1.4             # devices and bands to the inner edge of their tie ring


class Row:
    """Devices whose active starts at ydev; their terminals climb in Metal1 to a band of Metal2 buses above
    them. band() ends one row of devices with its buses, close() puts the tie ring around all of them."""

    def __init__(self, y0, tie, well=False):
        self.y0, self.ydev, self.tie, self.well = y0, y0, tie, well
        self.pins = []      # (x, y from, net)
        self.acts = []      # PMOS actives of the current row of devices, for one pSD over them
        self.top = y0
        self.right = X0
        self.extra = []     # bus points that a terminal reaches by its own path: (x, net)

    def mos(self, kind, x, w, l, ng, d, g, s):
        """A kit MOS PCell at x; strips alternate source, drain from the left; gates joined by a poly strap."""
        wf = w / ng
        strips, gates = pcell("pmosHV" if kind == "p" else "nmosHV", x, self.ydev,
                              {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        strips = [b for b in strips if b[3] - b[1] > 0.5]
        gates = [b for b in gates if b[3] - b[1] > 0.5]
        ytop = self.ydev + wf
        for i, b in enumerate(strips):
            self.pins.append(((b[0] + b[2]) / 2, ytop - 0.1, s if i % 2 == 0 else d))
        # poly strap 0.18 um above the active (Gat.d), a contact on each finger
        rect("poly", gates[0][0], ytop + 0.18, gates[-1][2], ytop + 0.58)
        for b in gates:
            xc = (b[0] + b[2]) / 2
            rect("cont", xc - 0.08, ytop + 0.30, xc + 0.08, ytop + 0.46)
            rect("m1", xc - 0.08, ytop + 0.25, xc + 0.08, ytop + 0.87)   # 0.099 um2 (M1.d)
        mid = gates[len(gates) // 2]
        self.pins.append(((mid[0] + mid[2]) / 2, ytop + 0.38, g))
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
            xs = [x for x, _, n in self.pins if n == net] + [x for x, n in self.extra if n == net]
            x2 = TX[net] + 0.15 if net in TX else max(xs) + 0.15
            rect("m2", min(xs) - 0.15, self.ybus[net] - 0.15, x2, self.ybus[net] + 0.15)
            if net in TX:
                via(TX[net], self.ybus[net], "m2", "v2", "m3")
                trunk_y[net].append(self.ybus[net])
        if self.acts:
            rect("psd", self.acts[0][0] - 0.3, min(a[1] for a in self.acts) - 0.4,
                 self.acts[-1][2] + 0.3, max(a[3] for a in self.acts) + 0.4)
        self.pins, self.acts, self.extra = [], [], []
        self.top = base + len(order) * PITCH
        self.ydev = self.top + 1.2
        return self.top

    def close(self):
        """The tie ring around the row; returns the ring's outer top edge."""
        assert self.right + M + 2.0 < XT0, f"row {self.tie} at {self.y0} reaches the trunks"
        ring(X0 - M - 0.6, self.y0 - M - 0.6, self.right + M + 0.6, self.top + M + 0.6, self.tie, self.well)
        return self.top + M + 0.6

    def finish(self, order):
        self.band(order)
        return self.close()


def ring(x1, y1, x2, y2, net, well):
    """Tie ring (draw.Drawing.ring), its corner joined to its net's trunk."""
    DR.ring(x1, y1, x2, y2, well)
    # the ring's corner to its trunk
    xv, yv = x2 - 0.3, y1 + 0.3
    via1(xv, yv)
    rect("m2", xv - 0.15, yv - 0.15, TX[net] + 0.15, yv + 0.15)
    via(TX[net], yv, "m2", "v2", "m3")
    trunk_y[net].append(yv)


# ---- R1: the trim units ----
y0 = 2.6
UNITS = ["D", "H1", "N3", "N3", "N3", "N3", "N2", "N2", "N1", "N0", "N1", "N2", "N2", "N3", "N3", "N3", "N3",
         "H2", "D"]
UP = 2.0                                           # unit pitch: 1 um active, 1 um apart
r1 = Row(y0, "VSS")
ux = [X0 + i * UP for i in range(len(UNITS))]
for x, unit in zip(ux, UNITS):
    pcell("nmosHV", x + 1.0, y0, {"w": "1u", "l": "12u", "ng": 1}, rot=90)
    # the upper strip is the drain: bit units to their bit's node, H1 to the half unit's middle, H2 to NH
    drain = {"H1": "NHM", "H2": "NH", "D": None}.get(unit, unit)
    if drain:
        r1.pins.append((x + 0.5, y0 + 12.55, drain))
ytop = y0 + 12.68
# one poly bar over the gates of all units (VBN), with its contact in the centre gap
rect("poly", ux[1] - 0.18, y0 + 0.34, ux[-2] + 1.18, y0 + 12.34)
xg = ux[9] + 1.5
rect("cont", xg - 0.08, y0 + 6.26, xg + 0.08, y0 + 6.42)
rect("m1", xg - 0.08, y0 + 6.21, xg + 0.08, y0 + 6.47)
r1.pins.append((xg, y0 + 6.3, "VBN"))
# dummies: gate, drain and source at VSS
for x, side in ((ux[0], -1), (ux[-1], 1)):
    xl = x - 0.45 if side < 0 else x + 1.29      # Metal1 line beside the dummy, down to the rail
    xp1, xp2 = (x - 0.6, x) if side < 0 else (x + 1.0, x + 1.6)
    rect("poly", xp1, y0 + 6.14, xp2, y0 + 6.54)
    rect("cont", xl, y0 + 6.26, xl + 0.16, y0 + 6.42)
    rect("m1", xl, y0 - 0.5, xl + 0.16, y0 + 12.61)
    rect("m1", min(xl, x), y0 + 12.45, max(xl + 0.16, x + 1.0), y0 + 12.61)
# the source rail at VSS, broken under H2 (whose lower strip is the half unit's middle node NHM)
xh2 = ux[UNITS.index("H2")]
rect("m1", X0 - M, y0 - 0.5, xh2 - 0.45, y0 + 0.23)
rect("m1", xh2 + 1.45, y0 - 0.5, ux[-1] + 1.0 + M, y0 + 0.23)
rect("m1", xh2 + 0.42, y0 - 1.05, xh2 + 0.58, y0 + 0.23)
via1(xh2 + 0.5, y0 - 0.9)
r1.extra.append((xh2 + 0.5, "NHM"))
r1.top = ytop
r1.right = ux[-1] + 1.0
y_next = r1.finish(["NHM", "N0", "N1", "N2", "N3", "NH", "VBN"])
rect("m2", xh2 + 0.35, y0 - 0.9, xh2 + 0.65, r1.ybus["NHM"])

# ---- R2: the trim DAC's switches and the dump node's NMOS diode ----
r2 = Row(y_next + M + 1.6, "VSS")
x = X0
SW2 = [  # name, w, l, d, g, s  (from iselda_trimdac)
    ("XMS0", 1, 0.45, "SUM", "T0", "N0"), ("XMD0", 1, 0.45, "DMP", "T0B", "N0"),
    ("XMS1", 1, 0.45, "SUM", "T1", "N1"), ("XMD1", 1, 0.45, "DMP", "T1B", "N1"),
    ("XMS2", 1, 0.45, "SUM", "T2", "N2"), ("XMD2", 1, 0.45, "DMP", "T2B", "N2"),
    ("XMS3", 1, 0.45, "SUM", "T3", "N3"), ("XMD3", 1, 0.45, "DMP", "T3B", "N3"),
    ("XMSP", 1, 0.45, "TRP", "TS", "SUM"), ("XMSN", 1, 0.45, "TRN", "TSB", "SUM"),
    ("XMHC", 1, 0.45, "H", "CAL", "NH"), ("XMHD", 1, 0.45, "DMP", "CALB", "NH"),
    ("XMHN", 1, 0.45, "TRN", "TS", "H"), ("XMHP", 1, 0.45, "TRP", "TSB", "H"),
    ("XMDN", 3, 0.45, "DMP", "DMP", "VSS")]
for name, w, l, d, g, s in SW2:
    x = r2.mos("n", x, w, l, 1, d, g, s) + 0.8
y_next = r2.finish(["N0", "N1", "N2", "N3", "NH", "H", "SUM", "TRP", "DMP", "TRN", "T0", "T0B", "T1", "T1B",
                    "T2", "T2B", "T3", "T3B", "TS", "TSB", "CAL", "CALB", "VSS"])

# ---- R3: mirror (D A B B A D), M6, the buffer's NMOS switches, Rz ----
r3 = Row(y_next + M + 1.6, "VSS")
x = X0
for dev in ["D", "M3", "M4", "M4", "M3", "D"]:
    if dev == "D":
        x = r3.mos("n", x, 10, 2, 1, "VSS", "VSS", "VSS") + 0.6
    elif dev == "M3":   # mirror diode, one of its two 10 um fingers
        x = r3.mos("n", x, 10, 2, 1, "TRN", "TRN", "VSS") + 0.6
    else:               # mirror output, one of its two 10.07 um fingers
        x = r3.mos("n", x, 10.07, 2, 1, "TRP", "TRN", "VSS") + 0.6
x = r3.mos("n", x + 0.4, 72, 0.45, 8, "OUT", "TRP", "VSS") + 1.0          # M6
for name, w, l, d, g, s in [("XMCC", 10, 0.45, "CCA", "CALB", "TRP"), ("XMCR", 1, 0.45, "CCA", "CAL", "VSS"),
                            ("XMFN", 4, 0.45, "INN", "CALB", "FB"), ("XMCN", 4, 0.45, "INN", "CAL", "INP")]:
    x = r3.mos("n", x, w, l, 1, d, g, s) + 0.8
# Rz: rppd 1 um x 14 um on its side, 2 um clear of the NMOS actives
xr = x + 2.0 + 0.43
pads, _ = pcell("rppd", xr, r3.ydev + 3.0, {"w": "1u", "l": "14u", "b": 0}, rot=-90)
for b, net in zip(sorted(pads), ["CCA", "CCB"]):
    r3.pins.append(((b[0] + b[2]) / 2, b[3] - 0.1, net))
r3.right = max(r3.right, xr + 14.43 + 0.2)
y_next = r3.finish(["TRN", "VSS", "TRP", "OUT", "CCA", "CCB", "CALB", "CAL", "INN", "FB", "INP"])

# ---- R4: input pair, common centroid in two rows, in the tail's n-well ----
r4 = Row(y_next + M + 3.0, "TAIL", well=True)
for order in ["ABBAABBA", "BAABBAAB"]:
    x = X0
    for dev in "D" + order + "D":
        if dev == "D":     # dummy finger: every terminal at TAIL
            x = r4.mos("p", x, 9, 1, 1, "TAIL", "TAIL", "TAIL") + 0.6
        elif dev == "A":   # M1, one of its eight 9 um fingers: gate INP, drain TRP
            x = r4.mos("p", x, 9, 1, 1, "TRP", "INP", "TAIL") + 0.6
        else:              # M2, one of its eight 9 um fingers: gate INN, drain TRN
            x = r4.mos("p", x, 9, 1, 1, "TRN", "INN", "TAIL") + 0.6
    r4.band(["TRP", "TAIL", "TRN", "INP", "INN"])
y_next = r4.close()

# ---- R5: the VDDA n-well: M7, M5 (fingers of one size), the dump node's PMOS, the PMOS switches ----
# p-substrate between the TAIL well and the VDDA well: NW.b1 asks 1.80 um between wells on different nets
# (the kit's deck joins TAIL to VDDA through M5's active and does not see it; layout/rules.py counts it)
WELL_GAP = 2.2
# R4's ring, its well's 0.8 um, the gap, R5's well's 0.8 um, R5's ring (0.6 um) and margin M to its devices
r5 = Row(y_next + 0.8 + WELL_GAP + 0.8 + 0.6 + M, "VDDA", well=True)
x = X0
x = r5.mos("p", x, 175, 1, 25, "OUT", "VBP", "VDDA") + 0.8      # M7, 25 fingers of 7 um
x = r5.mos("p", x, 35, 1, 5, "TAIL", "VBP", "VDDA") + 0.8       # M5, 5 fingers of 7 um
x = r5.mos("p", x, 7, 1, 1, "DMP", "VBP", "VDDA") + 0.8         # XMDP, one 7 um finger
x = r5.mos("p", x, 8, 0.4, 1, "INN", "CAL", "FB") + 0.8         # XMFP
x = r5.mos("p", x, 8, 0.4, 1, "INN", "CALB", "INP") + 0.8       # XMCP
y_top = r5.finish(["VDDA", "VBP", "TAIL", "OUT", "DMP", "INN", "FB", "INP", "CAL", "CALB"])
# one thick-oxide layer over all rows
rect("tgo", X0 - M - 2.5, 0.0, max(r.right for r in [r1, r2, r3, r4, r5]) + M + 2.5, y_top + 1.0)

# ---- Cc: cmim 26 um x 26 um right of the channel; bottom plate (Metal5) OUT, top plate (TopMetal1) CCB ----
xc = TX[TRUNKS[-1]] + 10.0
yc = r3.y0
pcell("cmim", xc, yc, {"w": "26u", "l": "26u"})
rect("m5", xc - 3.6, yc + 2.0, xc - 0.5, yc + 3.0)            # tab of the bottom plate
via(xc - 3.0, yc + 2.5, "m4", "v4", "m5")
rect("m4", TX["OUT"] - 0.15, yc + 2.35, xc - 3.0, yc + 2.65)
via(TX["OUT"], yc + 2.5, "m3", "v3", "m4")
trunk_y["OUT"].append(yc + 2.5)
rect("tm1", xc - 6.5, yc + 20.0, xc + 1.0, yc + 22.0)          # tab of the top plate
rect("tv1", xc - 5.71, yc + 20.79, xc - 5.29, yc + 21.21)
rect("m5", xc - 6.0, yc + 20.5, xc - 5.0, yc + 21.5)
via(xc - 5.5, yc + 21.0, "m4", "v4", "m5")
rect("m4", TX["CCB"] - 0.15, yc + 20.85, xc - 5.5, yc + 21.15)
via(TX["CCB"], yc + 21.0, "m3", "v3", "m4")
trunk_y["CCB"].append(yc + 21.0)

# ---- trunks and port labels ----
for net, ys in trunk_y.items():
    if not ys:
        continue
    x = TX[net]
    lo, hi = min(ys) - 0.15, max(max(ys) + 0.15, min(ys) + 1.0)
    rect("m3", x - 0.15, lo, x + 0.15, hi)
    if net in PORTS:
        DR.label("m3", net, x - 0.15, hi - 0.6, x + 0.15, hi)

missing = [p for p in PORTS if not trunk_y[p]]
assert not missing, f"ports without a wire: {missing}"
DR.write(OUT)

# a picture of the layout for the docs: -rd png=doc/plots/core_layout.png
PNG = globals().get("png")
if PNG:
    picture(OUT, PNG)
