"""Small helpers shared by the sizing scripts of the row path and the timing block."""

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from tapram import tables

WIRE_F_PER_UM = 0.2e-15
PITCH_UM = 3.5


def gate_cap(device, w, l=0.15, corner="tt", vgs=1.8, vds=0.9):
    """Gate capacitance of one device in F, from the swept cgg per um."""
    return w * float(tables.lookup(device, "cgg", l, vgs, vds, corner=corner))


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
