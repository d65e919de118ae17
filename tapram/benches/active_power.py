"""Active power of the active_power bench, averaged over the second round-robin pass."""

import numpy as np

from tapram import measure, stimulus
from tapram.benches import common


def average_power(time, drawn, vdd, start, stop):
    """Mean of vdd times the current drawn from the supply over a window."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise measure.MeasureError("the averaging window holds too few points")
    return vdd * np.trapezoid(drawn[window], time[window]) / (time[window][-1] - time[window][0])


def drawn_currents(waves):
    """Currents drawn from vdd: the whole macro's, and the sequencer's own.

    ngspice counts a source's current from its + node through it, so the supply (vdd to ground)
    reads negative and the sequencer's meter (vdd to its rail) positive.
    """
    return -waves["i(vsupply)"], waves["i(vsequencer)"]


def main():
    vdd, waves, program = common.supply(), common.waves(), stimulus.active_power()
    common.check_program(program, waves, vdd)
    common.check_reads(common.reads(program, waves, vdd))
    time = waves["time"]
    swaps = [index for index, cycle in enumerate(program.cycles) if cycle.we and cycle.re]
    start, stop = program.edge(swaps[16]), program.edge(swaps[-1] + 1)
    supply, logic_current = drawn_currents(waves)
    total = average_power(time, supply, vdd, start, stop)
    logic = average_power(time, logic_current, vdd, start, stop)
    print(f"p_sequencer_active_uw = {logic * 1e6:.3f}")
    print(f"p_active_uw = {total * 1e6:.3f}")


if __name__ == "__main__":
    common.run(main)
