"""Trim bench: the trim procedure, then the notch at the code it keeps"""

import os
import re
import subprocess
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import numpy as np

from baltrin import measure

ROOT = Path.cwd()
CONFIG = ROOT / "signoff" / "baltrin.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# One sweep a code, since each sweep costs an operating point. Its 5 MHz grid holds the 5.5 GHz level, the band's
# 25 MHz points and the notch's 10 MHz points.
SWEEP = (3.1e9, 6.5e9, 681)
LEVEL_HZ = 5.5e9
BAND = (3.1e9, 4.8e9, 69)
NOTCH = (4.8e9, 6.5e9, 171)

Sweep = namedtuple("Sweep", "level band_frequency band notch_frequency notch")

# models, leaves, environment, and the LNA between its ports
PREAMBLE = """.include {header}
.include {netlist}
{schematic_leaves}
.include {root}/benches/environment.spice
Vport1 src 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50
Vsupply sup 0 {{vdd}}
Xlna src out sup lna_enabled
"""

SWEEPS = """* Trim sweep at every code
{preamble}
.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam trimcode = $code
  reset
  ac lin {points} {low} {high}
  wrdata sweep_c{{$code}}.txt v(out)
  destroy all
end
.endc
.end
"""

TAIL = """* Tail current at the kept code
{preamble}
.control
alterparam trimcode = {code}
reset
.endc
.include {root}/benches/tail_current.spice
.end
"""


def spice_init(folder):
    """Write .spiceinit with the kit's compiled models and the configuration's own init lines."""
    init = tomllib.loads(CONFIG.read_text())["spice"]["init"]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi {models / name}" for name in OSDI]
    lines += ["set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath {ROOT} )"] + init
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    print(f"trim: running {name}", file=sys.stderr)
    # a home of its own, so no other .spiceinit is read
    environment = {**os.environ, "HOME": str(folder)}
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=1200,
                            env=environment)
    (folder / f"{deck.stem}.log").write_text(result.stdout + result.stderr)
    # a singular-matrix warning that gmin stepping recovers from is no failure; an operating point that fails is
    failed = result.returncode != 0 or re.search(r"(?m)^Error|fatal|Timestep too small|could not be simulated|aborted",
                                                 result.stdout + result.stderr)
    if failed:
        raise measure.MeasurementError(f"ngspice failed on {name}, see {deck.stem}.log")
    return result.stdout


def grid_points(frequency, values, low, high, points):
    """The points of a linear sweep from low to high Hz, taken from a sweep on a finer grid that holds them."""
    wanted = np.linspace(low, high, points)
    step = (high - low) / (points - 1) if points > 1 else high
    index = np.clip(np.searchsorted(frequency, wanted), 1, frequency.size - 1)
    index -= np.abs(frequency[index - 1] - wanted) < np.abs(frequency[index] - wanted)
    if np.any(np.abs(frequency[index] - wanted) > 1e-6 * step):
        raise measure.MeasurementError(f"the sweep does not hold the {points} points from {low / 1e9:g} to "
                                       f"{high / 1e9:g} GHz")
    return frequency[index], values[index]


def read_sweep(folder, code):
    """One code's sweep, split into the 5.5 GHz level and the band and notch points that the figures read."""
    columns = measure.read_columns(Path(folder) / f"sweep_c{code}.txt")
    frequency = np.real(measure.column(columns, "frequency"))
    output = measure.column(columns, "v(out)")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError(f"the sweep of code {code} is not a rising frequency sweep")
    _, level = grid_points(frequency, output, LEVEL_HZ, LEVEL_HZ, 1)
    band_frequency, band = grid_points(frequency, output, *BAND)
    notch_frequency, notch = grid_points(frequency, output, *NOTCH)
    return Sweep(abs(level[0]), band_frequency, band, notch_frequency, notch)


def print_tail(output):
    """Pass on the tail current figures that a run printed."""
    for line in output.splitlines():
        found = FIGURE.match(line.strip())
        if found and found.group(1) in ("tail_ua", "tail_ratio"):
            print(line.strip())


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # leaves named on the command line come from their schematic netlists
    schematic_leaves = "\n".join(f".include {ROOT}/build/netlist/{leaf}.spice" for leaf in sys.argv[1:])
    preamble = PREAMBLE.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                               schematic_leaves=schematic_leaves, root=ROOT)
    spice_init(folder)

    # sweep every code
    low, high, points = SWEEP
    run(folder, "sweeps.sp", SWEEPS.format(preamble=preamble, low=f"{low / 1e9:g}g", high=f"{high / 1e9:g}g",
                                           points=points))
    sweeps = [read_sweep(folder, code) for code in range(8)]
    levels = [sweep.level for sweep in sweeps]
    code = measure.trim_code(levels)
    print(f"trim: levels at 5.5 GHz {', '.join(f'{level:.4g}' for level in levels)}, keeps code {code}",
          file=sys.stderr)

    # notch at every code, and the one at the kept code
    notches = [measure.notch(sweep.band_frequency, sweep.band, sweep.notch_frequency, sweep.notch) for sweep in sweeps]
    centre, depth = notches[code]
    print(f"trim_code = {code}")
    print(f"notch_center_ghz = {centre / 1e9:.4f}")
    print(f"notch_depth_db = {depth:.3f}")

    # notch step between adjacent codes, over the mean step
    centres = [value for value, _ in notches]
    print(f"trim: notch centres {', '.join(f'{value / 1e9:.3f}' for value in centres)} GHz", file=sys.stderr)
    smallest, largest = measure.step_spread(centres)
    print(f"step_min = {smallest:.3f}")
    print(f"step_max = {largest:.3f}")

    # tail current at the kept code
    print_tail(run(folder, "tail.sp", TAIL.format(preamble=preamble, root=ROOT, code=code)))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
