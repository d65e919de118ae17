"""Cycle programs for the whole-macro benches, written as XSPICE d_source vector files."""

import argparse
import dataclasses
import random
import sys
from pathlib import Path

PERIOD = 50e-9
LAUNCH = 2e-9        # host flops change their outputs this long after the rising edge
WORD = 0xFFFF
CHECKERBOARD = 0xAAAA
SLEEP_CYCLES = 40    # 2 us
PINS = ["sleep_n", "addr0", "addr1", "addr2", "addr3"] + [f"din{bit}" for bit in range(16)] + ["we", "re"]


@dataclasses.dataclass
class Cycle:
    """What the host drives from this rising edge to the next."""

    sleep_n: int = 1
    addr: int = 0
    din: int = 0
    we: int = 0
    re: int = 0

    def levels(self):
        return [self.sleep_n, *((self.addr >> bit) & 1 for bit in range(4)), *((self.din >> bit) & 1 for bit in range(16)),
                self.we, self.re]


class Program:
    """A list of cycles; cycle k is sampled at the rising edge k * PERIOD + PERIOD."""

    def __init__(self):
        self.cycles = []

    def add(self, count=1, **levels):
        for _ in range(count):
            self.cycles.append(Cycle(**levels))
        return len(self.cycles) - 1

    def power_up(self, wait=6):
        """Two cycles with sleep_n low, then the wake and idle cycles until ready."""
        self.add(2, sleep_n=0)
        return self.add(wait)

    def sleep(self, count):
        return self.add(count, sleep_n=0)

    def wake(self, wait=5):
        return self.add(wait)

    def edge(self, index):
        """Time of the rising edge that samples cycle index."""
        return (index + 1) * PERIOD

    def stop(self):
        """End of the run: the edge after the last cycle, so its write phase and its dout sample are in."""
        return self.edge(len(self.cycles))

    def vector_file(self):
        lines = ["* time " + " ".join(PINS)]
        previous = None
        for index, cycle in enumerate(self.cycles):
            levels = cycle.levels()
            if levels != previous:
                when = self.edge(index - 1) + LAUNCH if index else 0.0
                lines.append(f"{when:.4e} " + " ".join(f"{level}s" for level in levels))
                previous = levels
        return "\n".join(lines) + "\n"


def reference(program):
    """Expected dout after each cycle that reads, from a plain memory model: {cycle index: word}."""
    memory, expected = {}, {}
    for index, cycle in enumerate(program.cycles):
        if cycle.re:
            expected[index] = memory.get(cycle.addr)
        if cycle.we:
            memory[cycle.addr] = cycle.din
    return expected


# PROGRAMS
def access():
    program = Program()
    program.power_up()
    data = 0xC3A5
    program.add(addr=7, din=data, we=1)
    program.add(addr=15, din=data ^ WORD, we=1)
    for row in (7, 15, 7, 15):
        program.add(addr=row, re=1)
    program.add(2)
    return program


def wake():
    program = Program()
    program.power_up()
    data = 0x3C5A
    program.add(addr=3, din=data, we=1)
    program.add(addr=12, din=data ^ WORD, we=1)
    program.add(addr=3, re=1)
    # sleep long enough for the entry pass, isolation and the rail discharge
    program.sleep(22)
    # the wake: sleep_n rises just after an edge and the host reads every cycle from then on,
    # row 12 until ready has surely risen so the first read flips every dout bit
    for index in range(10):
        program.add(addr=12 if index < 6 or index % 2 == 0 else 3, re=1)
    return program


def powerup():
    """The first write to row 15 after power-up, with its replica pair at 0 V, then its first read.

    The write and the read come back to back from the first cycle after ready, so the wake's
    refresh pass, which takes only idle cycles, cannot reach row 15 before them.
    """
    program = Program()
    program.power_up()
    program.add(addr=15, din=POWERUP_WORD, we=1)
    program.add(addr=15, re=1)
    program.add(2)
    return program


POWERUP_WORD = 0xA5C3


def walking_one(row):
    return 1 << row


def pattern():
    """Each fill is written to all 16 rows and read back after a 2 us sleep and wake.

    With the short refresh period (64 cycles) the timer, restarted by each wake, expires in the
    first sleep alone, so the first wake lands in a timed pass and the other two find the
    periphery gated. The power-up pass runs in the idle cycles that put the first sleep there.
    """
    program = Program()
    program.power_up(wait=20)
    patterns = [lambda row: CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ WORD,
                lambda row: (CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ WORD) ^ WORD,
                walking_one]
    for index, fill in enumerate(patterns):
        for row in range(16):
            # sleep_n falls with the sixteenth swap, which must still complete
            program.add(sleep_n=int(row < 15), addr=row, din=fill(row), we=1, re=1)
        program.sleep(SLEEP_CYCLES - 1)
        program.wake()
    for row in range(16):
        program.add(addr=row, re=1)
    return program


def active_power(seed=20):
    program = Program()
    program.power_up(wait=4)
    draw = random.Random(seed)
    for _ in range(2):
        for row in range(16):
            program.add(addr=row, din=draw.getrandbits(16), we=1, re=1)
    return program


def sleep_power():
    """Writes, a sleep whose entry pass refreshes all 16 rows, gated cycles, a wake and the reads.

    Row 0 is written in every cycle from the power-up wake on, so no cycle of the wake's pass is
    idle and the whole pass is left to the sleep entry. The writes issued before ready rises are
    dropped by the sequencer, and the later ones write the same word.
    """
    program = Program()
    program.add(2, sleep_n=0)
    program.add(6, addr=0, din=sleep_word(0), we=1)
    for row in range(1, 16):
        program.add(sleep_n=int(row < 15), addr=row, din=sleep_word(row), we=1, re=1)
    # 16 pass rows, isolation, the header off, two cycles for the rail discharge, 20 gated cycles
    program.sleep(16 + 2 + 2 + 20)
    program.wake()
    for row in range(16):
        program.add(addr=row, re=1)
    return program


def sleep_word(row):
    return (0x1234 * (row + 1)) & WORD


PROGRAMS = {"access": access, "wake": wake, "pattern": pattern, "active_power": active_power, "sleep_power": sleep_power,
            "powerup": powerup}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the benches' vector files")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in PROGRAMS.items():
        program = make()
        (folder / f"{name}.vec").write_text(program.vector_file())
        print(f"{name}: {len(program.cycles)} cycles, {program.stop() * 1e6:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
