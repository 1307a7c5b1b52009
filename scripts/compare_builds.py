#!/usr/bin/env python3
# Compare two builds of the structures

import argparse
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from ferntile.layout import LayoutError, layer_text, read_gds  # noqa: E402


def read_layout(path):
    try:
        return read_gds(path)
    except LayoutError as error:
        raise SystemExit(f"compare: {error}") from None


def shapes_by_layer(layout, top):
    """Merged shapes and text labels of every layer, flattened, in database units of 1 nm."""
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        texts = sorted((text.string, text.x, text.y)
                       for text in db.Texts(top.begin_shapes_rec(index)).each())
        if not region.is_empty() or texts:
            result[(info.layer, info.datatype)] = (region, texts)
    return result


def compare_gds(before, after):
    """Differences between two GDS files, one line each."""
    layout_before, top_before = read_layout(before)
    layout_after, top_after = read_layout(after)
    lines = []
    if top_before.name != top_after.name:
        lines.append(f"top cell {top_before.name} against {top_after.name}")
    if layout_before.dbu != layout_after.dbu:
        lines.append(f"database unit {layout_before.dbu} against {layout_after.dbu}")
    old = shapes_by_layer(layout_before, top_before)
    new = shapes_by_layer(layout_after, top_after)
    for layer in sorted(set(old) | set(new)):
        region_old, texts_old = old.get(layer, (db.Region(), []))
        region_new, texts_new = new.get(layer, (db.Region(), []))
        xor = region_old ^ region_new
        if not xor.is_empty():
            lines.append(f"layer {layer_text(layer)}: XOR of {xor.count()} polygons, area {xor.area()} nm2")
        if texts_old != texts_new:
            lines.append(f"layer {layer_text(layer)}: labels differ")
    return lines


def compare_structure(name, before, after):
    lines = []
    for kind, suffix in (("spice", ".spice"), ("reports", ".centroid")):
        old, new = before / kind / f"{name}{suffix}", after / kind / f"{name}{suffix}"
        if not old.is_file():
            lines.append(f"{kind}: {old} is missing")
        elif not new.is_file():
            lines.append(f"{kind}: {new} is missing")
        elif old.read_bytes() != new.read_bytes():
            lines.append(f"{kind}: {old.name} differs")
    gds_old, gds_new = before / "gds" / f"{name}.gds", after / "gds" / f"{name}.gds"
    if not gds_new.is_file():
        lines.append(f"gds: {gds_new} is missing")
    else:
        lines.extend(f"gds: {line}" for line in compare_gds(gds_old, gds_new))
    return lines


def main():
    parser = argparse.ArgumentParser(description="compare the netlists, centroid reports and GDS of two builds")
    parser.add_argument("before", type=pathlib.Path)
    parser.add_argument("after", type=pathlib.Path)
    arguments = parser.parse_args()
    names = sorted(path.stem for path in (arguments.before / "gds").glob("*.gds"))
    if not names:
        raise SystemExit(f"compare: no GDS under {arguments.before / 'gds'}")
    failed = 0
    for name in names:
        lines = compare_structure(name, arguments.before, arguments.after)
        print(f"compare {name}: {'same' if not lines else 'DIFFERENT'}")
        for line in lines:
            print(f"  {line}")
        failed += bool(lines)
    print(f"compare: {len(names) - failed} of {len(names)} structures the same")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
