"""Tests of iselda.plots' readers: known answers, the least-margin pick in both orders, bad or missing input."""
import subprocess
import sys
from pathlib import Path

import pytest

from iselda import plots
from iselda.plots import PlotError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def test_columns_known_answer():
    data = plots.read_columns(CASES / "plots_wrdata.txt", ["frequency", "tph"])
    assert data["frequency"] == [10.0, 1e7, 4.6e7]
    assert data["tph"] == pytest.approx([-0.054438894201, -90.0, -107.5])
    assert set(data) == {"frequency", "tph"}


@pytest.mark.parametrize("case", ["plots_wrdata_garbled.txt", "plots_wrdata_short.txt", "no_such_file.txt"])
def test_columns_bad_input_fails(case):
    with pytest.raises(PlotError):
        plots.read_columns(CASES / case, ["frequency", "tdb"])


def test_columns_missing_name_fails():
    with pytest.raises(PlotError, match="no column"):
        plots.read_columns(CASES / "plots_wrdata.txt", ["frequency", "v(vout)"])


def test_columns_one_point_fails(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" time v(vout)\n 0 0.3\n")
    with pytest.raises(PlotError, match="two points"):
        plots.read_columns(path, ["time", "v(vout)"])


def test_columns_not_finite_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(vout)\n 0 0.3\n 1e-9 nan\n")
    with pytest.raises(PlotError, match="finite"):
        plots.read_columns(path, ["time", "v(vout)"])


def test_figures_known_answer():
    figures = plots.read_figures(CASES / "plots_loop.log", ["pm_deg_code128", "ugf_mhz", "pm_deg"])
    assert figures == {"pm_deg_code128": 72.4147, "ugf_mhz": 46.18277, "pm_deg": 72.4147}


def test_figures_twice_or_missing_or_nan_fails():
    with pytest.raises(PlotError, match="different values"):
        plots.read_figures(CASES / "plots_loop_twice.log", ["pm_deg_code0"])
    with pytest.raises(PlotError, match="not printed"):
        plots.read_figures(CASES / "plots_loop.log", ["rise_ns"])
    with pytest.raises(PlotError, match="not finite"):
        plots.read_figures(CASES / "plots_loop_twice.log", ["pm_deg_code255"])


def test_figures_same_value_twice(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("v_hi                =  1.575161e+00\nrise_ns = 4.4180000000e+01\nv_hi = 1.5751610000e+00\n")
    assert plots.read_figures(path, ["v_hi", "rise_ns"]) == {"v_hi": 1.575161, "rise_ns": 44.18}


def test_least_margin_code_both_orders():
    figures = plots.read_figures(CASES / "plots_loop.log", [f"pm_deg_code{c}" for c in plots.LOOP_CODES])
    assert plots.least_margin_code(figures) == 128
    swapped = {"pm_deg_code0": 72.4147, "pm_deg_code128": 76.5029, "pm_deg_code255": 74.2978}
    assert plots.least_margin_code(swapped) == 0
    last = {"pm_deg_code0": 76.5, "pm_deg_code128": 74.3, "pm_deg_code255": 60.0}
    assert plots.least_margin_code(last) == 255


def test_trimstep_known_answer():
    offsets = plots.read_trimstep(CASES / "plots_trimstep.log")
    assert len(offsets) == 31
    assert offsets[0] == pytest.approx(-13.5)   # code -15
    assert offsets[15] == 0.0                   # code 0
    assert offsets[16] == pytest.approx(0.65)   # code +1: 0.9 - 0.25
    assert offsets[30] == pytest.approx(13.25)  # code +15


def test_trimstep_missing_code_fails():
    with pytest.raises(PlotError, match="expected -15..15"):
        plots.read_trimstep(CASES / "plots_trimstep_missing.log")


def test_core_view(tmp_path):
    extracted = tmp_path / "x"
    extracted.mkdir()
    (extracted / "cells.spice").write_text("* The cells of bench loop\n* iselda_core, extracted by Magic\n"
                                           ".subckt iselda_core INP FB OUT\n.ends\n")
    schematic = tmp_path / "s"
    schematic.mkdir()
    (schematic / "cells.spice").write_text("* The cells of bench loop\n.subckt iselda_core INP FB OUT\n"
                                           "xbuf INP FB OUT iselda_buf\n.ends\n")
    neither = tmp_path / "n"
    neither.mkdir()
    (neither / "cells.spice").write_text("* The cells of bench shifter\n.subckt iselda_lsup IN OUT\n.ends\n")
    assert plots.core_view(extracted) == "extracted core"
    assert plots.core_view(schematic) == "schematic core"
    assert plots.one_view([extracted, extracted]) == "extracted core"
    assert plots.one_view([extracted, schematic]) == "extracted core / schematic core"
    with pytest.raises(PlotError):
        plots.core_view(neither)
    with pytest.raises(PlotError):
        plots.core_view(tmp_path / "missing")


def test_typ_trim_code_sign_and_weights():
    vddl = 1.2
    # trim4 (sign), trim3..trim0: 0 0101 -> +5, 1 0101 -> -5, 0 1000 -> +8, 1 0001 -> -1
    assert plots.typ_trim_code([0, 0, 1.2, 0, 1.2], vddl) == 5
    assert plots.typ_trim_code([1.2, 0, 1.2, 0, 1.2], vddl) == -5
    assert plots.typ_trim_code([0.1, 1.1, 0.2, 0.0, 0.3], vddl) == 8
    assert plots.typ_trim_code([1.1, 0, 0, 0, 1.0], vddl) == -1


def test_script_fails_on_missing_runs(tmp_path):
    done = subprocess.run([sys.executable, "-m", "iselda.plots", str(tmp_path / "none"), str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "plots:" in done.stderr
    assert not list((tmp_path / "out").glob("*.png"))
