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
from draw import Drawing, RailCell, RailRow, picture  # noqa: E402  (the shared drawing helpers)

OUT = globals().get("out") or os.environ.get("OUT", "build/gds/iselda_lsdn.gds")

DR = Drawing("iselda_lsdn")
rect, via, via1, pcell = DR.rect, DR.via, DR.via1, DR.pcell

X0 = 0.9            # devices start 0.9 um in from the left edge (the wells' enclosure, spacing to the next copy)
PITCH = 0.6         # bus pitch (0.3 um Metal2 lines)
STRIP = 0.6         # tap rows and rails: 0.6 um of Activ, Cont and Metal1
GAP = 0.8           # tap row to the devices' Activ (pSD and thick-oxide edges between)


RC = RailCell(DR, X0, PITCH, STRIP, GAP)
tap_row, band, check_stubs = RC.tap_row, RC.band, RC.check_stubs


def Row(rail_net, rail_edge, up, gap=GAP):
    """A RailRow of this cell (layout/draw.py)."""
    return RailRow(RC, rail_net, rail_edge, up, gap)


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
