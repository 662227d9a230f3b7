"""Known answers for the bench times"""

import os

import pytest

from baltrin import bench_times
from baltrin.bench_times import TimeError


def run_folder(root, bench, point, seconds, files=("run.sp", "run.log", "kick_c0.txt")):
    """A run folder whose files were written seconds after its cells.spice."""
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    os.utime(folder / "cells.spice", (1000.0, 1000.0))
    for number, name in enumerate(files):
        (folder / name).write_text("data\n")
        moment = 1000.0 + seconds * (number + 1) / len(files)
        os.utime(folder / name, (moment, moment))
    return folder


def test_a_run_lasts_until_its_last_write(tmp_path):
    folder = run_folder(tmp_path, "kick", "tt", 540)
    assert bench_times.run_seconds(folder) == pytest.approx(540)


def test_samples_add_up_in_their_corner_and_benches_sort_by_time(tmp_path):
    run_folder(tmp_path, "loop", "tt", 240)
    run_folder(tmp_path, "kick", "tt", 540)
    run_folder(tmp_path, "kick", "ss_cold", 600)
    run_folder(tmp_path, "stability", "ff_cold_sample_1", 60)
    run_folder(tmp_path, "stability", "ff_cold_sample_2", 120)
    times = bench_times.collect(tmp_path)
    assert times["stability"] == {"ff_cold": [pytest.approx(60), pytest.approx(120)]}
    text = bench_times.table(times)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "| Bench | tt | ss_cold | ff_cold | Total |"
    assert lines[2] == "| kick | 9.0 | 10.0 |  | 19.0 |"
    assert lines[3] == "| loop | 4.0 |  |  | 4.0 |"
    assert lines[4] == "| stability |  |  | 3.0 (2 runs) | 3.0 |"
    assert lines[5] == "| Total | 13.0 | 10.0 | 3.0 | 26.0 |"


@pytest.mark.parametrize("name, corner", [("tt", "tt"), ("ss_hot", "ss_hot"), ("ff_cold_sample_10", "ff_cold")])
def test_corner_of_a_run_folder(name, corner):
    assert bench_times.point_corner(name) == corner


def test_a_run_that_never_started_fails(tmp_path):
    folder = run_folder(tmp_path, "kick", "tt", 60, files=("run.sp",))
    with pytest.raises(TimeError):
        bench_times.run_seconds(folder)


def test_a_run_without_its_start_fails(tmp_path):
    folder = run_folder(tmp_path, "kick", "tt", 60)
    (folder / "cells.spice").unlink()
    with pytest.raises(TimeError):
        bench_times.run_seconds(folder)


@pytest.mark.parametrize("make", [lambda root: None, lambda root: (root / "spec").mkdir(),
                                  lambda root: (root / "spec" / "kick" / "tt sample").mkdir(parents=True)])
def test_a_missing_or_garbled_run_folder_fails(tmp_path, make):
    make(tmp_path)
    with pytest.raises(TimeError):
        bench_times.collect(tmp_path)
    assert bench_times.main([str(tmp_path)]) == 1
