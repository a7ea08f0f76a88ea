"""iselda.cicost: core-seconds a bench or check, from the run folders' .log.cmd and .log times."""

import os

import pytest

from iselda import cicost


def invocation(folder, name, start, seconds):
    """NAME.log.cmd written at `start`, NAME.log at start + seconds (modification times)."""
    folder.mkdir(parents=True, exist_ok=True)
    cmd, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    cmd.write_text("cd somewhere && tool\n")
    log.write_text("output\n")
    os.utime(cmd, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_sums_by_bench_fault_and_check(tmp_path):
    run = tmp_path / "iselda"
    invocation(run / "spec/full/tt", "run", 1000, 120.0)
    invocation(run / "spec/full/tt", "post", 1120, 2.0)
    invocation(run / "spec/full/ss_hot_sample_1", "run", 1000, 200.0)
    invocation(run / "spec/dnl/tt", "run", 1000, 25.0)
    invocation(run / "faults/keep_inverted", "patch", 2000, 1.0)
    invocation(run / "faults/keep_inverted/run/spec/logic/tt", "command", 2001, 30.0)
    invocation(run / "drc", "front", 500, 7.0)
    rows, total = cicost.table(run)
    found = {group: (count, round(seconds, 3), round(longest, 3)) for group, count, seconds, longest in rows}
    assert found == {"spec/full": (3, 322.0, 200.0), "spec/dnl": (1, 25.0, 25.0),
                     "faults/keep_inverted": (2, 31.0, 30.0), "drc": (1, 7.0, 7.0)}
    assert total == pytest.approx(385.0)
    # largest first
    assert [row[0] for row in rows] == ["spec/full", "faults/keep_inverted", "spec/dnl", "drc"]


def test_order_does_not_depend_on_the_names(tmp_path):
    run = tmp_path / "run"
    invocation(run / "spec/aaa/tt", "run", 0, 5.0)
    invocation(run / "spec/zzz/tt", "run", 0, 50.0)
    rows, _ = cicost.table(run)
    assert [row[0] for row in rows] == ["spec/zzz", "spec/aaa"]
    run2 = tmp_path / "run2"
    invocation(run2 / "spec/aaa/tt", "run", 0, 50.0)
    invocation(run2 / "spec/zzz/tt", "run", 0, 5.0)
    rows, _ = cicost.table(run2)
    assert [row[0] for row in rows] == ["spec/aaa", "spec/zzz"]


def test_report_prints_each_group_and_the_total(tmp_path):
    run = tmp_path / "core"
    invocation(run / "spec/loop/tt", "run", 0, 3.0)
    invocation(run / "spec/flow/tt", "command", 0, 9.0)
    text = cicost.report(run)
    assert "spec/loop" in text and "spec/flow" in text and "two cores" in text
    assert text.splitlines()[-1].split()[:3] == ["total", "2", "12"]


def test_a_command_without_its_log_fails(tmp_path):
    run = tmp_path / "run"
    invocation(run / "spec/full/tt", "run", 0, 1.0)
    (run / "spec/full/tt/post.log.cmd").write_text("tool\n")
    with pytest.raises(cicost.CostError, match="no post.log"):
        cicost.table(run)


def test_a_log_older_than_its_command_fails(tmp_path):
    run = tmp_path / "run"
    invocation(run / "spec/full/tt", "run", 100, -5.0)
    with pytest.raises(cicost.CostError, match="older"):
        cicost.table(run)


def test_a_missing_or_empty_folder_fails(tmp_path, capsys):
    with pytest.raises(cicost.CostError, match="not a folder"):
        cicost.table(tmp_path / "nothing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(cicost.CostError, match="no invocation"):
        cicost.table(tmp_path / "empty")
    with pytest.raises(SystemExit) as stop:
        cicost.main([str(tmp_path / "empty")])
    assert "no invocation" in str(stop.value)
