"""The project's own measure of two IHP SG13G2 rules on a GDS (the drawn core's, build/gds/iselda_core.gds).

Usage: python3 layout/rules.py FILE.gds

- lu_b: N+ Activ outside an n-well (Activ with no pSD and no NWell) that lies farther than 20 um from every
  substrate tie (p+ Activ outside an n-well); the count of such areas, each a merged piece.
- mN_e (Metal1..Metal5): spacings under 0.22 um (Metal1) or 0.24 um (Metal2..5) beside a line wider than
  0.3 um (Metal1) or 0.39 um (Metal2..5), over a parallel run above 1 um.
- mN_f (Metal1..Metal5): spacings under 0.6 um beside a line wider than 10 um, over a run above 10 um.
- tm2_wide: spacings under 5 um on TopMetal2 beside a line wider than 5 um, over a run above 50 um.
Each spacing count is of edge pairs (one a side of a wide line). Prints `name = value` lines, then
`violations: NAME ...` when a count is not zero; exits 0 when every count is zero, 1 on a violation, 2 on a
missing or unreadable file.
"""
import os
import sys

import klayout.db as db

# GDS layer/datatype of the drawn layers, as the kit's $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
# names them (tests/test_rules.py compares them with that file)
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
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
