"""Tests of layout/rules.py on small layouts drawn here: each rule on both sides of each threshold."""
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


def gds(tmp_path, shapes, name="case.gds"):
    """Write one top cell holding boxes (layer name, x1, y1, x2, y2 in um) and return its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def test_layers_are_the_kits():
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp").read_text()
    for name, (layer, datatype) in rules.LAYERS.items():
        match = re.search(rf"<name>{name}\.drawing</name>\s*<source>(\d+)/(\d+)</source>", lyp)
        assert match, name
        assert (int(match[1]), int(match[2])) == (layer, datatype), name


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
