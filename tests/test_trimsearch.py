"""Tests of the trim bench's search deck (iselda/trimsearch.py): order, levels, and failure on bad runs."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from iselda import trimsearch

ROOT = Path(__file__).resolve().parent.parent


def alters(text):
    return re.findall(r"(?m)^\s*alter (\w+) dc = (\S+)", text)


def test_search_follows_the_logic_order():
    text = trimsearch.deck("h.spice", "n.spice", 1.2, 27.0)
    order = [name for name, _ in alters(text)]
    # CAL on, sign, then magnitude MSB first (each may be cleared again), CAL off at the end
    assert order[0] == "vcal" and order[1] == "vt4"
    tried = [name for name in order if name in ("vt3", "vt2", "vt1", "vt0")]
    assert tried[::2] == ["vt3", "vt2", "vt1", "vt0"]
    assert order[-1] == "vcal" and alters(text)[-1][1] == "0"


def test_levels_follow_vddl_and_code_128():
    text = trimsearch.deck("h.spice", "n.spice", 1.08, -40.0)
    assert "set vhi = 1.08" in text and "set half = 0.54" in text
    assert re.search(r"(?m)^Vd7 d7_s 0 1.08$", text)
    assert all(re.search(rf"(?m)^Vd{bit} d{bit}_s 0 0$", text) for bit in range(7))


def test_other_temperature_is_the_far_end():
    assert trimsearch.other_temp(-40) == 105
    assert trimsearch.other_temp(27) == 105
    assert trimsearch.other_temp(105) == -40


@pytest.mark.parametrize("temp, sweep", [(27.0, "dc temp 27 105 78"), (-40.0, "dc temp -40 105 145"),
                                         (105.0, "dc temp 105 -40 -145")])
def test_offset_and_drift_are_one_temperature_sweep(temp, sweep):
    """CAL off at the code found, then one DC sweep of the temperature from the corner's to the far end in one
    step: the offset is its first point, the drift its second (which starts from the first's solution)."""
    text = trimsearch.deck("h.spice", "n.spice", 1.2, temp)
    control = text.split("\n.control\n")[1]
    assert control.count("\ndc temp ") == 1 and f"\n{sweep}\n" in control
    assert control.index("\nalter vcal dc = 0\n") < control.index(sweep)
    assert "let offset_mv = (v(vout)[0] - v(xdut.vlad)[0]) * 1e3" in control
    assert "let offset_drift_mv = (v(vout)[1] - v(xdut.vlad)[1]) * 1e3" in control
    assert control.index(sweep) < control.index("print offset_mv") < control.index("print offset_drift_mv")
    # no second analysis at the far end, and the corner's temperature is not set again
    assert "option temp" not in control and control.count("\nop\n") == 6


@pytest.mark.parametrize("temp, offset, drift", [(27.0, 500.0, 1e3 / 2.78), (105.0, 1e3 / 2.78, 1e3 / 1.33)])
def test_offset_and_drift_known_answer(tmp_path, temp, offset, drift):
    """finish_lines on a stand-in die: VOUT at 1 V, VLAD from a divider of 1 kohm over 1 kohm whose lower
    resistor has tc1 = 0.01/K (1.78 kohm at 105 C, 0.33 kohm at -40 C). offset_mv = VOUT - VLAD at the
    corner's temperature, offset_drift_mv at the far end; sign 1 and magnitude 5 give trim code -5."""
    lines = ["* stand-in die for the trim bench's last lines", "Vcal cal 0 1.2", "Vout vout 0 1",
             ".subckt die out", "R1 out vlad 1k", "R2 vlad 0 1k tc1=0.01", ".ends die", "xdut vout die",
             ".control", "set sign = 1", "set mag = 5", *trimsearch.finish_lines(temp), ".endc", ".end"]
    path = tmp_path / "finish.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and not trimsearch.error_lines(done.stdout + done.stderr), done.stdout + done.stderr
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))
    assert float(found["offset_mv"]) == pytest.approx(offset, abs=1e-3)
    assert float(found["offset_drift_mv"]) == pytest.approx(drift, abs=1e-3)
    assert float(found["trim_code"]) == -5


def test_every_analysis_goes_to_gmin_stepping_at_once():
    """noopiter and the gmin factor are set before the first analysis (the pretrim op), so they hold for the
    search's ops and the temperature sweep too."""
    control = trimsearch.deck("h.spice", "n.spice", 1.2, 27.0).split("\n.control\n")[1]
    first = control.index("\nop\n")
    assert -1 < control.index("\noption noopiter\n") < first
    assert -1 < control.index("\noption gminfactor=3\n") < first
    assert control.index("\noption rshunt=1e12\n") < first


def test_a_failed_run_fails(tmp_path):
    """A header that ngspice cannot read gives no figures, and the bench must exit non-zero."""
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.lib\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27",
           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "PATH": "/usr/local/bin:/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "iselda.trimsearch"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no" in done.stderr and "trim.log" in done.stderr


def test_missing_environment_fails():
    done = subprocess.run([sys.executable, "-m", "iselda.trimsearch"], cwd=ROOT, env={"PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_trim_deck_runs_the_shared_search():
    """The trim bench and the rtlmatch bench run one search (search_lines), which prints the signed code."""
    lines = trimsearch.search_lines(1.2)
    assert "\n".join(lines) in trimsearch.deck("h.spice", "n.spice", 1.2, 27.0)
    assert lines[-2:] == ["let search_code = $mag * (1 - 2 * $sign)", "print search_code"]


def test_error_lines():
    text = "Circuit: trim\npretrim_mv = 0.5\nError: no convergence in op\n  error on line 3\nno errors here\n"
    assert len(trimsearch.error_lines(text)) == 2
    assert trimsearch.error_lines("pretrim_mv = 0.5\nwarning: something\n") == []


def test_an_error_line_fails_though_figures_are_printed(tmp_path):
    """ngspice that exits 0 and prints every figure, but also an error line (a failed operating point whose
    vectors keep the earlier values): the bench must exit non-zero and print no figure."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'pretrim_mv = 0.5'\necho 'Error: op failed'\necho 'offset_mv = 0.1'\n"
                                  "echo 'trim_code = 2'\necho 'offset_drift_mv = 0.2'\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "27",
           "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "PATH": f"{fake}:/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "iselda.trimsearch"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "error line" in done.stderr
    assert "offset_mv" not in done.stdout
    # the same run without the error line passes and prints the four figures
    (fake / "ngspice").write_text("#!/bin/sh\necho 'pretrim_mv = 0.5'\necho 'offset_mv = 0.1'\n"
                                  "echo 'trim_code = 2'\necho 'offset_drift_mv = 0.2'\nexit 0\n")
    done = subprocess.run([sys.executable, "-m", "iselda.trimsearch"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "offset_mv = 0.1" in done.stdout
