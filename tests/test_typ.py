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


def test_deck_carries_the_configuration_options():
    text = typ.deck([0, 255])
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
