import functools
import os
import re
import subprocess
from pathlib import Path

import pytest

from tapram import stimulus

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
LINE = re.compile(r"^edge (\d+) ready (\S) hdr_en (\S) iso (\S) act (\S) row (\S+) wsel (\S) uread (\S) pgood (\S) state (\S+)$")

# pgood behind hdr_en: a fast corner, and slower than the worst wake bench seen so far
PGOOD_DELAYS_NS = (10, 70)


@functools.lru_cache(maxsize=None)
def compiled(period, folder):
    binary = Path(folder) / f"replay_{period}.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-P", f"replay_tb.PERIOD={period}",
                    "-s", "replay_tb", "-o", str(binary), str(ROOT / "tests/rtl/replay_tb.sv"), str(ROOT / "rtl/sequencer.sv"),
                    str(KIT / "primitives.v"), str(KIT / "sky130_fd_sc_hd.v")], check=True, capture_output=True, text=True)
    return binary


def replay(program, folder, period=300, pgood_ns=15):
    """The sequencer's outputs at every edge of a program, as the RTL gives them in Icarus."""
    words = Path(folder) / f"program_{period}_{pgood_ns}.mem"
    words.write_text("".join(f"{cycle.sleep_n:01b}{cycle.addr:04b}{cycle.din:016b}{cycle.we:01b}{cycle.re:01b}\n"
                             for cycle in program.cycles))
    done = subprocess.run(["vvp", "-n", str(compiled(period, str(folder))), f"+program={words}",
                           f"+cycles={len(program.cycles)}", f"+pgood_ns={pgood_ns}"],
                          check=True, capture_output=True, text=True, timeout=60)
    edges = []
    for line in done.stdout.splitlines():
        found = LINE.match(line)
        if found:
            edge, ready, hdr_en, iso, act, row, wsel, uread, pgood, state = found.groups()
            edges.append({"edge": int(edge), "ready": ready == "1", "hdr_en": hdr_en == "1", "iso": iso == "1",
                          "act": act == "1", "row": int(row) if row.isdigit() else None, "wsel": wsel == "1",
                          "uread": uread == "1", "pgood": pgood == "1"})
    assert len(edges) == len(program.cycles), done.stdout[-2000:]
    return edges


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("replay")


def refreshes(edges, start, stop):
    """Rows refreshed at the edges start to stop - 1: active cycles that are no user access."""
    return [edge["row"] for edge in edges[start:stop] if edge["act"] and not edge["wsel"] and not edge["uread"]]


# REPLAY ITSELF
def test_replay_sees_the_power_up_wake(folder):
    edges = replay(stimulus.access(), folder)
    first_ready = next(edge["edge"] for edge in edges if edge["ready"])
    assert 2 < first_ready < 6
    writes = [edge["row"] for edge in edges if edge["wsel"]]
    assert writes == [7, 15]

