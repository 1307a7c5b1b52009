#!/usr/bin/env python3
# GDS inputs for the pitch check tests

import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
LENGTH = 20.0
PITCH = 2 * LENGTH + 0.76
FINGER = 2.0
ROW_STEP = 5.8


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


if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    write(folder, "good_row", 3, 1)
    write(folder, "two_rows", 3, 2)
    write(folder, "split_row", 3, 1, split_after=1)
