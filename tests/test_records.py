"""Tests of iselda.records: the readers of the records made on the real-number model."""

from pathlib import Path

import pytest

from iselda import records

CASES = Path(__file__).parent / "cases"


def test_pretrim_values_of_the_sampled_runs_only():
    # records_trim: four sampled runs of bench trim at tt, two at ff_hot and a nominal run (tt/, 9.0), which is
    # not a sample
    values = records.read_pretrim(CASES / "records_trim", "tt")
    assert sorted(values) == [-3.0, -1.0, 1.0, 3.0]
    assert sorted(records.read_pretrim(CASES / "records_trim", "ff_hot")) == [-0.5, 2.5]
    assert len(records.read_pretrim(CASES / "records_trim")) == 6


def test_any_figure_of_the_sampled_runs_by_corner():
    assert sorted(records.read_figure(CASES / "records_trim", "offset_mv", "ff_hot")) == [-0.2, 0.4]
    with pytest.raises(records.RecordError):
        records.read_figure(CASES / "records_trim", "offset_mv", "ss_cold")       # no samples there
    with pytest.raises(records.RecordError):
        records.read_figure(CASES / "records_trim", "no_such_figure", "tt")


def test_stats_and_corner_items():
    assert records.stats([0.1, -0.3, 0.5]) == (pytest.approx(0.1), -0.3, 0.5)
    assert records.corner_item("ff_hot=a/spec/trim:b/ff_hot") == ("ff_hot", "a/spec/trim", "b/ff_hot")
    for bad in ("ff_hot", "ff_hot=a/spec/trim", "=a:b", "tt=:b"):
        with pytest.raises(records.RecordError):
            records.corner_item(bad)


def test_mean_and_sample_sigma():
    mean, sigma = records.mean_sigma([1.0, -1.0, 3.0, -3.0])
    assert mean == 0.0
    assert sigma == pytest.approx((20 / 3) ** 0.5)      # n - 1, not n (which gives 5 ** 0.5)
    mean, sigma = records.mean_sigma([2.0, 4.0])
    assert (mean, sigma) == (3.0, pytest.approx(2 ** 0.5))


@pytest.mark.parametrize("logs", [[], ["pretrim_mv = 1.0\n"], ["pretrim_mv = 1.0\n", "offset_mv = 1.0\n"],
                                  ["pretrim_mv = 1.0\n", "pretrim_mv = 2.0\npretrim_mv = 2.0\n"],
                                  ["pretrim_mv = 1.0\n", "pretrim_mv = 1,5\n"],
                                  ["pretrim_mv = 1.0\n", "pretrim_mv = nan\n"]])
def test_unreadable_runs_fail(tmp_path, logs):
    for number, text in enumerate(logs, 1):
        (tmp_path / f"tt_sample_{number}").mkdir()
        (tmp_path / f"tt_sample_{number}" / "command.log").write_text(text)
    with pytest.raises(records.RecordError):
        records.read_pretrim(tmp_path)


def test_params_read_by_name(tmp_path):
    (tmp_path / "params.svh").write_text((CASES / "records_params.svh").read_text())
    params = records.read_params(tmp_path)
    assert params["STEP"] == 9.0e-4 and params["VREFH"] == 1.58 and params["OFFSET"] == -1.2e-4
    assert params["SLEW_UP"] == 4.1e7 and params["SLEW_DN"] == 3.9e7


def test_params_missing_step_or_file_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_params(tmp_path)
    (tmp_path / "params.svh").write_text((CASES / "records_params.svh").read_text())
    with pytest.raises(records.RecordError):                  # the calibration record needs TRIP
        records.read_params(tmp_path, ("STEP", "OFFSET", "TRIP"))
    (tmp_path / "params.svh").write_text("`define ISELDA_RNM_PARAMS .VREFL(0.3), .VREFH(1.58)\n")
    with pytest.raises(records.RecordError):
        records.read_params(tmp_path)


@pytest.mark.parametrize("offset, code", [(0.44, 0), (0.46, 1), (-0.46, -1), (1.34, 1), (1.36, 2), (-1.36, -2),
                                          (13.4, 15), (30.0, 15), (-30.0, -15)])
def test_rounded_code(offset, code):
    assert records.expected_code(offset, 0.9) == code


def test_calibration_lines_counted():
    text = "cal 1.000000 1 0.100000 42\ncal -2.000000 -2 -0.200000 42\ncalibrations = 2\n"
    assert records.parse_calibrations(text, 2) == [(1.0, 1, 0.1, 42), (-2.0, -2, -0.2, 42)]
    with pytest.raises(records.RecordError):
        records.parse_calibrations(text, 3)
    with pytest.raises(records.RecordError):
        records.parse_calibrations(text.replace("calibrations = 2", ""), 2)


def transfer_text(order=range(256)):
    lines = ["trim -3"] + [f"code {c} {0.3 + c * 0.005:.7f} {0.3 + c * 0.005:.7f} 12.50" for c in order]
    return "\n".join(lines + ["step fall 48.20", "step rise 51.30"]) + "\n"


def test_transfer_read():
    trim, codes, steps = records.parse_transfer(transfer_text())
    assert trim == -3 and len(codes) == 256 and codes[255][0] == pytest.approx(1.575)
    assert steps == {"fall": 48.2, "rise": 51.3}


@pytest.mark.parametrize("text", [transfer_text(range(255)), transfer_text([1, 0] + list(range(2, 256))),
                                  transfer_text().replace("step rise 51.30\n", ""),
                                  transfer_text().replace("trim -3\n", "")])
def test_transfer_short_or_out_of_order_fails(text):
    with pytest.raises(records.RecordError):
        records.parse_transfer(text)
