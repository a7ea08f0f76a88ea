"""Layout of iselda_ladder (the 8-bit R-2R ladder, its switches and their drivers) on IHP SG13G2, drawn with
the kit's PCells (SG13_dev: rppd, nmosHV, pmosHV).

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ladder.py \
         -rd out=build/gds/iselda_ladder.gds [-rd png=doc/plots/ladder_layout.png] \
         [-rd netlist=build/iselda_ladder.spice]

Every device's W, L and finger count is read from the schematic's netlist (build/iselda_ladder.spice, written by
`make netlist` from tools/ladder_gen.py) when the script runs, so a re-run after `make netlist` draws the new
sizes. The switch drivers are drawn from the netlist as it stands, not from a fixed chain: every MOS that is not a
switch is paired with its partner of the other type (XMN<name> with XMP<name>, one gate net: an inverter's two
devices; or a hold node's two devices, XMNH<gate> with XMPH<gate>, whose gates are two ports: a split pair), and
the pairs joined to bit k's two switch gates through nets other than the rails form bit k's group, drawn left to
right: the pairs whose names hold GH (the VREFH switch's drivers), the rest, then those with GL.

Floorplan, bottom to top (x = 0 at the centre of the resistor array; um):
  MIMs             where the netlist puts a MIM (cap_cmim) from a leg's middle node to VSS: each in its own row
                   under the bottom channel, its top plate up to its net's track in Metal4, its bottom plate by
                   Metal5 to the VSS line at the right edge.
  bottom channel   Metal3 tracks of the legs' middle nodes M0..M7, MT (one track a net).
  R0 array         27 rppd units 3.5 x 86 um (b = 0), each its own instance, upright, in one row, in a p+ substrate
                   ring (VSS); a dummy unit at each end with both ends on the ring (VSS). The pitch is 5.5 um
                   or more, widened in 0.5 um steps until the driver groups fit above the array side by side
                   (5.5 um for the netlist of this writing: a hold node and an inverter a gate each bit).
  top channel      Metal3 tracks of the ladder nodes N0..N6, VLAD, then of the switch nodes ST, S0..S7.
  R1 switches      XMH_k (to VREFH) and XML_k (to VREFL), XMT, drains down to their S track through a gap of the
                   array, sources up to the VREFH and VREFL buses (Metal3, 5 um wide), in a p+ ring (VSS).
  R2, R3           the driver pairs: NMOS in a p+ ring (VSS), PMOS above them in an n+ ring in the VDDA n-well;
                   each pair's gate line (Metal2) from the NMOS's gate to the PMOS's; every other net of a group
                   on a Metal3 track of the group's band over the NMOS and under the PMOS; a tie line (Metal2)
                   where no gate line joins a net's two tracks, and from each switch gate's tracks down to R1,
                   where a jog takes it to the switch's gate.
Groups side by side from the left edge: XMT, bits 0..3 (their 2R legs' switch ends lie in the left half), then
bits 7, 6, 5, 4 (their switch ends lie right of the centre; the MSB's switches come near the centre, by its
unit B7, so its S7 track is short). In a band, nets whose reaches lie apart share a track (a chain's stage
nets follow one another along one or two tracks). Vertical wires are Metal2, horizontal ones Metal3, short
jogs Metal2; Metal1 only in a device row. The nets of the four upper legs and their nodes (N4..N6, VLAD,
M4..M7, S4..S7) get 2 um tracks and the wide switches 2.4 um drain lines: a leg's wiring resistance enters the
DNL 2^k times an LSB leg's. Every unit end has six Via1 cuts and a 2.4 um Metal2 stub with at least four Via2
cuts; the series units' lower ends reach the top channel by a riser of Metal2 and Metal4 in parallel in the gap
beside the unit. The switches' drains and sources meet 1 um bars over the device's width with arrays of Via1
cuts (a lone cut is 9 ohm in Magic's extraction).
Ports: VREFH, VREFL on their buses (Metal3, right end), VLAD on its track, B_k / B_kB / XB_k / XBB_k on Metal2
at the top edge (the gate lines of the devices they drive; a split pair's PMOS has its gate contact and line on
its right), VDDA on the n+ ring, VSS on the switch row's p+ ring; the three
p+ rings are joined by a Metal2 line at the right edge.

Order of the units (position p = -13 .. 13, unit centre at x = PITCH p; D a dummy):
   p  -13 -12 -11 -10  -9  -8  -7  -6  -5  -4  -3  -2  -1   0   1   2   3   4   5   6   7   8   9  10  11  12  13
      D   TB  B0  B1  B2  B3  S0  A4  A5  S3  A6  S4  A7  S6  B7  S5  B6  S2  B5  B4  S1  A3  A2  A1  A0  TA  D
(Ak, Bk: the two units of bit k's 2R leg XRAk, XRBk; Sk: the series unit XRSk; TA, TB: the termination XRTA,
XRTB.) Why: each 2R leg's two units in series lie symmetric about the centre (at +-p), so a linear gradient
along the array adds nothing to a leg's sum; across the array (along y) every unit spans the same 86 um, so a
gradient there moves all units alike. The MSB's leg (A7 at -1, B7 at +1, next to the centre unit) has its
centroid at p = 0; the rest of the ladder (23 units) has its centroid at p = (sum of their p) / 23 = 0 (legs
and termination in symmetric pairs, the series units at 0, -2/+2, -4/+4, -7/+7); both at y = 43 um, the middle
of the units. The seven series units cannot pair (each is alone in its place); which one takes which place
was chosen for the smallest DNL under a linear gradient with the MSB's leg at +-1 (the ideal ladder solved at
all 256 codes for each placement of the series units): with a resistance gradient of 1 % from the centre to
the end unit (+-12, ideal switches) the largest |DNL| is 0.036 LSB (INL 0.040 LSB),
against 0.41 LSB for a plain order (TA TB S0 A0 B0 S1 ... A7 B7); under a quadratic gradient (1 % at the ends)
0.041 LSB. (The MSB's leg at +-3 with the series units at 0, +-1, +-2, +-4 gave 0.018 LSB under the linear
gradient, but its middle node's track is three times as long; on an RC extraction of that first layout
(Magic, outside the sign-off configuration, which extracts capacitance alone and so sees no wiring at DC) the
wiring, not a gradient, set the DNL at the 127/128 carry: +0.091 LSB against -0.028 LSB with capacitance
alone, at tt. With this order, the 2 um tracks, the Metal2 + Metal4 risers and the switches' Via1 arrays
the same RC extraction (of the drawing for an earlier netlist of the drivers, at a 6.5 um pitch; not run again
for this one) reads -0.014 LSB there; its largest |DNL| is 0.048 LSB, at the 7/8 carry, against
0.035 LSB with capacitance alone.) The units of the low bits' legs (0..3)
and the termination's TB take the left half, near their switches; swapping a leg's A and B changes no sum.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, picture  # noqa: E402  (the shared drawing helpers)

OUT = globals().get("out") or os.environ.get("OUT", "build/gds/iselda_ladder.gds")
NETLIST = globals().get("netlist") or os.environ.get("NETLIST", "build/iselda_ladder.spice")
BITS = 8
RAILS = ("VSS", "VDDA")

DR = Drawing("iselda_ladder")
rect, via, via1 = DR.rect, DR.via, DR.via1


# ---- the schematic, read at run time ----
def to_um(value):
    """'0.45u' or '4.5e-07' -> um."""
    value = value.strip().lower()
    if value.endswith("u"):
        return float(value[:-1])
    if value.endswith("n"):
        return float(value[:-1]) / 1000.0
    return float(value) * 1e6


def read_netlist(path):
    """(ports, {instance: (nets, model, params)}) of the subcircuit iselda_ladder."""
    text = open(path).read().replace("\n+", " ")
    devices, ports, inside = {}, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "iselda_ladder"
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx":
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            devices[words[0]] = (nets[:-1], nets[-1], params)
    return ports, devices


PORTS, DEV = read_netlist(NETLIST)
assert DEV, f"no iselda_ladder in {NETLIST}"


def mos_size(name):
    nets, model, p = DEV[name]
    assert "hv" in model and int(float(p.get("m", "1"))) == 1, f"{name}: {model} {p}"
    return {"w": to_um(p["w"]), "l": to_um(p["l"]), "ng": int(float(p.get("ng", "1")))}


def act_width(sz):
    """Width of a MOS PCell's active: 0.3 um end strips, one finger every l + 0.38 um."""
    return 0.30 + (sz["l"] + 0.38) * sz["ng"]


