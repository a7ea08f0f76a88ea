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
    text = trimsearch.deck("h.spice", "n.spice", 1.2, 105.0)
    order = [name for name, _ in alters(text)]
    # CAL on, sign, then magnitude MSB first (each may be cleared again), CAL off at the end
    assert order[0] == "vcal" and order[1] == "vt4"
    tried = [name for name in order if name in ("vt3", "vt2", "vt1", "vt0")]
    assert tried[::2] == ["vt3", "vt2", "vt1", "vt0"]
    assert order[-1] == "vcal" and alters(text)[-1][1] == "0"


def test_levels_follow_vddl_and_code_128():
    text = trimsearch.deck("h.spice", "n.spice", 1.08, 105.0)
    assert "set vhi = 1.08" in text and "set half = 0.54" in text
    assert re.search(r"(?m)^Vd7 d7_s 0 1.08$", text)
    assert all(re.search(rf"(?m)^Vd{bit} d{bit}_s 0 0$", text) for bit in range(7))


def test_other_temperature_is_the_far_end():
    assert trimsearch.other_temp(-40) == 105
    assert trimsearch.other_temp(27) == 105
    assert trimsearch.other_temp(105) == -40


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
    assert "\n".join(lines) in trimsearch.deck("h.spice", "n.spice", 1.2, 105.0)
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
