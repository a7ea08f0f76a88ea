"""Tests of iselda.fullpost: known answers, nodes that do not count, vectors, missing and garbled input."""
import subprocess
import sys
from pathlib import Path

import pytest

from iselda.fullpost import NODES, VcdError, count_unknowns, read_vcd

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def vcd(body, extra_vars=""):
    """A VCD with the six counted nodes (ids a..f) and the given records after the header."""
    names = "".join(f"$var wire 1 {ident} {name} $end\n" for ident, name in zip("abcdef", NODES))
    return f"$timescale 1 ps $end\n{names}{extra_vars}$enddefinitions $end\n{body}"


def test_known_answer_file():
    # cmp_d x twice, t3_d z once, t0_d x in the initial dump; x on dac7_d and spare_d do not count
    assert count_unknowns((CASES / "full_unknowns.vcd").read_text()) == 4


def test_clean_file():
    assert count_unknowns((CASES / "full_clean.vcd").read_text()) == 0


def test_each_record_counts_once():
    body = "$dumpvars\n0a\n0b\n0c\n0d\n0e\n0f\n$end\n#10\nxa\n#20\nxa\n#30\n1a\n#40\nzf\n"
    assert count_unknowns(vcd(body)) == 3


def test_other_nodes_do_not_count():
    extra = "$var wire 1 g dac7_d $end\n$var wire 1 h done_d $end\n"
    body = "#0\nxg\nzh\n0a\n#5\nxg\n"
    assert count_unknowns(vcd(body, extra)) == 0


def test_vector_with_any_unknown_bit_counts_once():
    body = "#0\n0a\n0b\n0c\n0d\n0e\n0f\n#7\nb10x1 a\n#8\nb1011 a\n#9\nbzzzz a\n"
    assert count_unknowns(vcd(body)) == 2


def test_identifiers_that_look_like_syntax():
    # eprvcd gives ids such as # and $; a record "1#" is a value, not a timestamp
    text = ("$var wire 1 ! cmp_d $end\n$var wire 1 \" t4_d $end\n$var wire 1 # t3_d $end\n"
            "$var wire 1 $ t2_d $end\n$var wire 1 % t1_d $end\n$var wire 1 & t0_d $end\n"
            "$enddefinitions $end\n$dumpvars\n0!\n0\"\n0#\n0$\n0%\n0&\n$end\n#100\nx#\nx$\n#200\n1#\n")
    names, records = read_vcd(text)
    assert names["#"] == "t3_d" and names["$"] == "t2_d"
    assert (100, "#", "x") in records
    assert count_unknowns(text) == 2


def test_missing_node_fails():
    text = vcd("#0\n0a\n").replace(" t0_d ", " dac0_d ")
    with pytest.raises(VcdError, match="t0_d"):
        count_unknowns(text)


def test_garbled_inputs_fail():
    with pytest.raises(VcdError):
        count_unknowns(vcd("#0\n0a\n").replace("$enddefinitions $end\n", ""))   # header never ends
    with pytest.raises(VcdError):
        count_unknowns(vcd("#0\nxq\n"))                                        # undeclared identifier
    with pytest.raises(VcdError):
        count_unknowns(vcd("#1e3\n0a\n"))                                      # timestamp not a number
    with pytest.raises(VcdError):
        count_unknowns(vcd("#0\n?a\n"))                                        # unreadable record
    with pytest.raises(VcdError):
        count_unknowns("")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "iselda.fullpost", *args], cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_the_figure():
    done = run_cli(str(CASES / "full_unknowns.vcd"))
    assert done.returncode == 0
    assert done.stdout.strip() == "unknowns = 4"


def test_cli_fails_on_missing_file(tmp_path):
    done = run_cli(str(tmp_path / "full.vcd"))
    assert done.returncode == 1 and done.stdout == ""


def test_cli_fails_on_garbled_file(tmp_path):
    bad = tmp_path / "full.vcd"
    bad.write_text("$var wire 1 ! cmp_d $end\n#0\n0!\n")
    done = run_cli(str(bad))
    assert done.returncode == 1 and done.stdout == ""
