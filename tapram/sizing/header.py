"""Header sizes from the swept tables."""

from tapram import tables

SEGMENTS = {"trickle": 4.0, "segment1": 16.0, "segment2": 48.0, "segment3": 144.0}   # um, L 0.15
AVERAGE_LOAD = 200e-6 / 1.8                     # A, periphery at 200 uW
EDGE_PEAK = 3e-3                                # A, a few ns at each clock edge
STAGE_CAP = 2e-15 * 36                          # F, 6 x 6 um MIM
STAGE_PULLDOWN = (0.42, 8.0)                    # um, two L 4 devices in series


def main():
    total = sum(SEGMENTS.values())
    print(f"total header width {total:.0f} um")
    for corner, (_, vdd, _) in tables.CORNERS.items():
        vds = min(vdd, 1.8)                     # the vds axis ends at 1.8 V
        on = tables.lookup("pfet_01v8", "id", 0.15, vdd, 0.1, corner) / 0.1      # S/um, linear region
        resistance = 1 / (on * total)
        trickle = SEGMENTS["trickle"] * tables.lookup("pfet_01v8", "id", 0.15, vdd, vds, corner)
        width, length = STAGE_PULLDOWN
        sink = width * tables.lookup("nfet_01v8", "id", min(length, 4.0), vdd, vdd / 2, corner) * min(length, 4.0) / length
        stage = STAGE_CAP * vdd / 2 / sink
        off = total * tables.lookup("pfet_01v8", "id", 0.15, 0.0, vds, corner)
        print(f"{corner:8s} R_on {resistance:5.1f} ohm  average drop {resistance * AVERAGE_LOAD * 1e3:4.1f} mV  "
              f"edge sag {resistance * EDGE_PEAK * 1e3:4.0f} mV  trickle {trickle * 1e3:4.2f} mA  "
              f"stage {stage * 1e9:4.1f} ns  off leakage {off * vdd * 1e9:6.1f} nW")


if __name__ == "__main__":
    main()
