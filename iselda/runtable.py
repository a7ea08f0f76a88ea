"""The table of a recorded whole-circuit run (`make corners`, `make mc`): one line a corner and seed.

Usage: python3 -m iselda.runtable RUN_FOLDER OUT.md --command "make corners"

RUN_FOLDER is the --out folder of `signoff sim signoff/iselda.toml full ...`. Its spec/values.csv holds one
line a row and run (row, where, value, unit, netlist): where is a corner ("ss_hot") or a corner and a mismatch
sample ("ss_hot sample 3"). The rows on bench full carry some of the figures (FIGURES below). Every run that
signoff started has a folder spec/full/CORNER or spec/full/CORNER_sample_N, with bench/full.sp's output
(run.log: code_err_lsb, offset_mv, trim_code, done_us) and iselda.fullpost's (post.log: unknowns); a figure
that no row of that run carries is taken from there, and where both hold one they must agree. A run with a
figure in neither (a crash, a failed measure) is listed with the figure as "missing", and counted.

OUT.md gets: the command, the date, how iselda_core was simulated (each run folder's cells.spice, where signoff
names an extracted cell in a comment line '* iselda_core, extracted by ...'; values.csv's netlist column says
'schematic' as soon as any leaf of the run is a schematic, so it cannot tell the core's view),
the table (corner, seed, code_err_lsb, offset_mv, trim_code, done_us, unknowns), the count of runs with a
missing figure, and signoff's own table of the rows (spec/table.md) as it wrote it. This script judges no
figure against a limit: that is signoff's table.

A missing values.csv, a header other than signoff's, a line with too few fields, a value that is not a
number, a where that is neither form, a figure printed twice in a log, or a log and values.csv that disagree
is an error: nothing is written and the exit code is 1.
"""

import argparse
import csv
import datetime
import math
import re
import sys
from pathlib import Path

# row of signoff/iselda.toml -> the full bench's figure it carries
FIGURES = {"function": "code_err_lsb", "function_tt": "code_err_lsb", "function_nominal": "code_err_lsb",
           "offset_full": "offset_mv", "full_unknowns": "unknowns"}
# the run folder's files that print each figure as "name = value"
LOGS = {"run.log": ("code_err_lsb", "offset_mv", "trim_code", "done_us"), "post.log": ("unknowns",)}
COLUMNS = ["code_err_lsb", "offset_mv", "trim_code", "done_us", "unknowns"]
HEADER = ["row", "where", "value", "unit", "netlist"]
CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


class TableError(ValueError):
    """values.csv cannot be read as the one that signoff writes."""


def parse_where(where):
    """("ss_hot", "nominal") from "ss_hot"; ("ss_hot", 3) from "ss_hot sample 3"."""
    match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where.strip())
    if not match:
        raise TableError(f"unreadable where {where!r}")
    return match[1], int(match[2]) if match[2] else "nominal"


def read_values(text):
    """{(corner, seed): {figure: value}} and the set of netlist kinds, from values.csv text."""
    rows = list(csv.reader(text.splitlines()))
    if not rows or [field.strip() for field in rows[0]] != HEADER:
        raise TableError(f"values.csv header is not {','.join(HEADER)}")
    runs, kinds = {}, set()
    for number, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise TableError(f"line {number} has {len(fields)} fields, not {len(HEADER)}")
        row, where, value, _, netlist = (field.strip() for field in fields)
        if row not in FIGURES:
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"line {number}: {row} = {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise TableError(f"line {number}: {row} = {value!r} is not finite")
        figures = runs.setdefault(parse_where(where), {})
        figures[FIGURES[row]] = number_value
        kinds.add(netlist)
    return runs, kinds


def started_runs(folder):
    """{(corner, seed): run folder} of every run folder under spec/full."""
    found = {}
    for path in sorted((folder / "spec/full").glob("*")):
        if path.is_dir():
            found[parse_where(path.name.replace("_sample_", " sample "))] = path
    return found


