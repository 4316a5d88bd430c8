import os

import pytest

from menwil import walltime


def _stamp(path, when):
    os.utime(path, (when, when), follow_symlinks=False)


def _run(folder, start, end, log="run.log"):
    folder.mkdir(parents=True)
    first = "command.log.cmd" if log == "command.log" else "run.sp"
    for name, when in ((first, start), (log, end)):
        (folder / name).write_text("x")
        _stamp(folder / name, when)


def _finish(root, when=200.0):
    (root / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    _stamp(root / "spec" / "values.csv", when)


@pytest.fixture
def signoff(tmp_path):
    """Runs of 5, 4, 3, 3 and 3 s, side by side from 100 s to 105 s."""
    _run(tmp_path / "spec" / "offset" / "tt_sample_1", 100.0, 105.0)
    _run(tmp_path / "spec" / "offset" / "tt_sample_2", 100.0, 104.0)
    _run(tmp_path / "spec" / "noise" / "tt", 100.0, 103.0)
    _run(tmp_path / "spec" / "headroom" / "tt", 101.0, 104.0, "command.log")
    _run(tmp_path / "spec" / "trip" / "tt", 102.0, 105.0)
    _finish(tmp_path)
    return tmp_path


# BENCHES

def test_runs_thread_time_and_longest(signoff):
    table = walltime.benches(signoff)
    assert sorted(table) == ["headroom", "noise", "offset", "trip"]
    lengths = walltime.durations(table["offset"])
    assert len(lengths) == 2
    assert sum(lengths) == pytest.approx(9.0)
    assert max(lengths) == pytest.approx(5.0)
    assert walltime.durations(table["headroom"]) == [pytest.approx(3.0)]
    assert walltime.phase(table) == pytest.approx(5.0)
    assert walltime.main([str(signoff)]) == 0


def test_later_files_and_links_date_a_run(signoff):
    folder = signoff / "spec" / "trip" / "tt"
    (folder / "post.log").write_text("inl_lsb = 0.01\n")
    _stamp(folder / "post.log", 106.0)
    model = signoff / "model.spice"
    model.write_text("* model\n")
    _stamp(model, 10.0)
    (folder / "cosim0").symlink_to(model)
    _stamp(folder / "cosim0", 102.5)
    assert walltime.benches(signoff)["trip"] == [(pytest.approx(102.0), pytest.approx(106.0))]


# PROJECTION

def test_longest_first_makespan_by_hand():
    # 5 and 4 take a worker each, then 3 to the 4 (7), 3 to the 5 (8) and 3 to the 7 (10)
    assert walltime.makespan([5, 4, 3, 3, 3]) == pytest.approx(10.0)
    assert walltime.lower_bound([5, 4, 3, 3, 3]) == pytest.approx(9.0)
    assert walltime.upper_bound([5, 4, 3, 3, 3]) == pytest.approx(11.5)
    assert walltime.lower_bound([12, 1, 1]) == pytest.approx(12.0)
    assert walltime.makespan([12, 1, 1]) == pytest.approx(12.0)
    assert walltime.makespan([7]) == pytest.approx(7.0)


def test_longest_run_goes_first_whatever_the_given_order():
    # Taken in the given order, the two 1 s runs would take both workers and the 4 s run would end
    # at 5 s; longest first, it takes a worker alone and ends at 4 s.
    for lengths in ([1, 1, 4], [4, 1, 1], [1, 4, 1]):
        assert walltime.makespan(lengths) == pytest.approx(4.0)
    # 2, 3, 2, 3, 2, 6 in the given order ends at 12 s; longest first, 6 | 3 3 | 2 2 | 2 ends at 10 s
    assert walltime.makespan([2, 3, 2, 3, 2, 6]) == pytest.approx(10.0)


def test_ci_projection_by_hand(signoff, capsys):
    # 1000 s of make test, 5 s of it the bench phase here; on two cores the runs of 18 s take at
    # most 18 / 2 + 5 / 2 = 11.5 s in any order, which the gate takes, and 10 s longest first
    table = walltime.benches(signoff)
    every = [length for timed in table.values() for length in walltime.durations(timed)]
    assert walltime.ci_seconds(1000.0, walltime.phase(table), walltime.upper_bound(every)) == pytest.approx(1006.5)
    assert walltime.makespan(every) == pytest.approx(10.0)
    assert walltime.main([str(signoff), "--total-seconds", "1000"]) == 0
    assert "CI on 2 cores: 1006.5 s" in capsys.readouterr().out


def test_limit_just_past(signoff):
    assert walltime.main([str(signoff), "--total-seconds", "3594.5"]) == 1  # 3601 s
    assert walltime.main([str(signoff), "--total-seconds", "3593.5"]) == 0  # 3600 s
    assert walltime.main([str(signoff), "--total-seconds", "3592.5"]) == 0  # 3599 s


# MISSING OR GARBLED INPUT

def test_missing_spec_folder_or_marker_fails(tmp_path):
    with pytest.raises(walltime.WallTimeError, match="no spec folder"):
        walltime.benches(tmp_path)
    assert walltime.main([str(tmp_path)]) == 1
    _run(tmp_path / "spec" / "noise" / "tt", 100.0, 103.0)
    with pytest.raises(walltime.WallTimeError, match="values.csv"):
        walltime.benches(tmp_path)
    _finish(tmp_path)
    (tmp_path / "spec" / "trip").mkdir()
    with pytest.raises(walltime.WallTimeError, match="no run"):
        walltime.benches(tmp_path)


def test_unfinished_run_fails(signoff):
    folder = signoff / "spec" / "offset" / "tt_sample_3"
    folder.mkdir()
    (folder / "run.sp").write_text("x")
    _stamp(folder / "run.sp", 101.0)
    with pytest.raises(walltime.WallTimeError, match="never finished"):
        walltime.benches(signoff)
    assert walltime.main([str(signoff), "--total-seconds", "1000"]) == 1


def test_run_still_writing_after_the_marker_fails(signoff):
    _stamp(signoff / "spec" / "headroom" / "tt" / "command.log", 201.0)
    with pytest.raises(walltime.WallTimeError, match="still writing"):
        walltime.benches(signoff)


def test_folder_without_a_run_fails(signoff):
    folder = signoff / "spec" / "noise" / "slow_hot"
    folder.mkdir()
    (folder / "cells.spice").write_text("x")
    with pytest.raises(walltime.WallTimeError, match="never started"):
        walltime.benches(signoff)


@pytest.mark.parametrize("total", ["twenty", "", "nan", "inf", "-5", "12 s"])
def test_garbled_total_fails(signoff, total):
    assert walltime.main([str(signoff), "--total-seconds", total]) != 0


def test_total_shorter_than_its_bench_phase_fails(signoff):
    assert walltime.main([str(signoff), "--total-seconds", "4"]) == 1


def test_usage(signoff):
    assert walltime.main([]) != 0
    assert walltime.main([str(signoff), "--total-seconds"]) != 0
