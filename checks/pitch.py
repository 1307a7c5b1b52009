#!/usr/bin/env python3
# Leaf pitch and shared diffusion check

import argparse
import pathlib
import re
import sys
from decimal import Decimal
from fractions import Fraction

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from common import Uncheckable, group_rows, main, read_layout, read_mag_uses, um  # noqa: E402

LEAF = re.compile(r"^(hv[np]mos)_w(\d+(?:\.\d+)?)_l(\d+(?:\.\d+)?)(_dummy)?$")
NPN_LEAF = re.compile(r"^(npn13g2_nx\d+)(_dummy)?$")
RES_LEAF = re.compile(r"^(rppd|rhigh)_w(\d+(?:[.p]\d+)?)_l(\d+(?:[.p]\d+)?)(_dummy)?$")
CAP_LEAF = re.compile(r"^(cmim)_w(\d+(?:\.\d+)?)_l(\d+(?:\.\d+)?)(_dummy)?$")
TOLERANCE = Fraction(1, 1000)
EDGE = Fraction(38, 100)

# strips keep 1.0 um between bodies, plates 1.8 um between MIM edges
STRIP_SPACE = Fraction(1)
PLATE_SPACE = Fraction(18, 10)
KIND_NAMES = {"mos": "MOS", "npn": "npn", "res": "resistor", "cap": "capacitor"}

# x pitch and row step of each npn leaf, on which neighbours share one
# 0.5 um substrate ring
NPN_PITCHES = {"npn13g2_nx1": (Fraction(58, 10), Fraction(621, 100))}


def unit_of(use):
    """Unit name, kind, x pitch, row step and width of a leaf; MOS and resistor rows have no fixed step."""
    match = NPN_LEAF.match(use.cell)
    if match and match.group(1) in NPN_PITCHES:
        pitch, step = NPN_PITCHES[match.group(1)]
        return match.group(1), "npn", pitch, step, None
    match = RES_LEAF.match(use.cell)
    if match:
        device, width, length = match.group(1, 2, 3)
        width = Fraction(Decimal(width.replace("p", ".")))
        return f"{device}_w{match.group(2)}_l{length}", "res", width + STRIP_SPACE, None, width
    match = CAP_LEAF.match(use.cell)
    if match:
        width, length = match.group(2, 3)
        step = Fraction(Decimal(length)) + PLATE_SPACE
        return f"cmim_w{width}_l{length}", "cap", Fraction(Decimal(width)) + PLATE_SPACE, step, None
    match = LEAF.match(use.cell)
    if not match:
        raise Uncheckable(f"use {use.instance} of cell {use.cell} is not a leaf unit")
    device, width, length = match.group(1, 2, 3)
    return f"{device}_w{width}_l{length}", "mos", pitch_of(Fraction(Decimal(length))), None, None


def pitch_of(length):
    return 2 * length + Fraction(76, 100)


def nanometres(value):
    return f"{float(value * 1000):.1f} nm"


def plural(count, word, words=None):
    return f"{count} {word}" if count == 1 else f"{count} {words or word + 's'}"


def place_rows(uses, unit):
    """Rows of leaves from the bottom, each with its unit, pitch, step and span in um."""
    leaves = []
    for use in uses:
        a, b, c, d, e, f = use.transform
        if (a, b, d, e) != (1, 0, 0, 1):
            raise Uncheckable(f"use {use.instance} is rotated or mirrored (transform {' '.join(map(str, use.transform))})")
        name, kind, pitch, step, width = unit_of(use)
        leaves.append({
            "instance": use.instance, "unit": name, "kind": kind, "pitch": pitch, "step": step, "width": width,
            "x": c * unit, "y": f * unit,
            "bottom": (f + use.box[1]) * unit, "top": (f + use.box[3]) * unit,
        })
    if not leaves:
        raise Uncheckable("the layout has no leaf uses")
    kinds = sorted({leaf["kind"] for leaf in leaves})
    if len(kinds) > 1:
        raise Uncheckable(f"the layout mixes {' and '.join(KIND_NAMES[kind] for kind in kinds)} leaves")

    rows = []
    for y, row in group_rows(leaves, lambda leaf: leaf["y"], lambda leaf: leaf["x"]):
        units = sorted({leaf["unit"] for leaf in row})
        rows.append({
            "y": y, "leaves": row, "units": units, "kind": kinds[0],
            "pitch": row[0]["pitch"] if len(units) == 1 else None,
            "step": row[0]["step"] if len(units) == 1 else None,
            "width": row[0]["width"] if len(units) == 1 else None,
            "bottom": min(leaf["bottom"] for leaf in row), "top": max(leaf["top"] for leaf in row),
        })
    return rows


