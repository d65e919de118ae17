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


SKEW = """skew_check_ends = 40
skew_slack_ns = 0.0793
row_tog_skew_ns = 0.1707
row_tog_arrival_min_ns = 2.0636
row_tog_arrival_max_ns = 2.3618
"""


def test_skew_check_is_read():
    assert flow.read_skew(CLEAN + SKEW, "log") == {"skew_slack": 0.0793, "skew": 0.1707, "earliest": 2.0636, "latest": 2.3618}


def test_negative_skew_slack_keeps_its_sign():
    output = (SKEW.replace("0.0793", "-0.1117").replace("0.1707", "0.3617")
              .replace("2.0636", "2.1930").replace("2.3618", "2.6806"))
    assert flow.read_skew(output, "log")["skew_slack"] == -0.1117


@pytest.mark.parametrize("output", [
    "",
    SKEW.replace("skew_slack_ns = 0.0793\n", ""),
    SKEW.replace("row_tog_arrival_max_ns = 2.3618\n", ""),
    SKEW.replace("skew_slack_ns = 0.0793", "skew_slack_ns = 0.0793 ns"),
    SKEW.replace("row_tog_skew_ns = 0.1707", "row_tog_skew_ns = nan"),
    SKEW.replace("skew_check_ends = 40", "skew_check_ends = 32"),
    SKEW + "skew_slack_ns = 0.2000\n",
    SKEW.replace("row_tog_skew_ns = 0.1707", "row_tog_skew_ns = 0.4000"),
    SKEW.replace("row_tog_arrival_min_ns = 2.0636", "row_tog_arrival_min_ns = 2.5000"),
])
def test_skew_output_that_cannot_be_read_fails(output):
    with pytest.raises(flow.FlowError):
        flow.read_skew(output, "log")


COLD = {"setup": 22.03, "hold": 0.83, "skew_slack": 0.079, "skew": 0.171, "earliest": 2.064, "latest": 2.362}
HOT = {"setup": 22.38, "hold": 0.79, "skew_slack": 0.098, "skew": 0.152, "earliest": 1.931, "latest": 2.204}


@pytest.mark.parametrize("timings", [[COLD, HOT], [HOT, COLD]])
def test_corner_takes_the_worse_temperature(timings):
    assert flow.corner_figures("slow", timings) == {
        "setup_slack_slow_ns": 22.03,
        "hold_slack_slow_ns": 0.79,
        "skew_slack_slow_ns": 0.079,
        "row_tog_skew_slow_ns": 0.171,
        "row_tog_arrival_earliest_slow_ns": 1.931,
        "row_tog_arrival_latest_slow_ns": 2.362,
    }
