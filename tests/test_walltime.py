import os

import pytest

from menwil import walltime


def _run(folder, start, end, log="run.log"):
    folder.mkdir(parents=True)
    first = "command.log.cmd" if log == "command.log" else "run.sp"
    for name, when in ((first, start), (log, end)):
        (folder / name).write_text("x")
        os.utime(folder / name, (when, when))


def test_span_and_sum(tmp_path):
    _run(tmp_path / "spec" / "noise" / "tt", 100.0, 103.0)
    _run(tmp_path / "spec" / "noise" / "fast_cold", 101.0, 105.0)
    _run(tmp_path / "spec" / "headroom" / "tt", 100.0, 101.5, "command.log")
    table = walltime.benches(tmp_path)
    assert table["noise"] == (2, pytest.approx(5.0), pytest.approx(7.0))
    assert table["headroom"] == (1, pytest.approx(1.5), pytest.approx(1.5))
    assert walltime.main([str(tmp_path)]) == 0


def test_missing_or_unfinished_runs_fail(tmp_path):
    with pytest.raises(walltime.WallTimeError):
        walltime.benches(tmp_path)
    (tmp_path / "spec" / "trip" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "trip" / "tt" / "run.sp").write_text("x")
    with pytest.raises(walltime.WallTimeError):
        walltime.benches(tmp_path)
    assert walltime.main([str(tmp_path)]) == 1
    assert walltime.main([]) == 2


def test_one_unfinished_run_among_finished_ones_fails(tmp_path):
    _run(tmp_path / "spec" / "offset" / "tt_sample_1", 100.0, 101.0)
    (tmp_path / "spec" / "offset" / "tt_sample_2").mkdir()
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "run.sp").write_text("x")
    with pytest.raises(walltime.WallTimeError, match="never finished"):
        walltime.benches(tmp_path)
