import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


@pytest.fixture(scope="module")
def refresh_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("refresh")
    binary = folder / "refresh_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "refresh_tb", "-o", str(binary),
                    str(ROOT / "tests/rtl/refresh_tb.sv"), str(ROOT / "rtl/sequencer.sv"),
                    str(KIT / "primitives.v"), str(KIT / "sky130_fd_sc_hd.v")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    assert {"worst_age_cycles", "unknown_cycles", "failures"} <= figures.keys(), done.stdout
    return {name: int(value) for name, value in figures.items()}, done.stdout


def test_no_row_outlives_the_refresh_bound(refresh_run):
    figures, log = refresh_run
    assert figures["failures"] == 0, log
    assert figures["worst_age_cycles"] <= 340


def test_outputs_known_after_the_power_up_wake(refresh_run):
    figures, log = refresh_run
    assert figures["unknown_cycles"] == 0, log
