"""Tests of layout/wells.py: the kit's figures, the junction's capacitance, and wells drawn here named and added to
a hand-written extraction (tests/cases/wells_extracted.spice)."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402
import wells  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "wells.py"
CASE = Path(__file__).resolve().parent / "cases" / "wells_extracted.spice"
# the VDDA well: 10 x 20 um (200 um2, 60 um of edge), its tap labelled VDDA on Metal1, a 1 x 4 um PMOS gate;
# the unlabelled well: 8 x 8 um (64 um2, 32 um), its tap on no label, a 1 x 2 um gate (the case's x1_tail)
LABELLED = [("NWell", 0, 0, 10, 20), ("Activ", 1, 1, 2, 2), ("Cont", 1.4, 1.4, 1.6, 1.6), ("Metal1", 1, 1, 3, 3),
            ("Activ", 4, 5, 8, 9), ("pSD", 3.8, 4.8, 8.2, 9.2), ("GatPoly", 5.5, 4, 6.5, 10)]
UNLABELLED = [("NWell", 20, 0, 28, 8), ("Activ", 21, 1, 22, 2),
              ("Activ", 23, 3, 27, 5), ("pSD", 22.8, 2.8, 27.2, 5.2), ("GatPoly", 24.5, 2, 25.5, 6)]
BIAS = ["--bias", "VDDA=3.0:3.6", "--bias", "x1_tail=1:2"]


def gds(tmp_path, shapes, labels=(("Metal1", "VDDA", 2.5, 2.5),), name="case.gds"):
    """One top cell with boxes (layer name, x1, y1, x2, y2 in um) and text labels on a layer's datatype 25."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(rules.LAYERS[layer][0], 25)).insert(db.DText(text, db.DTrans(x, y)))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def kit_model(text, name):
    """{parameter: value} of a .model in the kit's diodes.lib, its expressions taken at xds = 0."""
    match = re.search(rf"^\.model {name} d(.*?)(?=^\s*$|^\.model|^\.ends)", text, re.M | re.S)
    assert match, name
    body = " ".join(line.lstrip("+") for line in match[1].splitlines())
    values = {}
    for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", body):
        value = value.strip("'").replace("xds", "0")
        values[key] = eval(value, {"__builtins__": {}}, {"sqrt": math.sqrt})   # the kit's arithmetic only
    return values


def test_figures_are_the_kits():
    lib = Path(os.path.expandvars(wells.KIT_FILE.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))))
    text = lib.read_text()
    sub = re.search(r"^\.subckt ddnwpsub .*?^\.ends ddnwpsub", text, re.M | re.S)[0]
    area, corner = kit_model(sub, "doutcaparea_mod"), kit_model(sub, "doutcapcorner_mod")
    assert area["cj"] == pytest.approx(wells.AREA[1], rel=1e-9)
    assert area["mj"] == pytest.approx(wells.AREA[2], rel=1e-9)
    assert area["vj"] == pytest.approx(wells.AREA[3], rel=1e-9)
    assert area["cjsw"] == pytest.approx(wells.EDGE[1], rel=1e-9)
    assert area["mjsw"] == pytest.approx(wells.EDGE[2], rel=1e-9)
    assert area["php"] == pytest.approx(wells.EDGE[3], rel=1e-9)
    assert corner["cjsw"] == pytest.approx(wells.CORNER[1], rel=1e-9)
    assert corner["mjsw"] == pytest.approx(wells.CORNER[2], rel=1e-9)
    assert corner["php"] == pytest.approx(wells.CORNER[3], rel=1e-9)
    assert "cj" not in corner                     # its area term holds no capacitance
    assert area["tnom"] == corner["tnom"] == 27
    corner_line = rf"^doutcapcorner bn NWell doutcapcorner_mod area=1.0e-10 pj=mf\*{wells.CORNER_UM:g}\s*$"
    assert re.search(corner_line, sub, re.M)
    assert re.search(r"^doutcaparea bn NWell doutcaparea_mod area=mf\*abus pj=mf\*pbs\s*$", sub, re.M)


