"""Time of each bench at each corner, from signoff's run folders"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
POINT = re.compile(r"(?P<corner>\w+?)(?:_sample_\d+)?")


class TimeError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the start of one run to its last write.

    signoff writes cells.spice into a run's folder just before it starts the deck or command, and every log and
    data file after it. Each run is one single-threaded simulation on a core of its own, so its elapsed time is
    its CPU time.
    """
    folder = Path(folder)
    start = folder / "cells.spice"
    if not start.is_file():
        raise TimeError(f"{folder} has no cells.spice, so its start is unknown")
    logs = [path for path in folder.iterdir() if path.suffix == ".log"]
    if not logs:
        raise TimeError(f"{folder} has no log, so the run never started")
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return end - start.stat().st_mtime


def point_corner(name):
    """The corner of a run folder's name, such as tt or ff_cold_sample_3."""
    found = POINT.fullmatch(name)
    if not found:
        raise TimeError(f"run folder {name} names no corner")
    return found.group("corner")


def collect(configuration):
    """{bench: {corner: [seconds of each run]}} for one configuration's run folder."""
    spec = Path(configuration) / "spec"
    if not spec.is_dir():
        raise TimeError(f"{configuration} holds no spec runs")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = point_corner(point.name)
            times.setdefault(bench.name, {}).setdefault(corner, []).append(run_seconds(point))
    if not times:
        raise TimeError(f"{configuration} holds no runs")
    return times


def table(times):
    """A Markdown table of CPU minutes, a column for each corner and a runs count where a corner has more than one."""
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


def main(arguments):
    folders = [Path(argument) for argument in arguments] or sorted(path.parent for path in
                                                                    Path("build/signoff").glob("**/spec"))
    if not folders:
        print("bench_times: no run folders with spec runs under build/signoff", file=sys.stderr)
        return 1
    for folder in folders:
        print(f"bench_times: reading {folder}", file=sys.stderr)
        try:
            times = collect(folder)
        except (TimeError, OSError) as error:
            print(f"bench_times: {error}", file=sys.stderr)
            return 1
        print(f"CPU minutes of each bench in {folder}\n\n{table(times)}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
