"""Tests of iselda.spread: the pre-trim offset's sigma over many dice, its interval, the screen's pick, the record."""

import math
import shutil
from pathlib import Path

import pytest

from iselda import spread

CASES = Path(__file__).parent / "cases"
EXTRACTED = "* The cells of bench trim\n* iselda_core, extracted by Magic\n"


def write_runs(folder, corner, values, cells=EXTRACTED):
    for seed, value in values.items():
        run = folder / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"pretrim_mv = {value}\noffset_mv = 0.1\n")
        (run / "cells.spice").write_text(cells)
    return folder


def test_known_sample_sigma_and_interval():
    n, mean, sigma, (low, high) = spread.spread([1.0, -1.0, 3.0, -3.0])
    assert (n, mean) == (4, 0.0)
    assert sigma == pytest.approx(math.sqrt(20 / 3))          # n - 1; n would give sqrt(5)
    # 3 degrees of freedom: chi-square 2.5 % and 97.5 % points 0.2158 and 9.3484 (tables)
    assert low == pytest.approx(sigma * math.sqrt(3 / 9.3484), rel=1e-3)
    assert high == pytest.approx(sigma * math.sqrt(3 / 0.2158), rel=1e-3)


@pytest.mark.parametrize("df, low, high", [(1, 0.000982, 5.0239), (10, 3.2470, 20.4832), (29, 16.0471, 45.7223),
                                           (199, 161.826, 239.960)])
def test_chi_square_points_against_tables(df, low, high):
    assert spread.chi2_quantile(0.025, df) == pytest.approx(low, rel=1e-3)
    assert spread.chi2_quantile(0.975, df) == pytest.approx(high, rel=1e-4)


def test_interval_of_200_dice_is_about_ten_percent_each_way():
    values = [(-1) ** k * (1 + k % 7) for k in range(200)]
    _, _, sigma, (low, high) = spread.spread(values)
    assert low / sigma == pytest.approx(0.9107, abs=2e-3)
    assert high / sigma == pytest.approx(1.1089, abs=2e-3)


def test_fewer_than_two_dice_give_no_sigma():
    with pytest.raises(spread.SpreadError):
        spread.spread([1.0])


def test_runs_read_by_corner_and_seed_and_the_nominal_run_left_out():
    values, views = spread.read_runs(CASES / "spread_screen")
    assert values["tt"] == {1: 1.0, 2: -1.0, 3: 3.0, 4: -3.0}        # tt/ (9.0, nominal) is no die
    assert values["ff_hot"][3] == 6.0
    assert views == {"extracted": 12}
    assert spread.read_runs(CASES / "spread_runs_sch")[1] == {"schematic": 3}


def test_pick_takes_the_largest_sigma_in_either_order(tmp_path):
    assert spread.pick(CASES / "spread_screen")[0] == "ff_hot"
    write_runs(tmp_path / "a", "tt", {1: 1.0, 2: -1.0, 3: 0.5})
    write_runs(tmp_path / "a", "ss_hot", {1: 2.0, 2: -2.0, 3: 1.0})
    assert spread.pick(tmp_path / "a")[0] == "ss_hot"
    write_runs(tmp_path / "b", "tt", {1: 2.0, 2: -2.0, 3: 1.0})
    write_runs(tmp_path / "b", "ss_hot", {1: 1.0, 2: -1.0, 3: 0.5})
    assert spread.pick(tmp_path / "b")[0] == "tt"


def test_pick_refuses_corners_with_different_seeds(tmp_path):
    write_runs(tmp_path, "tt", {1: 1.0, 2: -1.0, 3: 0.5})
    write_runs(tmp_path, "ff_hot", {1: 2.0, 2: -2.0, 4: 1.0})
    with pytest.raises(spread.SpreadError):
        spread.pick(tmp_path)


@pytest.mark.parametrize("log", ["", "offset_mv = 1.0\n", "pretrim_mv = 1.0\npretrim_mv = 1.0\n",
                                 "pretrim_mv = 1,5\n", "pretrim_mv = nan\n", "pretrim_mv = inf\n"])