def check_placement(rows):
    problems = []
    for row in rows:
        label = f"row y {um(row['y'])} um"
        leaves = row["leaves"]
        print(f"  {label}: {plural(len(leaves), 'leaf', 'leaves')}, units {', '.join(row['units'])}, "
              f"x {um(leaves[0]['x'])} .. {um(leaves[-1]['x'])} um")

        # require one unit size per row
        if row["pitch"] is None:
            problems.append(f"{label} mixes unit sizes {', '.join(row['units'])}")
            continue
        pitch = row["pitch"]
        print(f"    pitch {um(pitch, 2)} um")

        # compare each leaf with consecutive multiples of the pitch
        start = round(leaves[0]["x"] / pitch)
        misplaced = []
        for index, leaf in enumerate(leaves):
            expected = (start + index) * pitch
            if abs(leaf["x"] - expected) > TOLERANCE:
                step = leaf["x"] - leaves[index - 1]["x"] if index else None
                misplaced.append((leaf, expected, step))
                print(f"    {leaf['instance']} at x {um(leaf['x'])} um, expected {um(expected)} um")
        if misplaced:
            leaf, expected, step = misplaced[0]
            after = f", {um(step)} um after the leaf before it" if step is not None else ""
            problems.append(f"{label}: {len(misplaced)} of {len(leaves)} leaves off the pitch {um(pitch, 2)} um, "
                            f"first {leaf['instance']} at x {um(leaf['x'])} um, expected {um(expected)} um "
                            f"({nanometres(leaf['x'] - expected)} off{after})")

    # keep resistor strips in one row
    if rows[0]["kind"] == "res" and len(rows) > 1:
        problems.append(f"resistor strips lie in {len(rows)} rows, not one")

    # keep MOS rows apart and npn and cap rows one step apart
    for lower, upper in zip(rows, rows[1:]):
        if lower["step"] is not None:
            distance = upper["y"] - lower["y"]
            print(f"    rows y {um(lower['y'])} and {um(upper['y'])} um: {um(distance)} um apart, "
                  f"expected {um(lower['step'])} um")
            if abs(distance - lower["step"]) > TOLERANCE:
                problems.append(f"rows y {um(lower['y'])} and {um(upper['y'])} um sit {um(distance)} um apart, "
                                f"expected {um(lower['step'])} um")
        elif upper["bottom"] < lower["top"]:
            problems.append(f"rows y {um(lower['y'])} and {um(upper['y'])} um overlap "
                            f"by {um(lower['top'] - upper['bottom'])} um")
    return problems


def read_gds(path):
    """Top cell of a GDS file, a reader of its merged layers and its unit in um."""
    # Import klayout here, so that a missing module still ends in a result line.
    from ferntile.layout import region

    layout, top = read_layout(path)
    return top, lambda name: region(layout, top, name), Fraction(repr(layout.dbu))


def boxes_um(polygons, dbu):
    return [tuple(value * dbu for value in (box.left, box.bottom, box.right, box.top))
            for box in (polygon.bbox() for polygon in polygons)]


def read_strips(path):
    """Merged Activ polygons that touch GatPoly, as boxes in um."""
    top, region, dbu = read_gds(path)

    # take the diffusion under gates
    strips = region("Activ").interacting(region("GatPoly"))
    boxes = boxes_um(strips.each(), dbu)
    print(f"  {path}: top cell {top.name}, {plural(len(boxes), 'diffusion strip')} under GatPoly")
    return sorted(boxes, key=lambda box: (box[1], box[0]))


