"""Tests of the rtlmatch bench (iselda/rtlmatch.py): the deck it makes from bench/full.sp, and its figures."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from iselda import cosim, rtlmatch, trimsearch

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def text(tmp_path_factory):
    return rtlmatch.deck("/h/header.spice", "/h/cells.spice", 3.0, 1.08, tmp_path_factory.mktemp("rtlmatch"))


def test_equal_codes_give_zero():
    result = rtlmatch.figures((CASES / "rtlmatch_equal.log").read_text())
    assert result["search_code"] == -10 and result["rtl_code"] == -10 and result["code_diff"] == 0
    assert result["pretrim_mv"] == -1.234


def test_unequal_codes_give_their_distance_in_both_orders():
    result = rtlmatch.figures((CASES / "rtlmatch_differ.log").read_text())
    assert result["code_diff"] == 5
    swapped = (CASES / "rtlmatch_differ.log").read_text().replace("search_code", "x").replace("rtl_code", "search_code")
    assert rtlmatch.figures(swapped.replace("x =", "rtl_code ="))["code_diff"] == 5


@pytest.mark.parametrize("case", ["rtlmatch_garbled.log", "rtlmatch_no_done.log"])
def test_garbled_or_unfinished_run_fails(case):
    with pytest.raises(rtlmatch.BenchError):
        rtlmatch.figures((CASES / case).read_text())


def test_missing_or_repeated_figure_fails():
    text = (CASES / "rtlmatch_equal.log").read_text()
    with pytest.raises(rtlmatch.BenchError):
        rtlmatch.figures(text.replace("rtl_code", "rtl_cod"))
    with pytest.raises(rtlmatch.BenchError):
        rtlmatch.figures(text + "search_code = 1\n")
    with pytest.raises(rtlmatch.BenchError):
        rtlmatch.figures(text.replace("-1.000000e+01\nNote", "2.5\nNote"))


def test_transient_on_the_bridges_then_the_search_on_its_sources(text):
    control = text.split("\n.control\n")[1]
    search = "\n".join(trimsearch.search_lines(1.08))
    assert search in control
    # the logic's transient runs first (d_cosim starts Icarus once a process), then sel = 1 and the search
    assert control.index("tran 1n") < control.index("alter vsel dc = 1") < control.index(search)
    # the transient as full.sp runs it; the trim bench's 1 Tohm shunts only for the search
    assert control.index("tran 1n") < control.index("option rshunt=1e12") < control.index(search)
    assert re.search(r"(?m)^Vsel sel 0 0$", text)
    assert "\n.tran" not in text and text.count(".control") == 1


def test_every_logic_pin_has_a_selector_before_its_kit_buffer(text):
    for bridge, pin, search in rtlmatch.PINS:
        assert re.search(rf"(?m)^B{pin}_x {pin}_x 0 V = v\(sel\) > 0.5 \? v\({search}\) : v\({bridge}\)$", text)
        assert re.search(rf"(?m)^x\w+ {pin}_x {pin} vddl 0 full_logic_in$", text)
        assert not re.search(rf"(?m)^x\w+ {bridge} {pin} ", text)
    # code 128: D7 high, the other data bits low, CAL and trim from 0 V
    assert "Vd7 d7_s 0 {vddl*1}" in text and "Vd0 d0_s 0 {vddl*0}" in text
    assert "Vcal cal_s 0 0" in text and "Vt4 trim4_s 0 0" in text


def test_sources_keep_full_sp_ramp_and_take_the_corner_levels_for_the_search(text):
    assert re.search(r"(?m)^VDDA vdda 0 PWL\(0 0 \{tramp\} \{vdd\}\)$", text)
    control = text.split("\n.control\n")[1]
    for line in ("alter vdda dc = 3", "alter vddl dc = 1.08", "alter vrh dc = 1.58", "alter vrl dc = 0.3",
                 "alter vibs dc = 3", "alter ib dc = 10u"):
        assert line in control.split("\n")
        assert control.index(line) < control.index("alter vcal dc")


def test_corner_supplies_come_from_the_header(text):
    assert not re.search(r"(?m)^\.param vdd=", text)
    assert text.index(".include /h/header.spice") < text.index(".include /h/cells.spice")
    assert "$ROOT" not in text


def test_deck_names_the_logic_in_its_run_folder(tmp_path):
    """No absolute path in sim_args (ngspice lowercases it): the logic is copied into the run folder."""
    text = rtlmatch.deck("/h/header.spice", "/h/cells.spice", 3.0, 1.08, tmp_path)
    assert re.findall(r"sim_args=\[(.*?)\]", text) == [f'"{cosim.LOGIC}"']
    assert "/build/iselda_cal.vvp" not in text
    assert (tmp_path / cosim.LOGIC).read_bytes() == (ROOT / "build/iselda_cal.vvp").read_bytes()


def test_a_full_sp_without_its_pins_fails(tmp_path, monkeypatch):
    broken = tmp_path / "full.sp"
    broken.write_text((ROOT / "bench/full.sp").read_text().replace("xt2 t2_b trim2", "xt2 t2_b trimX"))
    monkeypatch.setattr(rtlmatch, "FULL", broken)
    with pytest.raises(rtlmatch.BenchError):
        rtlmatch.deck("h", "n", 3.3, 1.2, tmp_path)


def test_a_failed_run_fails(tmp_path):
    """A header that ngspice cannot read gives no figures, and the bench must exit non-zero."""
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.lib\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDL": "1.2", "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(netlist), "PATH": "/usr/local/bin:/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "iselda.rtlmatch"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "rtlmatch.log" in done.stderr