@pytest.mark.parametrize("area, edge, bias, ff", [(939.64, 123.2, 1.3, 81.8), (939.64, 123.2, 2.6, 68.3),
                                                   (1152.90, 151.48, 3.0, 79.9), (1152.90, 151.48, 3.6, 75.8)])
def test_small_signal_capacitance_is_ngspices(area, edge, bias, ff):
    # ngspice AC at 1 MHz on the kit's ddnwpsub diodes at 27 C, the core's two wells (doc/sizing.md, H3 table)
    assert wells.capacitance(area, edge, bias, bias) * 1e15 == pytest.approx(ff, abs=0.06)


def test_range_capacitance_is_the_mean_over_the_range():
    low, high, steps = 1.08, 2.35, 4000
    grid = [low + (high - low) * k / steps for k in range(steps + 1)]
    caps = [wells.capacitance(939.64, 123.2, v, v) for v in grid]
    mean = sum((a + b) / 2 for a, b in zip(caps, caps[1:])) / steps
    value = wells.capacitance(939.64, 123.2, low, high)
    assert value == pytest.approx(mean, rel=1e-6)
    assert caps[-1] < value < caps[0]              # reverse bias narrows the junction
    assert value * 1e15 == pytest.approx(76.83, abs=0.01)


def test_area_edge_and_corner_parts_add():
    zero = wells.capacitance(0.0, 0.0, 0.0, 0.0)
    assert zero == pytest.approx(wells.CORNER[1] * wells.CORNER_UM)
    assert wells.capacitance(100.0, 0.0, 0.0, 0.0) - zero == pytest.approx(100 * wells.AREA[1])
    assert wells.capacitance(0.0, 10.0, 0.0, 0.0) - zero == pytest.approx(10 * wells.EDGE[1])


def test_forward_bias_fails():
    with pytest.raises(wells.WellError):
        wells.capacitance(100.0, 40.0, -0.5, 1.0)


@pytest.mark.parametrize("text, value", [("9u", 9e-6), ("1.2e-6", 1.2e-6), ("0.34p", 0.34e-12), ("3meg", 3e6),
                                         ("10", 10.0), ("2.5", 2.5), ("1e15", 1e15)])
def test_spice_numbers(text, value):
    assert wells.number(text) == pytest.approx(value)


def test_reads_the_extraction():
    cell, nodes, gates = wells.read_extraction(CASE.read_text())
    assert cell == "wells_cell"
    assert {"A", "B", "OUT", "VDDA", "VSS", "x1_tail", "x1_other", "x1_d"} <= nodes
    assert gates == pytest.approx({"VDDA": 4.0, "x1_tail": 2.0, "x1_other": 6.0})


def test_measures_each_well(tmp_path):
    found = wells.measure(gds(tmp_path, LABELLED + UNLABELLED))
    assert len(found) == 2
    by_label = {label: (area, edge, gate) for _, label, area, edge, gate, _ in found}
    assert by_label["VDDA"] == pytest.approx((200.0, 60.0, 4.0))
    assert by_label[None] == pytest.approx((64.0, 32.0, 2.0))


def test_writes_each_well_with_its_net(tmp_path):
    out = tmp_path / "out.spice"
    result = run(gds(tmp_path, LABELLED + UNLABELLED), CASE, out, *BIAS)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("* Generated by layout/wells.py")
    caps = {m[1]: (m[2], float(m[3])) for m in re.finditer(r"^Cnw\d+ (\S+) (\S+) (\S+)$", text, re.M)}
    assert caps["VDDA"][0] == "VSS" and caps["x1_tail"][0] == "VSS"
    assert caps["VDDA"][1] == pytest.approx(wells.capacitance(200.0, 60.0, 3.0, 3.6), rel=1e-5)
    assert caps["x1_tail"][1] == pytest.approx(wells.capacitance(64.0, 32.0, 1.0, 2.0), rel=1e-5)
    assert 0 < caps["x1_tail"][1] < caps["VDDA"][1]
    lines = text.splitlines()
    assert lines[-1] == ".ends wells_cell"
    assert [line for line in lines if not line.startswith("*") and not line.startswith("Cnw")] == \
        [line for line in CASE.read_text().splitlines() if not line.startswith("*")]
    assert "on x1_tail: 64.00 um2, 32.00 um" in result.stdout