def check_diffusion(rows, strips):
    problems = []
    placed = set()
    for row in rows:
        label = f"row y {um(row['y'])} um"
        inside = [box for box in strips if box[1] < row["top"] and box[3] > row["bottom"]]
        placed.update(inside)
        if len(inside) != 1:
            spans = "".join(f", x {um(box[0])} .. {um(box[2])} um" for box in inside)
            print(f"    {label}: {plural(len(inside), 'diffusion strip')}{spans}")
            problems.append(f"{label} has {plural(len(inside), 'diffusion strip')}, not one")
            continue
        if row["pitch"] is None:
            continue

        # compare the strip with n pitches and two half source columns
        box = inside[0]
        width = box[2] - box[0]
        expected = len(row["leaves"]) * row["pitch"] + EDGE
        print(f"    {label}: diffusion x {um(box[0])} .. {um(box[2])} um, width {um(width)} um, "
              f"expected {um(expected)} um")
        if abs(width - expected) > TOLERANCE:
            problems.append(f"{label}: diffusion width {um(width)} um, expected {um(expected)} um "
                            f"for {len(row['leaves'])} leaves")

    # report strips outside every row
    for box in strips:
        if box not in placed:
            problems.append(f"diffusion strip at x {um(box[0])} y {um(box[1])} um lies in no row")
    return problems


def read_ring(path):
    """Merged polygons of p+ diffusion outside the devices, as boxes in um with their hole counts."""
    top, region, dbu = read_gds(path)

    # take Activ under pSD and clear of TRANS
    ring = list(((region("Activ") & region("pSD")) - region("TRANS")).merged().each())
    polygons = list(zip(boxes_um(ring, dbu), (polygon.holes() for polygon in ring)))
    print(f"  {path}: top cell {top.name}, {plural(len(polygons), 'polygon')} of p+ ring diffusion")
    return polygons


def read_bodies(path):
    """Resistor bodies, PolyRes polygons as boxes in um."""
    from ferntile.layout import layer_text

    top, region, dbu = read_gds(path)
    boxes = boxes_um(region("PolyRes").each(), dbu)
    print(f"  {path}: top cell {top.name}, {plural(len(boxes), 'strip body', 'strip bodies')} on {layer_text('PolyRes')}")
    return sorted(boxes, key=lambda box: (box[1], box[0]))


# Resistor strips share no diffusion, so the part that neighbours have in
# common is the space between their bodies: pitch less strip width.
def check_bodies(rows, bodies):
    problems = []
    placed = set()
    print("    strips share no diffusion; checking the space between strip bodies instead")
    for row in rows:
        label = f"row y {um(row['y'])} um"
        inside = sorted((box for box in bodies if box[1] < row["top"] and box[3] > row["bottom"]),
                        key=lambda box: box[0])
        placed.update(inside)
        leaves = len(row["leaves"])
        if len(inside) != leaves:
            problems.append(f"{label} has {plural(len(inside), 'strip body', 'strip bodies')}, "
                            f"expected one per leaf, {leaves}")
            continue
        if row["pitch"] is None:
            continue

        # compare each body with the leaf width
        width = row["width"]
        wrong = [box for box in inside if abs(box[2] - box[0] - width) > TOLERANCE]
        if wrong:
            box = wrong[0]
            problems.append(f"{label}: {len(wrong)} of {leaves} strip bodies not {um(width)} um wide, "
                            f"first at x {um(box[0])} um, {um(box[2] - box[0])} um wide")

        # compare each space with the pitch less the width
        expected = row["pitch"] - width
        spaces = [(left, right, right[0] - left[2]) for left, right in zip(inside, inside[1:])]
        off = [(left, right, space) for left, right, space in spaces if abs(space - expected) > TOLERANCE]
        if spaces:
            low = min(space for _, _, space in spaces)
            high = max(space for _, _, space in spaces)
            print(f"    {label}: bodies x {um(inside[0][0])} .. {um(inside[-1][2])} um, "
                  f"spaces {um(low)} .. {um(high)} um, expected {um(expected)} um")
        if off:
            left, right, space = off[0]
            problems.append(f"{label}: {len(off)} of {len(spaces)} strip spaces off {um(expected)} um, "
                            f"first between x {um(left[2])} and {um(right[0])} um, {um(space)} um "
                            f"({nanometres(space - expected)} off)")

    # report bodies outside every row
    for box in bodies:
        if box not in placed:
            problems.append(f"strip body at x {um(box[0])} y {um(box[1])} um lies in no row")
    return problems


