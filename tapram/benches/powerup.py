"""First write and first read of a row whose replica pair starts at 0 V, as after power-up."""

import numpy as np

from tapram import measure, raw, stimulus
from tapram.benches import common

START_MAX = 0.05     # a replica storage node above this at the write's edge is no power-up state


def strobed(time, strobe, edge, vdd):
    """Whether the strobe rose past half the supply in the read phase after this edge."""
    time, strobe = np.asarray(time, float), np.asarray(strobe, float)
    window = (time >= edge) & (time <= edge + 25e-9)
    if not np.any(window):
        raise measure.MeasureError(f"no time points in the read phase after {edge * 1e9:.1f} ns")
    return bool(np.max(strobe[window]) > vdd / 2)


def main():
    vdd, waves, program = common.supply(), common.waves(), stimulus.powerup()
    common.check_program(program, waves, vdd)
    time = waves["time"]
    ready = raw.wave(waves, "ready")
    strobe = raw.wave(waves, "xmacro.xcore.sa_en")
    replica = [raw.wave(waves, f"xmacro.xcore.xarray.xrep15_sn{side}") for side in "ab"]
    fresh_one = raw.wave(waves, "xmacro.xcore.xarray.xc15_0_sn")

    write, read = [index for index, cycle in enumerate(program.cycles) if cycle.we or cycle.re]
    for index in (write, read):
        if measure.level_at(time, ready, program.edge(index) - 1e-9) < vdd / 2:
            common.fail(f"ready is low at the edge of cycle {index}, so the sequencer drops that access")

    # FIRST ACCESS: THE WRITE
    edge = program.edge(write)
    start = max(measure.level_at(time, node, edge) for node in replica)
    if start > START_MAX:
        common.fail(f"the replica pair of row 15 is at {start * 1e3:.0f} mV when its first access starts")
    after = program.edge(read) - 1e-9
    written = min(measure.level_at(time, node, after) for node in replica)
    one = measure.level_at(time, fresh_one, after)
    print(f"* first access, cycle {write}: strobe {'fired' if strobed(time, strobe, edge, vdd) else 'did not fire'}")
    print(f"replica_start_mv = {start * 1e3:.2f}")
    print(f"replica_written_v = {written:.4f}")
    print(f"replica_below_fresh_one_mv = {(one - written) * 1e3:.2f}")

    # SECOND ACCESS: THE READ
    edge = program.edge(read)
    if not strobed(time, strobe, edge, vdd):
        common.fail(f"the second access to row 15 (cycle {read}) did not strobe")
    found = {index: word for index, _, _, word, _ in common.reads(program, waves, vdd)}
    word = found[read]
    expected = stimulus.POWERUP_WORD
    print(f"* second access, cycle {read}: read {word:04x}, written {expected:04x}")
    print(f"read_errors = {bin(word ^ expected).count('1')}")


if __name__ == "__main__":
    common.run(main)
