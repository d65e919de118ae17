"""Sleep power of the sleep_power bench: one pass and one header turn-on every 15 us, plus gated power."""

import numpy as np

from tapram import measure, raw, stimulus
from tapram.benches import common
from tapram.benches.active_power import average_power, drawn_currents

REFRESH_PERIOD = 15e-6
GATED_CYCLES = 20
ROWS = 16


def energy(time, drawn, vdd, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise measure.MeasureError("the energy window holds too few points")
    return vdd * np.trapezoid(drawn[window], time[window])


def turn_on_energy(time, drawn, vdd, start, stop, gated):
    """Energy of the header's turn-on, less the gated power that flows over the same window."""
    return energy(time, drawn, vdd, start, stop) - gated * (stop - start)


def sleep_power(pass_energy, turn_on, gated):
    """One pass and one header turn-on every refresh period, plus the gated power."""
    return (pass_energy + turn_on) / REFRESH_PERIOD + gated


def pass_pulses(time, lines, vdd, start, stop):
    """Write word-line pulses in a window, as a list of rows, one entry a pulse."""
    rows = []
    for row, line in enumerate(lines):
        rows += [row] * measure.crossings(time, line, vdd / 2, "rise", start, stop).size
    return sorted(rows)


def check_whole_pass(rows):
    """A pass writes every row back exactly once."""
    if rows != list(range(ROWS)):
        missing = sorted(set(range(ROWS)) - set(rows))
        repeated = sorted({row for row in rows if rows.count(row) > 1})
        raise measure.MeasureError(f"the pass window holds {len(rows)} write pulses, not one a row "
                                   f"(missing rows {missing}, repeated rows {repeated})")


def main():
    vdd, waves, program = common.supply(), common.waves(), stimulus.sleep_power()
    common.check_program(program, waves, vdd)
    common.check_reads(common.reads(program, waves, vdd))
    time = waves["time"]
    supply, logic = drawn_currents(waves)
    header, iso = raw.wave(waves, "xmacro.hdr_en"), raw.wave(waves, "xmacro.iso")
    sleep_n, rail = raw.wave(waves, "sleep_n"), raw.wave(waves, "xmacro.xcore.vvdd")
    lines = [raw.wave(waves, f"xmacro.xcore.wwl{row}") for row in range(ROWS)]

    # ENTRY PASS: from the edge after the last write to the header turning off
    entry = max(index for index, cycle in enumerate(program.cycles) if cycle.we)
    start = program.edge(entry + 1)
    off = measure.first_crossing(time, header, vdd / 2, "fall", start)
    rows = pass_pulses(time, lines, vdd, start, off)
    print(f"pass_pulses = {len(rows)}")
    check_whole_pass(rows)
    pass_energy = energy(time, supply, vdd, start, off)

    # GATED CYCLES: after the rail has discharged, before the wake
    wake = measure.last_crossing(time, sleep_n, vdd / 2, "rise")
    gated_stop = program.edge(int(wake / stimulus.PERIOD) - 1)
    gated_start = gated_stop - GATED_CYCLES * stimulus.PERIOD
    if gated_start < off:
        common.fail("the gated cycles start before the header has turned off")
    if measure.level_at(time, rail, gated_start) > 0.05 or measure.level_at(time, iso, gated_start) < vdd / 2:
        common.fail("the periphery is not yet gated where the gated cycles start")
    gated = average_power(time, supply, vdd, gated_start, gated_stop)
    gated_logic = average_power(time, logic, vdd, gated_start, gated_stop)

    # HEADER TURN-ON: from hdr_en rising at the wake to the rail settled
    turn_on = measure.first_crossing(time, header, vdd / 2, "rise", wake - 1e-9)
    if measure.level_at(time, rail, turn_on) > 0.05:
        common.fail("the rail is not discharged when the header turns on at the wake")
    settled = measure.first_crossing(time, rail, 0.97 * vdd, "rise", turn_on)
    turn_on = turn_on_energy(time, supply, vdd, turn_on, settled + stimulus.PERIOD, gated)

    total = sleep_power(pass_energy, turn_on, gated)
    print(f"e_pass_pj = {pass_energy * 1e12:.3f}")
    print(f"e_turn_on_pj = {turn_on * 1e12:.3f}")
    print(f"p_gated_uw = {gated * 1e6:.4f}")
    print(f"p_sequencer_gated_uw = {gated_logic * 1e6:.4f}")
    print(f"p_sleep_uw = {total * 1e6:.3f}")


if __name__ == "__main__":
    common.run(main)
