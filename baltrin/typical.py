"""Typical-corner benches and their results table"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG = "signoff/baltrin.toml"
CORNER = "tt"
WORKERS = 8


def run(bench):
    """Run one bench at the typical corner and return its figures, or the reason it failed."""
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER],
                            capture_output=True, text=True)
    prefix = f"{bench} {CORNER}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1:
        if lines:
            return None, lines[0][len(prefix):]
        output = (result.stdout + result.stderr).strip().splitlines()
        return None, output[-1] if output else f"exit status {result.returncode}"
    pairs = re.findall(r"(\w+)=([-+0-9.eE]+|nan|inf)", lines[0][len(prefix):])
    if not pairs:
        return None, lines[0][len(prefix):]
    return {name: float(value) for name, value in pairs}, None


def main(benches):
    if not benches:
        print("usage: python3 -m baltrin.typical BENCH...", file=sys.stderr)
        return 2
    results = {}
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(benches), os.cpu_count() or 1)) as pool:
        futures = {bench: pool.submit(run, bench) for bench in benches}
        for bench in benches:
            print(f"running {bench} at {CORNER}", flush=True)
        for bench in benches:
            results[bench] = futures[bench].result()
            figures, reason = results[bench]
            print(f"done {bench}: {'failed, ' + reason if figures is None else 'ok'}", flush=True)

    print()
    print(f"| bench | figure | value at {CORNER}, schematic |")
    print("|---|---|---|")
    failed = 0
    for bench in benches:
        figures, reason = results[bench]
        if figures is None:
            print(f"| {bench} | failed | {reason} |")
            failed += 1
            continue
        for name, value in figures.items():
            print(f"| {bench} | {name} | {value:.4g} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
