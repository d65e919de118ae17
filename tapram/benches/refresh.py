"""Row ages of the sequencer under repeated short sleeps, one-cycle wakes and sparse accesses, in Icarus."""

import os
import sys
import tempfile
from pathlib import Path

from tapram import icarus, power_up

FIGURES = ("worst_age_cycles", "unknown_cycles", "failures")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    try:
        binary, names = icarus.compile_bench(folder, "refresh_tb", [icarus.ROOT / "tests/rtl/refresh_tb.sv"])
        totals = {name: 0 for name in FIGURES}
        for name, state in icarus.states().items():
            found = icarus.figures(icarus.run(binary, names, state, label=name), FIGURES)
            print(f"{name}: " + ", ".join(f"{figure} {found[figure]}" for figure in FIGURES))
            totals["worst_age_cycles"] = max(totals["worst_age_cycles"], found["worst_age_cycles"])
            totals["unknown_cycles"] += found["unknown_cycles"]
            totals["failures"] += found["failures"]
    except (icarus.IcarusError, power_up.PowerUpError) as error:
        sys.exit(str(error))
    for name in FIGURES:
        print(f"{name} = {totals[name]}")


if __name__ == "__main__":
    main()
