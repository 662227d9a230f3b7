"""Trim bench: the trim procedure, then the notch at the code it keeps"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from baltrin import measure

ROOT = Path.cwd()
CONFIG = ROOT / "signoff" / "baltrin.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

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

SWEEPS = """* Trim levels and notch sweeps at every code
{preamble}
.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam trimcode = $code
  reset
  ac lin 1 5.5g 5.5g
  wrdata level_c{{$code}}.txt v(out)
  ac lin 69 3.1g 4.8g
  wrdata band_c{{$code}}.txt v(out)
  ac lin 171 4.8g 6.5g
  wrdata notch_c{{$code}}.txt v(out)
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
    run(folder, "sweeps.sp", SWEEPS.format(preamble=preamble))
    levels = []
    for code in range(8):
        columns = measure.read_columns(folder / f"level_c{code}.txt")
        levels.append(abs(measure.column(columns, "v(out)")[0]))
    code = measure.trim_code(levels)
    print(f"trim: levels at 5.5 GHz {', '.join(f'{level:.4g}' for level in levels)}, keeps code {code}",
          file=sys.stderr)

    # notch at the kept code
    band = measure.read_columns(folder / f"band_c{code}.txt")
    notch = measure.read_columns(folder / f"notch_c{code}.txt")
    centre, depth = measure.notch(band["frequency"], band["v(out)"], notch["frequency"], notch["v(out)"])
    print(f"trim_code = {code}")
    print(f"notch_center_ghz = {centre / 1e9:.4f}")
    print(f"notch_depth_db = {depth:.3f}")

    # tail current at the kept code
    print_tail(run(folder, "tail.sp", TAIL.format(preamble=preamble, root=ROOT, code=code)))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
