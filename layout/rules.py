"""The project's own measure of some IHP SG13G2 rules on a GDS (the drawn core's, build/gds/iselda_core.gds).

Usage: python3 layout/rules.py FILE.gds

- lu_b: N+ Activ outside an n-well (Activ with no pSD and no NWell) that lies farther than 20 um from every
  substrate tie (p+ Activ outside an n-well); the count of such areas, each a merged piece.
- mN_e (Metal1..Metal5): spacings under 0.22 um (Metal1) or 0.24 um (Metal2..5) beside a line wider than
  0.3 um (Metal1) or 0.39 um (Metal2..5), over a parallel run above 1 um.
- mN_f (Metal1..Metal5): spacings under 0.6 um beside a line wider than 10 um, over a run above 10 um.
- tm2_wide: spacings under 5 um on TopMetal2 beside a line wider than 5 um, over a run above 50 um.
- nw_b1: pairs of n-wells on different nets closer than 1.80 um (Euclidean). A well's net is found from its
  n+ taps (Activ in NWell without pSD, less GatPoly) up through Cont, Metal1, Via1, ..., TopMetal2, named by
  the text labels on those metals (and on NWell); no net is ever joined through p+ Activ, a transistor's
  channel, poly, a metal resistor (the metal's res mark) or a TopVia1 on MIM. Nets that carry one label name are one net (joined where the labels are, as LVS takes
  them); an unlabelled net is a net of its own, and so is a well with no tap: neither passes by being
  unnamed.
- nw_untapped: n-wells with no n+ tap at all (a floating well).
The metal spacing counts are of edge pairs (one a side of a wide line), nw_b1's of pairs of wells. Prints
`name = value` lines, then `violations: NAME ...` when a count is not zero; exits 0 when every count is zero,
1 on a violation, 2 on a missing or unreadable file.
"""
import os
import sys

import klayout.db as db

# GDS layer/datatype of the drawn layers, as the kit's $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
# names them (tests/test_rules.py compares them with that file)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0)}
# the conductors from an n-well's tap upwards, each touching the next
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2"]
# layers whose text labels name a net (GDS datatype 25, the kit's .text purpose, as its LVS deck reads them)
LABELLED = ["NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
TEXT_DATATYPE = 25
# a metal under its layer's resistor mark (datatype 29, the kit's .res purpose) is a resistor, not a wire;
# a TopVia1 on MIM reaches the capacitor's top plate, not Metal5 (as the kit's decks take them)
RES_DATATYPE = 29
# SG13G2 layout rules, section 5.1 NWell: NW.b1, least PWell width between NWell regions on different nets,
# 1.80 um (NW.b, 0.62 um, is the space between wells on one net; the kit's DRC deck checks both on its own
# nets, which join a PMOS's source and drain through its Activ)
NW_B1_UM = 1.80
LU_B_UM = 20.0
# layer: (width above which a line is wide, least space beside it, run above which the rule holds), in um
WIDE = {"Metal1": (0.3, 0.22, 1.0), "Metal2": (0.39, 0.24, 1.0), "Metal3": (0.39, 0.24, 1.0),
        "Metal4": (0.39, 0.24, 1.0), "Metal5": (0.39, 0.24, 1.0)}
WIDER = (10.0, 0.6, 10.0)          # on Metal1..Metal5
TOP2 = (5.0, 5.0, 50.0)            # on TopMetal2


def region(layout, name):
    layer = layout.find_layer(*LAYERS[name])
    if layer is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(layer)).merged()


def lu_b(layout):
    """Pieces of N+ Activ outside an n-well that lie farther than 20 um from every p+ substrate tie."""
    activ, psd, nwell = region(layout, "Activ"), region(layout, "pSD"), region(layout, "NWell")
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    reach = ties.sized(int(round(LU_B_UM / layout.dbu)))
    return (nplus - reach).merged().count()


def wide_space(layout, name, width, space, run):
    """Edge pairs closer than `space` with a parallel run above `run`, one edge on a line wider than `width`."""
    metal = region(layout, name)
    dbu = layout.dbu
    wide = metal.sized(-int(round(width / 2 / dbu))).sized(int(round(width / 2 / dbu))) & metal
    if wide.is_empty():
        return 0
    wide_edges = wide.edges()
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Euclidian, None,
                              int(round(run / dbu)) + 1, None)
    count = 0
    for pair in pairs.each():
        if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            count += 1
    return count


