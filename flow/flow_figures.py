"""Slack and routing figures of tia_ctrl's routed database, from OpenSTA and the flow's own logs."""

import json
import math
import os
import re
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
CONFIG = os.path.join(FLOW, "config.mk")
SDC = os.path.join(FLOW, "constraint.sdc")
STA_SCRIPT = os.path.join(FLOW, "sta.tcl")
STRUCTURE_SCRIPT = os.path.join(FLOW, "structure.tcl")
PLATFORM = "ihp-sg13g2"
DESIGN = "tia_ctrl"
STA_TIMEOUT_S = 300

# OpenSTA prints about 1e30 for a path group with no constrained path
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def corner_libraries(config_text, platform_dir):
    """Liberty file of each corner in CORNERS, from the flow's configuration."""
    corners = re.search(r"^export CORNERS\s*=\s*(.+)$", config_text, re.M)
    if not corners:
        raise FlowError("no CORNERS in the flow configuration")
    libraries = {}
    for corner in corners.group(1).split():
        match = re.search(rf"^export {corner.upper()}_LIB_FILES\s*=\s*(\S+)\s*$", config_text, re.M)
        if not match:
            raise FlowError(f"no single {corner.upper()}_LIB_FILES in the flow configuration")
        libraries[corner] = match.group(1).replace("$(PLATFORM_DIR)", platform_dir)
    return libraries


def read_figure(text, name):
    """The one value printed as 'name = value' in an OpenROAD log."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{name} printed {len(found)} times by OpenROAD")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable {name}: {found[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"{name} = {found[0]} is not a number")
    return value


def parse_slacks(text):
    """Setup and hold slack, in ns, from one OpenSTA run of sta.tcl."""
    slacks = {name: read_figure(text, name) for name in ("setup_slack_ns", "hold_slack_ns", "endpoints")}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(slacks[name]) > LARGEST_SLACK_NS:
            raise FlowError(f"{name} = {slacks[name]:g} means nothing was timed")
    if slacks["endpoints"] < 1:
        raise FlowError("OpenSTA timed no endpoint")
    return slacks


def parse_structure(text):
    """Ports whose connection breaks the SDC's assumptions, from structure.tcl."""
    if read_figure(text, "ports") < 1:
        raise FlowError("the database has no ports")
    return int(read_figure(text, "structure_violations"))


def worst(corners, name):
    """The smallest figure over the corners, and the corner that gives it."""
    if not corners:
        raise FlowError("no corner was timed")
    corner = min(corners, key=lambda key: corners[key][name])
    return corners[corner][name], corner


def route_violations(route_log, route_metrics):
    """Violations left by the detailed router, DRC and antenna, from its log and metrics."""
    if not os.path.isfile(route_log):
        raise FlowError(f"missing route log {route_log}")
    if not os.path.isfile(route_metrics):
        raise FlowError(f"missing route metrics {route_metrics}")
    with open(route_log) as handle:
        log = handle.read()
    if "Complete detail routing" not in log:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("no violation count in the route log")
    try:
        with open(route_metrics) as handle:
            metrics = json.load(handle)
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable route metrics {route_metrics}: {error}") from None
    if not all(isinstance(value, int) and value >= 0 for value in (drc, antenna)):
        raise FlowError("route metrics are not counts")
    if drc != int(counts[-1]):
        raise FlowError(f"route log ends with {counts[-1]} violations, metrics say {drc}")
    return drc + antenna


def run_openroad(script, **variables):
    environment = dict(os.environ, **variables)
    try:
        run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", script],
                             capture_output=True, text=True, env=environment, timeout=STA_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"openroad: {error}") from None
    if run.returncode != 0:
        sys.stderr.write(run.stdout + run.stderr)
        raise FlowError(f"openroad exited with {run.returncode} on {os.path.basename(script)}")
    for line in run.stdout.splitlines():
        if line.startswith("structure:"):
            print(line)
    return run.stdout


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_HOME", file=sys.stderr)
        return 2
    work = argv[1]
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    platform_dir = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", PLATFORM)

    try:
        for name in ("6_final.odb", "6_final.spef"):
            if not os.path.isfile(os.path.join(results, name)):
                raise FlowError(f"missing {name} in {results}")
        with open(CONFIG) as handle:
            libraries = corner_libraries(handle.read(), platform_dir)
        corners = {corner: parse_slacks(run_openroad(STA_SCRIPT, STA_RESULTS=results, STA_LIBERTY=library,
                                                     STA_SDC=SDC))
                   for corner, library in libraries.items()}
        structure = parse_structure(run_openroad(STRUCTURE_SCRIPT, STA_RESULTS=results))
        violations = route_violations(os.path.join(logs, "5_2_route.log"),
                                      os.path.join(logs, "5_2_route.json"))
        setup, setup_corner = worst(corners, "setup_slack_ns")
        hold, hold_corner = worst(corners, "hold_slack_ns")
    except (FlowError, OSError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for corner, slacks in corners.items():
        print(f"setup_slack_{corner}_ns = {slacks['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold_slack_ns']:.4f}")
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"structure_violations = {structure}")

    # The false paths on the asynchronous inputs hold only for this structure.
    if structure:
        print("flow figures: the routed netlist breaks the structure that the SDC assumes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
