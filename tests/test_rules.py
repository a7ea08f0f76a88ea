"""Tests of layout/rules.py on small layouts drawn here: each rule on both sides of each threshold."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"


def gds(tmp_path, shapes, name="case.gds", labels=(), child=(), places=()):
    """Write one top cell holding boxes (layer name, x1, y1, x2, y2 in um) and text labels (layer name, text,
    x, y: on the layer's text datatype 25), and instances at `places` (x, y) of a cell holding the boxes
    `child`; return the file's path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:       # a layer by its name, or as (layer, datatype)
        ld = rules.LAYERS[layer] if isinstance(layer, str) else layer
        top.shapes(layout.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(rules.LAYERS[layer][0], 25)).insert(db.DText(text, db.DTrans(x, y)))
    if child:
        cell = layout.create_cell("child")
        for layer, x1, y1, x2, y2 in child:
            cell.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        for x, y in places:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def test_layers_are_the_kits():
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp").read_text()
    for name, (layer, datatype) in rules.LAYERS.items():
        match = re.search(rf"<name>{name}\.drawing</name>\s*<source>(\d+)/(\d+)</source>", lyp)
        assert match, name
        assert (int(match[1]), int(match[2])) == (layer, datatype), name
    for purpose, datatype in [("text", rules.TEXT_DATATYPE), ("res", rules.RES_DATATYPE)]:
        for name in [n for n in rules.STACK if "Metal" in n] + (["NWell"] if purpose == "text" else []):
            match = re.search(rf"<name>{name}\.{purpose}</name>\s*<source>(\d+)/(\d+)</source>", lyp)
            assert match, (name, purpose)
            assert (int(match[1]), int(match[2])) == (rules.LAYERS[name][0], datatype), (name, purpose)


def tie_and_nplus(gap):
    """A p+ tie, and a 1 um N+ square whose far side lies `gap` um from the tie's edge."""
    return [("Activ", 0, 0, 1, 10), ("pSD", -0.1, -0.1, 1.1, 10.1), ("Activ", gap, 4, gap + 1, 5)]


@pytest.mark.parametrize("gap, count", [(19.9, 0), (21.5, 1)])
def test_lu_b_distance(tmp_path, gap, count):
    assert rules.measure(gds(tmp_path, tie_and_nplus(gap)))["lu_b"] == count


def test_lu_b_counts_only_the_far_part_and_ignores_wells(tmp_path):
    shapes = [("Activ", 0, 0, 1, 10), ("pSD", -0.1, -0.1, 1.1, 10.1),
              ("Activ", 5, 2, 40, 3),                                 # runs past 20 um: one far piece
              ("Activ", 30, 6, 31, 7), ("NWell", 29, 5, 32, 8),       # an n-well tap: not N+ in the p-well
              ("Activ", 50, 0, 51, 1), ("pSD", 49.9, -0.1, 51.1, 1.1)]  # p+ far away: no N+
    assert rules.measure(gds(tmp_path, shapes))["lu_b"] == 1


def test_lu_b_an_n_well_tap_is_no_tie(tmp_path):
    shapes = [("Activ", 0, 0, 1, 10), ("NWell", -1, -1, 2, 11), ("Activ", 5, 4, 6, 5)]
    assert rules.measure(gds(tmp_path, shapes))["lu_b"] == 1


def two_lines(layer, width, gap, run, long=20.0):
    """A line of `width` and beside it, `gap` away, a 0.25 um line that runs `run` um along it."""
    return [(layer, 0, 0, long, width), (layer, 1, width + gap, 1 + run, width + gap + 0.25)]


@pytest.mark.parametrize("width, gap, run, count", [
    (0.32, 0.20, 1.2, 1),      # wide, close, long run
    (0.30, 0.20, 1.2, 0),      # 0.3 um is not wider than 0.3 um
    (0.32, 0.23, 1.2, 0),      # far enough
    (0.32, 0.20, 0.9, 0),      # run too short
])
def test_metal1_wide_space(tmp_path, width, gap, run, count):
    counts = rules.measure(gds(tmp_path, two_lines("Metal1", width, gap, run)))
    assert counts["m1_e"] == count
    assert sum(v for k, v in counts.items() if k != "m1_e") == 0


@pytest.mark.parametrize("layer, key", [("Metal2", "m2_e"), ("Metal5", "m5_e")])
@pytest.mark.parametrize("width, gap, run, count", [
    (0.41, 0.22, 1.2, 1), (0.39, 0.22, 1.2, 0), (0.41, 0.25, 1.2, 0), (0.41, 0.22, 0.9, 0)])
def test_upper_metal_wide_space(tmp_path, layer, key, width, gap, run, count):
    assert rules.measure(gds(tmp_path, two_lines(layer, width, gap, run)))[key] == count


@pytest.mark.parametrize("width, gap, run, count", [
    (10.5, 0.5, 10.5, 1), (9.9, 0.5, 10.5, 0), (10.5, 0.65, 10.5, 0), (10.5, 0.5, 9.5, 0)])
def test_very_wide_space(tmp_path, width, gap, run, count):
    counts = rules.measure(gds(tmp_path, two_lines("Metal3", width, gap, run, long=30.0)))
    assert counts["m3_f"] == count
    assert counts["m3_e"] == 0


@pytest.mark.parametrize("width, gap, run, count", [
    (5.5, 4.0, 52.0, 1), (4.9, 4.0, 52.0, 0), (5.5, 5.2, 52.0, 0), (5.5, 4.0, 48.0, 0)])
def test_topmetal2_wide_space(tmp_path, width, gap, run, count):
    assert rules.measure(gds(tmp_path, two_lines("TopMetal2", width, gap, run, long=60.0)))["tm2_wide"] == count


def test_nw_b1_value_is_the_kits():
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    assert json.loads(deck.read_text())["drc_rules"]["NW_b1"] == rules.NW_B1_UM


def well(x, tap=True):
    """A 10 um x 10 um n-well from x with a 1 um n+ tap (Activ, no pSD), its contact and a Metal1 pad."""
    shapes = [("NWell", x, 0, x + 10, 10)]
    if tap:
        shapes += [("Activ", x + 4, 4, x + 5, 5), ("Cont", x + 4.42, 4.42, x + 4.58, 4.58),
                   ("Metal1", x + 4, 4, x + 5, 5)]
    return shapes


def two_wells(gap, tap=(True, True)):
    """Two wells side by side `gap` um apart; their tap pads' centres at (4.5, 4.5) and (14.5 + gap, 4.5)."""
    return well(0, tap[0]) + well(10 + gap, tap[1])


def up_to_metal3(x, y):
    """Via1, a Metal2 pad, Via2 and a Metal3 pad over a Metal1 pad centred at (x, y)."""
    return [("Via1", x - 0.1, y - 0.1, x + 0.1, y + 0.1), ("Metal2", x - 0.5, y - 0.5, x + 0.5, y + 0.5),
            ("Via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1), ("Metal3", x - 0.5, y - 0.5, x + 0.5, y + 0.5)]


def nw_counts(tmp_path, shapes, labels=(), **kw):
    counts = rules.measure(gds(tmp_path, shapes, labels=labels, **kw))
    return counts["nw_b1"], counts["nw_untapped"]


@pytest.mark.parametrize("names, count", [(("TAIL", "VDDA"), 1), (("VDDA", "TAIL"), 1), (("VDDA", "VDDA"), 0)])
def test_nw_b1_labelled_nets(tmp_path, names, count):
    """0.8 um apart: on two labelled nets a violation, on one net (one name twice) none."""
    labels = [("Metal1", names[0], 4.5, 4.5), ("Metal1", names[1], 15.3, 4.5)]
    assert nw_counts(tmp_path, two_wells(0.8), labels) == (count, 0)


@pytest.mark.parametrize("gap, count", [(0.8, 1), (1.79, 1), (1.80, 0), (2.2, 0)])
def test_nw_b1_distance(tmp_path, gap, count):
    labels = [("Metal1", "TAIL", 4.5, 4.5), ("Metal1", "VDDA", 14.5 + gap, 4.5)]
    assert nw_counts(tmp_path, two_wells(gap), labels) == (count, 0)


def test_nw_b1_diagonal_wells_measure_euclidean(tmp_path):
    """Corner to corner 1.2 um apart in x and y: 1.70 um, under 1.80 um; 1.3 um each way is 1.84 um."""
    def case(d):
        shapes = well(0) + [(layer, x1 + 10 + d, y1 + 10 + d, x2 + 10 + d, y2 + 10 + d)
                            for layer, x1, y1, x2, y2 in well(0)]
        labels = [("Metal1", "A", 4.5, 4.5), ("Metal1", "B", 14.5 + d, 14.5 + d)]
        return nw_counts(tmp_path, shapes, labels)[0]
    assert (case(1.2), case(1.3)) == (1, 0)


def test_nw_b1_one_net_through_the_stack(tmp_path):
    """Both taps climb to Metal3 and one Metal3 line joins them; the label sits on it, far from the wells."""
    shapes = two_wells(0.8) + up_to_metal3(4.5, 4.5) + up_to_metal3(15.3, 4.5) + [("Metal3", 4, 4.2, 40, 4.8)]
    assert nw_counts(tmp_path, shapes, [("Metal3", "VDDA", 39.5, 4.5)]) == (0, 0)


def test_nw_b1_two_trunks_on_metal3(tmp_path):
    """As the core labels its ports: each tap up to its own labelled Metal3 line."""
    shapes = two_wells(0.8) + up_to_metal3(4.5, 4.5) + up_to_metal3(15.3, 4.5)
    labels = [("Metal3", "TAIL", 4.5, 4.5), ("Metal3", "VDDA", 15.3, 4.5)]
    assert nw_counts(tmp_path, shapes, labels) == (1, 0)


def test_nw_b1_a_via_missing_breaks_the_net(tmp_path):
    """One Metal3 line labelled VDDA, but the right tap has no Via2: its well's net is its own."""
    shapes = (two_wells(0.8) + up_to_metal3(4.5, 4.5) + [s for s in up_to_metal3(15.3, 4.5) if s[0] != "Via2"]
              + [("Metal3", 4, 4.2, 40, 4.8)])
    assert nw_counts(tmp_path, shapes, [("Metal3", "VDDA", 39.5, 4.5)]) == (1, 0)


def pmos_joining(gap):
    """Two wells, TAIL (left) and VDDA (right), `gap` apart; in the right one a PMOS whose source is on the
    VDDA tap's Metal1 and whose drain is on the TAIL tap's: one net to a deck that joins through p+ Activ."""
    x = 10 + gap
    return two_wells(gap) + [
        ("Activ", x + 2, 7, x + 8, 8), ("pSD", x + 1.7, 6.7, x + 8.3, 8.3), ("GatPoly", x + 4.8, 6.5, x + 5.2, 8.5),
        ("Cont", x + 2.5, 7.42, x + 2.66, 7.58), ("Cont", x + 7.34, 7.42, x + 7.5, 7.58),
        ("Metal1", x + 2.3, 4, x + 2.8, 8), ("Metal1", x + 2.3, 4, x + 5, 4.5),      # source to the VDDA tap
        ("Metal1", x + 7.2, 7.2, x + 7.7, 9), ("Metal1", 4, 8.5, x + 7.7, 9),        # drain to the TAIL tap
        ("Metal1", 4, 4, 4.5, 9)]


def test_nw_b1_a_metal_resistor_is_no_wire(tmp_path):
    """One Metal1 bar across both taps, labelled once; a Metal1 resistor mark across its middle splits it."""
    shapes = two_wells(0.8) + [("Metal1", 4, 4.2, 15.8, 4.8)]
    mark = [((rules.LAYERS["Metal1"][0], rules.RES_DATATYPE), 9, 4, 11, 5)]
    labels = [("Metal1", "VDDA", 4.5, 4.5)]
    assert nw_counts(tmp_path, shapes, labels) == (0, 0)
    assert nw_counts(tmp_path, shapes + mark, labels) == (1, 0)


def test_nw_b1_topvia1_on_mim_is_no_wire(tmp_path):
    """The left tap goes up to Metal5 (a line to x = 30 at y = 8.5), the right tap to TopMetal1 (a plate
    over x = 15..30); a TopVia1 joins them at x = 29.8, unless it stands on MIM (a capacitor's top plate)."""
    def stack(x, y, upto):
        names = STACK_UP[:STACK_UP.index(upto) + 1]
        return [(name, x - 0.1, y - 0.1, x + 0.1, y + 0.1) if name.startswith(("Via", "TopVia"))
                else (name, x - 0.5, y - 0.5, x + 0.5, y + 0.5) for name in names]
    shapes = (two_wells(0.8) + stack(4.5, 4.5, "Metal5") + stack(15.3, 4.5, "TopMetal1")
              + [("Metal5", 4, 4, 5, 9), ("Metal5", 4, 8, 30.2, 9), ("TopMetal1", 15, 4, 30.2, 9),
                 ("TopVia1", 29.7, 8.4, 29.9, 8.6)])
    labels = [("Metal1", "VDDA", 4.5, 4.5)]
    assert nw_counts(tmp_path, shapes, labels) == (0, 0)
    assert nw_counts(tmp_path, shapes + [("MIM", 27, 7, 31, 10)], labels) == (1, 0)


STACK_UP = ["Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


def test_nw_b1_never_joins_through_a_pmos(tmp_path):
    labels = [("Metal1", "TAIL", 4.2, 4.2), ("Metal1", "VDDA", 14.7, 4.2)]
    assert nw_counts(tmp_path, pmos_joining(0.8), labels) == (1, 0)
    assert nw_counts(tmp_path, pmos_joining(2.2), labels) == (0, 0)


def test_nw_b1_unlabelled_nets(tmp_path):
    """Taps on no label: two separate nets count; one Metal1 bar across both taps makes one net."""
    assert nw_counts(tmp_path, two_wells(0.8)) == (1, 0)
    assert nw_counts(tmp_path, two_wells(0.8) + [("Metal1", 4, 4.2, 15.8, 4.8)]) == (0, 0)


def test_nw_b1_unlabelled_is_not_a_labelled_net(tmp_path):
    assert nw_counts(tmp_path, two_wells(0.8), [("Metal1", "VDDA", 4.5, 4.5)]) == (1, 0)


@pytest.mark.parametrize("tap", [(True, False), (False, True), (False, False)])
def test_nw_b1_a_well_with_no_tap_is_a_net_of_its_own(tmp_path, tap):
    labels = [("Metal1", "VDDA", 4.5, 4.5)] if tap[0] else []
    assert nw_counts(tmp_path, two_wells(0.8, tap), labels) == (1, tap.count(False))


def test_nw_untapped_alone_and_p_plus_is_no_tap(tmp_path):
    """A lone well with only p+ Activ in it, contacted and labelled: no n+ tap, so untapped."""
    shapes = [("NWell", 0, 0, 10, 10), ("Activ", 4, 4, 5, 5), ("pSD", 3.7, 3.7, 5.3, 5.3),
              ("Cont", 4.42, 4.42, 4.58, 4.58), ("Metal1", 4, 4, 5, 5)]
    assert nw_counts(tmp_path, shapes, [("Metal1", "VDDA", 4.5, 4.5)]) == (0, 1)


def test_nw_b1_label_on_the_well(tmp_path):
    """A label on NWell's text layer names the well."""
    labels = [("NWell", "VDDA", 1, 1), ("Metal1", "VDDA", 15.3, 4.5)]
    assert nw_counts(tmp_path, two_wells(0.8), labels) == (0, 0)


def test_nw_b1_wells_in_a_child_cell(tmp_path):
    """Wells drawn in a cell placed twice, labelled in the top cell."""
    labels = [("Metal1", "TAIL", 4.5, 4.5), ("Metal1", "VDDA", 15.3, 4.5)]
    assert nw_counts(tmp_path, [], labels, child=well(0), places=[(0, 0), (10.8, 0)]) == (1, 0)
    assert nw_counts(tmp_path, [], labels, child=well(0), places=[(0, 0), (12.2, 0)]) == (0, 0)


def test_prints_nw_b1_as_a_violation(tmp_path):
    labels = [("Metal1", "TAIL", 4.5, 4.5), ("Metal1", "VDDA", 15.3, 4.5)]
    result = subprocess.run([sys.executable, str(SCRIPT), gds(tmp_path, two_wells(0.8), labels=labels)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert "nw_b1 = 1" in lines and "nw_untapped = 0" in lines
    assert lines[-1] == "violations: nw_b1"


def test_prints_counts_and_fails_on_a_violation(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), gds(tmp_path, tie_and_nplus(21.5))],
                            capture_output=True, text=True)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert "lu_b = 1" in lines and "tm2_wide = 0" in lines
    assert lines[-1] == "violations: lu_b"


def test_clean_layout_passes(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), gds(tmp_path, tie_and_nplus(19.9))],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "lu_b = 0" in result.stdout.splitlines()
    assert "violations" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02 not a stream at all")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
