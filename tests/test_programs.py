import functools
import os
import re
import subprocess
from pathlib import Path

import pytest

from tapram import stimulus

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SHORT_REFRESH = 64
LINE = re.compile(r"^edge (\d+) ready (\S) hdr_en (\S) iso (\S) act (\S) row (\S+) wsel (\S) uread (\S) pgood (\S) state (\S+)$")

# pgood behind hdr_en: a fast corner, and slower than the worst wake bench seen so far
PGOOD_DELAYS_NS = (10, 70)


@functools.lru_cache(maxsize=None)
def compiled(period, folder):
    binary = Path(folder) / f"replay_{period}.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-P", f"replay_tb.PERIOD={period}",
                    "-s", "replay_tb", "-o", str(binary), str(ROOT / "tests/rtl/replay_tb.sv"),
                    str(ROOT / "bench/include/sequencer_cosim.sv"), str(ROOT / "rtl/sequencer.sv"),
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


def gated_wakes(program, edges, settle=3):
    """Cycles whose rising edge samples a wake after the header has been off for settle cycles."""
    found = []
    for index in range(settle + 1, len(program.cycles)):
        if program.cycles[index].sleep_n and not program.cycles[index - 1].sleep_n:
            if not any(edge["hdr_en"] for edge in edges[index - settle - 1:index]):
                found.append(index)
    return found


# SLEEP POWER
@pytest.mark.parametrize("pgood_ns", PGOOD_DELAYS_NS)
def test_sleep_power_entry_pass_holds_every_row(folder, pgood_ns):
    program = stimulus.sleep_power()
    edges = replay(program, folder, 300, pgood_ns)
    entry = max(index for index, cycle in enumerate(program.cycles) if cycle.we)
    off = next(edge["edge"] for edge in edges[entry + 1:] if not edge["hdr_en"])
    assert sorted(refreshes(edges, entry + 1, off)) == list(range(16))
    assert gated_wakes(program, edges)


# PATTERN
@pytest.mark.parametrize("pgood_ns", PGOOD_DELAYS_NS)
def test_pattern_has_a_wake_inside_a_timed_pass(folder, pgood_ns):
    program = stimulus.pattern()
    edges = replay(program, folder, SHORT_REFRESH, pgood_ns)
    wakes = [index for index in range(1, len(program.cycles))
             if program.cycles[index].sleep_n and not program.cycles[index - 1].sleep_n]
    inside = []
    for index in wakes[1:]:
        asleep = index - stimulus.SLEEP_CYCLES
        header = [edge["hdr_en"] for edge in edges[asleep:index]]
        timed = any(not before and after for before, after in zip(header, header[1:]))
        if timed and refreshes(edges, index - 3, index):
            inside.append(index)
    assert inside


@pytest.mark.parametrize("pgood_ns", PGOOD_DELAYS_NS)
def test_pattern_reads_every_row_after_a_gated_wake(folder, pgood_ns):
    program = stimulus.pattern()
    edges = replay(program, folder, SHORT_REFRESH, pgood_ns)
    wakes = [index for index in range(1, len(program.cycles))
             if program.cycles[index].sleep_n and not program.cycles[index - 1].sleep_n]
    gated = gated_wakes(program, edges)
    assert len(gated) >= 1
    for wake in gated:
        later = [index for index in wakes if index > wake] + [len(program.cycles)]
        rows = {program.cycles[index].addr for index in range(wake, later[0]) if program.cycles[index].re}
        assert rows == set(range(16))


@pytest.mark.parametrize("pgood_ns", PGOOD_DELAYS_NS)
def test_pattern_reads_only_while_ready(folder, pgood_ns):
    program = stimulus.pattern()
    edges = replay(program, folder, SHORT_REFRESH, pgood_ns)
    for index, cycle in enumerate(program.cycles):
        if cycle.re or cycle.we:
            assert edges[index]["ready"], f"cycle {index}"


def test_pattern_sleeps_last_2_us():
    program = stimulus.pattern()
    levels = "".join(str(cycle.sleep_n) for cycle in program.cycles[2:])
    assert [len(run) for run in levels.split("1") if run] == [stimulus.SLEEP_CYCLES] * 3


# WAKE
@pytest.mark.parametrize("pgood_ns", PGOOD_DELAYS_NS)
def test_wake_starts_gated(folder, pgood_ns):
    program = stimulus.wake()
    edges = replay(program, folder, 300, pgood_ns)
    assert gated_wakes(program, edges, settle=5)


# DECKS AGAINST THEIR PROGRAMS
@pytest.mark.parametrize("name", ["wake", "pattern", "active_power", "sleep_power"])
def test_deck_runs_to_the_end_of_its_program(name):
    deck = (ROOT / "bench" / f"{name}.sp").read_text()
    stop = re.search(r"(?m)^tran \S+ (\S+)n ", deck)
    assert stop, f"no tran line in {name}.sp"
    assert float(stop.group(1)) * 1e-9 == pytest.approx(getattr(stimulus, name)().stop(), abs=1e-12)


def test_short_refresh_matches_the_makefile():
    assert re.search(rf"(?m)^SHORT_REFRESH := {SHORT_REFRESH}$", (ROOT / "Makefile").read_text())
