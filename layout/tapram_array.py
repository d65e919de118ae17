import argparse
import math
from pathlib import Path

import gdstk

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5)}

# PITCH
WIDTH = 2.2  # column pitch, um
HEIGHT = 2.88  # row pitch, um
ROWS = 16
COLUMNS = 16

# Shapes are placed from the cell's right edge, on which the read drain and the read word-line
# contact are centred. A mirrored neighbour lands both on the same spots and shares them.
R = WIDTH

# Local positions of the vertical lines and the row bands
RBL_X = R
WBL_X = R - 1.62
VSS_X = R - 0.58
RWL_Y = 0.185
VSS_Y = 1.47
WWL_Y = 2.545
SN_LABEL = (R - 0.74, 1.9)
TAP_IMPLANT = (0.27, 0.335, R - 1.4, 1.425)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def via_stack(cell, x, y):
    box(cell, MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    box(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET2, x - 0.13, y - 0.17, x + 0.13, y + 0.17)


def contact(cell, x, y):
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def bit_cell():
    cell = gdstk.Cell("tapram_cell")

    # READ STACK
    box(cell, TAP, R - 1.725, 0.46, R - 1.4, 1.30)
    box(cell, PSDM, *TAP_IMPLANT)
    box(cell, DIFF, R - 1.4, 0.46, R + 0.145, 1.30)
    contact(cell, R - 1.58, 0.88)
    contact(cell, R - 1.24, 0.88)
    contact(cell, R, 0.88)
    box(cell, POLY, R - 1.1, 0.33, R - 0.5, 1.43)  # storage gate, l 0.6
    box(cell, POLY, R - 0.77, 1.43, R - 0.5, 1.74)
    contact(cell, R - 0.635, 1.575)
    box(cell, NPC, R - 0.82, 1.39, R - 0.45, 1.76)
    box(cell, POLY, R - 0.29, 0.35, R - 0.14, 1.43)  # read-select gate, l 0.15
    box(cell, POLY, R - 0.29, 0.02, R + 0.135, 0.35)
    contact(cell, R, RWL_Y)
    box(cell, NPC, R - 0.185, 0.0, R + 0.185, 0.37)

    # WRITE DEVICE
    box(cell, DIFF, R - 1.765, 1.85, R - 0.695, 2.27)
    contact(cell, WBL_X, 2.06)
    contact(cell, R - 0.84, 2.06)
    box(cell, POLY, R - 1.48, 1.72, R - 0.98, 2.71)  # write gate, l 0.5
    contact(cell, R - 1.23, WWL_Y)
    box(cell, NPC, R - 1.415, 2.36, R - 1.045, 2.73)

    # LOCAL INTERCONNECT
    box(cell, LI, R - 1.665, 0.715, R - 1.155, 1.64)  # vss
    box(cell, LI, R - 0.165, 0.095, R + 0.165, 0.275)  # rwl
    box(cell, LI, R - 0.085, 0.71, R + 0.085, 1.05)  # rbl
    box(cell, LI, R - 0.925, 1.41, R - 0.55, 2.225)  # sn
    box(cell, LI, WBL_X - 0.085, 1.89, WBL_X + 0.085, 2.23)  # wbl
    box(cell, LI, R - 1.395, 2.455, R - 1.065, 2.635)  # wwl
    for x, y in ((R - 1.375, VSS_Y), (R, RWL_Y), (R, 0.88), (WBL_X, 2.06), (R - 1.23, WWL_Y)):
        box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    # METAL 1
    box(cell, MET1, 0, RWL_Y - 0.13, R, RWL_Y + 0.13)
    box(cell, MET1, 0, 1.20, R, 1.74)
    box(cell, MET1, 0, WWL_Y - 0.13, R, WWL_Y + 0.13)
    via_stack(cell, RBL_X, 0.88)
    via_stack(cell, WBL_X, 2.06)
    via_stack(cell, VSS_X, VSS_Y)

    # METAL 2
    for x in (RBL_X, WBL_X, VSS_X):
        box(cell, MET2, x - 0.07, 0, x + 0.07, HEIGHT)
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = bit_cell()
    library.add(cell)
    top = library.new_cell("tapram_array")

    # FLOORPLAN
    # Columns -1 and 18 are dummies, 16 and 17 the replica pair (17 mirrored onto 16's drain).
    # Rows -1 and 16 are dummies. Every column's read bitline is on its right edge, or on its
    # left edge where it is mirrored.
    columns = list(range(-1, COLUMNS + 3))
    mirrored = {COLUMNS + 1, COLUMNS + 2}
    rows = list(range(-1, ROWS + 1))

    def origin(column):
        return column * WIDTH

    def place_x(column, x):
        return origin(column) + (WIDTH - x if column in mirrored else x)

    def row_y(row):
        return (row + 1) * HEIGHT

    for column in columns:
        for row in rows:
            if column in mirrored:
                top.add(gdstk.Reference(cell, (origin(column) + WIDTH, row_y(row)), rotation=math.pi, x_reflection=True))
            else:
                top.add(gdstk.Reference(cell, (origin(column), row_y(row))))

    left, right = origin(-1), origin(COLUMNS + 3)
    bottom, array_top = row_y(-1), row_y(ROWS + 1)

    # IMPLANT
    # One n implant over the whole array, open over every butted tap.
    taps = [gdstk.rectangle((place_x(column, TAP_IMPLANT[0]), row_y(row) + TAP_IMPLANT[1]),
                            (place_x(column, TAP_IMPLANT[2]), row_y(row) + TAP_IMPLANT[3])) for column in columns for row in rows]
    implant = gdstk.rectangle((left + TAP_IMPLANT[0], bottom - 0.1), (right - TAP_IMPLANT[0], array_top))
    top.add(*gdstk.boolean(implant, taps, "not", layer=NSDM[0], datatype=NSDM[1]))

    # DUMMY TIES
    # Dummy rows hold their word lines at vss, dummy columns their bitlines.
    for row in (-1, ROWS):
        for column in columns:
            for y in (RWL_Y, WWL_Y):
                via_stack(top, place_x(column, VSS_X), row_y(row) + y)
    for column in (-1, COLUMNS + 2):
        for row in rows:
            for x in (RBL_X, WBL_X):
                via_stack(top, place_x(column, x), row_y(row) + VSS_Y)

    # PRECHARGE ROW
    # One pfet a read bitline, drain on the bitline, gate pre_b below it, source vvdd above it.
    bitlines = [place_x(column, RBL_X) for column in range(COLUMNS + 1)]
    base = array_top
    for x in bitlines:
        box(top, DIFF, x - 0.575, base + 0.61, x + 0.145, base + 1.45)
        contact(top, x, base + 0.945)
        contact(top, x - 0.43, base + 0.945)
        box(top, POLY, x - 0.29, base + 0.45, x - 0.14, base + 1.58)
        box(top, POLY, x - 0.29, base + 0.12, x + 0.135, base + 0.45)
        contact(top, x, base + 0.285)
        box(top, NPC, x - 0.185, base + 0.10, x + 0.185, base + 0.47)
        box(top, LI, x - 0.165, base + 0.195, x + 0.165, base + 0.375)
        box(top, LI, x - 0.085, base + 0.775, x + 0.085, base + 1.115)
        box(top, LI, x - 0.515, base + 0.78, x - 0.345, base + 1.65)
        for y in (0.285, 0.945):
            box(top, MCON, x - 0.085, base + y - 0.085, x + 0.085, base + y + 0.085)
        box(top, MCON, x - 0.515, base + 1.465, x - 0.345, base + 1.635)
        via_stack(top, x, base + 0.945)
        box(top, MET2, x - 0.07, base, x + 0.07, base + 0.945)
        contact(top, x, base + 2.185)
        box(top, MCON, x - 0.085, base + 2.1, x + 0.085, base + 2.27)
    first, last = bitlines[0], bitlines[-1]
    box(top, PSDM, first - 0.7, base + 0.485, last + 0.27, base + 1.575)
    box(top, TAP, first - 0.6, base + 1.98, last + 0.3, base + 2.39)
    box(top, NSDM, first - 0.725, base + 1.855, last + 0.425, base + 2.515)
    box(top, LI, first - 0.5, base + 2.1, last + 0.2, base + 2.27)
    box(top, NWELL, first - 0.8, base, last + 0.5, base + 2.6)
    box(top, MET1, left, base + 0.155, last + 0.5, base + 0.415)  # pre_b
    box(top, MET1, left, base + 1.30, last + 0.5, base + 1.80)  # vvdd
    box(top, MET1, left, base + 2.0, last + 0.5, base + 2.37)  # vdd

    # BITLINE ENDS
    # Bitlines and vss lines run out of the bottom edge, where the pins are. The two replica
    # write bitlines are joined there under the replica read bitline.
    end = bottom - 0.9
    for column in range(COLUMNS + 2):
        for x in (RBL_X, WBL_X, VSS_X):
            if column < COLUMNS + 1 or x != RBL_X:
                box(top, MET2, place_x(column, x) - 0.07, end, place_x(column, x) + 0.07, bottom)
    replica_write = [place_x(column, WBL_X) for column in (COLUMNS, COLUMNS + 1)]
    box(top, MET1, replica_write[0] - 0.13, bottom - 0.6, replica_write[1] + 0.13, bottom - 0.34)
    for x in replica_write:
        via_stack(top, x, bottom - 0.47)

    # PINS
    for row in range(ROWS):
        label(top, MET1, f"rwl{row}", left + 0.1, row_y(row) + RWL_Y)
        label(top, MET1, f"wwl{row}", left + 0.1, row_y(row) + WWL_Y)
    for column in range(COLUMNS):
        label(top, MET2, f"rbl{column}", place_x(column, RBL_X), end + 0.1)
        label(top, MET2, f"wbl{column}", place_x(column, WBL_X), end + 0.1)
    label(top, MET2, "rbl_rep", place_x(COLUMNS, RBL_X), end + 0.1)
    label(top, MET2, "wbl_rep", replica_write[0], end + 0.1)
    label(top, MET2, "vss", place_x(0, VSS_X), end + 0.1)
    label(top, MET1, "pre_b", left + 0.1, base + 0.285)
    label(top, MET1, "vvdd", left + 0.1, base + 1.55)
    label(top, MET1, "vdd", left + 0.1, base + 2.185)

    # STORAGE NODE LABELS
    # Benches probe and preset these nets, so they keep their names under any layout fault.
    for row in range(ROWS):
        y = row_y(row) + SN_LABEL[1]
        for column in range(COLUMNS):
            label(top, LI, f"xc{row}_{column}_sn", place_x(column, SN_LABEL[0]), y)
        label(top, LI, f"xrep{row}_sna", place_x(COLUMNS, SN_LABEL[0]), y)
        label(top, LI, f"xrep{row}_snb", place_x(COLUMNS + 1, SN_LABEL[0]), y)

    args.gds.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)


if __name__ == "__main__":
    main()
