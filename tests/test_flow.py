"""Tests of the flow bench's report reading (iselda.flowcheck) and of its timing script (flow/sta.tcl).

Known answers come from the reports of one flow run (tests/cases/flow_*), a DRC report with two violations
from the router stopped after its first pass, and garbled, cut or missing reports that must fail; the timing
script runs on a three-cell block routed in the test (flow_tiny*), against the same paths without derate.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from iselda import flowcheck
from iselda.flowcheck import FlowReportError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


# ---- routing DRC: the router's report against the route step's metrics ----

def test_drc_report_known_answer():
    assert flowcheck.count_drc(case("flow_drc_two.rpt")) == 2
    assert flowcheck.routing_violations(case("flow_drc_two.rpt"), case("flow_route_two.json")) == 2


def test_clean_drc_report_is_empty_and_agrees_with_metrics():
    assert flowcheck.routing_violations(case("flow_drc_clean.rpt"), case("flow_route_clean.json")) == 0


def test_report_and_metrics_must_agree():
    # an empty report beside metrics that count 2 (a report cut to nothing) is an error, never 0
    with pytest.raises(FlowReportError, match="DRC report lists 0"):
        flowcheck.routing_violations(case("flow_drc_clean.rpt"), case("flow_route_two.json"))


@pytest.mark.parametrize("name", ["flow_drc_garbled.rpt", "flow_drc_cut.rpt"])
def test_garbled_drc_report_fails(name):
    with pytest.raises(FlowReportError):
        flowcheck.count_drc(case(name))


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors": "none"}',
                                  '{"detailedroute__route__drc_errors": -1}', "not json"])
def test_route_metrics_without_a_count_fail(text):
    with pytest.raises(FlowReportError):
        flowcheck.route_metric_drc(text)


# ---- the timing script's report ----

def test_timing_report_known_answer():
    sta = flowcheck.read_sta(case("flow_sta_known.rpt"))
    assert sta["slack"] == {("slow", "setup"): 11.3952, ("slow", "hold"): 0.3509,
                            ("fast", "setup"): 11.6296, ("fast", "hold"): 0.1160}
    assert sta["antenna"] == 0 and sta["electrical"] == 0


def test_figures_take_the_worst_corner_and_add_antennas():
    sta = flowcheck.read_sta(case("flow_sta_hold_miss.rpt"))
    sta["antenna"] = 3
    block = flowcheck.block_figures(case("flow_final_metrics.json"))
    values = flowcheck.figures(sta, 2, block)
    assert values["violations"] == 5
    assert values["setup_slack_ns"] == 11.3952
    assert values["hold_slack_ns"] == -0.0420          # a negative slack is printed as it is
    assert list(values)[:3] == ["violations", "setup_slack_ns", "hold_slack_ns"]


def test_block_figures_known_answer():
    block = flowcheck.block_figures(case("flow_final_metrics.json"))
    assert block["cells"] == 99
    assert block["cell_area_um2"] == pytest.approx(1556.76)
    assert block["util_pct"] == pytest.approx(36.5729, abs=1e-3)
    with pytest.raises(FlowReportError):
        flowcheck.block_figures("{}")


@pytest.mark.parametrize("name, words", [
    ("flow_sta_garbled.rpt", "garbled slack"),
    ("flow_sta_cut.rpt", "no end line"),
    ("flow_sta_no_corner.rpt", "lacks fast hold"),
    ("flow_sta_no_path.rpt", "no timed path"),
    ("flow_sta_unannotated.rpt", "no extracted parasitics"),
])
def test_bad_timing_report_fails(name, words):
    with pytest.raises(FlowReportError, match=words):
        flowcheck.read_sta(case(name))


def test_empty_timing_report_fails():
    with pytest.raises(FlowReportError):
        flowcheck.read_sta("")


# ---- the bench's command: missing reports and a failing timing script ----

def test_missing_flow_run_fails_with_no_figure(tmp_path):
    done = subprocess.run([sys.executable, "-m", "iselda.flowcheck", "--no-run", "--work", str(tmp_path / "none"),
                           "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "missing report" in done.stderr


def test_timing_script_fails_without_a_routed_block(tmp_path):
    # flow/sta.tcl on a work folder with no 6_final.odb: openroad must exit non-zero and leave no report
    with pytest.raises(FlowReportError, match="flow/sta.tcl failed"):
        flowcheck.run_sta(tmp_path, tmp_path)
    assert not (tmp_path / "flow_sta.rpt").exists()


def test_infinite_slack_fails():
    # OpenSTA gives an unconstrained path an 'infinite' slack of 1e30: never a figure
    text = case("flow_sta_known.rpt").replace("slow setup 11.3952", "slow setup 1e+30")
    with pytest.raises(FlowReportError, match="out of range"):
        flowcheck.read_sta(text)


def test_failed_flow_exits_nonzero_with_no_figure(monkeypatch, capsys):
    # make flow failing stops the bench before any report is read
    class Done:
        returncode = 2
    monkeypatch.setattr(flowcheck.subprocess, "run", lambda *args, **kwargs: Done())
    assert flowcheck.main(["--work", "/nonexistent/flow", "--out", "/nonexistent/out"]) == 1
    assert capsys.readouterr().out == ""


# ---- the timing script on a small routed block: a known answer from the same paths without derate ----

def openroad(script, folder, **env):
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], cwd=folder,
                          env=dict(os.environ, **flowcheck.lib_env(), **env), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


@pytest.fixture(scope="module")
def tiny_block(tmp_path_factory):
    """flow_tiny.v placed, routed and extracted (6_final.odb, 6_final.spef) in a folder of its own."""
    folder = tmp_path_factory.mktemp("tiny")
    openroad(CASES / "flow_tiny_block.tcl", folder, ISELDA_TINY_V=str(CASES / "flow_tiny.v"),
             ISELDA_ROOT=str(ROOT), FLOW_HOME=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    return folder


def first_value(text, label):
    """The first number of the first report_checks line that ends with LABEL (a delay, or a time alone)."""
    match = re.search(r"^\s*(-?\d+\.\d+)(?:\s+-?\d+\.\d+)?\s+" + re.escape(label) + r"\s*$", text, re.M)
    assert match, f"no {label!r} in:\n{text}"
    return float(match.group(1))


def test_timing_script_known_answer(tiny_block, tmp_path):
    sdc = CASES / "flow_tiny.sdc"
    sta = flowcheck.read_sta(flowcheck.run_sta(tiny_block, tmp_path, results=tiny_block, sdc=sdc))
    plain = openroad(CASES / "flow_tiny_plain.tcl", tiny_block, ISELDA_SDC=str(sdc))
    setup_path, hold_path = plain.split("Startpoint:")[1:3]
    # setup at slow, r2 -> q: 10 ns period, 1 ns output delay, the data path late by 5 % (the clock's own
    # wire, propagated in the script and ideal here, is under 1 ps)
    assert sta["slack"][("slow", "setup")] == pytest.approx(10 - 1 - 1.05 * first_value(setup_path, "data arrival time"), abs=0.002)
    # hold at fast, r1 -> u1 -> r2: the data path early by 5 %, against the register's hold time
    expected = 0.95 * first_value(hold_path, "data arrival time") - first_value(hold_path, "library hold time")
    assert sta["slack"][("fast", "hold")] == pytest.approx(expected, abs=0.002)
    assert sta["antenna"] == 0 and sta["electrical"] == 0


def test_timing_script_fails_without_parasitics(tiny_block, tmp_path):
    folder = tmp_path / "block"
    folder.mkdir()
    (folder / "6_final.odb").write_bytes((tiny_block / "6_final.odb").read_bytes())
    with pytest.raises(FlowReportError, match="flow/sta.tcl failed"):
        flowcheck.run_sta(folder, tmp_path, results=folder, sdc=CASES / "flow_tiny.sdc")
