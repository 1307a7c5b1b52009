#!/usr/bin/env python3
# GDS inputs for the pitch check tests

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3]))
from ferntile.layout import layer_index, write_gds  # noqa: E402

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

# rppd_w1_l20 around its origin, in um, on a pitch of w + 1.0
STRIP_PITCH = 2.0
STRIP_WIDTH = 1.0
STRIP_LENGTH = 20.0

# cmim_w8_l8 from its origin, in um, on a pitch of side + 1.8 both ways
PLATE_PITCH = 9.8
PLATE_SIDE = 8.0
PLATE_METAL5 = 0.6


def box(cell, layout, layer, left, bottom, right, top):
    index = layer_index(layout, layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def draw_row(cell, layout, count, y, split_after=None):
    # draw one diffusion strip, or two with a gap in a shared source column
    right = count * PITCH + 0.19
    if split_after is None:
        box(cell, layout, "Activ", -0.19, y, right, y + FINGER)
    else:
        edge = split_after * PITCH
        box(cell, layout, "Activ", -0.19, y, edge - 0.05, y + FINGER)
        box(cell, layout, "Activ", edge + 0.05, y, right, y + FINGER)

    # draw two gate fingers per leaf
    for index in range(count):
        x = index * PITCH
        for start in (x + 0.19, x + PITCH / 2 + 0.19):
            box(cell, layout, "GatPoly", start, y - 0.18, start + LENGTH, y + FINGER + 0.18)


def draw_ring(cell, layout, count, rows):
    # draw a guard ring of Activ that touches no gate
    left, bottom = -2.0, -3.0
    right, top = count * PITCH + 2.0, (rows - 1) * ROW_STEP + FINGER + 3.0
    box(cell, layout, "Activ", left, bottom, right, bottom + 0.5)
    box(cell, layout, "Activ", left, top - 0.5, right, top)
    box(cell, layout, "Activ", left, bottom, left + 0.5, top)
    box(cell, layout, "Activ", right - 0.5, bottom, right, top)


def write(folder, name, count, rows, split_after=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for row in range(rows):
        draw_row(cell, layout, count, row * ROW_STEP, split_after)
    draw_ring(cell, layout, count, rows)
    save(layout, folder, name)


def draw_npn(cell, layout, x, y, narrow):
    # draw the substrate ring, narrowed on both sides if asked
    left, bottom, right, top = NPN_RING
    left, right = left + narrow, right - narrow
    width = NPN_RING_WIDTH
    box(cell, layout, "Activ", x + left, y + bottom, x + right, y + bottom + width)
    box(cell, layout, "Activ", x + left, y + top - width, x + right, y + top)
    box(cell, layout, "Activ", x + left, y + bottom, x + left + width, y + top)
    box(cell, layout, "Activ", x + right - width, y + bottom, x + right, y + top)
    box(cell, layout, "pSD", x + left - 0.2, y + bottom - 0.2, x + right + 0.2, y + top + 0.2)

    # draw the device marker over the device's own Activ
    for layer, (left, bottom, right, top) in (("TRANS", NPN_TRANS), ("Activ", NPN_BASE)):
        box(cell, layout, layer, x + left, y + bottom, x + right, y + top)


def write_npn(folder, name, count, rows, skip=None, narrow=0.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for row in range(rows):
        for column in range(count):
            if column != skip:
                draw_npn(cell, layout, column * NPN_PITCH, row * NPN_STEP, narrow)
    save(layout, folder, name)


def draw_strip(cell, layout, x):
    # draw the body under SalBlock and pSD, with GatPoly heads
    half = STRIP_WIDTH / 2
    box(cell, layout, "PolyRes", x - half, 0, x + half, STRIP_LENGTH)
    box(cell, layout, "SalBlock", x - half - 0.2, 0, x + half + 0.2, STRIP_LENGTH)
    box(cell, layout, "pSD", x - half - 0.18, -0.61, x + half + 0.18, STRIP_LENGTH + 0.61)
    box(cell, layout, "GatPoly", x - half, -0.43, x + half, 0)
    box(cell, layout, "GatPoly", x - half, STRIP_LENGTH, x + half, STRIP_LENGTH + 0.43)


def write_ladder(folder, name, count, shift=None, skip=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for index in range(count):
        if index != skip:
            draw_strip(cell, layout, index * STRIP_PITCH + (0.01 if index == shift else 0.0))
    save(layout, folder, name)


def write_caps(folder, name, columns, rows, apart=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    width, height = columns * PLATE_PITCH, rows * PLATE_PITCH

    # draw the bottom-plate sheet, cut clear around one plate if asked
    sheet = db.Region(db.DBox(-4.9, -0.9, width + 4.0, height - 0.9).to_itype(layout.dbu))
    if apart is not None:
        x, y = apart[0] * PLATE_PITCH, apart[1] * PLATE_PITCH
        edge = 2 * PLATE_METAL5
        sheet -= db.Region(db.DBox(x - edge, y - edge, x + PLATE_SIDE + edge, y + PLATE_SIDE + edge).to_itype(layout.dbu))
    cell.shapes(layer_index(layout, "Metal5")).insert(sheet)

    # draw each plate on its own Metal5
    for row in range(rows):
        for column in range(columns):
            x, y = column * PLATE_PITCH, row * PLATE_PITCH
            box(cell, layout, "Metal5", x - PLATE_METAL5, y - PLATE_METAL5,
                x + PLATE_SIDE + PLATE_METAL5, y + PLATE_SIDE + PLATE_METAL5)
            box(cell, layout, "MIM", x, y, x + PLATE_SIDE, y + PLATE_SIDE)
    save(layout, folder, name)


def save(layout, folder, name):
    path = folder / f"{name}.gds"
    write_gds(layout, path)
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
    write_ladder(folder, "res_ladder", 6)
    write_ladder(folder, "res_shifted", 6, shift=2)
    write_ladder(folder, "res_missing", 6, skip=3)
    write_caps(folder, "cap_array", 4, 2)
    write_caps(folder, "cap_split", 4, 2, apart=(2, 1))
