"""Tests of iselda.runtable: the table of a recorded `make corners` / `make mc` run, from signoff's values.csv."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from iselda import runtable

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


EXTRACTED = "* The cells of bench full\n* iselda_core, extracted by Magic\n.subckt iselda_core INP FB OUT\n.ends\n"
SCHEMATIC = "* The cells of bench full\n.subckt iselda_core INP FB OUT\nxbuf INP FB OUT iselda_buf\n.ends\n"


def run_folder(tmp_path, values="runtable_values.csv", runs=None, cells=None):
    """A run folder as signoff leaves it: spec/values.csv and one folder a run with bench full's two logs.

    runs: {folder name: (code_err_lsb, offset_mv, trim_code, done_us, unknowns)} written into the logs
    (tests/cases/runtable_run.log and runtable_post.log with these values), None for a folder with no logs.
    cells: {folder name: cells.spice text}; a run not named gets the extracted core's.
    """
    if runs is None:
        runs = {"tt_sample_1": (0.109, -0.38, -3, 23.101, 0), "tt_sample_2": (0.024, 0.62, 7, 23.101, 0),
                "ss_hot": (0.206, 0.41, 2, 23.102, 0)}
    folder = tmp_path / "mc"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, folder / "spec/values.csv")
    log = (CASES / "runtable_run.log").read_text()
    for name, figures in runs.items():
        run = folder / "spec/full" / name
        run.mkdir(parents=True)
        text = (cells or {}).get(name, EXTRACTED)
        if text is not None:
            (run / "cells.spice").write_text(text)
        if figures is None:
            continue
        text = log
        for figure, value in zip(("code_err_lsb", "offset_mv", "trim_code", "done_us"), figures):
            text = re.sub(rf"(?m)^{figure} = .*$", f"{figure} = {value:e}", text)
        (run / "run.log").write_text(text)
        (run / "post.log").write_text((CASES / "runtable_post.log").read_text().replace("0", str(figures[4])))
    return folder


def test_known_table(tmp_path):
    folder = run_folder(tmp_path)
    out = tmp_path / "doc/runs/mc.md"
    assert runtable.write(folder, out, "make mc SEEDS=2", today="2026-12-25") == 0
    text = out.read_text()
    assert "| corner | seed | code_err_lsb | offset_mv | trim_code | done_us | unknowns |" in text
    # corners in the project's order (tt before ss_hot), seeds in order, the nominal run first
    assert text.index("| tt | 1 | 0.109 | -0.38 | -3 | 23.101 | 0 |") < text.index("| tt | 2 | 0.024 | 0.62 | 7 | 23.101 | 0 |")
    assert text.index("| tt | 2 |") < text.index("| ss_hot | nominal | 0.206 | 0.41 | 2 | 23.102 | 0 |")
    assert "iselda_core: extracted in 3 of 3 runs" in text and "2026-12-25" in text and "`make mc SEEDS=2`" in text
    assert "missing (a failed run, kept in the table): 0 of 3" in text


def test_a_started_run_without_figures_is_listed_as_missing(tmp_path):
    runs = {"tt_sample_1": (0.109, -0.38, -3, 23.101, 0), "tt_sample_2": (0.024, 0.62, 7, 23.101, 0),
            "ss_hot": (0.206, 0.41, 2, 23.102, 0), "ff_cold_sample_1": None}
    folder = run_folder(tmp_path, runs=runs)
    out = tmp_path / "corners.md"
    assert runtable.write(folder, out, "make corners") == 1
    assert "| ff_cold | 1 | missing | missing | missing | missing | missing |" in out.read_text()


def test_log_fills_only_what_values_csv_lacks_and_must_agree(tmp_path):
    runs = {"tt_sample_1": (0.109, -0.38, -3, 23.101, 0), "tt_sample_2": (0.5, 0.62, 7, 23.101, 0),
            "ss_hot": (0.206, 0.41, 2, 23.102, 0)}
    folder = run_folder(tmp_path, runs=runs)
    with pytest.raises(runtable.TableError):
        runtable.write(folder, tmp_path / "out.md", "make mc SEEDS=2")
    assert not (tmp_path / "out.md").exists()


def test_a_figure_printed_twice_fails(tmp_path):
    folder = run_folder(tmp_path)
    log = folder / "spec/full/ss_hot/run.log"
    log.write_text(log.read_text() + "trim_code = 4.000000e+00\n")
    with pytest.raises(runtable.TableError):
        runtable.write(folder, tmp_path / "out.md", "make corners")


def test_where_forms():
    assert runtable.parse_where("ss_hot") == ("ss_hot", "nominal")
    assert runtable.parse_where("ff_cold sample 12") == ("ff_cold", 12)
    with pytest.raises(runtable.TableError):
        runtable.parse_where("ff_cold seed 12")


@pytest.mark.parametrize("case", ["runtable_garbled_value.csv", "runtable_short_line.csv", "runtable_bad_where.csv"])
def test_garbled_values_fail(tmp_path, case):
    folder = run_folder(tmp_path, values=case)
    with pytest.raises(runtable.TableError):
        runtable.write(folder, tmp_path / "out.md", "make corners")
    assert not (tmp_path / "out.md").exists()


def test_missing_values_fail_from_the_command_line(tmp_path):
    folder = tmp_path / "empty"
    (folder / "spec").mkdir(parents=True)
    done = subprocess.run([sys.executable, "-m", "iselda.runtable", str(folder), str(tmp_path / "out.md"), "--command", "make corners"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "values.csv" in done.stderr
    assert not (tmp_path / "out.md").exists()


def test_wrong_header_fails():
    with pytest.raises(runtable.TableError):
        runtable.read_values("row,where,value\nfunction,tt,0.1\n")


def test_the_core_view_of_each_run_is_counted(tmp_path):
    # one run on the core's schematic, one with no cells file, one extracted: each counted as it is
    folder = run_folder(tmp_path, cells={"tt_sample_1": SCHEMATIC, "ss_hot": None})
    out = tmp_path / "mc.md"
    runtable.write(folder, out, "make mc SEEDS=2", today="2026-12-25")
    text = out.read_text()
    assert "iselda_core: extracted in 1 of 3 runs, no cells file in 1 of 3 runs, schematic in 1 of 3 runs" in text
