"""Timing block sizes: strobe buffer, strobe skew, replica detector trip point, write-pulse stages."""

from scipy.optimize import brentq

from tapram import tables
from tapram.sizing.decoder import PITCH_UM, WIRE_F_PER_UM, current, gate_cap, input_cap, inverter_delay

COLUMNS = 16
SKEW_LIMIT = 200e-12
METAL1_OHM_PER_UM = 0.125 / 0.14          # 0.125 ohm/sq at 0.14 um width
FEED_UM = 20.0                            # timing block to the first column

# strobe load of one column
TAIL_W = 2.0                              # StrongARM tail NMOS
RESET_W = 4 * 0.42                        # four latch reset PMOS
SAMPLE_W = 0.42                           # vref sample switch, a PMOS gate on sa_en as well
STROBE_WN = (0.84, 2.5, 8.0)              # inverters after the strobe NAND2, wp = 2 wn

# line drivers: name, wn, gate width (n, p) of one input, inputs, line in um
LINE_DRIVERS = (
    ("pre_b", 1.5, (0.0, 0.84), 17, 60.0),
    ("rwl_en", 2.0, (0.84, 0.84), 16, 56.0),
    ("wwl_en", 2.0, (0.84, 0.84), 16, 56.0),
    ("wphase", 2.0, (0.84, 0.42), 16, 56.0),
)
TIMER_STAGES = 10
REP_X_STAGE = 3                           # rep_x ends when this stage's slow edge lands

VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}


def scaled_delay(wn, load, corner):
    """Inverter delay past the widest tabled inverter, from a narrower one at the same fanout."""
    widest = float(tables.inverter(corner)["wn"][-1])
    if wn <= widest:
        return inverter_delay(wn, load, corner)
    return inverter_delay(widest, load * widest / wn, corner)


def strobe_load(corner):
    column = (gate_cap("nfet_01v8", TAIL_W, corner=corner)
              + gate_cap("pfet_01v8", RESET_W + SAMPLE_W, corner=corner))
    return COLUMNS * (column + PITCH_UM * WIRE_F_PER_UM), column


def strobe_chain(load, first=0.84, stages=3):
    """Inverter widths after the NAND2 with an equal fanout per stage."""
    cin = input_cap(first)
    fanout = (load / cin) ** (1.0 / stages)
    return [first * fanout ** k for k in range(stages)], fanout


def elmore_skew(load_per_column):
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
        return current("pfet_01v8", wp, 0.15, vdd - vin, vdd / 2, corner) \
            - current("nfet_01v8", wn_eff, 0.15, vin, vdd / 2, corner)

    return brentq(balance, 0.3, vdd - 0.3), vdd


def slow_stage_current(corner, ln=3.2, lp=1.6):
    """Saturation current of the long-L devices that set the write pulse, per 0.42 um."""
    vdd = VDD[corner]
    return current("nfet_01v8", 0.42, ln, vdd, vdd / 2, corner), current("pfet_01v8", 0.42, lp, vdd, vdd / 2, corner)


def line_load(gate, inputs, line_um, corner):
    wn, wp = gate
    one = gate_cap("pfet_01v8", wp, corner=corner) + (gate_cap("nfet_01v8", wn, corner=corner) if wn else 0.0)
    return inputs * one + line_um * WIRE_F_PER_UM


def main():
    for corner in ("tt", "ss_cold", "ff_hot"):
        load, column = strobe_load(corner)
        widths, fanout = strobe_chain(load)
        skew = elmore_skew(column + PITCH_UM * WIRE_F_PER_UM)
        trip, vdd = detector_trip(corner)
        n, p = slow_stage_current(corner)
        loads = [input_cap(w, corner) for w in STROBE_WN[1:]] + [load]
        fanouts = [after / input_cap(w, corner) for w, after in zip(STROBE_WN, loads)]
        last = scaled_delay(STROBE_WN[-1], load, corner)
        print(f"{corner}: strobe load {load * 1e15:.0f} fF ({column * 1e15:.1f} fF a column),"
              f" equal-fanout chain wn {', '.join(f'{w:.1f}' for w in widths)} (fanout {fanout:.1f})")
        print(f"  chosen chain fanouts {', '.join(f'{f:.1f}' for f in fanouts)},"
              f" last stage {last * 1e12:.0f} ps into the line")
        print(f"  skew along the line {skew * 1e12:.2f} ps (limit {SKEW_LIMIT * 1e12:.0f} ps),"
              f" detector trip {trip:.2f} V ({trip / vdd:.2f} of vvdd),"
              f" slow-stage currents n {n * 1e6:.1f} uA, p {p * 1e6:.1f} uA")
        for name, wn, gate, inputs, line_um in LINE_DRIVERS:
            line = line_load(gate, inputs, line_um, corner)
            print(f"  {name} driver wn {wn:g}: {line * 1e15:.0f} fF, {inverter_delay(wn, line, corner) * 1e12:.0f} ps")
    ss, ff = slow_stage_current("ss_cold"), slow_stage_current("ff_hot")
    ratio = (ff[0] + ff[1]) / (ss[0] + ss[1]) * VDD["ss_cold"] / VDD["ff_hot"]
    print(f"write pulse ss_cold / ff_hot from the stage currents: {ratio:.2f} (window allows 20 / 8 = 2.5)")
    print(f"chosen: strobe inverters wn {', '.join(f'{w:g}' for w in STROBE_WN)} (wp = 2 wn);"
          " detector PMOS 1.68, NMOS 0.42 over a 0.84 switch;"
          f" {TIMER_STAGES} stages, NMOS l=3.2 and PMOS l=1.6; rep_x until stage {REP_X_STAGE} falls;"
          f" {', '.join(f'{name} wn {wn:g}' for name, wn, *_ in LINE_DRIVERS)} (wp = 2 wn)")


if __name__ == "__main__":
    main()
