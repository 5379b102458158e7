# ==============================================================================
# run.py   rx_ctrl through the stock OpenROAD flow
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "rx_ctrl.sdc"
STA = ROOT / "flow" / "sta.tcl"

KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text()


def route_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log and its DRC report."""
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the routing log gives no count of violations")
    if "Complete detail routing" not in log_text:
        raise FlowError("the routing log does not reach the end of detailed routing")
    logged = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.MULTILINE))
    if listed != logged:
        raise FlowError(f"the routing log counts {logged} violations and its DRC report lists {listed}")
    return logged


def worst_slacks(text):
    """Setup and hold slack in ns from one corner's report_worst_slack lines."""
    slacks = {}
    for kind, key in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"unreadable {key} slack '{found[0]}'") from None
        if value != value or abs(value) > 1e3:
            raise FlowError(f"{key} slack '{found[0]}' means nothing was timed")
        slacks[key] = value
    return slacks


def worst_of(corners):
    """The lower setup and hold slack over the corners, with the corner that gave each."""
    if not corners:
        raise FlowError("no corner was timed")
    worst = {}
    for key in ("setup", "hold"):
        name = min(corners, key=lambda corner: corners[corner][key])
        worst[key] = (corners[name][key], name)
    return worst


# First stages of the listed synchronisers, and the words that bus
# synchronisers hold while their request crosses
SYNCHRONISERS = re.compile(r"^(u_controls\.u_request|u_controls\.u_acknowledge|u_status\.u_request"
                           r"|u_status\.u_acknowledge|u_watchdog\.u_echo|u_watchdog\.u_return|u_stopped)"
                           r"\.meta\W")
HELD_WORDS = re.compile(r"^(u_controls|u_status)\.dst_data\W")
DIRECTIONS = (("pclk", "clk_div"), ("clk_div", "pclk"))


def crossings(text):
    """Endpoints of paths between the clocks; each must be a listed synchroniser."""
    found = {(kind, launch, capture): [] for kind in ("crossing", "held") for launch, capture in DIRECTIONS}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("crossing", "held"):
            continue
        if len(fields) != 4 or (fields[1], fields[2]) not in DIRECTIONS:
            raise FlowError(f"unreadable crossing line '{line}'")
        found[tuple(fields[:3])].append(fields[3])
    for (kind, launch, capture), pins in found.items():
        if not pins:
            raise FlowError(f"no {kind} path from {launch} to {capture} was found")
        allowed = SYNCHRONISERS if kind == "crossing" else HELD_WORDS
        for pin in pins:
            if not allowed.match(pin):
                raise FlowError(f"{launch} reaches {capture} at {pin}, which is no listed synchroniser")
    return sum(len(pins) for pins in found.values())


def design_size(metrics_text):
    """Count and area of the placed standard cells less the well taps, from the final metrics."""
    try:
        metrics = json.loads(metrics_text)
        count = int(metrics["finish__design__instance__count__stdcell"])
        area = float(metrics["finish__design__instance__area__stdcell"])
        count -= int(metrics["finish__design__instance__count__class:tap_cell"])
        area -= float(metrics["finish__design__instance__area__class:tap_cell"])
        return count, area
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable final metrics ({error})") from None


# ------------------------------------------------------------------------------
# Flow and timing runs
# ------------------------------------------------------------------------------

def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} failed with exit code {result.returncode} (see {log}):\n" + "\n".join(tail))


def main():
    started = time.process_time()
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")

    # The flow's make skips steps whose results look newer than their inputs.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"IROSCAN_ROOT={ROOT}",
         "NUM_CORES=2", "finish"], folder / "flow.log")

    results = work / "results" / "sky130hd" / "rx_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "rx_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "rx_ctrl" / "base"
    violations = route_violations(read_report(logs / "5_2_route.log"), read_report(reports / "5_route_drc.rpt"))
    cells, area = design_size(read_report(logs / "6_report.json"))

    corners = {}
    for corner, lib in CORNERS.items():
        env = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_SDC=str(SDC), FLOW_LIB=str(Path(pdk_root) / KIT_LIB / lib))
        report = folder / f"sta_{corner}.rpt"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA)], report, env)
        text = read_report(report)
        corners[corner] = worst_slacks(text)
        checked = crossings(text)
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold']:.4f}")
    worst = worst_of(corners)

    print(f"crossing_endpoints = {checked}")
    print(f"cell_count = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
