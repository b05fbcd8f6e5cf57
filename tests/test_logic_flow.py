import json
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_slacks_known_answer():
    with open(os.path.join(CASES, "flow_sta.txt")) as handle:
        slacks = flow_figures.parse_slacks(handle.read())
    assert slacks == {"setup_slack_ns": 23.2524, "hold_slack_ns": -0.041, "endpoints": 100}


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1.0\nendpoints = 10\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 1e+30\nendpoints = 10\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = -\nendpoints = 10\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nendpoints = 0\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.2\nendpoints = 10\n",
])
def test_slacks_missing_or_garbled(text):
    with pytest.raises(FlowError):
        flow_figures.parse_slacks(text)


def test_structure():
    assert flow_figures.parse_structure("ports = 20\nstructure_violations = 2\n") == 2
    for text in ("ports = 20\n", "ports = 0\nstructure_violations = 0\n", "ports = 20\nstructure_violations = x\n"):
        with pytest.raises(FlowError):
            flow_figures.parse_structure(text)


def test_worst_in_both_orders():
    first = {"slow": {"hold_slack_ns": 0.5}, "fast": {"hold_slack_ns": -0.2}}
    second = {"slow": {"hold_slack_ns": -0.2}, "fast": {"hold_slack_ns": 0.5}}
    assert flow_figures.worst(first, "hold_slack_ns") == (-0.2, "fast")
    assert flow_figures.worst(second, "hold_slack_ns") == (-0.2, "slow")
    with pytest.raises(FlowError):
        flow_figures.worst({}, "hold_slack_ns")


def test_corner_libraries():
    with open(flow_figures.CONFIG) as handle:
        libraries = flow_figures.corner_libraries(handle.read(), "/platform")
    assert libraries == {"slow": "/platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
                         "fast": "/platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"}
    with pytest.raises(FlowError):
        flow_figures.corner_libraries("export SLOW_LIB_FILES = a.lib\n", "/platform")
    with pytest.raises(FlowError):
        flow_figures.corner_libraries("export CORNERS = slow\nexport SLOW_LIB_FILES = a.lib b.lib\n", "/p")


@pytest.fixture
def route(tmp_path):
    log = tmp_path / "5_2_route.log"
    metrics = tmp_path / "5_2_route.json"
    shutil.copy(os.path.join(CASES, "flow_route_case.txt"), log)
    shutil.copy(os.path.join(CASES, "flow_route.json"), metrics)
    return log, metrics


def test_route_known_answer(route):
    # three DRC violations after the last iteration and one antenna net
    assert flow_figures.route_violations(*map(str, route)) == 4


def test_route_missing(route, tmp_path):
    log, metrics = route
    with pytest.raises(FlowError):
        flow_figures.route_violations(str(log), str(tmp_path / "absent.json"))
    with pytest.raises(FlowError):
        flow_figures.route_violations(str(tmp_path / "absent.log"), str(metrics))


def test_route_garbled(route):
    log, metrics = route
    data = json.loads(metrics.read_text())
    data["detailedroute__route__drc_errors"] = 0
    metrics.write_text(json.dumps(data))
    with pytest.raises(FlowError):
        flow_figures.route_violations(str(log), str(metrics))
    metrics.write_text("{")
    with pytest.raises(FlowError):
        flow_figures.route_violations(str(log), str(metrics))


def test_route_incomplete(route):
    log, metrics = route
    log.write_text(log.read_text().replace("Complete detail routing", "Start detail routing"))
    with pytest.raises(FlowError):
        flow_figures.route_violations(str(log), str(metrics))
