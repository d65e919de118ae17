"""Stock OpenROAD flow on the sequencer, then OpenSTA on the routed result one Liberty corner at a time."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
THREADS = 2

# The rows' slow and fast corners, each judged as the worse of its two temperatures
CORNERS = {
    "slow": ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"],
    "fast": ["sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"],
}
SLACK = re.compile(r"(?m)^(setup|hold)_slack_ns = (-?\d+(?:\.\d+)?)$")
UNCHECKED = re.compile(r"(?m)^(unclocked|unconstrained|loops|generated_clock_errors) = (\d+)$")
SKEW = re.compile(r"(?m)^(skew_check_ends|skew_slack_ns|row_tog_skew_ns|row_tog_arrival_min_ns|row_tog_arrival_max_ns) = (-?\d+(?:\.\d+)?)$")
SKEW_CHECK_ENDS = 40  # five ports, four related ports each, rising and falling
CORNER_FIGURES = [
    ("setup", "setup_slack_{}_ns", min),
    ("hold", "hold_slack_{}_ns", min),
    ("skew_slack", "skew_slack_{}_ns", min),
    ("skew", "row_tog_skew_{}_ns", max),
    ("earliest", "row_tog_arrival_earliest_{}_ns", min),
    ("latest", "row_tog_arrival_latest_{}_ns", max),
]


class FlowError(Exception):
    pass


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_orfs(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    environment = dict(os.environ, TAPRAM_ROOT=str(ROOT), FLOW_HOME=flow_home, WORK_HOME=str(work),
                       DESIGN_CONFIG=str(FLOW / "config.mk"), NUM_CORES=str(THREADS))
    log = work / "orfs.log"
    with log.open("w") as stream:
        done = subprocess.run(["make", "-f", str(Path(flow_home) / "Makefile"), "finish"], cwd=work, env=environment,
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow failed (exit {done.returncode}), last lines of {log}:\n" + "".join(log.read_text().splitlines(True)[-40:]))


def results(work):
    return work / "results/sky130hd/tapram_sequencer/base"


def route_violations(work):
    """Violations in the detailed router's final DRC report, which must agree with its own count."""
    report = work / "reports/sky130hd/tapram_sequencer/base/5_route_drc.rpt"
    metrics = work / "logs/sky130hd/tapram_sequencer/base/5_2_route.json"
    for path in (report, metrics):
        if not path.exists():
            raise FlowError(f"no {path.name} at {path}")
    text = report.read_text()
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    if count == 0 and text.strip():
        raise FlowError(f"{report} is not empty, but holds no violation line that can be read")
    router = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if router != count:
        raise FlowError(f"{report} lists {count} violations, the router's metrics {router}")
    return count


def timing(work, library):
    """Worst slacks, row and tog skew and their arrival window in ns, on the routed result with one Liberty file loaded."""
    base = results(work)
    files = {"ODB": base / "6_final.odb", "SPEF": base / "6_final.spef", "LIBERTY": KIT_LIB / library,
             "SKEW_SDC": FLOW / "skew.sdc"}
    for name, path in files.items():
        if not path.exists():
            raise FlowError(f"no {name.lower()} at {path}")
    environment = dict(os.environ, **{name: str(path) for name, path in files.items()}, SDC=str(FLOW / "constraint.sdc"))
    log = work / f"sta_{Path(library).stem}.log"
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit", str(FLOW / "sta.tcl")],
                          env=environment, capture_output=True, text=True, timeout=600)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\[?ERROR", done.stdout + done.stderr):
        raise FlowError(f"OpenSTA failed on {library}, see {log}")
    setup, hold = read_sta(done.stdout, log)
    return dict(setup=setup, hold=hold, **read_skew(done.stdout, log))


def read_sta(output, log):
    """(setup, hold) slack from the STA script's output, which must also report a clean check_setup."""
    unchecked = {name: int(value) for name, value in UNCHECKED.findall(output)}
    if len(unchecked) != 4 or any(unchecked.values()):
        raise FlowError(f"check_setup is not clean ({unchecked}), see {log}")
    slack = {}
    for kind, value in SLACK.findall(output):
        if kind in slack:
            raise FlowError(f"two {kind} slacks in {log}")
        slack[kind] = float(value)
    if set(slack) != {"setup", "hold"}:
        raise FlowError(f"no setup and hold slack read from {log}")
    return slack["setup"], slack["hold"]


def read_skew(output, log):
    """Worst row and tog data check slack, the skew it measures, and the ports' arrival window."""
    found = {}
    for name, value in SKEW.findall(output):
        if name in found:
            raise FlowError(f"two {name} lines in {log}")
        found[name] = float(value)
    if len(found) != 5:
        raise FlowError(f"the row and tog skew check cannot be read from {log}")
    if found["skew_check_ends"] != SKEW_CHECK_ENDS:
        raise FlowError(f"{found['skew_check_ends']:.0f} row and tog data checks in {log}, not {SKEW_CHECK_ENDS}")
    skew = found["row_tog_skew_ns"]
    earliest, latest = found["row_tog_arrival_min_ns"], found["row_tog_arrival_max_ns"]
    # The check credits the shared clock path, so its skew can never exceed the raw window.
    if not 0 < earliest <= latest or skew > latest - earliest + 0.001:
        raise FlowError(f"row and tog skew {skew} ns does not fit their arrival window {earliest} to {latest} ns in {log}")
    return dict(skew_slack=found["skew_slack_ns"], skew=skew, earliest=earliest, latest=latest)


def corner_figures(corner, timings):
    """The corner's figures, each the worse of its Liberty files' timing."""
    return {name.format(corner): worse(found[key] for found in timings) for key, name, worse in CORNER_FIGURES}


def main():
    work = work_folder()
    try:
        run_orfs(work)
        figures = {"route_violations": route_violations(work)}
        for corner, libraries in CORNERS.items():
            timings = [timing(work, library) for library in libraries]
            for library, found in zip(libraries, timings):
                print(f"{Path(library).stem}: setup {found['setup']:.3f} ns, hold {found['hold']:.3f} ns, "
                      f"row and tog skew {found['skew']:.3f} ns (check slack {found['skew_slack']:.3f} ns), "
                      f"arrival {found['earliest']:.3f} to {found['latest']:.3f} ns")
            figures.update(corner_figures(corner, timings))
    except (FlowError, subprocess.TimeoutExpired, KeyError, ValueError) as error:
        sys.exit(f"flow: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
