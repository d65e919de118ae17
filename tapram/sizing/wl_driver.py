"""Word-line driver sizes: the last inverter into the RWL and WWL loads."""

from tapram.sizing.decoder import WIRE_F_PER_UM, gate_cap, input_cap, inverter_delay

COLUMNS = 20                 # 16 data cells, the replica pair and the two dummy edge columns
CELL_WIDTH_UM = 2.2          # drawn cell pitch along the word line
WRITE_L = 0.5                # write device of the cell
READ_W = 0.84                # read-select device of the cell
BUDGET_WWL = 2e-9            # WWL into its load, ss_cold
CANDIDATES = [0.42, 0.84, 1.0, 1.68, 3.36]


def loads(corner="tt"):
    wire = COLUMNS * CELL_WIDTH_UM * WIRE_F_PER_UM
    wwl = COLUMNS * gate_cap("nfet_01v8", 0.42, WRITE_L, corner) + wire
    rwl = COLUMNS * gate_cap("nfet_01v8", READ_W, 0.15, corner) + wire
    return wwl, rwl


def main():
    for corner in ("tt", "ss_cold"):
        wwl, rwl = loads(corner)
        print(f"{corner}: WWL load {wwl * 1e15:.1f} fF, RWL load {rwl * 1e15:.1f} fF")
        for wn in CANDIDATES:
            print(f"  wn {wn:4.2f}: WWL {inverter_delay(wn, wwl, corner) * 1e12:6.0f} ps,"
                  f" RWL {inverter_delay(wn, rwl, corner) * 1e12:6.0f} ps,"
                  f" input {input_cap(wn, corner) * 1e15:.1f} fF")

    # One um of NMOS keeps WWL near 145 ps at ss_cold, far inside the budget, and the
    # NAND2 in front still sees under 5 fF. The PMOS is 2.5x for the rising edge.
    wwl, rwl = loads("ss_cold")
    delay = inverter_delay(1.0, wwl, "ss_cold")
    assert delay < BUDGET_WWL / 4, delay
    print(f"chosen: WWL inverter wn=1 wp=2.5 ({delay * 1e12:.0f} ps at ss_cold),"
          f" RWL inverter wn=1 wp=2 ({inverter_delay(1.0, rwl, 'ss_cold') * 1e12:.0f} ps),"
          " enable NAND2 wn=wp=0.84")


if __name__ == "__main__":
    main()
