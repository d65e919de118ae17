"""Header sizes from the swept tables."""

from tapram import tables
from tapram.sizing.decoder import current

SEGMENTS = {"trickle": 4.0, "segment1": 16.0, "segment2": 48.0, "segment3": 144.0}   # um, L 0.15
AVERAGE_LOAD = 200e-6 / 1.8                     # A, periphery at 200 uW
EDGE_PEAK = 3e-3                                # A, a few ns at each clock edge
STAGE_CAP = 2e-15 * 36                          # F, 6 x 6 um MIM
STAGE_PULLDOWN = (0.42, 8.0)                    # um, two L 4 devices in series
DISCHARGE = (1.0, 0.5)                          # um, rail discharge NMOS


def main():
    total = sum(SEGMENTS.values())
    print("segments " + ", ".join(f"{name} {width:g} um" for name, width in SEGMENTS.items())
          + f", {total:.0f} um in all")
    print(f"delay stages: {STAGE_PULLDOWN[0]:g} um pull-down of L {STAGE_PULLDOWN[1]:g} (two L 4 in series)"
          f" into a {STAGE_CAP * 1e15:.0f} fF MIM; rail discharge w={DISCHARGE[0]:g} l={DISCHARGE[1]:g}")
    for corner, (_, vdd, _) in tables.CORNERS.items():
        # the tables end at vds 1.8 V, so ff_hot currents at full vds are read at 1.8 V
        on = current("pfet_01v8", 1.0, 0.15, vdd, 0.1, corner) / 0.1      # S/um, linear region
        resistance = 1 / (on * total)
        trickle = current("pfet_01v8", SEGMENTS["trickle"], 0.15, vdd, vdd, corner)
        width, length = STAGE_PULLDOWN
        sink = current("nfet_01v8", width, 4.0, vdd, vdd / 2, corner) * 4.0 / length
        stage = STAGE_CAP * vdd / 2 / sink
        off = current("pfet_01v8", total, 0.15, 0.0, vdd, corner)
        discharge = current("nfet_01v8", DISCHARGE[0], DISCHARGE[1], vdd, vdd, corner)
        print(f"{corner:8s} R_on {resistance:5.1f} ohm  average drop {resistance * AVERAGE_LOAD * 1e3:4.1f} mV  "
              f"edge sag {resistance * EDGE_PEAK * 1e3:4.0f} mV  trickle {trickle * 1e3:4.2f} mA  "
              f"stage {stage * 1e9:4.1f} ns  off leakage {off * vdd * 1e9:6.1f} nW  "
              f"discharge {discharge * 1e3:4.2f} mA")


if __name__ == "__main__":
    main()
