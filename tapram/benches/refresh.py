"""Row ages of the sequencer under repeated short sleeps, one-cycle wakes and sparse accesses, in Icarus."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIGURES = ("worst_age_cycles", "unknown_cycles", "failures")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    binary = folder / "refresh_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "refresh_tb", "-o", str(binary),
                    str(ROOT / "tests/rtl/refresh_tb.sv"), str(ROOT / "rtl/sequencer.sv"),
                    str(KIT / "primitives.v"), str(KIT / "sky130_fd_sc_hd.v")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    if set(FIGURES) - figures.keys():
        sys.exit(f"the testbench printed no {', '.join(sorted(set(FIGURES) - figures.keys()))}:\n{done.stdout}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
