"""Array sizes: write device length, storage gate, read stack and precharge."""

from tapram import tables
from tapram.sizing.decoder import PITCH_UM, WIRE_F_PER_UM, gate_cap

ROWS = 16
COLUMNS = 16
REPLICA_COLUMNS = 2
VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98, "sf_cold": 1.62, "fs_hot": 1.62}

# Written 1 on the storage node, from the array_cell deck (10 ns write pulse)
SN_HIGH = {"tt": 1.04, "ss_cold": 0.84, "ff_hot": 1.26}

WRITE_W = 0.42
STORAGE_W, STORAGE_L = 0.84, 0.6
SELECT_W, SELECT_L = 0.84, 0.15
PRECHARGE_W = 0.84
SA_INPUT_W, SA_INPUT_L = 3.0, 0.3


def channel_leak(length, corner="ff_hot", vds=1.62):
    """Write device channel current at vgs = 0 into a stored 0, per device of WRITE_W."""
    table = tables.leakage(corner)
    from scipy.interpolate import RegularGridInterpolator

    grid = (table["l_axis"], table["vgs_axis"], table["vds_axis"])
    current = RegularGridInterpolator(grid, table["id"])([[length, 0.0, vds]])[0]
    return WRITE_W * float(current)


def storage_cap(corner):
    """Storage gate capacitance with a written 1 on it."""
    vgs = SN_HIGH[corner]
    return gate_cap("nfet_01v8", STORAGE_W, STORAGE_L, corner=corner, vgs=vgs, vds=0.1)


def wire_loads():
    word_line = (COLUMNS + REPLICA_COLUMNS) * PITCH_UM * WIRE_F_PER_UM
    bitline = ROWS * PITCH_UM * WIRE_F_PER_UM
    return word_line, bitline


def bitline_cap(corner):
    _, wire = wire_loads()
    sense = gate_cap("nfet_01v8", SA_INPUT_W, SA_INPUT_L, corner=corner, vgs=1.0, vds=0.9)
    # drain junction and gate overlap of each select device, taken as a third of its gate
    drains = ROWS * gate_cap("nfet_01v8", SELECT_W, SELECT_L, corner=corner, vgs=0.0, vds=1.5) / 3
    return wire + sense + drains


def read_current(corner):
    """Storage device at the written level. The select device, at full gate drive, drops little."""
    vdd = VDD[corner]
    return STORAGE_W * tables.lookup("nfet_01v8", "id", STORAGE_L, SN_HIGH[corner], vdd * 0.75, corner=corner)


def precharge_time(corner):
    vdd = VDD[corner]
    current = PRECHARGE_W * tables.lookup("pfet_01v8", "id", 0.15, vdd, vdd / 2, corner=corner)
    return bitline_cap(corner) * vdd / current


def main():
    word_line, bitline = wire_loads()
    print(f"wire load: word line {word_line * 1e15:.1f} fF, bitline {bitline * 1e15:.1f} fF")

    print("write device, channel leak into a stored 0 at ff_hot, vds 1.62 V:")
    for length in (0.15, 0.3, 0.5, 1.0, 2.0):
        print(f"  L {length:4.2f} um: {channel_leak(length) * 1e12:6.2f} pA")
    for corner in SN_HIGH:
        vdd = VDD[corner]
        c_sn = storage_cap(corner)
        c_bl = bitline_cap(corner)
        current = read_current(corner)
        t_quarter = c_bl * vdd / 4 / current
        print(f"{corner}: SN {c_sn * 1e15:.2f} fF, RBL {c_bl * 1e15:.1f} fF, read {current * 1e6:.1f} uA, "
              f"vdd/4 in {t_quarter * 1e9:.2f} ns, precharge {precharge_time(corner) * 1e9:.2f} ns")
    leak = channel_leak(0.5)
    droop = leak * 20e-6 / storage_cap("ff_hot")
    print(f"stored 0 rise in 20 us at ff_hot, L 0.5 um, linear bound: {droop * 1e3:.0f} mV")


if __name__ == "__main__":
    main()
