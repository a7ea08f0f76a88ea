"""Layout of iselda_lsup (the up-shifter, VDDL to VDDA) on IHP SG13G2, drawn with the kit's PCells (SG13_dev).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lsup.py -rd out=build/gds/iselda_lsup.gds
(add -rd png=doc/plots/lsup_layout.png for the picture in the docs).

A row cell: the macro places 14 copies side by side at the cell's width (the pitch, printed), so the three
supplies are straight Metal1 rails across the whole width at fixed heights, each over its own tap row (n+ in
its n-well for VDDL and VDDA, p+ for VSS), and nothing else reaches the left or right edge. IN enters at the
bottom edge (the logic's side), OUT and OUTB and the latch nodes N and NB (for the ladder's hold nodes) leave
at the top edge (the ladder's side), each on Metal3.
Bottom to top:
  VDDL rail and tap row, the VDDL n-well with the two lv PMOS (MP1, MP1B), gates up;
  band A: Metal2 buses IN, INB, INBB;
  the two lv NMOS (MN1, MN1B) under their PMOS, gates down; the VSS rail and its p+ tap row;
  the hv NMOS (MN3, keepers MK2 and MK3 on their side, MN2, MN4, MN5), gates up; INB and INBB reach the
  pull-down gates on Metal3 straight from band A;
  band B: Metal2 buses N, NB, OUT, OUTB;
  the hv PMOS (MP2, MP3, MP4, MP5), gates down, in the VDDA n-well with the VDDA tap row and rail on top.
The VDDL and VDDA wells lie on different nets and are some 15 um apart (NW.b1 asks 1.80 um). Every NMOS
lies within 8 um of the VSS tap row (LU.b: 20 um). One thick-oxide layer covers everything from just under
the VSS tap row to the top; the lv devices lie outside it.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, RailCell, RailRow, picture  # noqa: E402  (the shared drawing helpers)

OUT = globals().get("out") or os.environ.get("OUT", "build/gds/iselda_lsup.gds")

DR = Drawing("iselda_lsup")
rect, via, via1, pcell = DR.rect, DR.via, DR.via1, DR.pcell

X0 = 0.9            # devices start 0.9 um in from the left edge (the wells' enclosure, spacing to the next copy)
PITCH = 0.6         # bus pitch (0.3 um Metal2 lines)
STRIP = 0.6         # tap rows and rails: 0.6 um of Activ, Cont and Metal1
GAP = 0.8           # tap row to the devices' Activ (pSD and thick-oxide edges between)


RC = RailCell(DR, X0, PITCH, STRIP, GAP)
tap_row, band, check_stubs = RC.tap_row, RC.band, RC.check_stubs


class Row(RailRow):
    """A RailRow of this cell (layout/draw.py), with the latch's long keepers."""

    def __init__(self, rail_net, rail_edge, up):
        super().__init__(RC, rail_net, rail_edge, up)

    def keeper(self, x, d, g):
        """A hv NMOS 0.3 um x 5 um on its side (Activ upright at x..x+0.3): source at the rail's end, drain
        at the band's end, gate contact on a poly tab to the right near the drain."""
        assert self.up
        y = self.yact
        pcell("nmosHV", x + 0.3, y, {"w": "0.3u", "l": "5u", "ng": 1}, rot=90)
        self.stub_to_rail(x + 0.15, y + 0.23)
        self.pins.append((x + 0.15, y + 5.55, d))
        rect("poly", x + 0.48, y + 4.75, x + 0.83, y + 5.15)
        rect("cont", x + 0.6, y + 4.87, x + 0.76, y + 5.03)
        rect("m1", x + 0.6, y + 4.82, x + 0.76, y + 5.4)
        self.pins.append((x + 0.68, y + 5.3, g))
        self.reach.append(y + 5.68)
        self.right = max(self.right, x + 0.83)
        return x + 0.83



