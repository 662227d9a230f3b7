"""Search logic through the kit's stock OpenROAD flow"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "search"
CORES = 2
CLOCK_GATE = "sg13g2_lgcp_1"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
# Max RC at the slow corner and min RC at the fast one, 11% from the flow's nominal rules as in sign-off's timing help
RC_SCALE = {"slow": 1.11, "fast": 0.89}
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKEFILES")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# Report readers

def route_violations(log_text):
    """Violations left by the detailed router: the last count in the route step's log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts or "Complete detail routing" not in log_text:
        raise FlowError("the route log has no finished detailed routing with a violation count")
    return int(counts[-1])


def route_report_violations(report_text):
    """Violations listed in the router's DRC report, which is empty when there are none."""
    entries = re.findall(r"^violation type: ", report_text, re.MULTILINE)
    boxes = re.findall(rf"^\s*bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+",
                       report_text, re.MULTILINE)
    if len(entries) != len(boxes):
        raise FlowError(f"the routing DRC report has {len(entries)} violations but {len(boxes)} boxes")
    return len(entries)


def antenna_violations(log_text):
    """Nets that break the antenna rule in the last check_antennas of the route step."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    if not nets:
        raise FlowError("the route log has no antenna check")
    return int(nets[-1])


def drc_violations(database_text):
    """Items in a KLayout report database."""
    try:
        database = ElementTree.fromstring(database_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report can't be read: {error}") from None
    if database.tag != "report-database" or database.find("categories") is None:
        raise FlowError("the DRC report is no KLayout report database with categories")
    items = database.find("items")
    if items is None:
        raise FlowError("the DRC report has no items section")
    return len(items.findall("item"))


def drc_log_violations(log_text):
    """The deck's own count of DRC errors."""
    found = re.findall(r"^Number of DRC errors: (\d+)$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the DRC log gives no single error count")
    return int(found[0])


def worst_slack(session_text):
    """The worse of the setup and hold slack from report_worst_slack -max and -min, in ns."""
    slacks = []
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} ({NUMBER})$", session_text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the timing session gives no single worst {side} slack")
        slack = float(found[0])
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"the worst {side} slack {found[0]} comes from no constrained path")
        slacks.append(slack)
    return min(slacks)


