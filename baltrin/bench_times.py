"""CPU time of each bench at each corner, from signoff's run folders"""

import os
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
POINT = re.compile(r"(?P<corner>\w+?)(?:_sample_\d+)?")


class TimeError(Exception):
    pass


def run_interval(folder):
    """Start and end of one run, in seconds since the epoch.

    signoff writes cells.spice into a run's folder just before it starts the deck or command, and every log and
    data file after it, so the run lasts until the last write.
    """
    folder = Path(folder)
    start = folder / "cells.spice"
    if not start.is_file():
        raise TimeError(f"{folder} has no cells.spice, so its start is unknown")
    files = [path for path in folder.iterdir() if path.is_file()]
    if not any(path.suffix == ".log" for path in files):
        raise TimeError(f"{folder} has no log, so the run never started")
    return start.stat().st_mtime, max(path.stat().st_mtime for path in files)


def cpu_seconds(intervals, cores):
    """Each run's CPU time, when every run is one busy thread and the machine shares its cores evenly.

    A run's elapsed time counts whole while no more runs than cores overlap it, and in the share cores/runs while
    more do. DRC, LVS and extraction leave no run folder, so a run beside them reads a little high.
    """
    if cores < 1:
        raise TimeError("the machine needs at least one core")
    moments = sorted({moment for interval in intervals for moment in interval})
    seconds = [0.0] * len(intervals)
    for first, last in zip(moments, moments[1:]):
        active = [index for index, (start, end) in enumerate(intervals) if start <= first and end >= last]
        share = min(1.0, cores / len(active)) if active else 0.0
        for index in active:
            seconds[index] += (last - first) * share
    return seconds


def point_corner(name):
    """The corner of a run folder's name, such as tt or ff_cold_sample_3."""
    found = POINT.fullmatch(name)
    if not found:
        raise TimeError(f"run folder {name} names no corner")
    return found.group("corner")


def collect(configuration):
    """[(bench, corner, start, end)] for the runs of one configuration's run folder."""
    spec = Path(configuration) / "spec"
    if not spec.is_dir():
        raise TimeError(f"{configuration} holds no spec runs")
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs.append((bench.name, point_corner(point.name), *run_interval(point)))
    if not runs:
        raise TimeError(f"{configuration} holds no runs")
    return runs


def table(times):
    """A Markdown table of CPU minutes from {bench: {corner: [seconds]}}, with a runs count where a corner has more."""
    corners = [corner for corner in CORNERS if any(corner in runs for runs in times.values())]
    corners += sorted({corner for runs in times.values() for corner in runs} - set(corners))
    lines = ["| Bench | " + " | ".join(corners) + " | Total |", "|---" * (len(corners) + 2) + "|"]
    column_totals = dict.fromkeys(corners, 0.0)
    for bench, runs in sorted(times.items(), key=lambda item: -sum(map(sum, item[1].values()))):
        cells = []
        for corner in corners:
            seconds = runs.get(corner, [])
            column_totals[corner] += sum(seconds)
            cell = f"{sum(seconds) / 60:.1f}" if seconds else ""
            cells.append(cell + (f" ({len(seconds)} runs)" if len(seconds) > 1 else ""))
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {sum(map(sum, runs.values())) / 60:.1f} |")
    lines.append("| Total | " + " | ".join(f"{column_totals[corner] / 60:.1f}" for corner in corners)
                 + f" | {sum(column_totals.values()) / 60:.1f} |")
    return "\n".join(lines)


def tables(folders, cores):
    """One table for each configuration's run folder, with the cores shared among the runs of all of them."""
    runs = []
    for folder in folders:
        print(f"bench_times: reading {folder}", file=sys.stderr)
        runs += [(folder, *run) for run in collect(folder)]
    shares = cpu_seconds([(start, end) for *_, start, end in runs], cores)
    result = {}
    for (folder, bench, corner, *_), seconds in zip(runs, shares):
        result.setdefault(folder, {}).setdefault(bench, {}).setdefault(corner, []).append(seconds)
    return {folder: table(times) for folder, times in result.items()}


def main(arguments):
    cores = len(os.sched_getaffinity(0))
    if arguments[:1] == ["--cores"]:
        try:
            cores, arguments = int(arguments[1]), arguments[2:]
        except (IndexError, ValueError):
            print("usage: python3 -m baltrin.bench_times [--cores N] [RUN_FOLDER ...]", file=sys.stderr)
            return 2
    folders = [Path(argument) for argument in arguments] or sorted(path.parent for path in
                                                                    Path("build/signoff").glob("**/spec"))
    if not folders:
        print("bench_times: no run folders with spec runs under build/signoff", file=sys.stderr)
        return 1
    try:
        results = tables(folders, cores)
    except (TimeError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    for folder, text in results.items():
        print(f"CPU minutes of each bench in {folder}, {cores} cores shared among the runs\n\n{text}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