# ---- bottom: VDDL rail, lv PMOS ----
W = 12.5            # cell width = pitch of the row of 14 (set by the hv NMOS row; asserted below)
Y_VDDL = 0.4        # the VDDL tap row 0.4 um above the well's lower edge (NW.e: 0.24)
tap_row(Y_VDDL, W, well=True)
pl = Row("VDDL", Y_VDDL + STRIP, up=True)
XI = X0 + 0.2       # the lv inverters (MP1 over MN1, MP1B over MN1B: columns shared, nets equal)
XIB = XI + 1.6
pl.mos("pmos", XI, 1.48, 0.13, 1, "INB", "IN", "VDDL")      # MP1: 2x minimum, 2x the NMOS
pl.mos("pmos", XIB, 1.48, 0.13, 1, "INBB", "INB", "VDDL")   # MP1B
well_l_top = pl.yact + 1.48 + 0.31                          # NW.c: 0.31 round p+ Activ
rect("nwell", 0, 0, W, well_l_top)

# ---- band A and the lv NMOS ----
A_ORDER = ["IN", "INB", "INBB"]
base_a = max(pl.reach) + 0.6
top_a = base_a + (len(A_ORDER) - 1) * PITCH
nl_act = top_a + 0.6 + 0.87 + 0.74                          # the NMOS Activ's top edge
Y_VSS = nl_act + GAP
nl = Row("VSS", Y_VSS, up=False)
nl.mos("nmos", XI, 0.74, 0.13, 1, "INB", "IN", "VSS")       # MN1
nl.mos("nmos", XIB, 0.74, 0.13, 1, "INBB", "INB", "VSS")    # MN1B
tap_row(Y_VSS, W, well=False)

# ---- the hv NMOS ----
nh = Row("VSS", Y_VSS + STRIP, up=True)
x = X0
x, xg_mn3, yg_mn3 = nh.mos("nmosHV", x, 8, 0.45, 2, "N", "INB", "VSS")      # MN3 (pull-down of N)
x = nh.keeper(x + 0.6, "N", "NB")                                           # MK2 (keeper of N)
x = nh.keeper(x + 0.6, "NB", "N")                                           # MK3 (keeper of NB)
x, xg_mn2, yg_mn2 = nh.mos("nmosHV", x + 0.6, 8, 0.45, 2, "NB", "INBB", "VSS")  # MN2 (pull-down of NB)
X_MN4 = x + 0.6
x, _, _ = nh.mos("nmosHV", X_MN4, 1, 0.45, 1, "OUT", "NB", "VSS")          # MN4 (OUT = not NB)
X_MN5 = x + 0.6
x, _, _ = nh.mos("nmosHV", X_MN5, 1, 0.45, 1, "OUTB", "N", "VSS")          # MN5 (OUTB = not N)
assert nh.right + 0.7 <= W, f"hv NMOS row reaches {nh.right:.2f} um, cell width {W}"

# INB and INBB on Metal3 from band A straight to the pull-down gates
ybus_a = band([pl, nl], A_ORDER, base_a, extra=[(xg_mn3, "INB"), (xg_mn2, "INBB")])
for xg, yg, net in ((xg_mn3, yg_mn3, "INB"), (xg_mn2, yg_mn2, "INBB")):
    via1(xg, yg)
    via(xg, yg, "m2", "v2", "m3")
    rect("m2", xg - 0.15, yg - 0.15, xg + 0.15, yg + 0.35)        # M2.d: 0.144 um2
    via(xg, ybus_a[net], "m2", "v2", "m3")
    rect("m3", xg - 0.15, ybus_a[net], xg + 0.15, yg)

