#!/usr/bin/env python3
# Resistor layers for Magic's GDS

import argparse
import os
import pathlib
import sys
import tempfile

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

KINDS = ("rppd", "rhigh")

# The kit's rppd and rhigh cells draw both layers 0.18 um around the poly,
# and EXTBlock also over the SalBlock that stands 0.2 um beside the body.
POLY_MARGIN = 0.18
BODY_MARGIN = 0.20
EXTBLOCK_SPACE = 0.31

GDS_HEADER = b"\x00\x06\x00\x02"


class Refused(Exception):
    pass


def say(message):
    print(f"mend_gds: {message}", flush=True)


def plural(count, word, words=None):
    return f"{count} {word}" if count == 1 else f"{count} {words or word + 's'}"


def read_layout(path):
    if not path.is_file():
        raise Refused(f"no GDS file {path}")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise Refused(f"{path} is not a GDS file: it does not begin with a GDS header")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Refused(f"cannot read {path}: {error}")
    if layout.cells() == 0:
        raise Refused(f"{path} holds no cell")
    return layout


def local(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def below(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def kind_of(cell, body, nsd, extblock):
    named = next((kind for kind in KINDS if cell.name.lower().startswith(kind)), None)
    drawn_rhigh = (body - nsd).is_empty()
    if named == "rppd" and drawn_rhigh:
        raise Refused(f"cell {cell.name} is named rppd but nSD covers its resistor body")
    if named:
        return named

    # tell an unnamed cell's kind by its drawn layers
    if drawn_rhigh:
        return "rhigh"
    if (body - extblock).is_empty():
        return "rppd"
    raise Refused(f"cell {cell.name} holds a resistor body under SalBlock, but Magic writes rppd and rhigh "
                  f"bodies alike; name the cell rppd... or rhigh... so that its kind can be told")


def mend_cell(layout, cell):
    """EXTBlock and nSD that the cell's rppd and rhigh bodies still lack."""
    bodies = local(layout, cell, POLYRES).merged()
    if bodies.is_empty():
        return None
    salblock = below(layout, cell, SALBLOCK)
    bodies = bodies.interacting(salblock)
    if bodies.is_empty():
        return None

    poly = (below(layout, cell, GATPOLY) + below(layout, cell, POLYRES)).merged()
    extblock = below(layout, cell, EXTBLOCK).merged()
    nsd = below(layout, cell, NSD).merged()
    poly_margin = round(POLY_MARGIN / layout.dbu)
    body_margin = round(BODY_MARGIN / layout.dbu)

    # draw each body's layers as the kit's cell draws them
    kinds = {kind: 0 for kind in KINDS}
    wanted = {EXTBLOCK: db.Region(), NSD: db.Region()}
    for polygon in bodies.each():
        body = db.Region(polygon)
        kind = kind_of(cell, body, nsd, extblock)
        kinds[kind] += 1
        around_poly = poly.interacting(body).sized(poly_margin)
        beside_body = salblock & body.sized(body_margin)
        shapes = {EXTBLOCK: (around_poly + beside_body).merged()}
        if kind == "rhigh":
            shapes[NSD] = around_poly
        for layer, region in shapes.items():
            present = extblock if layer == EXTBLOCK else nsd
            if not (region - present).is_empty():
                wanted[layer] += region

    # Close EXTBlock gaps below the 0.31 um of EXTB.b, as Magic's own EXTBlock
    # rule does: its generator puts rppd and rhigh bodies only 0.48 um apart.
    half_space = round(EXTBLOCK_SPACE / 2 / layout.dbu)
    if not wanted[EXTBLOCK].is_empty():
        joined = (wanted[EXTBLOCK] + extblock).merged().sized(half_space).sized(-half_space)
        wanted[EXTBLOCK] = joined - extblock

    added = {}
    for layer, region in wanted.items():
        region.merge()
        if not region.is_empty():
            cell.shapes(layout.layer(*layer)).insert(region)
        added[layer] = region.count()
    return kinds, added


def write_layout(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    if layout.meta_info_value("libname"):
        options.gds2_libname = layout.meta_info_value("libname")

    # write beside the file, then replace it, so that a failed write leaves it whole
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(handle)
    try:
        layout.write(temporary, options)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def mend(path):
    say(f"reading {path}")
    layout = read_layout(path)

    # add in the cell that holds each body, so every instance shares the shapes
    bodies = {kind: 0 for kind in KINDS}
    added = {EXTBLOCK: 0, NSD: 0}
    for cell in layout.each_cell():
        result = mend_cell(layout, cell)
        if result is None:
            continue
        kinds, cell_added = result
        for kind, count in kinds.items():
            bodies[kind] += count
        for layer, count in cell_added.items():
            added[layer] += count
        found = ", ".join(plural(count, f"{kind} body", f"{kind} bodies") for kind, count in kinds.items() if count)
        say(f"cell {cell.name}: {found}; EXTBlock +{cell_added[EXTBLOCK]}, nSD +{cell_added[NSD]}")

    say(f"added EXTBlock 111/0: {plural(added[EXTBLOCK], 'shape')}")
    say(f"added nSD 7/0: {plural(added[NSD], 'shape')}")

    # leave the file as it was when nothing is added
    if not any(bodies.values()):
        say(f"{path}: no rppd or rhigh body, left unchanged")
        return
    if not any(added.values()):
        say(f"{path}: every rppd and rhigh body already has its EXTBlock and nSD, left unchanged")
        return
    write_layout(layout, path)
    say(f"wrote {path}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Add EXTBlock over rppd and rhigh bodies and nSD over rhigh "
                                                 "bodies in a GDS written by Magic, in place.")
    parser.add_argument("gds", type=pathlib.Path)
    arguments = parser.parse_args()
    try:
        mend(arguments.gds)
    except Refused as error:
        print(f"mend_gds: FAIL {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
