"""Pieces that the bench scripts share: the run folder, the raw file, the access measure."""

import os
import sys
from pathlib import Path

from tapram import measure, raw


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set: run this through signoff, or set it to the run folder")
    return Path(folder)


def waves(name="tapram.raw"):
    return raw.read(run_folder() / name)


def access_time(time, rwl, dout, vdd, start, stop):
    """From the word line's rising 50 % point to dout's last 50 % crossing before stop.

    The last crossing, not the first, so that a glitch through the latch is not taken for valid data.
    """
    rise = measure.first_crossing(time, rwl, vdd / 2, "rise", start, stop)
    return measure.last_crossing(time, dout, vdd / 2, "either", rise, stop) - rise


def fail(message):
    print(f"measurement failed: {message}", file=sys.stderr)
    raise SystemExit(1)


def run(main):
    """Run a bench script's main, turning a failed measure or a bad raw file into a failed bench."""
    try:
        main()
    except (measure.MeasureError, raw.RawError) as error:
        fail(str(error))


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set to the corner's supply")


SAMPLE = 40e-9   # dout is read this long after the edge that samples the access


def check_program(program, waves, vdd):
    """Fails unless sleep_n in the run follows the program at every edge.

    The post builds its program from the code at the time it runs, so a program changed while the
    deck was running would otherwise be judged against reads that the deck never made.
    """
    time = waves["time"]
    sleep_n = raw.wave(waves, "sleep_n")
    if time[-1] < program.stop() - 1e-9:
        fail(f"the run ends at {time[-1] * 1e9:.1f} ns, before the end of its program at {program.stop() * 1e9:.1f} ns")
    for index, cycle in enumerate(program.cycles):
        level = measure.level_at(time, sleep_n, program.edge(index) - 1e-9) > vdd / 2
        if level != bool(cycle.sleep_n):
            fail(f"sleep_n at the edge of cycle {index} is not the program's: the run and the program differ")


def reads(program, waves, vdd):
    """Every read of the program: (cycle, edge time, ready at the edge, word read, word expected)."""
    from tapram.stimulus import reference

    time = waves["time"]
    ready = raw.wave(waves, "ready")
    dout = [raw.wave(waves, f"dout{bit}") for bit in range(16)]
    found = []
    for index, expected in reference(program).items():
        edge = program.edge(index)
        was_ready = measure.level_at(time, ready, edge - 1e-9) > vdd / 2
        bits = measure.read_bits(time, dout, edge + SAMPLE, 0.3 * vdd, 0.7 * vdd)
        word = sum(bit << position for position, bit in enumerate(bits))
        found.append((index, edge, was_ready, word, expected))
    return found


def check_reads(found, every_ready=True):
    """Fails on a read issued while ready was low (where every read must count) or a wrong word."""
    for index, edge, was_ready, word, expected in found:
        if every_ready and not was_ready:
            fail(f"the read of cycle {index} at {edge * 1e9:.1f} ns was issued while ready was low")
        if was_ready and expected is not None and word != expected:
            fail(f"the read of cycle {index} at {edge * 1e9:.1f} ns gave {word:04x}, not {expected:04x}")
