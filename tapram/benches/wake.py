"""Wake-up time of the wake bench, from sleep_n rising to the first correct read."""

from tapram import measure, raw, stimulus
from tapram.benches import common


def main():
    vdd, waves, program = common.supply(), common.waves(), stimulus.wake()
    common.check_program(program, waves, vdd)
    time = waves["time"]
    sleep_n = raw.wave(waves, "sleep_n")
    rise = measure.last_crossing(time, sleep_n, vdd / 2, "rise")

    # GATED STATE BEFORE THE WAKE
    before = rise - 1e-9
    rail = measure.level_at(time, raw.wave(waves, "xmacro.xcore.vvdd"), before)
    lines = [f"xmacro.xcore.wbl{bit}" for bit in range(16)] + ["xmacro.xcore.wbl_rep"]
    lowest = min(measure.level_at(time, raw.wave(waves, name), before) for name in lines)
    header = measure.level_at(time, raw.wave(waves, "xmacro.hdr_en"), before)
    if header > 0.1 * vdd:
        common.fail("the header is on when sleep_n rises, so the wake does not start from a gated periphery")
    print(f"vvdd_gated_mv = {rail * 1e3:.2f}")
    print(f"wbl_gated_drop_mv = {(vdd - lowest) * 1e3:.2f}")
    if rail > 0.05:
        common.fail(f"vvdd is {rail * 1e3:.1f} mV before the wake, not gated below 50 mV")
    if vdd - lowest > 0.05:
        common.fail(f"a write bitline is {(vdd - lowest) * 1e3:.1f} mV below vdd in sleep, more than 50 mV")

    # READS FROM THE WAKE ON
    found = [read for read in common.reads(program, waves, vdd) if read[1] > rise]
    common.check_reads([read for read in common.reads(program, waves, vdd) if read[1] < rise])
    common.check_reads(found, every_ready=False)
    first = next((read for read in found if read[2]), None)
    if first is None:
        common.fail("ready never rose after the wake")
    index, edge, _, word, expected = first
    earlier = max(read for read in common.reads(program, waves, vdd) if read[1] < rise)[3]
    changed = [bit for bit in range(16) if (word ^ earlier) >> bit & 1]
    if not changed:
        common.fail("the first read after the wake returns the word already on dout, so its time can't be seen")
    valid = max(measure.last_crossing(time, raw.wave(waves, f"dout{bit}"), vdd / 2, "either", edge, edge + common.SAMPLE)
                for bit in changed)
    print(f"* first read at or after ready: cycle {index}, edge {edge * 1e9:.1f} ns")
    print(f"t_ready_ns = {(edge - 50e-9 - rise) * 1e9:.3f}")
    print(f"t_wake_ns = {(valid - rise) * 1e9:.3f}")


if __name__ == "__main__":
    common.run(main)
