"""Flow bench: abalun_ctrl through the stock OpenROAD flow"""
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))

import spice  # noqa: E402  (prints the bench's CPU time)

FLOW = ROOT / "flow"
DESIGN = "abalun_ctrl"
PLATFORM = "sky130hd"

# Slow and fast corners for timing, typical for power
# The kit has no 125 C Liberty, so the slow corner is ss at 100 C and 1.60 V.
TIMING_CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
POWER_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = {"setup": re.compile(r"^worst slack max (\S+)\s*$", re.M),
               "hold": re.compile(r"^worst slack min (\S+)\s*$", re.M)}
ROUTE_VIOLATION = re.compile(r"^\s*violation type:", re.M)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", re.M)
ANTENNA_NET = re.compile(r"^Net \S+", re.M)


class FlowError(RuntimeError):
    pass


def finite(text, what):
    """A number read from a report; never inf or nan."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


def worst_slack(text, check):
    """The one worst setup or hold slack that report_worst_slack printed, in ns."""
    found = WORST_SLACK[check].findall(text)
    if len(found) != 1:
        raise FlowError(f"the timing log holds {len(found)} worst {check} slacks, not one")
    return finite(found[0], f"{check} slack")


def corner_slacks(text):
    """Setup and hold slack of one corner's timing log."""
    return worst_slack(text, "setup"), worst_slack(text, "hold")


def worst_of(slacks):
    """The worst slack over corners, given {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(min(pair) for pair in slacks.values())


def total_power(text):
    """Total power from OpenSTA's report_power, in W."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise FlowError(f"the power report holds {len(rows)} Total rows, not one")
    numbers = [field for field in rows[0][1:] if re.fullmatch(NUMBER, field)]
    if len(numbers) < 4:
        raise FlowError(f"the Total row has no internal, switching, leakage and total power: {rows[0]}")
    internal, switching, leakage, total = (finite(field, "power") for field in numbers[:4])
    if min(internal, switching, leakage, total) < 0 or not math.isclose(total, internal + switching + leakage,
                                                                          rel_tol=1e-3, abs_tol=1e-9):
        raise FlowError(f"the Total row does not add up: {rows[0]}")
    return total


def route_violations(report, log):
    """Violations listed in the detailed router's report, checked against the last count in its log."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed-route log gives no number of violations")
    listed = len(ROUTE_VIOLATION.findall(report))
    if listed != int(counts[-1]):
        raise FlowError(f"the route report lists {listed} violations, its log {counts[-1]}")
    return listed


def antenna_violations(report, log):
    """Nets listed in check_antennas' report, checked against the last count in the route log.

    The checker writes an empty report when no net breaks the rule, so the log's count must agree.
    """
    counts = ANTENNA_COUNT.findall(log)
    if not counts:
        raise FlowError("the route log gives no antenna count")
    nets = len(ANTENNA_NET.findall(report))
    if nets != int(counts[-1]):
        raise FlowError(f"the antenna report lists {nets} nets, the route log {counts[-1]}")
    return nets


def drc_violations(text):
    """Items in KLayout's DRC report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report is not valid XML: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("the DRC report has no report database with items")
    return len(items.findall("item"))


def liberty(name):
    """A Liberty file of the kit's sky130_fd_sc_hd library."""
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / name
    if not path.is_file():
        raise FlowError(f"missing Liberty {path}")
    return path


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def openroad(script, log, environment):
    """Run one OpenROAD session on one thread; return its output."""
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    result = subprocess.run(command, capture_output=True, text=True, env={**os.environ, **environment})
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad failed with code {result.returncode}, log in {log}")
    if re.search(r"^\[ERROR ", result.stdout + result.stderr, re.M):
        raise FlowError(f"openroad reported an error, log in {log}")
    return result.stdout


def run_flow(work):
    """Synthesise, place, route and check abalun_ctrl in the work folder."""
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    print(f"flow: running the stock flow, log in {log}", flush=True)
    with log.open("w") as output:
        result = subprocess.run([str(FLOW / "run.sh"), str(work)], stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow failed with code {result.returncode}:\n{tail}")


def measure(work):
    """Slack at each timing corner, violations and typical power of the routed design."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    environment = {"MEASURE_RESULTS": str(results), "MEASURE_SDC": str(FLOW / f"{DESIGN}.sdc")}

    # Time each corner in its own session
    slacks = {}
    for corner, library in TIMING_CORNERS.items():
        print(f"flow: timing the routed design at the {corner} corner ({library})", flush=True)
        text = openroad(FLOW / "measure.tcl", work / f"timing_{corner}.log",
                        {**environment, "MEASURE_KIND": "timing", "MEASURE_LIBERTY": str(liberty(library)),
                         "MEASURE_PATHS": str(work / f"paths_{corner}.rpt")})
        slacks[corner] = corner_slacks(text)
        print(f"# {corner}: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns",
              flush=True)

    # Count the violations
    route_log = read_report(logs / "5_2_route.log")
    route = route_violations(read_report(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(read_report(reports / "drt_antennas.log"), route_log)
    drc = drc_violations(read_report(reports / "6_drc.lyrdb"))
    print(f"# violations: detailed route {route}, DRC {drc}, antenna {antenna}", flush=True)

    # Power at the typical corner
    print(f"flow: power of the routed design at {POWER_LIBERTY}", flush=True)
    text = openroad(FLOW / "measure.tcl", work / "power.log",
                    {**environment, "MEASURE_KIND": "power", "MEASURE_LIBERTY": str(liberty(POWER_LIBERTY))})
    power = total_power(text)
    return worst_of(slacks), route + drc + antenna, power * 1e3


def work_folder():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def main():
    # signoff watches the netlist that it hands each bench, though the logic's flow needs no analog cell
    if os.environ.get("SIGNOFF_NETLIST"):
        spice.environment_file("SIGNOFF_NETLIST").read_text()

    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        slack, violations, power = measure(work)
        spice.figure("slack_ns", slack)
        spice.figure("violations", violations)
        spice.figure("power_mw", power)
    except (FlowError, spice.SimulationError, OSError) as error:
        print(f"flow bench error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
