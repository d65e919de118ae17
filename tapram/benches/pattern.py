"""Bit errors of the pattern bench, the write-bitline check against the far-end write word line, and its wakes."""

from tapram import measure, raw, stimulus
from tapram.benches import common

GATED_RAIL = 0.05   # V: vvdd below this, and every WBL within it of vdd, is a gated periphery


def gated_at(time, waves, vdd, when):
    """True when the header is off, vvdd is collapsed and every WBL is parked at vdd."""
    header = measure.level_at(time, raw.wave(waves, "xmacro.hdr_en"), when)
    rail = measure.level_at(time, raw.wave(waves, "xmacro.xcore.vvdd"), when)
    lines = [raw.wave(waves, f"xmacro.xcore.wbl{bit}") for bit in range(16)]
    lowest = min(measure.level_at(time, line, when) for line in lines)
    return header < 0.1 * vdd and rail < GATED_RAIL and vdd - lowest < GATED_RAIL


def timed_passes(time, header, sleep_n, vdd, start):
    """Times at which the header turns on while sleep_n is low, from start on.

    The start leaves out the power-up, where hdr_en comes out of the operating point unknown.
    """
    return [when for when in measure.crossings(time, header, vdd / 2, "rise", start)
            if measure.level_at(time, sleep_n, when) < vdd / 2]


def rows_read_back(program, found, wake, stop):
    """Rows whose read was checked between a wake and the next one."""
    return {program.cycles[index].addr for index, edge, _, _, expected in found
            if wake < edge < stop and expected is not None}


def main():
    vdd, waves, program = common.supply(), common.waves(), stimulus.pattern()
    common.check_program(program, waves, vdd)
    time = waves["time"]
    found = common.reads(program, waves, vdd)
    for index, edge, was_ready, _, _ in found:
        if not was_ready:
            common.fail(f"the access of cycle {index} at {edge * 1e9:.1f} ns was issued while ready was low")
    checked = [(word, expected) for _, _, _, word, expected in found if expected is not None]
    errors = sum(bin(word ^ expected).count("1") for word, expected in checked)

    # WBL MUST NOT RISE WHILE A WRITE WORD LINE IS OPEN
    # from the first write on; the power-up wake before it starts from an arbitrary state
    first = program.edge(min(index for index, cycle in enumerate(program.cycles) if cycle.we))
    wwl = [raw.wave(waves, f"xmacro.xcore.wwl{row}") for row in range(16)]
    worst = 0.0
    for bit in range(16):
        for rise in measure.crossings(time, raw.wave(waves, f"xmacro.xcore.wbl{bit}"), 0.1 * vdd, "rise", first):
            worst = max(worst, max(measure.level_at(time, line, rise) for line in wwl))
    print(f"wwl_at_wbl_rise_mv = {worst * 1e3:.2f}")
    if worst >= 0.2:
        common.fail(f"a write word line is at {worst * 1e3:.0f} mV when a write bitline rises, not below 200 mV")

    # SLEEPS THAT HOLD A TIMED PASS, AND WAKES INSIDE ONE
    sleep_n, header, iso = raw.wave(waves, "sleep_n"), raw.wave(waves, "xmacro.hdr_en"), raw.wave(waves, "xmacro.iso")
    wakes = measure.crossings(time, sleep_n, vdd / 2, "rise", first)
    timed = timed_passes(time, header, sleep_n, vdd, first)
    inside = [when for when in wakes
              if measure.level_at(time, header, when) > vdd / 2 and measure.level_at(time, iso, when) < vdd / 2]
    print(f"timed_passes = {len(timed)}")
    print(f"wakes_in_pass = {len(inside)}")
    if not timed or not inside:
        common.fail("no sleep held a timed pass with the wake inside it, so the bench missed the case it is built for")

    # WAKES FROM A GATED PERIPHERY, EACH READ BACK WHOLE
    gated = []
    for wake, stop in zip(wakes, [*wakes[1:], time[-1]]):
        if gated_at(time, waves, vdd, wake):
            rows = rows_read_back(program, found, wake, stop)
            if len(rows) != 16:
                common.fail(f"after the gated wake at {wake * 1e9:.1f} ns only rows {sorted(rows)} are read back")
            gated.append(wake)
    print(f"gated_wakes = {len(gated)}")
    if not gated:
        common.fail("no wake started from a gated periphery, so no read back followed a fully gated wake")
    print(f"bits_checked = {16 * len(checked)}")
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    common.run(main)