def well_nets(layout):
    """[(well polygon, net key, net name)] for each merged n-well; the key is equal for wells on one net."""
    flat = layout.dup()
    top = flat.top_cell()
    flat.flatten(top.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))

    def layer(name, datatype=None):
        ld = (LAYERS[name][0], LAYERS[name][1] if datatype is None else datatype)
        index = flat.find_layer(*ld)
        if index is None:
            index = flat.layer(*ld)          # an empty layer
        if datatype == TEXT_DATATYPE:
            return l2n.make_text_layer(index, f"{name}_text")
        return l2n.make_layer(index, name if datatype is None else f"{name}_{datatype}")

    nwell, activ, psd, poly = layer("NWell"), layer("Activ"), layer("pSD"), layer("GatPoly")
    tap = (activ & nwell) - psd - poly
    l2n.register(tap, "tap")
    stack = {}
    for name in STACK:
        stack[name] = layer(name)
        if name.startswith(("Metal", "TopMetal")):
            stack[name] = stack[name] - layer(name, RES_DATATYPE)
            l2n.register(stack[name], f"{name}_conductor")
        elif name == "TopVia1":
            stack[name] = stack[name] - layer("MIM")
            l2n.register(stack[name], f"{name}_conductor")
    l2n.connect(nwell)
    l2n.connect(tap)
    l2n.connect(nwell, tap)
    l2n.connect(tap, stack["Cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(stack[lower])
        l2n.connect(stack[lower], stack[upper])
    l2n.connect(stack[STACK[-1]])
    for name in LABELLED:
        l2n.connect(nwell if name == "NWell" else stack[name], layer(name, TEXT_DATATYPE))
    l2n.extract_netlist()

    # one net for all label names that meet on a net (a net with two names is a short: one net)
    parent = {}

    def root(name):
        while parent.setdefault(name, name) != name:
            name = parent[name]
        return name
    circuit = l2n.netlist().top_circuit()
    nets = [net for net in circuit.each_net()] if circuit else []
    for net in nets:
        names = [n for n in net.name.split(",") if n] if net.name else []
        for name in names[1:]:
            parent[root(name)] = root(names[0])
    wells = []
    for net in nets:
        shapes = l2n.shapes_of_net(net, nwell, True)
        if shapes.is_empty():
            continue
        names = [n for n in net.name.split(",") if n] if net.name else []
        key = ("label", root(names[0])) if names else ("net", net.cluster_id)
        tapped = not l2n.shapes_of_net(net, tap, True).is_empty()
        for polygon in shapes.merged().each():
            wells.append((polygon, key, tapped))
    if nwell.merged().count() != len(wells):
        raise RuntimeError("an n-well was left without a net")
    return wells


def nw_b1(layout):
    """(pairs of n-wells on different nets closer than NW.b1, n-wells with no n+ tap)."""
    wells = well_nets(layout)
    space = int(round(NW_B1_UM / layout.dbu))
    close = 0
    for i, (first, key1, _) in enumerate(wells):
        for second, key2, _ in wells[i + 1:]:
            if key1 != key2 and not db.Region(first).separation_check(db.Region(second), space).is_empty():
                close += 1
    return close, sum(1 for _, _, tapped in wells if not tapped)


def measure(path):
    """{name: count} for the GDS at path; raises OSError or RuntimeError when it can't be read."""
    if not os.path.isfile(path):
        raise OSError(f"no such file: {path}")
    layout = db.Layout()
    layout.read(path)
    if layout.top_cell() is None:
        raise RuntimeError(f"no single top cell in {path}")
    counts = {"lu_b": lu_b(layout)}
    for index, name in enumerate(WIDE, start=1):
        counts[f"m{index}_e"] = wide_space(layout, name, *WIDE[name])
    for index, name in enumerate(WIDE, start=1):
        counts[f"m{index}_f"] = wide_space(layout, name, *WIDER)
    counts["tm2_wide"] = wide_space(layout, "TopMetal2", *TOP2)
    counts["nw_b1"], counts["nw_untapped"] = nw_b1(layout)
    return counts


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py FILE.gds", file=sys.stderr)
        return 2
    try:
        counts = measure(argv[1])
    except Exception as error:         # a file that can't be read is a failed measure, never a pass
        print(f"rules.py: can't read {argv[1]}: {error}", file=sys.stderr)
        return 2
    for name, value in counts.items():
        print(f"{name} = {value}")
    failed = [name for name, value in counts.items() if value]
    if failed:
        print("violations: " + " ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
