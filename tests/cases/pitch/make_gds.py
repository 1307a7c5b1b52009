#!/usr/bin/env python3
# GDS inputs for the pitch check tests

import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
TRANS = (26, 0)
LENGTH = 20.0
PITCH = 2 * LENGTH + 0.76
FINGER = 2.0
ROW_STEP = 5.8

# npn13g2_nx1 around its origin, in um
NPN_PITCH = 5.8
NPN_STEP = 6.21
NPN_RING = (-3.15, -3.13, 3.15, 3.58)
NPN_RING_WIDTH = 0.5
NPN_TRANS = (-2.45, -2.43, 2.45, 2.88)
NPN_BASE = (-0.925, 0.98, 0.925, 1.28)


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def draw_row(cell, layout, count, y, split_after=None):
    # draw one diffusion strip, or two with a gap in a shared source column
    right = count * PITCH + 0.19
    if split_after is None:
        box(cell, layout, ACTIV, -0.19, y, right, y + FINGER)
    else:
        edge = split_after * PITCH
        box(cell, layout, ACTIV, -0.19, y, edge - 0.05, y + FINGER)
        box(cell, layout, ACTIV, edge + 0.05, y, right, y + FINGER)

    # draw two gate fingers per leaf
    for index in range(count):
        x = index * PITCH
        for start in (x + 0.19, x + PITCH / 2 + 0.19):
            box(cell, layout, GATPOLY, start, y - 0.18, start + LENGTH, y + FINGER + 0.18)


def draw_ring(cell, layout, count, rows):
    # draw a guard ring of Activ that touches no gate
    left, bottom = -2.0, -3.0
    right, top = count * PITCH + 2.0, (rows - 1) * ROW_STEP + FINGER + 3.0
    box(cell, layout, ACTIV, left, bottom, right, bottom + 0.5)
    box(cell, layout, ACTIV, left, top - 0.5, right, top)
    box(cell, layout, ACTIV, left, bottom, left + 0.5, top)
    box(cell, layout, ACTIV, right - 0.5, bottom, right, top)


def write(folder, name, count, rows, split_after=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for row in range(rows):
        draw_row(cell, layout, count, row * ROW_STEP, split_after)
    draw_ring(cell, layout, count, rows)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    print(f"make_gds: wrote {path}")


def draw_npn(cell, layout, x, y, narrow):
    # draw the substrate ring, narrowed on both sides if asked
    left, bottom, right, top = NPN_RING
    left, right = left + narrow, right - narrow
    width = NPN_RING_WIDTH
    box(cell, layout, ACTIV, x + left, y + bottom, x + right, y + bottom + width)
    box(cell, layout, ACTIV, x + left, y + top - width, x + right, y + top)
    box(cell, layout, ACTIV, x + left, y + bottom, x + left + width, y + top)
    box(cell, layout, ACTIV, x + right - width, y + bottom, x + right, y + top)
    box(cell, layout, PSD, x + left - 0.2, y + bottom - 0.2, x + right + 0.2, y + top + 0.2)

    # draw the device marker over the device's own Activ
    for layer, (left, bottom, right, top) in ((TRANS, NPN_TRANS), (ACTIV, NPN_BASE)):
        box(cell, layout, layer, x + left, y + bottom, x + right, y + top)


def write_npn(folder, name, count, rows, skip=None, narrow=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for row in range(rows):
        for column in range(count):
            if column != skip:
                draw_npn(cell, layout, column * NPN_PITCH, row * NPN_STEP, narrow)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    print(f"make_gds: wrote {path}")


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    write(folder, "good_row", 3, 1)
    write(folder, "two_rows", 3, 2)
    write(folder, "split_row", 3, 1, split_after=1)
    write_npn(folder, "npn_row", 5, 1)
    write_npn(folder, "npn_two_rows", 5, 2)
    write_npn(folder, "npn_gap", 5, 1, skip=2)
    write_npn(folder, "npn_split", 5, 1, narrow=0.26)
