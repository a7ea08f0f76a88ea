"""Tests of iselda.typ's deck: the plot's nodes are saved and written, and a changed full.sp is refused."""
import pytest

from iselda import typ


def test_deck_writes_the_plot_nodes():
    text = typ.deck([0, 255, 0, 128])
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