# ---- band B and the hv PMOS ----
B_ORDER = ["N", "NB", "OUT", "OUTB"]
base_b = max(nh.reach) + 0.6
top_b = base_b + (len(B_ORDER) - 1) * PITCH
ph_act = top_b + 0.6 + 0.87 + 2.0                           # the PMOS Activ's top edge (MP4/MP5 2 um)
Y_VDDA = ph_act + GAP
ph = Row("VDDA", Y_VDDA, up=False)
# MP2 and MP3 placed where their stubs meet no lower stub of another net that ends higher in band B
ph.mos("pmosHV", 1.0, 0.5, 1, 1, "N", "NB", "VDDA")                          # MP2 (latch, pulls N up)
ph.mos("pmosHV", 4.73, 0.5, 1, 1, "NB", "N", "VDDA")   # MP3 (latch, pulls NB up), its gate over MK3's
ph.mos("pmosHV", X_MN4, 2, 0.45, 1, "OUT", "NB", "VDDA")                    # MP4 over MN4
ph.mos("pmosHV", X_MN5, 2, 0.45, 1, "OUTB", "N", "VDDA")                    # MP5 over MN5
ybus_b = band([nh, ph], B_ORDER, base_b)
# one pSD over MP4 and MP5 (their own pSD would leave a 0.24 um notch, pSD.b)
rect("psd", X_MN4 - 0.18, ph_act - 2.0 - 0.4, X_MN5 + 1.13 + 0.18, ph_act + 0.4)
tap_row(Y_VDDA, W, well=True)
H = Y_VDDA + STRIP + 0.7                                    # NW.e1: 0.62 round the n+ tie under thick oxide
well_h_bot = min(b for b in [ph_act - 2.0]) - 0.62 - 0.1   # NW.c1: 0.62 round p+ Activ under thick oxide
rect("nwell", 0, well_h_bot, W, H)
# thick oxide from 0.35 um under the VSS tap row (TGO.a 0.27; 0.45 um clear of the lv NMOS, TGO.b/d) to the top
rect("tgo", 0, Y_VSS - 0.35, W, H)

check_stubs()

# ---- ports: IN at the bottom edge, OUT, OUTB, N and NB at the top edge, on Metal3; the rails on Metal1 ----
x_in = XI - 0.35
via(x_in, ybus_a["IN"], "m2", "v2", "m3")
rect("m3", x_in - 0.15, 0, x_in + 0.15, ybus_a["IN"] + 0.15)
DR.label("m3", "IN", x_in - 0.15, 0, x_in + 0.15, 0.6)
rect("m2", x_in - 0.15, ybus_a["IN"] - 0.15, XI + 0.3, ybus_a["IN"] + 0.15)
for net, xo in (("OUT", X_MN4 + 0.98 + 0.5), ("OUTB", X_MN5 + 0.98 + 0.5)):
    via(xo, ybus_b[net], "m2", "v2", "m3")
    rect("m2", xo - 0.5, ybus_b[net] - 0.15, xo + 0.15, ybus_b[net] + 0.15)
    rect("m3", xo - 0.15, ybus_b[net] - 0.15, xo + 0.15, H)
    DR.label("m3", net, xo - 0.15, H - 0.6, xo + 0.15, H)
# the latch nodes N and NB, for the ladder's hold nodes (design review G10): up from their band B buses to the top
# edge on Metal3, each at the leftmost point of its bus 0.7 um clear of the other Metal3 lines there
taken = [X_MN4 + 0.98 + 0.5, X_MN5 + 0.98 + 0.5]
for net in ("N", "NB"):
    xs = [x for row in (nh, ph) for x, _, n in row.pins if n == net]
    xl = min(xs) + 0.2
    while any(abs(xl - t) < 0.7 for t in taken):
        xl += 0.1
    assert xl <= max(xs), f"{net}: no room for its port line"
    taken.append(xl)
    via(xl, ybus_b[net], "m2", "v2", "m3")
    rect("m3", xl - 0.15, ybus_b[net] - 0.15, xl + 0.15, H)
    DR.label("m3", net, xl - 0.15, H - 0.6, xl + 0.15, H)
for net, y in (("VDDL", Y_VDDL), ("VSS", Y_VSS), ("VDDA", Y_VDDA)):
    DR.label("m1", net, 0.1, y + 0.1, 1.1, y + STRIP - 0.1)

DR.write(OUT)
print(f"cell {W:.2f} um x {H:.2f} um; pitch {W:.2f} um (copies abut side by side)")
print(f"rails: VDDL {Y_VDDL:.2f}..{Y_VDDL + STRIP:.2f}, VSS {Y_VSS:.2f}..{Y_VSS + STRIP:.2f}, "
      f"VDDA {Y_VDDA:.2f}..{Y_VDDA + STRIP:.2f} um")

PNG = globals().get("png")
if PNG:
    picture(OUT, PNG, 500, 900)
