"""Layout of iselda_lsdn (the down-shifter, VDDA to VDDL) on IHP SG13G2, drawn with the kit's PCells (SG13_dev).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lsdn.py -rd out=build/gds/iselda_lsdn.gds
(add -rd png=doc/plots/lsdn_layout.png for the picture in the docs).

Drawn in the frame of iselda_lsup (layout/lsup.py), though placed once and at rail heights of its own (its
lower rows are taller): the three supplies as straight Metal1 rails across the cell over their tap rows (n+
in its n-well for VDDL and VDDA, p+ for VSS), IN and EN entering at the top edge (the analog side: the
buffer's OUT and CALH), OUT leaving at the bottom edge (the logic's side), each on Metal3. Bottom to top:
  VDDL rail and tap row, the VDDL n-well with the down-shift hv PMOS MP3 (its own thick oxide) and the
  two lv PMOS MP4, MP5, gates up;
  band A: Metal2 buses X, Y, Z, OUT;
  MN3 (hv, in a tongue of the upper thick oxide), MN4, MN5 (lv), each under its PMOS, gates down; the VSS
  rail and its p+ tap row;
  the hv NMOS MN1 (input) and MN2 (its foot, gated by EN), gates up;
  band B: Metal2 buses NF, IN, EN, X; X runs down to band A on Metal3;
  the hv PMOS MP1 and MP2 over MN1 and MN2, gates down, in the VDDA n-well with the VDDA tap row and rail
  on top.
The VDDL and VDDA wells lie on different nets and are more than 10 um apart (NW.b1 asks 1.80 um). Every
NMOS lies within 8 um of the VSS tap row (LU.b: 20 um).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, picture  # noqa: E402  (the shared drawing helpers)

OUT = globals().get("out") or os.environ.get("OUT", "build/gds/iselda_lsdn.gds")

DR = Drawing("iselda_lsdn")
rect, via, via1, pcell = DR.rect, DR.via, DR.via1, DR.pcell

X0 = 0.9            # devices start 0.9 um in from the left edge (the wells' enclosure, spacing to the next copy)
PITCH = 0.6         # bus pitch (0.3 um Metal2 lines)
STRIP = 0.6         # tap rows and rails: 0.6 um of Activ, Cont and Metal1
GAP = 0.8           # tap row to the devices' Activ (pSD and thick-oxide edges between)
stubs = []          # vertical Metal1 stubs (x, y1, y2, net), checked for clashes before writing


def tap_row(y, width, well):
    """A tap row at y..y+STRIP: Activ inset from the cell's sides (NW.e1 keeps 0.62 um of well round an n+
    tie under thick oxide), Cont every 1 um, Metal1 full width (the rail that abuts the next copy)."""
    x1, x2 = 0.7, width - 0.7
    rect("act", x1, y, x2, y + STRIP)
    if not well:
        rect("psd", x1 - 0.1, y - 0.1, x2 + 0.1, y + STRIP + 0.1)
    for k in range(int(x2 - x1 - 0.3) + 1):
        cx = x1 + 0.3 + k
        rect("cont", cx - 0.08, y + 0.22, cx + 0.08, y + 0.38)
    rect("m1", 0, y, width, y + STRIP)


class Row:
    """Devices in one row between a rail and a band of Metal2 buses. up=True: the band is above the devices
    (gate contacts above the Activ), the rail below; up=False mirrors it. Terminals on the rail's net run
    straight to the rail; the others climb to their bus."""

    def __init__(self, rail_net, rail_edge, up, gap=GAP):
        self.rail_net, self.rail_edge, self.up = rail_net, rail_edge, up
        self.pins = []      # (x, y of the pad's far end, net)
        self.reach = []     # the y of each gate pad's end toward the band
        self.right = X0
        # the Activ edge on the rail's side
        self.yact = rail_edge + gap if up else rail_edge - gap

    def stub_to_rail(self, x, y):
        y2 = self.rail_edge
        rect("m1", x - 0.08, min(y, y2), x + 0.08, max(y, y2))

    def mos(self, kind, x, w, l, ng, d, g, s):
        """A kit MOS PCell at x; strips alternate source, drain from the left. Thin-oxide gates (l < 0.3 um)
        leave no room for a contact between the strips: their contact sits over the source column on the
        band's side (the source runs to the rail on the other)."""
        wf = w / ng
        y = self.yact if self.up else self.yact - wf
        strips, gates = pcell(kind, x, y, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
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
        rect("poly", px1, min(p1, p2), px2, max(p1, p2))
        c1, c2 = edge + sgn * 0.30, edge + sgn * 0.46
        rect("cont", xg - 0.08, min(c1, c2), xg + 0.08, max(c1, c2))
        m1, m2 = edge + sgn * 0.25, edge + sgn * 0.87
        rect("m1", xg - 0.08, min(m1, m2), xg + 0.08, max(m1, m2))
        self.pins.append((xg, edge + sgn * 0.38, g))
        self.reach.append(edge + sgn * 0.87)
        self.right = max(self.right, strips[-1][2] + 0.07)
        return strips[-1][2] + 0.07, xg, edge + sgn * 0.7


def band(rows, order, base, extra=()):
    """Metal2 buses at base + i * PITCH (bottom up); every pin of the rows climbs in Metal1 to its bus."""
    ybus = {net: base + i * PITCH for i, net in enumerate(order)}
    xs = {net: [] for net in order}
    for row in rows:
        for x, y, net in row.pins:
            if net not in ybus:
                continue
            yb = ybus[net]
            rect("m1", x - 0.08, min(y, yb), x + 0.08, max(y, yb))
            via1(x, yb)
            stubs.append((x, min(y, yb) - 0.15, max(y, yb) + 0.15, net))
            xs[net].append(x)
    for x, net in extra:
        xs[net].append(x)
    for net in order:
        rect("m2", min(xs[net]) - 0.15, ybus[net] - 0.15, max(xs[net]) + 0.15, ybus[net] + 0.15)
    return ybus


def check_stubs():
    """No two Metal1 stubs of different nets within 0.39 um side by side (via pads 0.21 um, M1.b 0.18 um)."""
    for i, (x1, a1, b1, n1) in enumerate(stubs):
        for x2, a2, b2, n2 in stubs[i + 1:]:
            if n1 != n2 and abs(x1 - x2) < 0.39 and a1 < b2 + 0.18 and a2 < b1 + 0.18:
                raise RuntimeError(f"stubs clash: {n1} at x={x1:.3f} and {n2} at x={x2:.3f}")


# ---- bottom: VDDL rail, the VDDL well's PMOS ----
W = 6.4             # cell width (set by the lower rows; asserted below)
Y_VDDL = 0.4        # the VDDL tap row 0.4 um above the well's lower edge (NW.e: 0.24)
tap_row(Y_VDDL, W, well=True)
pl = Row("VDDL", Y_VDDL + STRIP, up=True, gap=GAP + 0.3)   # MP3's thick oxide 0.27 um clear of the tie (TGO.b)
X3 = X0             # MP3 over MN3 (hv: columns shared, nets equal)
X4 = X3 + 2.3       # MP4 over MN4 (lv), clear of MP3's thick oxide (TGO.b/d) and of MN3's tongue
X5 = X4 + 1.6       # MP5 over MN5 (lv)
pl.mos("pmosHV", X3, 4, 0.45, 1, "Y", "X", "VDDL")          # MP3: down-shift PMOS on VDDL, 4x the NMOS
pl.mos("pmos", X4, 1.48, 0.13, 1, "Z", "Y", "VDDL")         # MP4: lv inverter, 2x the NMOS
pl.mos("pmos", X5, 1.48, 0.13, 1, "OUT", "Z", "VDDL")       # MP5: lv output inverter
assert pl.right + 0.7 <= W, f"lower rows reach {pl.right:.2f} um, cell width {W}"
well_l_top = pl.yact + 4.0 + 0.62                           # NW.c1: 0.62 round p+ Activ under thick oxide
rect("nwell", 0, 0, W, well_l_top)

# ---- band A and the NMOS under their PMOS ----
A_ORDER = ["OUT", "Z", "Y", "X"]
base_a = max(pl.reach) + 0.6
top_a = base_a + (len(A_ORDER) - 1) * PITCH
nl_act = top_a + 0.6 + 0.87 + 1.0                           # the NMOS Activ's top edge (MN3 1 um)
Y_VSS = nl_act + GAP
nl = Row("VSS", Y_VSS, up=False)
nl.mos("nmosHV", X3, 1, 0.45, 1, "Y", "X", "VSS")           # MN3: down-shift NMOS, its gate sees VDDA
nl.mos("nmos", X4, 0.74, 0.13, 1, "Z", "Y", "VSS")          # MN4
nl.mos("nmos", X5, 0.74, 0.13, 1, "OUT", "Z", "VSS")        # MN5
tap_row(Y_VSS, W, well=False)

# ---- the hv NMOS: input and foot ----
nh = Row("VSS", Y_VSS + STRIP, up=True)
X1 = X0             # MN1 under MP1
X2 = X1 + 1.73      # MN2 under MP2
nh.mos("nmosHV", X1, 1, 0.45, 1, "X", "IN", "NF")           # MN1: input NMOS, small load on the buffer
nh.mos("nmosHV", X2, 2, 0.45, 1, "NF", "EN", "VSS")         # MN2: foot gated by EN

# ---- band B and the hv PMOS ----
B_ORDER = ["NF", "IN", "EN", "X"]   # NF lowest: MN2's NF stub and MP2's X stub share a column
base_b = max(nh.reach) + 0.6
top_b = base_b + (len(B_ORDER) - 1) * PITCH
ph_act = top_b + 0.6 + 0.87 + 2.0                           # the PMOS Activ's top edge (MP1 2 um)
Y_VDDA = ph_act + GAP
ph = Row("VDDA", Y_VDDA, up=False)
ph.mos("pmosHV", X1, 2, 0.45, 1, "X", "IN", "VDDA")         # MP1: input PMOS
ph.mos("pmosHV", X2, 0.5, 0.45, 1, "X", "EN", "VDDA")       # MP2: hold PMOS, keeps X at VDDA while EN=0
# Metal3: IN and EN up to the top edge, X down to band A, OUT down to the bottom edge
x_in, x_x, x_en, x_out = X1 - 0.45, X1 + 1.42, X2 + 1.5, X5 + 1.3
ybus_b = band([nh, ph], B_ORDER, base_b, extra=[(x_in, "IN"), (x_x, "X"), (x_en, "EN")])
ybus_a = band([pl, nl], A_ORDER, base_a, extra=[(x_x, "X"), (x_out, "OUT")])
via(x_x, ybus_b["X"], "m2", "v2", "m3")
via(x_x, ybus_a["X"], "m2", "v2", "m3")
rect("m3", x_x - 0.15, ybus_a["X"], x_x + 0.15, ybus_b["X"])
tap_row(Y_VDDA, W, well=True)
H = Y_VDDA + STRIP + 0.7                                    # NW.e1: 0.62 round the n+ tie under thick oxide
rect("nwell", 0, ph_act - 2.0 - 0.72, W, H)                 # NW.c1: 0.62 round p+ Activ under thick oxide
# one pSD over MP1 and MP2 (pSD.b)
rect("psd", X1 - 0.18, ph_act - 2.0 - 0.4, X2 + 1.13 + 0.18, ph_act + 0.4)
# thick oxide from 0.35 um under the VSS tap row (TGO.a 0.27; 0.45 um clear of the lv NMOS, TGO.b/d) to the
# top, with a tongue down over MN3 (0.27 um beside its Activ, 0.52 um below it, as the PCell's own)
rect("tgo", 0, Y_VSS - 0.35, W, H)
rect("tgo", X3 - 0.27, nl_act - 1.0 - 0.52, X3 + 1.13 + 0.27, Y_VSS)

check_stubs()

# ---- ports ----
for net, xp in (("IN", x_in), ("EN", x_en)):
    via(xp, ybus_b[net], "m2", "v2", "m3")
    rect("m3", xp - 0.15, ybus_b[net] - 0.15, xp + 0.15, H)
    DR.label("m3", net, xp - 0.15, H - 0.6, xp + 0.15, H)
via(x_out, ybus_a["OUT"], "m2", "v2", "m3")
rect("m3", x_out - 0.15, 0, x_out + 0.15, ybus_a["OUT"] + 0.15)
DR.label("m3", "OUT", x_out - 0.15, 0, x_out + 0.15, 0.6)
for net, y in (("VDDL", Y_VDDL), ("VSS", Y_VSS), ("VDDA", Y_VDDA)):
    DR.label("m1", net, 0.1, y + 0.1, 1.1, y + STRIP - 0.1)

DR.write(OUT)
print(f"cell {W:.2f} um x {H:.2f} um")
print(f"rails: VDDL {Y_VDDL:.2f}..{Y_VDDL + STRIP:.2f}, VSS {Y_VSS:.2f}..{Y_VSS + STRIP:.2f}, "
      f"VDDA {Y_VDDA:.2f}..{Y_VDDA + STRIP:.2f} um")

PNG = globals().get("png")
if PNG:
    picture(OUT, PNG, 400, 900)
