#!/usr/bin/env python3
# Resistor layers for Magic's GDS

import argparse
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from ferntile.layout import LayoutError, layer_index, layer_text, read_gds, region, write_gds  # noqa: E402

KINDS = ("rppd", "rhigh")

# The kit's rppd and rhigh cells draw both layers 0.18 um around the poly,
# and EXTBlock also over the SalBlock that stands 0.2 um beside the body.
POLY_MARGIN = 0.18
BODY_MARGIN = 0.20
EXTBLOCK_SPACE = 0.31


class Refused(Exception):
    pass


def say(message):
    print(f"mend_gds: {message}", flush=True)


def plural(count, word, words=None):
    return f"{count} {word}" if count == 1 else f"{count} {words or word + 's'}"


def read_layout(path):
    try:
        layout, _ = read_gds(path)
    except LayoutError as error:
        raise Refused(str(error)) from None
    return layout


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
    bodies = region(layout, cell, "PolyRes", flat=False)
    if bodies.is_empty():
        return None
    salblock = region(layout, cell, "SalBlock")
    bodies = bodies.interacting(salblock)
    if bodies.is_empty():
        return None

    poly = (region(layout, cell, "GatPoly") + region(layout, cell, "PolyRes")).merged()
    extblock = region(layout, cell, "EXTBlock")
    nsd = region(layout, cell, "nSD")
    poly_margin = round(POLY_MARGIN / layout.dbu)
    body_margin = round(BODY_MARGIN / layout.dbu)

    # draw each body's layers as the kit's cell draws them
    kinds = {kind: 0 for kind in KINDS}
    wanted = {"EXTBlock": db.Region(), "nSD": db.Region()}
    for polygon in bodies.each():
        body = db.Region(polygon)
        kind = kind_of(cell, body, nsd, extblock)
        kinds[kind] += 1
        around_poly = poly.interacting(body).sized(poly_margin)
        beside_body = salblock & body.sized(body_margin)
        shapes = {"EXTBlock": (around_poly + beside_body).merged()}
        if kind == "rhigh":
            shapes["nSD"] = around_poly
        for layer, drawn in shapes.items():
            present = extblock if layer == "EXTBlock" else nsd
            if not (drawn - present).is_empty():
                wanted[layer] += drawn

    # Close EXTBlock gaps below the 0.31 um of EXTB.b, as Magic's own EXTBlock
    # rule does: its generator puts rppd and rhigh bodies only 0.48 um apart.
    half_space = round(EXTBLOCK_SPACE / 2 / layout.dbu)
    if not wanted["EXTBlock"].is_empty():
        joined = (wanted["EXTBlock"] + extblock).merged().sized(half_space).sized(-half_space)
        wanted["EXTBlock"] = joined - extblock

    added = {}
    for layer, drawn in wanted.items():
        drawn.merge()
        if not drawn.is_empty():
            cell.shapes(layer_index(layout, layer)).insert(drawn)
        added[layer] = drawn.count()
    return kinds, added


def mend(path):
    say(f"reading {path}")
    layout = read_layout(path)

    # add in the cell that holds each body, so every instance shares the shapes
    bodies = {kind: 0 for kind in KINDS}
    added = {"EXTBlock": 0, "nSD": 0}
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
        say(f"cell {cell.name}: {found}; EXTBlock +{cell_added['EXTBlock']}, nSD +{cell_added['nSD']}")

    for layer in ("EXTBlock", "nSD"):
        say(f"added {layer_text(layer)}: {plural(added[layer], 'shape')}")

    # leave the file as it was when nothing is added
    if not any(bodies.values()):
        say(f"{path}: no rppd or rhigh body, left unchanged")
        return
    if not any(added.values()):
        say(f"{path}: every rppd and rhigh body already has its EXTBlock and nSD, left unchanged")
        return
    write_gds(layout, path)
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
