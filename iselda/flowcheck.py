"""The flow bench: iselda_cal through the kit's stock OpenROAD flow, its violations and slack.

Runs `make flow` (a clean run of flow/config.mk in build/flow), then flow/sta.tcl in openroad on the routed
block (6_final.odb with its extracted 6_final.spef, the kit's slow and fast Liberty, the committed SDC, a 5 %
derate), and prints

    violations     = routing DRC violations (the detailed router's final report) + antenna violations
                     (nets, check_antennas on the final routing)
    setup_slack_ns = worst setup slack over the slow and fast corners (also recovery and path delays)
    hold_slack_ns  = worst hold slack over the slow and fast corners (also removal)

with the figures of each corner, the electrical violations (slew, capacitance, fanout) and the block's cell
count, cell area and utilisation. The routing DRC count is taken from the router's report
(5_route_drc.rpt, one 'violation type:' entry a violation, empty when clean) and must equal the count in the
route step's metrics (5_2_route.json): a missing, garbled or disagreeing report is an error, never 0. Any
failure (flow, timing script, report) prints nothing and exits 1.

Usage: python3 -m iselda.flowcheck [--no-run] [--work build/flow] [--out DIR]
  --no-run  read the flow run already in WORK (for the plot and for checks while designing)
  --out     where the timing report goes (default $SIGNOFF_DIR, else WORK/check)
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = Path("results/ihp-sg13g2/iselda_cal/base")
REPORTS = Path("reports/ihp-sg13g2/iselda_cal/base")
LOGS = Path("logs/ihp-sg13g2/iselda_cal/base")
LIB = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
SLOW_LIB = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "sg13g2_stdcell_fast_1p32V_m40C.lib"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowReportError(ValueError):
    """A flow or timing report is missing, garbled or incomplete."""


def count_drc(text):
    """Violations in the detailed router's DRC report: one 'violation type:' entry each."""
    count = 0
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for i, line in enumerate(lines):
        if line.startswith("violation type:"):
            if i + 2 >= len(lines) or not lines[i + 1].startswith("srcs:") \
                    or not lines[i + 2].startswith("bbox ="):
                raise FlowReportError(f"DRC entry without its srcs and bbox lines: {line!r}")
            count += 1
        elif not (line.startswith("srcs:") or line.startswith("bbox =")):
            raise FlowReportError(f"unexpected line in the DRC report: {line!r}")
    return count


