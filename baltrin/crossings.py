"""Crossings report: the figures of each crossing run against the specification's limits"""

import re
import sys
import tomllib
from pathlib import Path

from baltrin.measure import MeasurementError

LIMITS = Path("signoff/baltrin.limits.toml")
# the line that signoff sim prints for one run: "BENCH CORNER: name=value, name=value", cut short with "and N more"
RUN_LINE = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)(?: and \d+ more)?$")
# a figure that a deck prints more than once is shown as its range, low..high
RANGE = re.compile(r"^\S+\.\.\S+$")
# a figure line of ngspice's own log: "name = value"
LOG_FIGURE = re.compile(r"^(\w+) = (\S+)$")
# a failed run: "BENCH CORNER: ngspice: ..." or any other message
FAILED_LINE = re.compile(r"^(\w+) (\w+): (?!\w+=)(.+)$")

CROSSINGS = {
    "ss_cold_high": "ss, -40 C, 1.32 V, resistors and capacitors wcs",
    "ff_hot_low": "ff, 85 C, 1.08 V, resistors and capacitors bcs",
    "ss_cold_bcs": "ss, -40 C, 1.08 V, resistors and capacitors bcs",
    "ss_hot_bcs": "ss, 85 C, 1.08 V, resistors and capacitors bcs",
    "ff_cold_wcs": "ff, -40 C, 1.32 V, resistors and capacitors wcs",
    "ff_hot_wcs": "ff, 85 C, 1.32 V, resistors and capacitors wcs",
    "ff_cold": "ff_cold with aluminium coils",
    "ss_hot": "ss_hot with aluminium coils",
}


def parse_runs(text):
    """Figures of each (bench, corner) from signoff sim's output; failed runs map to their message."""
    runs = {}
    for line in text.splitlines():
        line = line.strip()
        found = RUN_LINE.match(line)
        if found:
            bench, corner, pairs = found.groups()
            figures = {}
            for pair in pairs.split(", "):
                name, value = pair.split("=", 1)
                if RANGE.match(value):
                    continue
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise MeasurementError(f"unreadable figure in {line!r}")
            runs[(bench, corner)] = figures
            continue
        failed = FAILED_LINE.match(line)
        if failed and failed.group(2) in CROSSINGS:
            runs[(failed.group(1), failed.group(2))] = failed.group(3)
        elif re.match(r"^\w+ (\w+): ", line) and line.split()[1].rstrip(":") in CROSSINGS:
            raise MeasurementError(f"unread run line: {line!r}")
    return runs


def log_figures(text):
    """Figures printed as "name = value" in one run's ngspice log."""
    figures = {}
    for line in text.splitlines():
        found = LOG_FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise MeasurementError(f"unreadable figure in {line!r}")
    return figures


def limits_by_figure(limits_text):
    """Each figure's bounds from the specification's rows, stretch rows left out."""
    bounds = {}
    for row in tomllib.loads(limits_text).get("spec", []):
        if row.get("stretch"):
            continue
        low, high = bounds.get(row["figure"], (None, None))
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
        bounds[row["figure"]] = (low, high)
    return bounds


def verdict(value, low, high):
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def table(runs, bounds, logs=None):
    """Markdown rows: crossing, bench, figure, value, limit, verdict."""
    rows = []
    for (bench, corner), figures in sorted(runs.items(), key=lambda item: (list(CROSSINGS).index(item[0][1])
                                                                            if item[0][1] in CROSSINGS else 99,
                                                                            item[0][0])):
        if isinstance(figures, str):
            rows.append(f"| {corner} | {bench} | run failed | {figures} | | failed |")
            continue
        for name, value in figures.items():
            low, high = bounds.get(f"{bench}.{name}", (None, None))
            if low is None and high is None:
                continue
            limit = " and ".join(text for text in (f"at least {low:g}" if low is not None else "",
                                                   f"at most {high:g}" if high is not None else "") if text)
            rows.append(f"| {corner} | {bench} | {name} | {value:.4g} | {limit} | {verdict(value, low, high)} |")
        if bench == "notch_block" and isinstance(runs.get(("trim", corner)), dict):
            code = int(runs[("trim", corner)]["trim_code"])
            # signoff sim cuts the line short, so k comes from the run's own log where it was kept
            k = figures.get(f"k_est_c{code}", (logs or {}).get(corner, {}).get(f"k_est_c{code}"))
            if k is None:
                raise MeasurementError(f"notch_block at {corner} gives no k at code {code}")
            rows.append(f"| {corner} | notch_block | k at trimmed code {code} | {k:.4g} | | reported |")
    return rows


HEADER = """# Crossings

This file is written by `make crossings` (baltrin/crossings.py); do not edit it by hand.

Each leaf's shortest whole-LNA bench runs once at each crossing of process, supply, temperature and passives that the locked corners leave out: sparam (input_stage, gain_stage), stability (buffer), trim (notch) and wakeup (bias), and at ff_cold and ss_hot with the coils' series resistance following aluminium's 3.53e-3 per K from a Q of 10 at 27 C, also kick and the notch block bench for the enhancement ratio k. Every run is a `signoff sim` of the configurations in benches/crossings/, with the leaves as signoff/baltrin.toml lists them (extracted where drawn). Each figure is judged against the specification's limit of its row; the locked ss_cold corner (ss, -40 C, 1.08 V) is itself a crossing, judged in CI.

| Crossing | Process, temperature, supply, passives |
|---|---|
"""


def document(runs, rows):
    crossings = "".join(f"| {name} | {text} |\n" for name, text in CROSSINGS.items())
    return (HEADER + crossings + "\n## Figures\n\n| Crossing | Bench | Figure | Value | Limit | Verdict |\n"
            "|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n")


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m baltrin.crossings OUTPUT LOG...", file=sys.stderr)
        return 2
    text = ""
    for name in arguments[1:]:
        path = Path(name)
        if not path.exists():
            print(f"crossings: {path} is missing; run make crossings", file=sys.stderr)
            return 1
        text += path.read_text()
    try:
        runs = parse_runs(text)
        if not runs:
            raise MeasurementError("no run lines in the logs")
        logs = {path.stem.split("_", 2)[2]: log_figures(path.read_text())
                for path in sorted(Path("build/crossings/runs").glob("notch_block_*.log"))} \
            if Path("build/crossings/runs").is_dir() else {}
        rows = table(runs, limits_by_figure(LIMITS.read_text()), logs)
    except (MeasurementError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: {len(runs)} runs, {sum(row.endswith('missed |') for row in rows)} figures missed")
    Path(arguments[0]).write_text(document(runs, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
