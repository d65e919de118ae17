import importlib.util
import json

import pytest

from tapram.icarus import ROOT

SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CLEAN = "unclocked = 0\nunconstrained = 0\nloops = 0\ngenerated_clock_errors = 0\n"
VIOLATION = """  violation type: Short
    srcs: net1 net2
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
"""


def route_folder(tmp_path, report, router):
    reports = tmp_path / "reports/sky130hd/tapram_sequencer/base"
    logs = tmp_path / "logs/sky130hd/tapram_sequencer/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(report)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": router}))
    return tmp_path


def test_route_violations_are_counted_from_the_report(tmp_path):
    assert flow.route_violations(route_folder(tmp_path, VIOLATION * 2, 2)) == 2


def test_an_empty_report_is_no_violation(tmp_path):
    assert flow.route_violations(route_folder(tmp_path, "", 0)) == 0


@pytest.mark.parametrize("report, router", [(VIOLATION * 2, 1), ("garbled\n", 0), ("", None)])
def test_route_report_that_cannot_be_trusted_fails(tmp_path, report, router):
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_folder(tmp_path, report, router))


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_slack_keeps_its_sign():
    assert flow.read_sta(CLEAN + "setup_slack_ns = 22.0269\nhold_slack_ns = -0.1250\n", "log") == (22.0269, -0.125)


@pytest.mark.parametrize("output", [
    CLEAN + "setup_slack_ns = 22.0\n",
    CLEAN.replace("unclocked = 0", "unclocked = 8") + "setup_slack_ns = 1.0\nhold_slack_ns = 1.0\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 1.0\n",
    CLEAN + "setup_slack_ns = 1.0\nhold_slack_ns = 1.0\nhold_slack_ns = 2.0\n",
])
def test_sta_output_that_cannot_be_read_fails(output):
    with pytest.raises(flow.FlowError):
        flow.read_sta(output, "log")
