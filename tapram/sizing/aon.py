"""Always-on edge sizes from the swept tables."""

from tapram import tables
from tapram.sizing.decoder import gate_cap, inverter_delay

WRITE_DRAINS = 16
REPLICA_DRAINS = 32                            # two replica cells a row on one WBL
WIRE_UM = 60
WIRE_CAP_PER_UM = 0.2e-15
DRAIN_CAP = 0.5e-15                            # F, one w 0.42 write drain with overlap
NAND_WIDTH = 0.84                              # um, each device of the stack
LAST_STAGES = 17                               # 16 data WBL and the replica WBL
ISO_WN = 0.84                                  # iso_b inverter, wp = 2 wn
CLAMP_WIDTH = 0.42


def main():
    load = WRITE_DRAINS * DRAIN_CAP + WIRE_UM * WIRE_CAP_PER_UM
    replica = REPLICA_DRAINS * DRAIN_CAP + WIRE_UM * WIRE_CAP_PER_UM
    print(f"WBL load {load * 1e15:.1f} fF, replica WBL {replica * 1e15:.1f} fF,"
          f" last stage NAND2 with {NAND_WIDTH:g} um devices")
    for corner in tables.CORNERS:
        inverter = tables.inverter(corner)
        # a two-high stack of 0.84 um pulls down about like a 0.42 um inverter
        index = list(inverter["wn"]).index(0.42)
        load_index = abs(inverter["cload"] - load).argmin()
        iso_load = LAST_STAGES * (gate_cap("nfet_01v8", NAND_WIDTH, corner=corner)
                                  + gate_cap("pfet_01v8", NAND_WIDTH, corner=corner)) + WIRE_UM * WIRE_CAP_PER_UM
        print(f"{corner:8s} WBL fall delay about {inverter['tphl'][index][load_index] * 1e12:4.0f} ps, "
              f"rise delay about {inverter['tplh'][index][load_index] * 1e12:4.0f} ps into {inverter['cload'][load_index] * 1e15:.0f} fF, "
              f"iso_b load {iso_load * 1e15:.0f} fF, {inverter_delay(ISO_WN, iso_load, corner) * 1e12:.0f} ps")
    # The clamps only hold idle word lines against junction leakage once vvdd has collapsed.
    print(f"chosen: last stage NAND2 {NAND_WIDTH:g} um, iso_b inverter wn {ISO_WN:g} wp {2 * ISO_WN:g},"
          f" word-line clamps {CLAMP_WIDTH:g} um")


if __name__ == "__main__":
    main()
