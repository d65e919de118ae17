"""Decoder sizes: per-stage loads and delays of the slowest path and of the dummy row."""

from tapram.sizing.common import PITCH_UM, WIRE_F_PER_UM, input_cap, inverter_delay

ROWS = 16
BUDGET = 2e-9                            # decode at ss_cold
NAND_WN = 0.84                           # 2x stack, so it drives like a 0.42 um inverter
ROW_WN = 0.84
PRE_WN = 0.84
ADDRESS_WN = 0.42
DRIVER_NAND_WN = 0.84                    # word-line driver NAND2, two per row
MARGIN_CAP = 10e-15                      # extra load on the dummy predecode line


def path(corner, extra=0.0):
    """Stage delays of address inverter, predecoder, row gate, with their loads."""
    predecode_wire = ROWS * PITCH_UM * WIRE_F_PER_UM
    stages = [
        ("address inverter", ADDRESS_WN, 2 * input_cap(NAND_WN / 2, corner) + 4e-15),
        ("predecoder NAND2", NAND_WN / 2, input_cap(PRE_WN, corner)),
        ("predecoder inverter", PRE_WN, 4 * input_cap(NAND_WN / 2, corner) + predecode_wire + extra),
        ("row NAND2", NAND_WN / 2, input_cap(ROW_WN, corner)),
        ("row inverter", ROW_WN, 2 * input_cap(DRIVER_NAND_WN / 2, corner) + 2e-15),
    ]
    return [(name, wn, load, inverter_delay(wn, load, corner)) for name, wn, load in stages]


def main():
    for corner in ("tt", "ss_cold", "ff_hot"):
        rows = path(corner)
        total = sum(delay for *_, delay in rows)
        dummy = sum(delay for *_, delay in path(corner, MARGIN_CAP))
        print(f"{corner}:")
        for name, wn, load, delay in rows:
            print(f"  {name:20s} wn {wn:4.2f} load {load * 1e15:5.1f} fF {delay * 1e12:5.0f} ps")
        print(f"  decode {total * 1e12:.0f} ps (budget {BUDGET * 1e12:.0f} ps at ss_cold),"
              f" dummy row {dummy * 1e12:.0f} ps with {MARGIN_CAP * 1e15:.0f} fF of margin")


if __name__ == "__main__":
    main()