# ---- shapes with their nets, for a check of my own wires before the kit's DRC and LVS ----
SHAPES = {"m1": [], "m2": [], "m3": [], "m4": []}


def wire(layer, net, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2)
    SHAPES[layer].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))


def cuts(layer, x1, y1, x2, y2, margin=0.1, pitch=0.55):
    """An array of 0.19 um cuts inside a box (the metals drawn by the caller)."""
    nx = max(1, int((x2 - x1 - 2 * margin - 0.19) / pitch) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - 0.19) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch - 0.095, y0 + j * pitch - 0.095, x0 + i * pitch + 0.095, y0 + j * pitch + 0.095)


def v1(x, y, net):
    via1(x, y)
    SHAPES["m2"].append((x - 0.15, y - 0.15, x + 0.15, y + 0.15, net))


def v2(x, y, net):
    """Via2 with 0.4 um pads (a lone Metal2 pad needs 0.144 um2)."""
    rect("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    wire("m2", net, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    wire("m3", net, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pcell(name, x, y, params):
    """A kit MOS or rppd PCell at (x, y); its Metal1 boxes and GatPoly boxes, left to right."""
    return DR.pcell(name, x, y, {k: (f"{v:g}u" if k in ("w", "l") else v) for k, v in params.items()})


# ---- the devices: units, switches, driver pairs ----
UW, UL = 3.5, 86.0
ORDER = ["D", "XRTB", "XRB0", "XRB1", "XRB2", "XRB3", "XRS0", "XRA4", "XRA5", "XRS3", "XRA6", "XRS4", "XRA7", "XRS6",
         "XRB7", "XRS5", "XRB6", "XRS2", "XRB5", "XRB4", "XRS1", "XRA3", "XRA2", "XRA1", "XRA0", "XRTA", "D"]
HALF = (len(ORDER) - 1) // 2
POS = {name: i - HALF for i, name in enumerate(ORDER) if name != "D"}
units = sorted(n for n, (_, model, _) in DEV.items() if model == "rppd" and re.fullmatch(r"XR[ABS]\d|XRT[AB]", n))
assert sorted(POS) == units, f"the array's units differ from the netlist's: {sorted(POS)} / {units}"
line_r = sorted(n for n, (_, model, _) in DEV.items() if model == "rppd" and n not in units)
assert not line_r, f"resistors outside the array: {line_r}"
line_c = sorted(n for n, (_, model, _) in DEV.items() if model == "cap_cmim")
node_c = []                                # MIMs from a ladder net to VSS (drawn below the bottom channel)
for name in line_c:
    assert DEV[name][0][1] == "VSS", f"{name}: a MIM not to VSS"
    node_c.append(name)
assert len(DEV) == len(units) + len(line_r) + len(line_c) + sum(
    1 for n in DEV if DEV[n][1].startswith("sg13_hv_")), "devices of a kind this script does not draw"
for name in units:
    p = DEV[name][2]
    assert (to_um(p["w"]), to_um(p["l"]), p.get("b", "0")) == (UW, UL, "0"), f"{name}: {p}"
switches = [f"XM{s}{k}" for k in range(BITS) for s in "HL"] + ["XMT"]
assert sorted(switches) == sorted(n for n in DEV if re.fullmatch(r"XM[HL]\d|XMT", n))
size = {name: mos_size(name) for name in switches}
mos = [n for n in DEV if DEV[n][1].startswith("sg13_hv_") and n not in switches]
pairs = []          # (NMOS, PMOS) on one gate net: XMN<name> with XMP<name>
for n in sorted(mos):
    if n.startswith("XMN"):
        p = "XMP" + n[3:]
        # a hold node's two devices (XMNH<gate>, XMPH<gate>) share the drain, not the gate: a split pair, each
        # device on its own gate line (the PMOS's from a bit line's port)
        assert p in DEV and (DEV[p][0][1] == DEV[n][0][1] or n.startswith("XMNH")), f"{n}: no PMOS {p} on its gate net"
        pairs.append((n, p))
assert 2 * len(pairs) == len(mos), "a driver PMOS without its NMOS"
size.update({name: mos_size(name) for pair in pairs for name in pair})
# the pairs of each bit: those joined to its switches' gates through nets other than the rails
parent = {}


def find(a):
    while parent.setdefault(a, a) != a:
        a = parent[a]
    return a


for n, p in pairs:
    for net in set(DEV[n][0][:3] + DEV[p][0][:3]) - set(RAILS):
        parent[find(("net", net))] = find(n)
groups = {}
for k in range(BITS):
    roots = {find(("net", DEV[f"XMH{k}"][0][1])), find(("net", DEV[f"XML{k}"][0][1]))}
    # order: the VREFH switch's drivers (names with GH) first, the shared part, the VREFL switch's (GL) last
    groups[k] = sorted((pr for pr in pairs if find(pr[0]) in roots),
                       key=lambda pr: (0 if "GH" in pr[0] else 2 if "GL" in pr[0] else 1, pr[0]))
    assert groups[k], f"bit {k}: no drivers"
assert sum(len(g) for g in groups.values()) == len(pairs), "drivers that drive no switch"

M = 1.0                      # devices and bars to the inner edge of their ring
GX = 0.55                    # a driver's gate line this far left of its active, its strap 0.8 um left
TRACK = 0.8                  # band track pitch (Metal3 0.4 um)


def group_plan(k, gx0):
    """x of each driver pair (its active's left edge), of each tie line and of the two switches, for bit k's
    group from gx0 on; a tie line joins a net's tracks in the two bands where no gate line does, and takes
    the switches' gate nets down to their switches."""
    pr = groups[k]
    gh, gl = DEV[f"XMH{k}"][0][1], DEV[f"XML{k}"][0][1]
    gate_nets = {DEV[n][0][1] for n, p in pr if DEV[p][0][1] == DEV[n][0][1]}     # gate lines through both bands
    n_nets = {net for n, _ in pr for net in (DEV[n][0][0], DEV[n][0][2])} - set(RAILS)
    p_nets = {net for _, p in pr for net in (DEV[p][0][0], DEV[p][0][2])} - set(RAILS)
    tied = {net for net in n_nets & p_nets if net not in gate_nets} | {gh, gl}
    last_use = {}
    for i, (n, p) in enumerate(pr):
        for net in set(DEV[n][0][:3] + DEV[p][0][:3]) & tied:
            last_use[net] = i
    assert set(last_use) == tied, f"bit {k}: {tied - set(last_use)} on no driver"
    plan = {"pairs": [], "ties": {}, "pgate": {}}
    x = gx0 + 0.8
    for i, (n, p) in enumerate(pr):
        plan["pairs"].append((n, p, x))
        c = x + max(act_width(size[n]), act_width(size[p])) - 0.15       # the rightmost strip's centre
        x, right, xt = c + 1.25, c + 0.3, c + 0.8
        if DEV[n][0][1] != DEV[p][0][1]:   # a split pair: its PMOS's gate line on its right
            plan["pgate"][n] = c + 0.8
            x, right, xt = c + 2.05, c + 1.0, c + 1.6
        for net in sorted(net for net in last_use if last_use[net] == i):
            plan["ties"][net] = xt
            x, right = xt + 1.2, xt + 0.2
            xt += 0.8
    plan["XMH"] = gx0 + 1.0
    plan["XML"] = max(plan["XMH"] + act_width(size[f"XMH{k}"]) + 1.4, plan["ties"][gh] + 1.4)
    jog_h = sorted((plan["XMH"] - 0.7, plan["ties"][gh]))
    jog_l = sorted((plan["XML"] - 0.7, plan["ties"][gl]))
    assert jog_h[1] + 0.6 < jog_l[0] or jog_l[1] + 0.6 < jog_h[0], f"bit {k}: the two gate jogs cross"
    plan["right"] = max(right, plan["XML"] + act_width(size[f"XML{k}"]))
    return plan


widths = {k: group_plan(k, 0.0)["right"] for k in range(BITS)}
GROUPS = (0, 1, 2, 3, 7, 6, 5, 4)
w_all = 1.0 + act_width(size["XMT"]) + 0.9 + sum(widths[k] + 0.9 for k in GROUPS)
# the array's pitch: 5.5 um at least (2 um between unit bodies), widened in 0.5 um steps until the groups of
# switches and drivers fit above it side by side
PITCH = 5.5
while 2 * (PITCH * HALF + UW / 2 + 1.5 - M) < w_all + 1.0:
    PITCH += 0.5

# ---- the resistor array ----
YT = UL + 0.28            # the centre line of a unit's upper Metal1 end (the PCell's 86.13 .. 86.43)
YB = -0.28                # and of its lower one
XR = PITCH * HALF + UW / 2 + 1.5          # the array ring's inner edge, left and right (x = -XR .. XR)
ring_x1, ring_x2 = -XR - 0.6, XR + 0.6    # every ring spans the same x
R0 = (-2.0 - 0.6, UL + 2.0 + 0.6)         # the array ring's outer bottom and top
DR.ring(ring_x1, R0[0], ring_x2, R0[1], False)


def shared(a, b):
    common = set(DEV[a][0][:2]) & set(DEV[b][0][:2])
    assert len(common) == 1, (a, b, common)
    return common.pop()


def other(a, net):
    rest = [n for n in DEV[a][0][:2] if n != net]
    assert len(rest) == 1, (a, net)
    return rest[0]


# which net each unit's upper (top) and lower (bottom) end takes: legs and termination: the ladder node and
# the switch node on top, the middle node below; a series unit: the upper node on top, the lower one below,
# brought up to the top channel by a riser in the gap right of the unit
ENDS = {}
for a, b in [(f"XRA{k}", f"XRB{k}") for k in range(BITS)] + [("XRTA", "XRTB")]:
    mid = shared(a, b)
    ENDS[a], ENDS[b] = (other(a, mid), mid), (other(b, mid), mid)
for k in range(BITS - 1):
    lower, upper = DEV[f"XRS{k}"][0][:2]
    ENDS[f"XRS{k}"] = (upper, lower)

bottom_pts, top_pts = {}, {}              # net -> [x] where a stub, riser or drain line meets its channel track
# a series unit's riser: Metal2 and Metal4 in parallel, as wide as the gap allows (it is in series with the unit
# alone, while a leg's units have none: 95 um of it would otherwise add ~8 ohm to every series unit)
WR = min(2.4, PITCH - UW - 1.1)
stubs = []                                # (x, y of the end, net, up/down, width): drawn once the tracks are placed
for i, name in enumerate(ORDER):
    xc = (i - HALF) * PITCH
    pcell("rppd", xc - UW / 2, 0.0, {"w": UW, "l": UL, "b": 0})
    if name == "D":   # a dummy: both ends on the ring's side (VSS) in Metal1
        xo = -XR if xc < 0 else XR
        for y in (YB, YT):
            rect("m1", min(xo, xc - 1.73), y - 0.15, max(xo, xc + 1.73), y + 0.15)
        continue
    top, bottom = ENDS[name]
    for y, net, side in ((YT, top, "top"), (YB, bottom, "bottom")):
        for j in range(6):         # six Via1 cuts an end (Magic: 9 ohm a cut), the same on every unit
            via1(xc + (j - 2.5) * 0.55, y)
        if side == "bottom" and name.startswith("XRS"):
            xg = xc + PITCH / 2
            wire("m2", net, xc - 1.6, y - 0.15, xg + WR / 2, y + 0.15)
            stubs.append((xg, y, net, "riser", WR))
            top_pts.setdefault(net, []).append(xg)
        else:
            wire("m2", net, xc - 1.6, y - 0.15, xc + 1.6, y + 0.15)
            stubs.append((xc, y, net, "up" if side == "top" else "down", 2.4))
            (top_pts if side == "top" else bottom_pts).setdefault(net, []).append(xc)

# ---- channel tracks (Metal3, 1 um, 0.6 um apart; 2 um for the nets of the four upper legs and their nodes,
# whose wiring resistance counts most: 16 to 128 times an LSB leg's) ----
TW, TS = 1.0, 0.6
s_nets = [DEV[f"XMH{k}"][0][0] for k in range(BITS)]
st_net = DEV["XMT"][0][0]
n_nets = [n for n in top_pts if n not in s_nets and n != st_net]
TOP_TRACKS = sorted(n_nets, key=lambda n: (n == "VLAD", n)) + [st_net] + s_nets
BOTTOM_TRACKS = sorted(bottom_pts)
# the legs' middle and switch tracks of bits 4..7 run up to ~100 um (a leg's two units sit symmetric about the
# centre): 2 um wide, like the nodes of the two upper legs
WIDE_NETS = {ENDS[f"XR{u}{k}"][j] for u in "AB" for k in range(4, BITS) for j in (0, 1)} | {ENDS["XRS6"][1]}
tw = {net: 2.0 if net in WIDE_NETS else TW for net in TOP_TRACKS + BOTTOM_TRACKS}
ytrack = {}
y = R0[0] - 1.4
for net in BOTTOM_TRACKS:
    ytrack[net] = y - tw[net] / 2
    y -= tw[net] + TS
y = R0[1] + 1.4
for net in TOP_TRACKS:
    ytrack[net] = y + tw[net] / 2
    y += tw[net] + TS
y_top_channel = y
for x, y, net, way, width in stubs:
    yt, h = ytrack[net], tw[net] / 2
    if way == "riser":
        for metal in ("m2", "m4"):
            wire(metal, net, x - width / 2, y - 0.15, x + width / 2, yt + h)
        rect("m3", x - width / 2, y + 0.4, x + width / 2, y + 2.0)           # M2 to M4 at the foot
        cuts("v2", x - width / 2, y + 0.4, x + width / 2, y + 2.0)
        cuts("v3", x - width / 2, y + 0.4, x + width / 2, y + 2.0)
        cuts("v3", x - width / 2, yt - h, x + width / 2, yt + h)             # M4 onto the track
    if way in ("up", "riser"):
        wire("m2", net, x - width / 2, y - 0.15, x + width / 2, yt + h)
    else:
        wire("m2", net, x - width / 2, yt - h, x + width / 2, y + 0.15)
    cuts("v2", x - width / 2, yt - h, x + width / 2, yt + h)
    rect("m3", x - width / 2, yt - h, x + width / 2, yt + h)

# ---- columns: XMT, then the groups of bits 0..3 (their 2R legs' switch ends lie in the left half), then 7, 6,
# 5, 4 (theirs lie right of the centre), side by side from the left edge ----
col_x = {"XMT": -XR + M + 1.0}
plans = {}
gx = col_x["XMT"] + act_width(size["XMT"]) + 0.9
for k in GROUPS:
    plans[k] = group_plan(k, gx)
    gx = plans[k]["right"] + 0.9
assert gx - 0.9 + M < XR, f"the groups run to {gx:.1f} um, past the ring at {XR:.1f} um"
for k in range(BITS):
    col_x[f"XMH{k}"], col_x[f"XML{k}"] = plans[k]["XMH"], plans[k]["XML"]

# ---- R1: the switches ----
WB = 5.0                     # VREFH and VREFL buses, Metal3
r1_in = y_top_channel + 1.0 + 0.6        # R1's inner bottom edge
ydev = r1_in + M + 2.2                   # switches' active bottom
wf_max = max(size[s]["w"] / size[s]["ng"] for s in switches)
y_sb = ydev + wf_max + 1.1               # source bars (Metal1, 1 um)
y_h = y_sb + 1.0 + 1.0                   # VREFH bus bottom
y_l = y_h + WB + 0.8                     # VREFL bus bottom
y_jog = y_l + WB + 0.8                   # the gate jogs (Metal2, 0.4 um)
r1_top = y_jog + 0.4 + M + 0.6           # R1's outer top
gate_line = {}                           # a switch's gate net -> x of its gate line
used_gaps = set()
drain_bars = {}
for name in switches:
    x0 = col_x[name]
    sz = size[name]
    drain, gate, source = DEV[name][0][:3]
    strips, gates = pcell("nmosHV", x0, ydev, sz)
    ytop = ydev + sz["w"] / sz["ng"]
    # gate strap (0.18 um above the active), reaching 1 um left of the device, its contact there
    rect("poly", x0 - 1.0, ytop + 0.18, gates[-1][2], ytop + 0.58)
    rect("cont", x0 - 0.78, ytop + 0.30, x0 - 0.62, ytop + 0.46)
    wire("m1", gate, x0 - 0.85, ytop + 0.18, x0 - 0.55, ytop + 0.98)
    v1(x0 - 0.7, ytop + 0.8, gate)
    gate_line[gate] = x0 - 0.7
    wire("m2", gate, x0 - 0.85, ytop + 0.8, x0 - 0.55, y_jog + 0.4)
    # drains down to a bar 1 um under the active, sources up to a bar over the strap; each bar 1 um tall over
    # the device's width with an array of Via1 cuts (a lone cut is 9 ohm in Magic's extraction, in the leg)
    xs_d = [(b[0] + b[2]) / 2 for i, b in enumerate(strips) if i % 2 == 1]
    for i, b in enumerate(strips):
        if i % 2:
            wire("m1", drain, b[0], ydev - 1.5, b[2], ydev + 0.1)
        else:
            wire("m1", source, b[0], ytop - 0.1, b[2], y_sb + 0.5)
    act = act_width(sz)
    # the drain line: down a gap of the array (x = PITCH (p + 1/2)) to the S track, the free gap nearest
    xd = min(((p + 0.5) * PITCH for p in range(-HALF - 1, HALF) if (p + 0.5) * PITCH not in used_gaps),
             key=lambda g: abs(g - sum(xs_d) / len(xs_d)))
    used_gaps.add(xd)
    # (2.4 um and at least 8 Via2 cuts: a leg's wiring resistance counts 2^k times an LSB leg's)
    hw = 1.2
    xa, xb = min(xs_d + [xd - hw + 0.3]) - 0.3, max(xs_d + [xd + hw - 0.3]) + 0.3
    for a, b in drain_bars.get(drain, []):          # a bar of the other switch of the bit close by: joined
        if xa - 0.5 < b < xa:
            xa = b - 0.1
        if xb < a < xb + 0.5:
            xb = a + 0.1
    drain_bars.setdefault(drain, []).append((xa, xb))
    xa, xb = min(xa, x0 + 0.07), max(xb, x0 + act - 0.07)
    wire("m1", drain, x0 + 0.07, ydev - 2.0, x0 + act - 0.07, ydev - 1.0)
    cuts("v1", x0 + 0.07, ydev - 2.0, x0 + act - 0.07, ydev - 1.0, pitch=0.5)
    wire("m2", drain, xa, ydev - 2.0, xb, ydev - 1.0)
    h = tw[drain] / 2
    wire("m2", drain, xd - hw, ytrack[drain] - h, xd + hw, ydev - 1.0)
    cuts("v2", xd - hw, ytrack[drain] - h, xd + hw, ytrack[drain] + h)
    rect("m3", xd - hw, ytrack[drain] - h, xd + hw, ytrack[drain] + h)
    top_pts.setdefault(drain, []).append(xd)
    # the source bar (Metal1 and Metal2 over it) and the source block up to its bus
    xl, xr = x0 + 0.07, x0 + act - 0.07
    wire("m1", source, xl, y_sb, xr, y_sb + 1.0)
    cuts("v1", xl, y_sb, xr, y_sb + 1.0, pitch=0.5)
    ybus = {"VREFH": y_h, "VREFL": y_l}[source]
    wire("m2", source, xl, y_sb, xr, ybus + WB)
    cuts("v2", xl, ybus, xr, ybus + WB)
for net, yb in (("VREFH", y_h), ("VREFL", y_l)):
    wire("m3", net, ring_x1, yb, ring_x2, yb + WB)
    DR.label("m3", net, ring_x2 - 3.0, yb, ring_x2, yb + WB)
DR.ring(ring_x1, r1_in - 0.6, ring_x2, r1_top, False)

# ---- R2, R3: the drivers, each pair's NMOS (R2) below its PMOS (R3), their strips' nets on bands of Metal3
# tracks, one track a net of the group: over the NMOS, under the PMOS ----
band = {}                                  # (row, bit) -> sorted nets on strips of that row in the group
for k in range(BITS):
    band["n", k] = sorted({DEV[n][0][j] for n, _ in groups[k] for j in (0, 2)} - set(RAILS))
    band["p", k] = sorted({DEV[p][0][j] for _, p in groups[k] for j in (0, 2)} - set(RAILS))
# each net's reach along its band (its strips, its gate lines, its tie line), from the plan; nets whose reaches
# lie 0.8 um or more apart share a track (taken in order of their left ends, each on the lowest free track)
slot = {}                                  # (row, bit, net) -> track number
for k in range(BITS):
    reach = {}
    for n, p, x0 in plans[k]["pairs"]:
        for row, name in (("n", n), ("p", p)):
            sz = size[name]
            for i in range(sz["ng"] + 1):
                net = DEV[name][0][2 if i % 2 == 0 else 0]
                if net not in RAILS:
                    reach.setdefault((row, net), []).append(x0 + 0.15 + i * (sz["l"] + 0.38))
            gate = DEV[name][0][1]
            if gate in band[row, k] and (row == "n" or gate == DEV[n][0][1]):
                reach.setdefault((row, gate), []).append(x0 - GX)
    for net, xt in plans[k]["ties"].items():
        for row in ("n", "p"):
            if net in band[row, k]:
                reach.setdefault((row, net), []).append(xt)
    for row in ("n", "p"):
        ends = []                          # the right end of each track so far
        for net in sorted(band[row, k], key=lambda n: min(reach[row, n])):
            lo, hi = min(reach[row, net]), max(reach[row, net])
            free = [j for j, e in enumerate(ends) if e + 0.8 + 0.4 <= lo]
            j = free[0] if free else len(ends)
            if j == len(ends):
                ends.append(hi)
            ends[j] = hi
            slot[row, k, net] = j
n_slots = {row: max(slot[r, k, n] for (r, k, n) in slot if r == row) + 1 for row in ("n", "p")}
wfn = max(size[n]["w"] / size[n]["ng"] for n, _ in pairs)
wfp = max(size[p]["w"] / size[p]["ng"] for _, p in pairs)
r2_in = r1_top + 1.0 + 0.6
yn = r2_in + M                                      # NMOS actives' bottom
y_nb0 = yn + wfn + 1.4                              # the NMOS band's first track
r2_top = y_nb0 + (n_slots["n"] - 1) * TRACK + 0.2 + M + 0.6
r3_in = r2_top + 2.0 + 0.6
y_pb0 = r3_in + M + 0.2                             # the PMOS band's first track
yp = y_pb0 + (n_slots["p"] - 1) * TRACK + 1.2    # PMOS actives' bottom
r3_top = yp + wfp + 0.98 + M + 0.6
y_port = r3_top + 0.8 + 2.0                         # the bit lines' ports, above the n-well


def ytr(row, k, net):
    return (y_nb0 if row == "n" else y_pb0) + slot[row, k, net] * TRACK


track_pts = {}                                      # (row, bit, net) -> [x]
port_x = {}                                         # a bit line's port -> x of its gate lines
for k in range(BITS):
    for n, p, x0 in plans[k]["pairs"]:
        gate, pgate = DEV[n][0][1], DEV[p][0][1]
        ytops = {}
        for row, name, y0 in (("n", n, yn), ("p", p, yp)):
            sz = size[name]
            strips, gates = pcell("nmosHV" if row == "n" else "pmosHV", x0, y0, sz)
            ytop = ytops[row] = y0 + sz["w"] / sz["ng"]
            # the gate's contact left of the active; a split pair's PMOS's right of it
            xc = plans[k]["pgate"][n] if (row == "p" and n in plans[k]["pgate"]) else x0 - GX
            rect("poly", min(x0 - 0.8, xc - 0.25), ytop + 0.18, max(gates[-1][2], xc + 0.25), ytop + 0.58)
            rect("cont", xc - 0.08, ytop + 0.30, xc + 0.08, ytop + 0.46)
            wire("m1", DEV[name][0][1], xc - 0.15, ytop + 0.18, xc + 0.15, ytop + 0.98)
            v1(xc, ytop + 0.8, DEV[name][0][1])
            drain, source = DEV[name][0][0], DEV[name][0][2]
            for i, b in enumerate(strips):
                net, xs = (drain if i % 2 else source), (b[0] + b[2]) / 2
                if net in RAILS:       # straight into the ring's side: VSS below the NMOS, VDDA above the PMOS
                    assert net == ("VSS" if row == "n" else "VDDA"), f"{name}: {net} on the wrong row"
                    if row == "n":
                        wire("m1", net, b[0], r2_in, b[2], y0 + 0.1)
                    else:
                        wire("m1", net, b[0], ytop - 0.1, b[2], r3_top - 0.6)
                    continue
                yt = ytr(row, k, net)
                yv = yt - 0.45 if row == "n" else yt + 0.45       # the via1 beside (not under) the via2
                if row == "n":
                    wire("m1", net, b[0], ytop - 0.1, b[2], yv + 0.15)
                else:
                    wire("m1", net, b[0], yv - 0.15, b[2], y0 + 0.1)
                v1(xs, yv, net)
                wire("m2", net, xs - 0.2, min(yv, yt) - 0.15, xs + 0.2, max(yv, yt) + 0.2)
                v2(xs, yt, net)
                track_pts.setdefault((row, k, net), []).append(xs)
        xg = x0 - GX
        if pgate != gate:
            # a split pair (a hold node), both gates ports: the NMOS's gate line up past the PMOS on its left to
            # the top edge, the PMOS's from its gate contact on its right
            assert gate in PORTS and pgate in PORTS, f"{n}: a split pair this script does not draw"
            wire("m2", gate, xg - 0.15, ytops["n"] + 0.8 - 0.15, xg + 0.15, y_port + 1.0)
            port_x.setdefault(gate, []).append(xg)
            xpg = plans[k]["pgate"][n]
            wire("m2", pgate, xpg - 0.15, ytops["p"] + 0.8 - 0.15, xpg + 0.15, y_port + 1.0)
            port_x.setdefault(pgate, []).append(xpg)
            continue
        # the gate line from the NMOS's gate to the PMOS's (a port's on up to its label), onto its net's tracks
        top = y_port + 1.0 if gate in PORTS else ytops["p"] + 0.8 + 0.15
        wire("m2", gate, xg - 0.15, ytops["n"] + 0.8 - 0.15, xg + 0.15, top)
        if gate in PORTS:
            port_x.setdefault(gate, []).append(xg)
        for row in ("n", "p"):
            if gate in band[row, k]:
                v2(xg, ytr(row, k, gate), gate)
                track_pts.setdefault((row, k, gate), []).append(xg)
    # tie lines; a switch's gate net on down to R1's jog and along it to the switch's gate line
    for net, xt in plans[k]["ties"].items():
        ys = [ytr(row, k, net) for row in ("n", "p") if net in band[row, k]]
        low = y_jog if net in gate_line else min(ys)
        wire("m2", net, xt - 0.15, low, xt + 0.15, max(ys) + 0.2)
        for row in ("n", "p"):
            if net in band[row, k]:
                v2(xt, ytr(row, k, net), net)
                track_pts.setdefault((row, k, net), []).append(xt)
        if net in gate_line:
            xs = gate_line[net]
            wire("m2", net, min(xs, xt) - 0.15, y_jog, max(xs, xt) + 0.15, y_jog + 0.4)
# each bit line's gate lines joined by a Metal3 bar at the top edge, the port labelled on the first
for net, xs in port_x.items():
    if len(xs) > 1:
        wire("m3", net, min(xs) - 0.2, y_port + 0.3, max(xs) + 0.2, y_port + 0.7)
        for x in xs:
            v2(x, y_port + 0.5, net)
    DR.label("m2", net, xs[0] - 0.15, y_port, xs[0] + 0.15, y_port + 1.0)
for (row, k, net), xs in track_pts.items():
    y = ytr(row, k, net)
    wire("m3", net, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
# XMT's gate at VDDA: its gate line on up to the n+ ring
xs = gate_line[DEV["XMT"][0][1]]
wire("m2", "VDDA", xs - 0.15, y_jog, xs + 0.15, r3_in - 0.3)
v1(xs, r3_in - 0.3, "VDDA")
DR.ring(ring_x1, r2_in - 0.6, ring_x2, r2_top, False)
DR.ring(ring_x1, r3_in - 0.6, ring_x2, r3_top, True)
DR.label("m1", "VDDA", ring_x2 - 3.0, r3_top - 0.6, ring_x2 - 0.6, r3_top)
DR.label("m1", "VSS", ring_x2 - 3.0, r1_top - 0.6, ring_x2 - 0.6, r1_top)
# one thick-oxide layer over the switch and driver rows
rect("tgo", ring_x1 - 1.0, r1_in - 0.6 - 1.0, ring_x2 + 1.0, r3_top + 0.8 + 0.5)
xv = ring_x2 - 0.3                                  # the VSS line at the right edge
vss_top = r2_top - 0.15

# ---- MIMs on a leg's middle node (the bottom channel's nets), each in its own row below the channel: the top
# plate by a TopMetal1 tab, TopVia1, Metal5 and Via4 to a Metal4 line up to its net's track (Via3), the bottom
# plate by a Metal5 line to the right edge, there down the stack to the VSS line ----
vss_low = R0[0] + 0.15
y_cap = min(ytrack[n] - tw[n] / 2 for n in BOTTOM_TRACKS) - 2.5      # the next row's top
for cname in node_c:
    net = DEV[cname][0][0]
    assert net in BOTTOM_TRACKS, f"{cname}: a MIM on {net}, which is no bottom-channel net"
    cw, cl = to_um(DEV[cname][2]["w"]), to_um(DEV[cname][2]["l"])
    xs = sum(bottom_pts[net]) / len(bottom_pts[net])                # on the track, at its middle
    xc, yc = xs + 5.5, y_cap - 0.6 - cl
    DR.pcell("cmim", xc, yc, {"w": f"{cw:g}u", "l": f"{cl:g}u"})
    yt = yc + cl - 2.0
    rect("tm1", xc - 6.5, yt - 1.0, xc + 1.0, yt + 1.0)
    rect("tv1", xc - 5.71, yt - 0.21, xc - 5.29, yt + 0.21)
    rect("m5", xc - 6.0, yt - 0.5, xc - 5.0, yt + 0.5)
    via(xs, yt, "m4", "v4", "m5")
    wire("m4", net, xs - 0.5, yt - 0.15, xs + 0.5, ytrack[net] + 0.5)
    cuts("v3", xs - 0.5, ytrack[net] - 0.5, xs + 0.5, ytrack[net] + 0.5)
    rect("m5", xc + cw, yc + 1.0, xv + 0.3, yc + 2.0)
    via(xv, yc + 1.5, "m4", "v4", "m5")
    via(xv, yc + 1.5, "m3", "v3", "m4")
    rect("m4", xv - 0.25, yc + 1.25, xv + 0.25, yc + 1.75)          # a lone Metal4 pad needs 0.144 um2
    v2(xv, yc + 1.5, "VSS")
    vss_low = min(vss_low, yc + 1.3)
    y_cap = yc - 0.6 - 2.0

# ---- the p+ rings joined at the right edge (Metal2 over their right sides), on to the MIMs' VSS ----
for y in (R0[0] + 0.3, R0[1] - 0.3, r1_in - 0.3, r1_top - 0.3, r2_in - 0.3, r2_top - 0.3):
    v1(xv, y, "VSS")
wire("m2", "VSS", xv - 0.3, vss_low, xv + 0.3, vss_top)

# ---- the top channel's tracks (the drains' points are in now) and the bottom channel's ----
for pts, tracks in ((top_pts, TOP_TRACKS), (bottom_pts, BOTTOM_TRACKS)):
    for net in tracks:
        xs = pts[net]
        y = ytrack[net]
        x1, x2, h = min(xs) - 0.5, max(xs) + 0.5, tw[net] / 2
        if net == "VLAD":
            x2 = max(x2, ring_x2)
            DR.label("m3", "VLAD", ring_x2 - 3.0, y - h, ring_x2, y + h)
        wire("m3", net, x1, y - h, x2, y + h)


# ---- my own check of the wires I drew: no two nets touch or come closer than 0.25 um on one metal ----
def check():
    bad = []
    for layer, shapes in SHAPES.items():
        shapes = sorted(shapes)
        for i, a in enumerate(shapes):
            for b in shapes[i + 1:]:
                if b[0] > a[2] + 0.25:
                    break
                if a[4] != b[4] and b[1] < a[3] + 0.25 and a[1] < b[3] + 0.25 and b[0] < a[2] + 0.25:
                    bad.append((layer, a, b))
    for item in bad[:20]:
        print("too close:", item)
    assert not bad, f"{len(bad)} pairs of wires of two nets too close"


check()
DR.write(OUT)
box = DR.top.dbbox()
print(f"array {2 * ring_x2:.1f} um x {R0[1] - R0[0]:.1f} um (its ring); cell {box.width():.1f} x {box.height():.1f} um"
      f" = {box.width() * box.height():.0f} um2")
PNG = globals().get("png")
if PNG:
    picture(OUT, PNG)