def read_plates(path):
    """MIM plates and the merged Metal5 polygons under them, as boxes in um, with the polygon holding each plate."""
    import klayout.db as db

    top, region, dbu = read_gds(path)
    plates = list(region("MIM").each())
    sheets = list(region("Metal5").interacting(region("MIM")).each())
    print(f"  {path}: top cell {top.name}, {plural(len(plates), 'MIM plate')}, "
          f"{plural(len(sheets), 'Metal5 polygon')} under them")

    # find the Metal5 polygon that holds each plate whole
    holders = []
    for plate in plates:
        held = [index for index, sheet in enumerate(sheets) if not db.Region(plate).inside(db.Region(sheet)).is_empty()]
        holders.append(held[0] if held else None)
    return boxes_um(plates, dbu), boxes_um(sheets, dbu), holders


def check_sheet(rows, plates, sheets, holders):
    # require one plate per leaf
    problems = []
    leaves = sum(len(row["leaves"]) for row in rows)
    if len(plates) != leaves:
        problems.append(f"{plural(len(plates), 'MIM plate')}, expected one per leaf, {leaves}")

    # require one Metal5 sheet under every plate
    if not sheets:
        return problems + ["no Metal5 under the MIM plates"]
    counts = [holders.count(index) for index in range(len(sheets))]
    main_sheet = counts.index(max(counts))
    box = sheets[main_sheet]
    print(f"    Metal5 sheet x {um(box[0])} .. {um(box[2])} um, y {um(box[1])} .. {um(box[3])} um, "
          f"under {counts[main_sheet]} of {plural(len(plates), 'MIM plate')}")
    apart = [plate for plate, holder in zip(plates, holders) if holder != main_sheet]
    if len(sheets) != 1 or apart:
        first = f", first at x {um(apart[0][0])} y {um(apart[0][1])} um" if apart else ""
        problems.append(f"Metal5 under the MIM plates is {plural(len(sheets), 'polygon')}, not one; "
                        f"{len(apart)} of {plural(len(plates), 'plate')} off the shared sheet{first}")
    return problems


def check_ring(rows, polygons):
    # require one mesh with a hole per leaf
    if len(polygons) != 1:
        return [f"p+ ring diffusion is {plural(len(polygons), 'polygon')}, not one"]
    box, holes = polygons[0]
    leaves = sum(len(row["leaves"]) for row in rows)
    print(f"    p+ ring diffusion x {um(box[0])} .. {um(box[2])} um, y {um(box[1])} .. {um(box[3])} um, "
          f"{plural(holes, 'hole')} for {plural(leaves, 'leaf', 'leaves')}")
    if holes != leaves:
        return [f"p+ ring diffusion has {plural(holes, 'hole')}, expected one per leaf, {leaves}"]
    return []


def check(mag, gds):
    print(f"pitch: reading {mag}")
    uses, unit = read_mag_uses(mag)
    print(f"  {plural(len(uses), 'use')}, unit {float(unit * 1000):g} nm")
    rows = place_rows(uses, unit)
    problems = check_placement(rows)

    print(f"pitch: reading {gds}")
    kind = rows[0]["kind"]
    if kind == "npn":
        problems += check_ring(rows, read_ring(gds))
    elif kind == "res":
        problems += check_bodies(rows, read_bodies(gds))
    elif kind == "cap":
        problems += check_sheet(rows, *read_plates(gds))
    else:
        problems += check_diffusion(rows, read_strips(gds))

    pitches = sorted({um(row["pitch"], 2) for row in rows if row["pitch"] is not None})
    counts = ", ".join(str(len(row["leaves"])) for row in rows)
    steps = sorted({um(row["step"], 2) for row in rows if row["step"] is not None})
    spacing = f", row step {', '.join(steps)} um" if steps and len(rows) > 1 else ""
    if kind == "res":
        spaces = sorted({um(row["pitch"] - row["width"], 2) for row in rows if row["pitch"] is not None})
        spacing += f", strip space {', '.join(spaces)} um"
    facts = f"{plural(len(rows), 'row')}, pitch {', '.join(pitches)} um{spacing}, leaves {counts}"
    return problems, facts


if __name__ == "__main__":
    parser = argparse.ArgumentParser(
        description="Check that leaves abut on their pitch and share one diffusion per row, one p+ ring mesh for npn,"
                    " one Metal5 sheet for MIM plates, or keep the drawn space between resistor strips.")
    parser.add_argument("mag", type=pathlib.Path, help="build/mag/NAME.mag")
    parser.add_argument("gds", type=pathlib.Path, help="build/gds/NAME.gds")
    arguments = parser.parse_args()
    main("pitch", arguments.mag.stem, lambda: check(arguments.mag, arguments.gds))
