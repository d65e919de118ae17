"""Timing block sizes: strobe buffer, strobe skew, replica detector trip point, write-pulse stages."""

import numpy as np
from scipy.optimize import brentq

from tapram import tables
from tapram.sizing.common import PITCH_UM, WIRE_F_PER_UM, gate_cap, input_cap, inverter_delay

COLUMNS = 16
SKEW_LIMIT = 200e-12
METAL1_OHM_PER_UM = 0.125 / 0.14          # 0.125 ohm/sq at 0.14 um width
FEED_UM = 20.0                            # timing block to the first column

# StrongARM clock input of one column: the tail NMOS and four reset PMOS
TAIL_W = 2.0
RESET_W = 4 * 0.42

VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def strobe_load(corner):
    column = gate_cap("nfet_01v8", TAIL_W, corner=corner) + gate_cap("pfet_01v8", RESET_W, corner=corner)
    return COLUMNS * (column + PITCH_UM * WIRE_F_PER_UM), column


def strobe_chain(load, first=0.84, stages=3):
    """Inverter widths after the NAND2 with an equal fanout per stage."""
    cin = input_cap(first)
    fanout = (load / cin) ** (1.0 / stages)
    return [first * fanout ** k for k in range(stages)], fanout


def elmore_skew(load_per_column, corner):
    """Delay from the first to the last column along the line, driver excluded."""
    segment_r = PITCH_UM * METAL1_OHM_PER_UM
    skew = 0.0
    for k in range(1, COLUMNS):
        skew += segment_r * load_per_column * (COLUMNS - k)
    return skew


def detector_trip(corner, wn=0.42, wp=1.68, w_switch=0.84):
    """Input where the detector's PMOS and NMOS carry equal current, both at vds = vdd/2.

    The series switch is at full gate drive and is taken as a width in series.
    """
    vdd = VDD[corner]
    wn_eff = 1.0 / (1.0 / wn + 1.0 / w_switch)

    def balance(vin):
        pull_up = wp * tables.lookup("pfet_01v8", "id", 0.15, vdd - vin, vdd / 2, corner=corner)
        pull_down = wn_eff * tables.lookup("nfet_01v8", "id", 0.15, vin, vdd / 2, corner=corner)
        return float(pull_up - pull_down)

    return brentq(balance, 0.3, vdd - 0.3), vdd


def slow_stage_current(corner, ln=3.2, lp=1.6):
    """Saturation current of the long-L devices that set the write pulse, per 0.42 um."""
    vdd = VDD[corner]
    n = 0.42 * tables.lookup("nfet_01v8", "id", ln, vdd, vdd / 2, corner=corner)
    p = 0.42 * tables.lookup("pfet_01v8", "id", lp, vdd, vdd / 2, corner=corner)
    return float(n), float(p)


def main():
    for corner in ("tt", "ss_cold", "ff_hot"):
        load, column = strobe_load(corner)
        widths, fanout = strobe_chain(load)
        skew = elmore_skew(column + PITCH_UM * WIRE_F_PER_UM, corner)
        trip, vdd = detector_trip(corner)
        n, p = slow_stage_current(corner)
        last = inverter_delay(min(widths[-1], 3.36), load, corner)
        print(f"{corner}: strobe load {load * 1e15:.0f} fF ({column * 1e15:.1f} fF a column),"
              f" chain wn {', '.join(f'{w:.1f}' for w in widths)} (fanout {fanout:.1f})")
        print(f"  skew along the line {skew * 1e12:.2f} ps (limit {SKEW_LIMIT * 1e12:.0f} ps),"
              f" detector trip {trip:.2f} V ({trip / vdd:.2f} of vvdd),"
              f" slow-stage currents n {n * 1e6:.1f} uA, p {p * 1e6:.1f} uA")
    ss, ff = slow_stage_current("ss_cold"), slow_stage_current("ff_hot")
    ratio = (ff[0] + ff[1]) / (ss[0] + ss[1]) * VDD["ss_cold"] / VDD["ff_hot"]
    print(f"write pulse ss_cold / ff_hot from the stage currents: {ratio:.2f} (window allows 20 / 8 = 2.5)")
    print("chosen: strobe inverters wn 0.84, 2.5, 8 (wp = 2 wn); detector PMOS 1.68, NMOS 0.42"
          " over a 0.84 switch; ten stages, NMOS l=3.2 and PMOS l=1.6")


if __name__ == "__main__":
    main()
