"""Tests of iselda.cosim: the logic runs from a run folder whose path holds capitals (design review H6)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from iselda import cosim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DECK = CASES / "cosim_cal.sp"  # iselda_cal alone, clock and reset, 30 us: done near 23 us


def run(folder, text, timeout):
    """Run the deck text in folder with no standard input: (finished, the run's output). A run that has not
    ended after timeout seconds is stopped (finished False): where the logic fails to load, ngspice 45 finishes
    the analysis but does not always exit (7 of 40 runs here)."""
    (folder / "cal.sp").write_text(text)
    with open(folder / "cal.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "cal.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                   stderr=subprocess.STDOUT)
        try:
            process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            return False, (folder / "cal.log").read_text()
    output = (folder / "cal.log").read_text()
    assert process.returncode == 0, output
    return True, output


def done_us(output):
    """The printed done_us (1e6 when done never rose)."""
    values = re.findall(r"(?m)^done_us\s*=\s*(\S+)\s*$", output)
    assert len(values) == 1, output
    return float(values[0])


def expected_done_us():
    """The time done rises in the deck: the logic's 2 + 5 x DECIDE_CLKS clocks (rtl/iselda_cal.sv) counted from
    the first clock edge after the reset's release at 2.2 us (the clock rises at 0.125 + 0.5 n us: 2.625 us)."""
    match = re.search(r"(?m)^\s*localparam int unsigned DECIDE_CLKS\s*=\s*(\d+);", (ROOT / "rtl/iselda_cal.sv").read_text())
    assert match, "rtl/iselda_cal.sv has no DECIDE_CLKS"
    return 2.625 + (2 + 5 * int(match[1]) - 1) * 0.5


def test_logic_runs_from_a_folder_with_capitals(tmp_path):
    folder = tmp_path / "UpCase" / "Run"
    folder.mkdir(parents=True)
    finished, output = run(folder, cosim.logic_in_folder(DECK.read_text(), folder), 120)
    assert finished, output
    # 32 clocks at DECIDE_CLKS = 6: done at 18.13 us (18.125 us counted); within a fifth of a clock
    assert done_us(output) == pytest.approx(expected_done_us(), abs=0.1), output
    assert "Unable to open" not in output


def test_an_absolute_path_with_capitals_loses_the_logic(tmp_path):
    """The failure that logic_in_folder avoids: the same deck naming the logic by an absolute path that holds
    capitals (a copy of build/iselda_cal.vvp in the folder) runs without it: the VVP cannot be opened (its
    path lowercased), and done never rises."""
    folder = tmp_path / "UpCase"
    folder.mkdir()
    shutil.copyfile(ROOT / "build/iselda_cal.vvp", folder / "Logic.vvp")
    finished, output = run(folder, DECK.read_text().replace("$ROOT/build/iselda_cal.vvp", str(folder / "Logic.vvp")), 20)
    assert f"{str(folder).lower()}/logic.vvp: Unable to open input file" in output
    if finished:
        assert done_us(output) == 1e6


def test_deck_must_name_the_logic_once(tmp_path):
    text = DECK.read_text()
    for bad in (text.replace(cosim.SIM_ARGS, 'sim_args=["/x/iselda_cal.vvp"]'), text + text):
        with pytest.raises(ValueError):
            cosim.logic_in_folder(bad, tmp_path)


def test_missing_logic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.logic_in_folder(DECK.read_text(), tmp_path, root=tmp_path)


def test_a_link_in_the_folder_is_replaced_not_written_through(tmp_path):
    """signoff links the logic into its run folders: the copy replaces such a link, the built logic stays."""
    root = tmp_path / "root"
    (root / "build").mkdir(parents=True)
    (root / "build/iselda_cal.vvp").write_text("logic\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / cosim.LOGIC).symlink_to(root / "build/iselda_cal.vvp")
    text = cosim.logic_in_folder(DECK.read_text(), folder, root)
    assert f'sim_args=["{cosim.LOGIC}"]' in text and "$ROOT" not in text
    assert not (folder / cosim.LOGIC).is_symlink() and (folder / cosim.LOGIC).read_text() == "logic\n"
    assert (root / "build/iselda_cal.vvp").read_text() == "logic\n"