def total_power_uw(session_text):
    """Total power from report_power, in uW."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%$",
                       session_text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the power session gives no single total")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise FlowError("the power total is not the sum of its parts")
    return total * 1e6


def activity_annotation(session_text):
    """Pins annotated from the dump; every pin must be."""
    dumped = re.findall(r"^vcd\s+(\d+)$", session_text, re.MULTILINE)
    missing = re.findall(r"^unannotated\s+(\d+)$", session_text, re.MULTILINE)
    if len(dumped) != 1 or len(missing) != 1:
        raise FlowError("the power session gives no activity annotation")
    if int(dumped[0]) == 0 or int(missing[0]) != 0:
        raise FlowError(f"the dump annotates {dumped[0]} pins and leaves {missing[0]} without activity")
    return int(dumped[0])


def cell_usage(report_text):
    """Cells without fill, flip-flops and clock gates from the final report's cell type report."""
    lines = report_text.splitlines()
    heads = [number for number, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(heads) != 1:
        raise FlowError("the final report has no single cell type report")
    rows = {}
    for line in lines[heads[0] + 1:]:
        row = re.fullmatch(rf"  (\S.*?)\s+(\d+)\s+{NUMBER}", line)
        if not row:
            break
        rows[row.group(1)] = row.group(2)
    if "Total" not in rows or "Sequential cell" not in rows:
        raise FlowError("the cell type report has no total or sequential row")
    cells = int(rows["Total"]) - int(rows.get("Fill cell", 0))
    return cells, int(rows["Sequential cell"]), int(rows.get("Clock gate cell", 0))


# Tools

def environment():
    """A fresh work folder, and a home inside it for the tools."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    if WORK.exists():
        shutil.rmtree(WORK)
    home = WORK / "home"
    home.mkdir(parents=True)

    # The flow's stages must run one after another, so a parallel make that calls this script (make test) must
    # not hand its job flags to the flow's make: with them, a stage started before the file it reads was written.
    inherited = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    return {**inherited, "HOME": str(home), "XDG_RUNTIME_DIR": str(home)}


def run(command, log, env, show=None):
    """Run a tool into its log, echo the lines that show progress, and fail on a non-zero exit."""
    print(f"flow: {Path(command[0]).name} -> {log.relative_to(ROOT)}", file=sys.stderr, flush=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=WORK, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            stream.write(line)
            if show and re.search(show, line):
                print(f"flow:   {line.strip()}", file=sys.stderr, flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed with exit {process.returncode}, see {log}")
    return log.read_text()


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    env = environment()
    platform = Path(env["FLOW_HOME"]) / "platforms" / PLATFORM
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    sessions = WORK / "sessions"
    sessions.mkdir()

    # Stock flow through the final report
    start = time.monotonic()
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "finish"],
        WORK / "make.log", env, show=r"^Running \S+\.tcl, stage")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: stock flow took {wall:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU",
          file=sys.stderr, flush=True)

    # Clock gate in the synthesised netlist
    if not re.search(rf"^\s*{CLOCK_GATE}\s", read(results / "1_2_yosys.v"), re.MULTILINE):
        raise FlowError(f"the synthesised netlist has no {CLOCK_GATE}: is OPENROAD_CLKGATE defined?")
    cells, flip_flops, gates = cell_usage(read(logs / "6_report.log"))
    if gates != 1:
        raise FlowError(f"the final design has {gates} clock gates, not the one of the RTL")
    print(f"flow: {cells} cells without fill, {flip_flops} flip-flops, {gates} clock gate ({CLOCK_GATE})",
          file=sys.stderr, flush=True)

    # Violations: the router's DRC report against its log, the route step's antenna check, and the platform's
    # KLayout deck on the final GDS. The deck's density rules are left out: they are judged on the whole chip
    # after its fill, and a block this small breaks every one of them alone.
    route_log = read(logs / "5_2_route.log")
    routing = route_violations(route_log)
    if route_report_violations(read(reports / "5_route_drc.rpt")) != routing:
        raise FlowError("the routing DRC report and the route log give different counts")
    read(reports / "drt_antennas.log")  # written even when empty
    antenna = antenna_violations(route_log)
    drc_report = sessions / "drc.lyrdb"
    drc_log = run(["klayout", "-b", "-r", str(platform / "drc" / "sg13g2_minimal.lydrc"),
                   "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={drc_report}",
                   "-rd", "densityRules=false", "-rd", "threads=1"], sessions / "drc.log", env)
    drc = drc_violations(read(drc_report))
    if drc != drc_log_violations(drc_log):
        raise FlowError("the DRC report and the deck's log give different counts")
    print(f"flow: routing {routing}, DRC {drc}, antenna {antenna}", file=sys.stderr, flush=True)

    # Worst slack, one corner a session
    slacks = {}
    for corner, scale in RC_SCALE.items():
        session_env = {**env, "SEARCH_ODB": str(results / "6_final.odb"),
                       "SEARCH_LIBERTY": str(platform / "lib" / LIBERTY[corner]),
                       "SEARCH_SDC": str(FLOW / "constraint.sdc"),
                       "SEARCH_RULES": str(platform / "rcx_patterns.rules"),
                       "SEARCH_RC_SCALE": str(scale), "SEARCH_SPEF": str(sessions / f"{corner}.spef")}
        text = run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")],
                   sessions / f"timing_{corner}.log", session_env, show=r"^worst slack")
        slacks[corner] = worst_slack(text)

    # Standby: reset released, EN low, CLK at 200 MHz, in Icarus on the routed netlist
    models = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    run(["iverilog", "-g2012", "-s", "standby_tb", "-o", str(sessions / "standby.vvp"), str(FLOW / "standby_tb.v"),
         str(results / "6_final.v"), str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")],
        sessions / "standby_compile.log", env)
    simulation = run(["vvp", "-n", str(sessions / "standby.vvp"), f"+vcd={sessions / 'standby.vcd'}"],
                     sessions / "standby_simulation.log", env, show=r"^standby:")
    if "standby: dumped" not in simulation:
        raise FlowError("the standby simulation ended before its dump was complete")

    # Standby power at the typical corner with the flow's nominal parasitics
    session_env = {**env, "SEARCH_ODB": str(results / "6_final.odb"),
                   "SEARCH_LIBERTY": str(platform / "lib" / LIBERTY["typical"]),
                   "SEARCH_SDC": str(FLOW / "constraint.sdc"), "SEARCH_SPEF": str(results / "6_final.spef"),
                   "SEARCH_VCD": str(sessions / "standby.vcd")}
    text = run(["openroad", "-no_init", "-exit", str(FLOW / "power.tcl")], sessions / "power.log", session_env)
    pins = activity_annotation(text)
    power = total_power_uw(text)
    print(f"flow: {pins} pins annotated from the standby dump", file=sys.stderr, flush=True)

    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: whole run took {time.monotonic() - start:.0f} s wall and "
          f"{total.ru_utime + total.ru_stime:.0f} s CPU", file=sys.stderr, flush=True)
    print(f"violations = {routing + drc + antenna}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"standby_power_uw = {power:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
