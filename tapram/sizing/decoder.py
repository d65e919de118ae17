"""Decoder sizes: per-stage loads and delays of the slowest path and of the dummy row."""

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from tapram import tables

WIRE_F_PER_UM = 0.2e-15
PITCH_UM = 3.5
ROWS = 16
BUDGET = 2e-9                            # decode at ss_cold
NAND_WN = 0.84                           # 2x stack, so it drives like a 0.42 um inverter
ROW_WN = 0.84
PRE_WN = 0.84
ADDRESS_WN = 0.42
DRIVER_NAND_WN = 0.84                    # word-line driver NAND2, two per row
MARGIN_CAP = 10e-15                      # extra load on the dummy predecode line


def gate_cap(device, w, l=0.15, corner="tt", vgs=1.8, vds=0.9):
    """Gate capacitance of one device in F, from the swept cgg per um."""
    return w * float(tables.lookup(device, "cgg", l, vgs, vds, corner=corner))


def current(device, w, l, vgs, vds, corner="tt"):
    """Drain current of one device from the tables, with vgs and vds held inside their axes."""
    table = tables.mos(device, corner)
    vgs = min(max(vgs, table["vgs_axis"][0]), table["vgs_axis"][-1])
    vds = min(max(vds, table["vds_axis"][0]), table["vds_axis"][-1])
    return w * float(tables.lookup(device, "id", l, vgs, vds, corner=corner))


def inverter_delay(wn, cload, corner="tt"):
    """Mean of tphl and tplh of a kit inverter (wp = 2 wn), interpolated in wn and load."""
    table = tables.inverter(corner)
    points = (np.log(table["wn"]), np.log(table["cload"]))
    mean = 0.5 * (table["tphl"] + table["tplh"])
    interp = RegularGridInterpolator(points, np.log(mean), bounds_error=False, fill_value=None)
    return float(np.exp(interp([[np.log(wn), np.log(cload)]])[0]))


def input_cap(wn, corner="tt"):
    """Input capacitance of an inverter or of one NAND input with equal total gate width."""
    return tables.inverter(corner)["cin_per_um"] * wn * 3.0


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
