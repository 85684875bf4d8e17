#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
STAGE = os.path.join("sky130hd", "sinc3", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_TOLERANCE_NS = 0.001


class FlowError(Exception):
    pass


# REPORT READERS

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_corners(path):
    """Figures of the final report's hook (flow/corners.tcl), one `name = number` a line."""
    expected = [f"{check}_{corner}{suffix}_ns" for suffix in ("", "_no_derate")
                for corner in CORNERS for check in CHECKS] + ["unrouted_nets"]
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line.strip())
        if not match or match.group(1) not in expected:
            raise FlowError(f"{path}:{number}: unexpected line {line.strip()!r}")
        if match.group(1) in figures:
            raise FlowError(f"{path}:{number}: {match.group(1)} given twice")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in expected if name not in figures]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    if not figures["unrouted_nets"].is_integer():
        raise FlowError(f"{path}: unrouted_nets is not a count")
    return figures


def count_drc(path):
    """Violations in the detailed router's report: each one a `violation type:` line, its sources and
    its box. An empty report is a clean route."""
    count = 0
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    for number, line in enumerate(lines, 1):
        if line.startswith("violation type:"):
            count += 1
        elif count and (line.startswith("srcs:") or re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", line)):
            continue
        else:
            raise FlowError(f"{path}: unexpected line {number}: {line!r}")
    return count


def read_metrics(path, names):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from None
    missing = [name for name in names if not isinstance(metrics.get(name), (int, float))]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return {name: metrics[name] for name in names}


def worst_slack(corners):
    """The lowest setup or hold slack over both corners, with its name."""
    names = [f"{check}_{corner}_ns" for corner in CORNERS for check in CHECKS]
    name = min(names, key=lambda key: corners[key])
    return corners[name], name


def figures(folder):
    reports = os.path.join(folder, "reports", STAGE)
    logs = os.path.join(folder, "logs", STAGE)
    corners = read_corners(os.path.join(reports, "6_corners.rpt"))
    drc = count_drc(os.path.join(reports, "5_route_drc.rpt"))
    route = read_metrics(os.path.join(logs, "5_2_route.json"), ["detailedroute__route__drc_errors"])
    final = read_metrics(os.path.join(logs, "6_report.json"),
                         ["finish__timing__setup__ws", "finish__timing__hold__ws",
                          "finish__design__instance__count__stdcell", "finish__design__core__area"])

    # CROSS-CHECKS
    if drc != route["detailedroute__route__drc_errors"]:
        raise FlowError(f"the router's report lists {drc} violations and its log "
                        f"{route['detailedroute__route__drc_errors']}")
    for check, flow_name in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        own = min(corners[f"{check}_{corner}_ns"] for corner in CORNERS)
        if abs(own - final[flow_name]) > SLACK_TOLERANCE_NS:
            raise FlowError(f"worst {check} slack {own} ns over the corners, the flow's report {final[flow_name]} ns")

    # The derate must cost every check some slack, or the SDC's derate did not reach the timer.
    for corner in CORNERS:
        for check in CHECKS:
            derated = corners[f"{check}_{corner}_ns"]
            plain = corners[f"{check}_{corner}_no_derate_ns"]
            if not derated < plain:
                raise FlowError(f"{check} at {corner}: {derated} ns with the derate, {plain} ns without")

    slack, _ = worst_slack(corners)
    unrouted = int(corners["unrouted_nets"])
    result = {"slack_ns": slack, "violations": drc + unrouted, "drc_violations": drc, "unrouted_nets": unrouted}
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_{corner}_ns"] = corners[f"{check}_{corner}_ns"]
            result[f"{check}_{corner}_no_derate_ns"] = corners[f"{check}_{corner}_no_derate_ns"]
    result["cells"] = int(final["finish__design__instance__count__stdcell"])
    result["core_area_um2"] = final["finish__design__core__area"]
    return result


# FLOW RUN

def signoff_folder():
    """The run's folder under signoff, else None. signoff writes the SPICE of the bench's listed cells to
    $SIGNOFF_NETLIST. The flow starts from the RTL and the bench lists no cell, so the file must hold no
    subcircuit."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise FlowError("SIGNOFF_DIR is set but SIGNOFF_NETLIST is not")
    if re.search(r"^\s*\.subckt\b", read_text(netlist), re.IGNORECASE | re.MULTILINE):
        raise FlowError(f"{netlist} holds subcircuits, but the flow takes rtl/sinc3.sv alone")
    return folder


def run_flow(folder):
    for part in ("results", "logs", "reports", "objects"):
        shutil.rmtree(os.path.join(folder, part), ignore_errors=True)
    os.makedirs(folder, exist_ok=True)
    cores = len(os.sched_getaffinity(0))

    # Yosys's abc hangs where TMPDIR is long and TERM is unset.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={os.path.abspath(folder)}", f"NUM_CORES={cores}"]
    log_path = os.path.join(folder, "flow.log")
    start = time.monotonic()
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        tail = read_text(log_path).splitlines()[-20:]
        raise FlowError(f"the flow stopped (exit {done.returncode}), see {log_path}:\n" + "\n".join(tail))
    return minutes, cores


def main():
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set: the stock OpenROAD flow is needed")
        folder = signoff_folder() or (sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "flow"))
        minutes, cores = run_flow(folder)
        result = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_minutes = {minutes:.2f}")
    print(f"flow_cores = {cores}")


if __name__ == "__main__":
    main()
