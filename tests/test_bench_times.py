# =============================================================================
# test_bench_times.py           Bench run times from run folders
# =============================================================================

import os

import pytest

import bench_times
from bench_times import TimeError


def make_run(folder, start, stop):
    os.makedirs(folder)
    for name, stamp in (("run.sp", start), ("run.log", stop), ("cells.spice", start + 1)):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write("x\n")
        os.utime(path, (stamp, stamp))


def test_known_durations_add_up_per_bench(tmp_path):
    spec = tmp_path / "sram16x16" / "spec"
    make_run(str(spec / "split" / "tt_sample_1"), 1000.0, 1020.0)
    make_run(str(spec / "split" / "tt_sample_2"), 2000.0, 2045.5)
    make_run(str(spec / "typical" / "tt"), 5000.0, 5600.0)
    totals = bench_times.bench_seconds(str(spec))
    assert totals["split"] == (2, pytest.approx(65.5))
    assert totals["typical"] == (1, pytest.approx(600.0))


def test_order_of_files_does_not_matter(tmp_path):
    # The last file may be written first in name order.
    folder = tmp_path / "run"
    make_run(str(folder), 300.0, 100.0)
    assert bench_times.run_seconds(str(folder)) == pytest.approx(201.0)


def test_main_prints_minutes(tmp_path, capsys):
    make_run(str(tmp_path / "sram16x16" / "spec" / "tcrit" / "sf"), 0.0, 120.0)
    bench_times.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "tcrit" in out and "2.0" in out


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(TimeError, match="no folder"):
        bench_times.bench_seconds(str(tmp_path / "none"))
    (tmp_path / "spec" / "split").mkdir(parents=True)
    with pytest.raises(TimeError, match="no run folder"):
        bench_times.bench_seconds(str(tmp_path / "spec"))
    (tmp_path / "spec" / "split" / "tt").mkdir()
    with pytest.raises(TimeError, match="fewer than two"):
        bench_times.bench_seconds(str(tmp_path / "spec"))
