"""Always-on edge sizes from the swept tables."""

from tapram import tables

WRITE_DRAINS = 16
WIRE_UM = 60
WIRE_CAP_PER_UM = 0.2e-15
DRAIN_CAP = 0.5e-15                            # F, one w 0.42 write drain with overlap
NAND_WIDTH = 0.84                              # um, each device of the stack


def main():
    load = WRITE_DRAINS * DRAIN_CAP + WIRE_UM * WIRE_CAP_PER_UM
    print(f"WBL load {load * 1e15:.1f} fF")
    for corner in tables.CORNERS:
        inverter = tables.inverter(corner)
        # a two-high stack of 0.84 um pulls down about like a 0.42 um inverter
        index = list(inverter["wn"]).index(0.42)
        load_index = abs(inverter["cload"] - load).argmin()
        print(f"{corner:8s} WBL fall delay about {inverter['tphl'][index][load_index] * 1e12:4.0f} ps, "
              f"rise delay about {inverter['tplh'][index][load_index] * 1e12:4.0f} ps into {inverter['cload'][load_index] * 1e15:.0f} fF")


if __name__ == "__main__":
    main()