def core_views(started):
    """{view: number of runs}: 'extracted' where a run's cells.spice names iselda_core as extracted, 'schematic'
    where it holds iselda_core otherwise, 'no cells file' where the run left none."""
    views = {}
    for run in started.values():
        cells = run / "cells.spice"
        if not cells.is_file():
            view = "no cells file"
        elif re.search(r"(?m)^\* iselda_core, extracted\b", cells.read_text()):
            view = "extracted"
        else:
            view = "schematic"
        views[view] = views.get(view, 0) + 1
    return views


def log_figures(run):
    """{figure: value} printed in a run folder's logs; a figure printed twice or garbled is an error."""
    figures = {}
    for name, wanted in LOGS.items():
        path = run / name
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        for figure in wanted:
            values = re.findall(rf"(?m)^{figure}\s*=\s*(\S+)\s*$", text)
            if len(values) > 1:
                raise TableError(f"{path}: {figure} printed {len(values)} times")
            if values:
                try:
                    figures[figure] = float(values[0])
                except ValueError:
                    raise TableError(f"{path}: {figure} = {values[0]!r} is not a number") from None
                if not math.isfinite(figures[figure]):
                    raise TableError(f"{path}: {figure} = {values[0]!r} is not finite")
    return figures


def merge(runs, started):
    """values.csv's figures, with the rest from each started run's logs; both must agree where both hold one."""
    merged = {key: dict(figures) for key, figures in runs.items()}
    for key, path in started.items():
        figures = merged.setdefault(key, {})
        for figure, value in log_figures(path).items():
            if figure in figures and not math.isclose(figures[figure], value, rel_tol=1e-3, abs_tol=1e-6):
                raise TableError(f"{path}: {figure} = {value:g} in the log, {figures[figure]:g} in values.csv")
            figures.setdefault(figure, value)
    return merged


def order(key):
    corner, seed = key
    rank = CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)
    return rank, corner, -1 if seed == "nominal" else seed


def table(runs, started):
    """Markdown lines of the table, and the number of runs with a missing figure."""
    lines = ["| corner | seed | " + " | ".join(COLUMNS) + " |", "|" + "---|" * (len(COLUMNS) + 2)]
    missing = 0
    for key in sorted(set(runs) | set(started), key=order):
        figures = runs.get(key, {})
        cells = [f"{figures[name]:g}" if name in figures else "missing" for name in COLUMNS]
        missing += any(name not in figures for name in COLUMNS)
        lines.append(f"| {key[0]} | {key[1]} | " + " | ".join(cells) + " |")
    return lines, missing


def shown(path):
    """path relative to the working folder (the project's root under make) where it lies below it."""
    try:
        return path.resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        return path


def write(folder, out, command, today=None):
    values = folder / "spec/values.csv"
    if not values.is_file():
        raise TableError(f"{values} does not exist: the run made no figures")
    runs, kinds = read_values(values.read_text())
    started = started_runs(folder)
    if not runs and not started:
        raise TableError(f"{values} holds no row of the full bench and no run folder exists")
    lines, missing = table(merge(runs, started), started)
    kind = ", ".join(sorted(kinds)) or "unknown (no figure)"
    views = core_views(started)
    core = ", ".join(f"{view} in {count} of {len(started)} runs" for view, count in sorted(views.items())) or "no run"
    signoff_table = folder / "spec/table.md"
    text = [f"# `{command}`", "",
            f"Run on {today or datetime.date.today().isoformat()} with `{command}`: bench `full` (bench/full.sp, the "
            f"whole circuit with iselda_cal in d_cosim). iselda_core: {core} (each run's cells.spice); "
            f"values.csv's netlist column: {kind} (the other leaves are schematics). Figures from "
            f"{shown(values)}; "
            "seed 'nominal' is the corner without mismatch.", "",
            *lines, "",
            f"Runs with a figure missing (a failed run, kept in the table): {missing} of {len(lines) - 2}.", ""]
    if signoff_table.is_file():
        text += ["signoff's own judgement of the rows (spec/table.md of the run):", "", signoff_table.read_text().strip(), ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return missing


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--command", required=True)
    args = parser.parse_args(argv[1:])
    try:
        missing = write(args.folder, args.out, args.command)
    except (OSError, TableError) as error:
        print(f"runtable: {error}", file=sys.stderr)
        return 1
    print(f"runtable: {args.out} written; runs with a missing figure: {missing}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