def test_a_reversed_range_is_the_same_range(tmp_path):
    out = tmp_path / "out.spice"
    assert run(gds(tmp_path, LABELLED + UNLABELLED), CASE, out, "--bias", "VDDA=3.6:3.0",
               "--bias", "x1_tail=2:1").returncode == 0
    value = float(re.search(r"^Cnw\d+ VDDA VSS (\S+)$", out.read_text(), re.M)[1])
    assert value == pytest.approx(wells.capacitance(200.0, 60.0, 3.0, 3.6), rel=1e-5)


def failing(tmp_path, gds_path, netlist, *args):
    out = tmp_path / "out.spice"
    result = run(gds_path, netlist, out, *args)
    assert result.returncode == 2
    assert not out.exists()
    return result.stderr


def variant(tmp_path, old, new):
    path = tmp_path / "variant.spice"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_an_unlabelled_well_with_no_equal_gate_area_fails(tmp_path):
    netlist = variant(tmp_path, "+ l=1u m=2", "+ l=1u m=3")
    assert "matches 0 PMOS bulk nets" in failing(tmp_path, gds(tmp_path, LABELLED + UNLABELLED), netlist, *BIAS)


def test_two_nets_of_the_same_gate_area_fail(tmp_path):
    netlist = variant(tmp_path, "x1_other x1_other sg13_lv_pmos w=6u", "x1_other x1_other sg13_lv_pmos w=2u")
    assert "matches 2 PMOS bulk nets" in failing(tmp_path, gds(tmp_path, LABELLED + UNLABELLED), netlist, *BIAS)


def test_a_label_that_is_no_net_fails(tmp_path):
    labels = (("Metal1", "VDDX", 2.5, 2.5),)
    assert "VDDX" in failing(tmp_path, gds(tmp_path, LABELLED + UNLABELLED, labels), CASE, *BIAS)


def test_a_well_with_no_bias_fails(tmp_path):
    assert "x1_tail" in failing(tmp_path, gds(tmp_path, LABELLED + UNLABELLED), CASE, "--bias", "VDDA=3:3.6")


def test_a_bias_for_no_well_fails(tmp_path):
    assert "x1_other" in failing(tmp_path, gds(tmp_path, LABELLED + UNLABELLED), CASE, *BIAS,
                                 "--bias", "x1_other=1:2")


def test_a_garbled_bias_fails(tmp_path):
    failing(tmp_path, gds(tmp_path, LABELLED + UNLABELLED), CASE, "--bias", "VDDA=3", "--bias", "x1_tail=1:2")


def test_an_untapped_well_fails(tmp_path):
    shapes = LABELLED + [s for s in UNLABELLED if s != ("Activ", 21, 1, 22, 2)]
    assert "no n+ tap" in failing(tmp_path, gds(tmp_path, shapes), CASE, "--bias", "VDDA=3:3.6")


def test_a_missing_substrate_net_fails(tmp_path):
    failing(tmp_path, gds(tmp_path, LABELLED + UNLABELLED), CASE, *BIAS, "--substrate", "SUB")


def test_missing_files_fail(tmp_path):
    failing(tmp_path, tmp_path / "none.gds", CASE, *BIAS)
    failing(tmp_path, gds(tmp_path, LABELLED + UNLABELLED), tmp_path / "none.spice", *BIAS)


def test_an_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a GDS file")
    failing(tmp_path, path, CASE, *BIAS)


def test_a_garbled_extraction_fails(tmp_path):
    no_subckt = variant(tmp_path, ".subckt wells_cell", "* subckt wells_cell")
    failing(tmp_path, gds(tmp_path, LABELLED + UNLABELLED), no_subckt, *BIAS)
    two = tmp_path / "two.spice"
    two.write_text(CASE.read_text() * 2)
    failing(tmp_path, gds(tmp_path, LABELLED + UNLABELLED), two, *BIAS)
    no_width = variant(tmp_path, "w=4u l=1u", "l=1u")
    failing(tmp_path, gds(tmp_path, LABELLED + UNLABELLED), no_width, *BIAS)
