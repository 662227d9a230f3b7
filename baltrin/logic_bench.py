"""Logic bench: the search logic in Icarus around the model's levels, then its reset test"""

import os
import re
import subprocess
import sys
from pathlib import Path

from baltrin import search_levels

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "design" / "search.sv"
BENCHES = ROOT / "benches" / "logic"
PROGRESS = re.compile(r"^logic: .*$")
FIGURE = re.compile(r"^logic\.(\w+) = (-?\d+)$")

# Icarus reports these for the kit's cell models and compiles them all the same.
BENIGN_COMPILE = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported\.$")


class BenchError(RuntimeError):
    pass


def cell_models():
    """The kit's cell models and the flow's clock gate map, which the logic instantiates."""
    pdk = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    flow = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "ihp-sg13g2"
    files = [flow / "cells_clkgate.v", pdk / "sg13g2_stdcell.v", pdk / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing: set PDK_ROOT and FLOW_HOME")
    return files


def write_levels(levels, path):
    """One line a corner: its name, then the 5.5 GHz level at codes 0 to 7 in dB."""
    with open(path, "w") as handle:
        for corner, values in levels.items():
            handle.write(corner + " " + " ".join(f"{value:.6f}" for value in values) + "\n")


def compile_bench(bench, output):
    command = ["iverilog", "-g2012", "-DOPENROAD_CLKGATE", "-o", str(output), str(bench), str(LOGIC),
               *map(str, cell_models())]
    result = subprocess.run(command, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        if not BENIGN_COMPILE.search(line):
            print(f"logic: iverilog: {line}", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {bench.name} with exit code {result.returncode}")


def read_output(text, name):
    """The one figure that a bench prints, after its progress lines; any other line fails the bench."""
    values = []
    for line in text.splitlines():
        figure = FIGURE.match(line)
        if figure:
            if figure.group(1) != name:
                raise BenchError(f"unexpected figure line: {line!r}")
            values.append(int(figure.group(2)))
        elif PROGRESS.match(line):
            print(line, file=sys.stderr)
        else:
            raise BenchError(f"unread line: {line!r}")
    if len(values) != 1:
        raise BenchError(f"logic.{name} printed {len(values)} times")
    return values[0]


def simulate(compiled, name, arguments=()):
    result = subprocess.run(["vvp", "-n", str(compiled), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {compiled.name} with exit code {result.returncode}: {result.stderr.strip()}")
    if result.stderr.strip():
        raise BenchError(f"vvp wrote to stderr: {result.stderr.strip()}")
    return read_output(result.stdout, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # levels at every corner
        levels = search_levels.corner_levels()
        for corner, values in levels.items():
            print(f"logic: {corner} levels {' '.join(f'{value:.2f}' for value in values)} dB", file=sys.stderr)
        level_file = folder / "levels.txt"
        write_levels(levels, level_file)

        # search bench
        print("logic: compiling the search bench", file=sys.stderr)
        compile_bench(BENCHES / "search_tb.sv", folder / "search_tb.vvp")
        failures = simulate(folder / "search_tb.vvp", "failures", [f"+levels={level_file}"])

        # reset test
        print("logic: compiling the reset test", file=sys.stderr)
        compile_bench(BENCHES / "reset_tb.sv", folder / "reset_tb.vvp")
        unknown = simulate(folder / "reset_tb.vvp", "unknown_outputs")
    except (BenchError, search_levels.LevelError, search_levels.model.ModelError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
