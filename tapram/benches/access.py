"""Read access of the access bench: 50 % of the read word line to the last dout bit."""

from tapram import measure, raw, stimulus
from tapram.benches import common


def main():
    vdd, waves, program = common.supply(), common.waves(), stimulus.access()
    found = common.reads(program, waves, vdd)
    common.check_reads(found)
    time = waves["time"]
    times = []
    # the first read follows the writes, and each later one flips every dout bit
    for index, edge, _, word, _ in found[1:]:
        row = program.cycles[index].addr
        rwl = raw.wave(waves, f"xmacro.xcore.rwl{row}")
        bits = [common.access_time(time, rwl, raw.wave(waves, f"dout{bit}"), vdd, edge, edge + common.SAMPLE)
                for bit in range(16)]
        times.append((max(bits), f"read of row {row} in cycle {index}"))
    worst, where = measure.worst(times)
    print(f"* worst: {where}")
    print(f"t_access_ns = {worst * 1e9:.4f}")


if __name__ == "__main__":
    common.run(main)