def test_garbled_logs_fail(tmp_path, log):
    write_runs(tmp_path, "tt", {1: 1.0, 2: 2.0})
    (tmp_path / "tt_sample_2" / "command.log").write_text(log)
    with pytest.raises(spread.SpreadError):
        spread.read_runs(tmp_path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(spread.SpreadError):
        spread.read_runs(tmp_path / "nothing")
    with pytest.raises(spread.SpreadError):
        spread.read_runs(tmp_path)                                  # no sampled run
    write_runs(tmp_path / "a", "tt", {1: 1.0, 2: 2.0})
    (tmp_path / "a" / "tt_sample_1" / "command.log").unlink()
    with pytest.raises(spread.SpreadError):
        spread.read_runs(tmp_path / "a")
    write_runs(tmp_path / "b", "tt", {1: 1.0, 2: 2.0})
    (tmp_path / "b" / "tt_sample_2" / "cells.spice").unlink()
    with pytest.raises(spread.SpreadError):
        spread.read_runs(tmp_path / "b")


def record_args(out, runs, min_count=5):
    return ["record", str(out), "--screen", str(CASES / "spread_screen"), "--runs", *map(str, runs),
            "--min-count", str(min_count), "--command", "make spread"]


def test_record_gives_the_upper_end_for_make(tmp_path):
    out = tmp_path / "spread.md"
    spread.main(record_args(out, [CASES / "spread_runs_tt"]))
    text = out.read_text()
    _, _, sigma, (low, high) = spread.spread([1.0, -1.0, 3.0, -3.0, 0.0])
    assert f"| tt | 5 | 1-5 | +0.000 | {sigma:.3f} | {low:.3f} .. {high:.3f} |" in text
    assert "Largest: ff_hot." in text
    assert "| ff_hot | 5.164 | 2.000 | 1.0000 |" in text
    assert spread.read_upper(out) == pytest.approx(round(high, 3))


def test_record_takes_the_larger_upper_end_of_two_corners(tmp_path):
    write_runs(tmp_path / "wide", "ff_hot", {k: 2.0 * v for k, v in {1: 1.0, 2: -1.0, 3: 3.0, 4: -3.0, 5: 0.0}.items()})
    for order in ([CASES / "spread_runs_tt", tmp_path / "wide"], [tmp_path / "wide", CASES / "spread_runs_tt"]):
        out = tmp_path / "spread.md"
        spread.main(record_args(out, order))
        high = spread.spread([2.0, -2.0, 6.0, -6.0, 0.0])[3][1]
        assert spread.read_upper(out) == pytest.approx(round(high, 3))


def test_record_refuses_too_few_dice_and_mixed_corners(tmp_path):
    out = tmp_path / "spread.md"
    with pytest.raises(SystemExit):
        spread.main(record_args(out, [CASES / "spread_runs_tt"], min_count=6))
    with pytest.raises(SystemExit):
        spread.main(record_args(out, [CASES / "spread_screen"], min_count=2))
    assert not out.exists()


def test_seed_ranges():
    assert spread.seed_text([3, 1, 2, 5, 7, 8]) == "1-3, 5, 7-8"
    assert spread.seed_text(range(1, 201)) == "1-200"


@pytest.mark.parametrize("text", ["", "sigma_upper_mv = 1.4\nsigma_upper_mv = 1.5\n", "sigma_upper_mv = 1,4\n",
                                  "sigma_upper_mv = -1.4\n", "sigma_upper_mv = nan\n", "sigma_upper_mv=1.4\n"])
def test_upper_fails_on_a_garbled_record(tmp_path, text):
    (tmp_path / "spread.md").write_text("# Pre-trim offset spread\n" + text)
    with pytest.raises(spread.SpreadError):
        spread.read_upper(tmp_path / "spread.md")
    with pytest.raises(spread.SpreadError):
        spread.read_upper(tmp_path / "missing.md")
