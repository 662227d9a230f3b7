"""Known answers for the bench times"""

import os

import pytest

from baltrin import bench_times
from baltrin.bench_times import TimeError


def run_folder(root, bench, point, seconds, start=1000.0, files=("run.sp", "run.log", "kick_c0.txt")):
    """A run folder whose files were written up to seconds after its cells.spice."""
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    os.utime(folder / "cells.spice", (start, start))
    for number, name in enumerate(files):
        (folder / name).write_text("data\n")
        moment = start + seconds * (number + 1) / len(files)
        os.utime(folder / name, (moment, moment))
    return folder


def test_a_run_lasts_until_its_last_write(tmp_path):
    start, end = bench_times.run_interval(run_folder(tmp_path, "kick", "tt", 540))
    assert end - start == pytest.approx(540)


def test_runs_alone_count_whole_and_runs_beyond_the_cores_share_them():
    # three runs on two cores from 0 to 30 s, one alone from 30 to 90 s, and one later alone
    intervals = [(0.0, 30.0), (0.0, 30.0), (0.0, 90.0), (100.0, 160.0)]
    seconds = bench_times.cpu_seconds(intervals, cores=2)
    print(seconds)
    assert seconds == pytest.approx([20.0, 20.0, 80.0, 60.0])
    assert bench_times.cpu_seconds(intervals, cores=8) == pytest.approx([30.0, 30.0, 90.0, 60.0])
    with pytest.raises(TimeError):
        bench_times.cpu_seconds(intervals, cores=0)


def test_samples_add_up_in_their_corner_and_benches_sort_by_time(tmp_path):
    run_folder(tmp_path, "loop", "tt", 240, start=1000)
    run_folder(tmp_path, "kick", "tt", 540, start=2000)
    run_folder(tmp_path, "kick", "ss_cold", 600, start=3000)
    run_folder(tmp_path, "stability", "ff_cold_sample_1", 60, start=4000)
    run_folder(tmp_path, "stability", "ff_cold_sample_2", 120, start=5000)
    text = bench_times.tables([tmp_path], cores=8)[tmp_path]
    print(text)
    lines = text.splitlines()
    assert lines[0] == "| Bench | tt | ss_cold | ff_cold | Total |"
    assert lines[2] == "| kick | 9.0 | 10.0 |  | 19.0 |"
    assert lines[3] == "| loop | 4.0 |  |  | 4.0 |"
    assert lines[4] == "| stability |  |  | 3.0 (2 runs) | 3.0 |"
    assert lines[5] == "| Total | 13.0 | 10.0 | 3.0 | 26.0 |"


def test_runs_of_two_configurations_share_the_cores(tmp_path):
    first, second = tmp_path / "baltrin", tmp_path / "bias"
    run_folder(first, "wakeup", "tt", 600)
    run_folder(second, "wakeup", "tt", 600)
    texts = bench_times.tables([first, second], cores=1)
    assert "| wakeup | 5.0 | 5.0 |" in texts[first]
    assert "| wakeup | 5.0 | 5.0 |" in texts[second]


@pytest.mark.parametrize("name, corner", [("tt", "tt"), ("ss_hot", "ss_hot"), ("ff_cold_sample_10", "ff_cold")])
def test_corner_of_a_run_folder(name, corner):
    assert bench_times.point_corner(name) == corner


def test_a_run_that_never_started_fails(tmp_path):
    folder = run_folder(tmp_path, "kick", "tt", 60, files=("run.sp",))
    with pytest.raises(TimeError):
        bench_times.run_interval(folder)


def test_a_run_without_its_start_fails(tmp_path):
    folder = run_folder(tmp_path, "kick", "tt", 60)
    (folder / "cells.spice").unlink()
    with pytest.raises(TimeError):
        bench_times.run_interval(folder)


@pytest.mark.parametrize("make", [lambda root: None, lambda root: (root / "spec").mkdir(),
                                  lambda root: (root / "spec" / "kick" / "tt sample").mkdir(parents=True)])
def test_a_missing_or_garbled_run_folder_fails(tmp_path, make):
    make(tmp_path)
    with pytest.raises(TimeError):
        bench_times.collect(tmp_path)
    assert bench_times.main([str(tmp_path)]) == 1


def test_a_garbled_core_count_fails(tmp_path):
    run_folder(tmp_path, "kick", "tt", 60)
    assert bench_times.main(["--cores", "eight", str(tmp_path)]) == 2
    assert bench_times.main(["--cores", "1", str(tmp_path)]) == 0