def route_metric_drc(text):
    """The routing DRC count that the route step recorded in its metrics (5_2_route.json)."""
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowReportError("route metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(value, int) or value < 0:
        raise FlowReportError(f"route metrics give a DRC count of {value!r}")
    return value


def routing_violations(drc_text, metrics_text):
    """The routing DRC count, from the report and checked against the route step's metrics."""
    reported, recorded = count_drc(drc_text), route_metric_drc(metrics_text)
    if reported != recorded:
        raise FlowReportError(f"DRC report lists {reported} violations, route metrics {recorded}")
    return reported


def read_sta(text):
    """Parse flow/sta.tcl's report: {'slack': {(corner, check): ns}, 'antenna': n, 'electrical': n,
    'unannotated': n}. Every corner and check, the antenna and annotation lines and the end line must be
    there; a corner with no timed path or a slack that is not a finite number is an error."""
    slack, found = {}, {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if ended:
            raise FlowReportError(f"text after the end line: {line!r}")
        if words[0] in CORNERS and len(words) == 5 and words[1] in CHECKS:
            if words[2] == "none":
                raise FlowReportError(f"no timed path: {line!r}")
            try:
                value, endpoints = float(words[2]), int(words[3])
            except ValueError:
                raise FlowReportError(f"garbled slack line: {line!r}") from None
            if not math.isfinite(value) or abs(value) > 1e6 or endpoints < 1:
                raise FlowReportError(f"slack line out of range: {line!r}")
            slack[(words[0], words[1])] = value
        elif words[0] in ("antenna_violations", "electrical_violations", "unannotated_drivers") \
                and len(words) == 2:
            try:
                found[words[0]] = int(words[1])
            except ValueError:
                raise FlowReportError(f"garbled count: {line!r}") from None
        elif words == ["end"]:
            ended = True
        else:
            raise FlowReportError(f"unexpected line in the timing report: {line!r}")
    if not ended:
        raise FlowReportError("timing report has no end line (cut short)")
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slack]
    missing += [name for name in ("antenna_violations", "electrical_violations", "unannotated_drivers")
                if name not in found]
    if missing:
        raise FlowReportError(f"timing report lacks {', '.join(missing)}")
    if found["unannotated_drivers"]:
        raise FlowReportError(f"{found['unannotated_drivers']} drivers have no extracted parasitics")
    return {"slack": slack, "antenna": found["antenna_violations"],
            "electrical": found["electrical_violations"], "unannotated": 0}


def block_figures(text):
    """Cell count (standard cells without fill), cell area and utilisation from the final metrics."""
    try:
        metrics = json.loads(text)
        return {"cells": int(metrics["finish__design__instance__count__stdcell"]),
                "cell_area_um2": float(metrics["finish__design__instance__area__stdcell"]),
                "core_area_um2": float(metrics["finish__design__core__area"]),
                "die_area_um2": float(metrics["finish__design__die__area"]),
                "util_pct": 100.0 * float(metrics["finish__design__instance__utilization"])}
    except (ValueError, KeyError, TypeError):
        raise FlowReportError("final metrics (6_report.json) lack the block's figures") from None


def figures(sta, routing, block):
    """The bench's figures, in print order."""
    slack = sta["slack"]
    out = {"violations": routing + sta["antenna"],
           "setup_slack_ns": min(slack[(c, "setup")] for c in CORNERS),
           "hold_slack_ns": min(slack[(c, "hold")] for c in CORNERS),
           "routing_drc": routing, "antenna_nets": sta["antenna"],
           "electrical_violations": sta["electrical"]}
    for c in CORNERS:
        for k in CHECKS:
            out[f"{k}_slack_{c}_ns"] = slack[(c, k)]
    out.update(block)
    return out


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report: {path}")
    return path.read_text()


def lib_env():
    """The kit's slow and fast Liberty for flow/sta.tcl."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowReportError("PDK_ROOT is not set")
    return {"ISELDA_SLOW_LIB": str(Path(pdk) / LIB / SLOW_LIB), "ISELDA_FAST_LIB": str(Path(pdk) / LIB / FAST_LIB)}


def run_sta(work, out, results=None, sdc=ROOT / "flow/iselda_cal.sdc"):
    """flow/sta.tcl on the routed block in WORK (or in the folder RESULTS); returns its report's text."""
    report = Path(out) / "flow_sta.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ, **lib_env(), ISELDA_RESULTS=str(Path(results or Path(work) / RESULTS)),
               ISELDA_SDC=str(sdc), ISELDA_REPORT=str(report))
    log = Path(out) / "flow_sta.log"
    with open(log, "w") as stream:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "2", str(ROOT / "flow/sta.tcl")],
                              env=env, stdout=stream, stderr=subprocess.STDOUT, cwd=out)
    if done.returncode:
        raise FlowReportError(f"flow/sta.tcl failed (exit {done.returncode}): {log}")
    return read(report)


def check(work, out):
    work = Path(work)
    routing = routing_violations(read(work / REPORTS / "5_route_drc.rpt"), read(work / LOGS / "5_2_route.json"))
    sta = read_sta(run_sta(work, out))
    block = block_figures(read(work / LOGS / "6_report.json"))
    return figures(sta, routing, block)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-run", action="store_true", help="read the flow run already in WORK")
    parser.add_argument("--work", default=str(ROOT / "build/flow"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    out = Path(args.out or Path(args.work) / "check").resolve()
    if not args.no_run:
        # make's output goes to stderr: stdout carries the figures alone
        done = subprocess.run(["make", "-s", "flow"], cwd=ROOT, stdout=sys.stderr)
        if done.returncode:
            print(f"flow failed (make flow exit {done.returncode})", file=sys.stderr)
            return 1
    out.mkdir(parents=True, exist_ok=True)          # after make flow, which empties the work folder
    try:
        values = check(args.work, out)
    except FlowReportError as error:
        print(f"flowcheck: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
