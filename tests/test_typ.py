"""Tests of iselda.typ's deck: the plot's nodes are saved and written, and a changed full.sp is refused; the
logic is named in the run folder; a run's output with an error line or a failed measure fails."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from iselda import cosim, typ

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def test_deck_writes_the_plot_nodes(tmp_path):
    text = typ.deck([0, 255, 0, 128], tmp_path)
    assert "save v(vout) v(xdut.vlad) v(done) v(cal) " in text
    line = next(line for line in text.splitlines() if line.startswith("wrdata typ.txt"))
    assert line.split()[2:] == typ.WAVES
    assert text.index("wrdata typ.txt") < text.index("eprvcd cmp_d")
    assert ".param ncodes=4 code0=0 code1=255 code2=0 code3=128 code4=128" in text


def test_plot_lines_refuses_a_changed_bench():
    with pytest.raises(ValueError):
        typ.plot_lines("save v(vout) v(done)\neprvcd cmp_d t4_d > full.vcd\n")
    with pytest.raises(ValueError):
        typ.plot_lines("save v(vout) v(xdut.vlad) v(done) v(trim4)\nprint x\n")


def test_codes():
    assert typ.parse_codes("0,255,0,128") == [0, 255, 0, 128]
    for bad in ("0,256", "a,1", "", "1,2,3,4,5,6,7,8,9"):
        with pytest.raises(ValueError):
            typ.parse_codes(bad)


def test_deck_carries_the_configuration_options(tmp_path):
    text = typ.deck([0, 255], tmp_path)
    options = typ.spice_options()
    assert "method=gear" in options and "reltol=1e-4" in options
    line = f".option {options}"
    assert line in text
    # before the bench's control block, so that its transient runs with them
    assert text.index(line) < text.index(".control")


def test_spice_options_missing(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/iselda.toml").write_text('name = "x"\n[spice]\noptions = ""\n')
    with pytest.raises(ValueError):
        typ.spice_options(tmp_path)
    (tmp_path / "signoff/iselda.toml").write_text('name = "x"\n')
    with pytest.raises(ValueError):
        typ.spice_options(tmp_path)


def test_function_limit_is_the_locked_row():
    assert typ.function_limit() == 1.0


def test_function_limit_missing(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/iselda.limits.toml").write_text('[[spec]]\nname = "function"\nmax = 1\n')
    with pytest.raises(ValueError):
        typ.function_limit(tmp_path)


def test_judge():
    assert typ.judge({"code_err_lsb": "0.046"}, 0, 1.0) == []
    assert len(typ.judge({"code_err_lsb": "1.5"}, 0, 1.0)) == 1
    assert len(typ.judge({"code_err_lsb": "0.5"}, 2, 1.0)) == 1
    assert len(typ.judge({"code_err_lsb": "2"}, 1, 1.0)) == 2
    # at the limit it passes, just over it fails
    assert typ.judge({"code_err_lsb": "1"}, 0, 1.0) == []
    assert typ.judge({"code_err_lsb": "1.0001"}, 0, 1.0) != []


def test_unknown_count():
    assert typ.unknown_count("unknowns = 0\n") == 0
    assert typ.unknown_count("note\nunknowns = 12\n") == 12
    for bad in ("", "unknowns = x\n", "unknown = 3\n"):
        with pytest.raises(ValueError):
            typ.unknown_count(bad)


def test_deck_names_the_logic_in_its_run_folder(tmp_path):
    """No absolute path in sim_args (ngspice lowercases it): the logic is copied into the run folder."""
    text = typ.deck([0, 255], tmp_path)
    args = re.findall(r"sim_args=\[(.*?)\]", text)
    assert args == [f'"{cosim.LOGIC}"'] and cosim.LOGIC == cosim.LOGIC.lower() and "/" not in cosim.LOGIC
    assert "$ROOT" not in text and "/build/iselda_cal.vvp" not in text
    assert (tmp_path / cosim.LOGIC).read_bytes() == (ROOT / "build/iselda_cal.vvp").read_bytes()


def test_clean_run_gives_its_steps_and_figures():
    steps, found = typ.read_run((CASES / "typ_clean.log").read_text(), 4)
    assert len(steps) == 4 and steps[3].startswith("step 3 code 128 settled 0.940228 V")
    assert float(found["code_err_lsb"]) == 0.04564 and float(found["offset_mv"]) == 0.210054
    assert float(found["done_us"]) == pytest.approx(23.1264, abs=1e-4) and float(found["trim_code"]) == 0
    assert typ.judge(found, 0, 1.0) == []
    with pytest.raises(ValueError):
        typ.read_run((CASES / "typ_clean.log").read_text(), 3)


@pytest.mark.parametrize("case", ["typ_error.log", "typ_failed_meas.log"])
def test_an_error_line_or_a_failed_measure_fails(case):
    """Each log has every step and figure, within the limit: one error line (typ_error.log) or one failed
    measure, whose step keeps the step before's value (typ_failed_meas.log), must fail the run alone."""
    text = (CASES / case).read_text()
    # without its one bad line the log passes
    passing = "".join(line for line in text.splitlines(True) if "Error:" not in line and "failed!" not in line)
    assert len(passing.splitlines()) == len(text.splitlines()) - 1
    steps, found = typ.read_run(passing, 4)
    assert len(steps) == 4 and typ.judge(found, 0, 1.0) == []
    with pytest.raises(ValueError, match="error line"):
        typ.read_run(text, 4)


def test_garbled_run_fails():
    text = (CASES / "typ_clean.log").read_text()
    for bad in (text.replace("done_us =", "done ="), text.replace("step 2 ", "stop 2 "), ""):
        with pytest.raises(ValueError):
            typ.read_run(bad, 4)


@pytest.mark.parametrize("case", ["typ_error.log", "typ_failed_meas.log"])
def test_make_typ_fails_on_the_line(tmp_path, case):
    """python3 -m iselda.typ with an ngspice that exits 0 and prints the case: non-zero, naming the line."""
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\ncat {CASES / case}\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}")
    done = subprocess.run([sys.executable, "-m", "iselda.typ", "0,255,0,128", str(tmp_path / "run")], cwd=ROOT,
                          env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "1 error line(s) or failed measure(s)" in done.stderr
    assert "code_err_lsb" not in done.stdout
