#!/usr/bin/env python3
# Guard ring check

import argparse
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from common import FlatCell, Uncheckable, main  # noqa: E402
from ferntile.layout import layer_text  # noqa: E402

# device marker of each kind, and what it marks
MARKERS = {
    "pmos": ("GatPoly", "devices, GatPoly over Activ"),
    "nmos": ("GatPoly", "devices, GatPoly over Activ"),
    "npn": ("TRANS", "npn13G2 devices, TRANS markers"),
    "res": ("PolyRes", "resistor bodies, PolyRes"),
    "cap": ("MIM", "MIM plates"),
}
PASSIVE = ("res", "cap")

# Magic spaces ring contacts 0.18 um apart, but where two of its contact
# tiles meet the seam gap reaches 0.35 um. One missing contact leaves
# 0.52 um, so the limit sits between the two.
ALLOWED_GAP = 0.43

def say(message):
    print(f"ring: {message}")


class RingCell(FlatCell):
    def at(self, point):
        return f"({self.um(point.x):.3f}, {self.um(point.y):.3f})"

    def where(self, region):
        polygon = next(iter(region.each()))
        box = polygon.bbox()
        return self.at(box.p1 if polygon.holes() else box.center())


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def interior(polygon):
    return hull(polygon) - db.Region(polygon)


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def narrowest_width(region):
    low = 1
    high = max(region.bbox().width(), region.bbox().height()) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if region.width_check(middle).is_empty():
            low = middle
        else:
            high = middle
    return low


# Work on a grid of half database units, so that growing two contacts by
# one step each closes a gap of exactly one database unit.
class ContactLoop:
    def __init__(self, contacts, loop, devices):
        double = db.ICplxTrans(2.0)
        self.contacts = contacts.transformed(double)
        self.loop = loop.transformed(double)
        self.devices = devices.transformed(double)

    def grown(self, gap):
        return (self.contacts.sized(gap) & self.loop).merged()

    def closes(self, gap):
        for polygon in self.grown(gap).each():
            if polygon.holes() and self.devices.not_inside(interior(polygon)).is_empty():
                return True
        return False

    def bracket(self):
        return 0, max(self.loop.bbox().width(), self.loop.bbox().height())

    def worst_gap(self):
        if self.closes(0):
            return 0, None
        low, high = self.bracket()
        while high - low > 1:
            middle = (low + high) // 2
            if self.closes(middle):
                high = middle
            else:
                low = middle

        # find the gap still open one step below the worst
        pairs = self.grown(high - 1).space_check(3)
        if pairs.is_empty():
            return high, None
        centre = next(iter(pairs.each())).bbox().center()
        return high, db.DPoint(centre.x / 2, centre.y / 2)


# Neighbouring npn units share one row of ring contacts, so a contact
# missing on a shared side opens two units into one. Ask that every
# device is closed in by contacts around it alone.
class ContactMesh(ContactLoop):
    def closes(self, gap):
        alone = db.Region()
        for polygon in self.grown(gap).each():
            for hole in holes(polygon):
                if self.devices.inside(hole).count() == 1:
                    alone += hole
        return self.devices.not_inside(alone).is_empty()

    # Double the gap from one step up, because growing thousands of
    # contacts by half the array's width is slow to merge.
    def bracket(self):
        low, limit = ContactLoop.bracket(self)
        high = 1
        while high < limit and not self.closes(high):
            low, high = high, 2 * high
        return low, min(high, limit)


def counted(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def find_loop(flat, activ, devices):
    loops = [polygon for polygon in activ.each() if polygon.holes()]
    if not loops:
        return ["no closed Activ loop, the ring diffusion is open or missing"], None
    if len(loops) > 1:
        return [f"{len(loops)} closed Activ loops, expected one"], None
    outside = devices.not_inside(interior(loops[0]))
    if not outside.is_empty():
        return [f"{outside.count()} of {devices.count()} devices outside the ring diffusion,"
                f" first near {flat.where(outside)}"], None
    box = loops[0].bbox()
    say(f"diffusion loop {flat.um(box.width()):.3f} x {flat.um(box.height()):.3f} um holds every device")
    return [], loops[0]


def find_mesh(flat, activ, devices):
    meshes = [polygon for polygon in activ.each() if polygon.holes()]
    if not meshes:
        return ["no closed Activ mesh, the ring diffusion is open or missing"], None
    if len(meshes) > 1:
        return [f"{len(meshes)} closed Activ meshes, expected one"], None
    mesh = meshes[0]
    outside = devices.not_inside(hull(mesh))
    if not outside.is_empty():
        return [f"{outside.count()} of {devices.count()} devices outside the ring diffusion,"
                f" first near {flat.where(outside)}"], None

    # give every device a hole of its own
    failures = []
    on_mesh = devices.not_inside(interior(mesh))
    if not on_mesh.is_empty():
        failures.append(f"{on_mesh.count()} of {devices.count()} devices lie on the ring diffusion,"
                        f" first near {flat.where(on_mesh)}")
    counts = [(hole, devices.inside(hole).count()) for hole in holes(mesh)]
    shared = [(hole, count) for hole, count in counts if count > 1]
    if shared:
        sharing = sum(count for _, count in shared)
        failures.append(f"{sharing} devices share {counted(len(shared), 'hole')} of the ring diffusion,"
                        f" first near {flat.where(shared[0][0])}")
    empty = [hole for hole, count in counts if count == 0]
    if empty:
        failures.append(f"{counted(len(empty), 'hole')} of the ring diffusion without a device,"
                        f" first near {flat.where(empty[0])}")
    if failures:
        return failures, None
    box = mesh.bbox()
    say(f"diffusion mesh {flat.um(box.width()):.3f} x {flat.um(box.height()):.3f} um,"
        f" {counted(mesh.holes(), 'hole')} with one device each")
    return [], mesh


def gather_devices(flat, cell_name, kind):
    """Ring diffusion, devices, contacts and Metal1 of the cell."""
    marker, marks = MARKERS[kind]
    activ = flat.region("Activ")
    markers = flat.region(marker)
    contacts = flat.region("Cont")
    metal1 = flat.region("Metal1")
    missing = [layer_text(layer) for layer, region in
               (("Activ", activ), (marker, markers), ("Cont", contacts), ("Metal1", metal1)) if region.is_empty()]
    if missing:
        raise Uncheckable(f"cell {cell_name} has no shapes on {', '.join(missing)}")
    if kind in ("pmos", "nmos"):
        devices = markers & activ
        if devices.is_empty():
            raise Uncheckable(f"cell {cell_name} has no devices (GatPoly over Activ)")
    else:
        devices = markers
    say(f"{devices.count()} {marks}")
    return activ, devices, contacts, metal1


def check_pmos_implant(flat, loop, failures, facts):
    under_psd = loop & flat.region("pSD")
    if not under_psd.is_empty():
        failures.append(f"ring diffusion is not n+, pSD over it near {flat.where(under_psd)}")
    out_of_well = loop - flat.region("NWell")
    if not out_of_well.is_empty():
        failures.append(f"ring diffusion leaves NWell near {flat.where(out_of_well)}")
    implant = "n+ under nSD" if (loop - flat.region("nSD")).is_empty() else "n+ clear of pSD"
    facts.append(f"{implant}, in NWell")


def check_substrate_implant(flat, kind, loop, failures, facts):
    bare = loop - flat.region("pSD")
    if not bare.is_empty():
        failures.append(f"ring diffusion is not p+, no pSD over it near {flat.where(bare)}")
    nwell = flat.region("NWell")
    if kind != "npn":
        in_well = loop & nwell
        if not in_well.is_empty():
            failures.append(f"ring diffusion lies in NWell near {flat.where(in_well)}")
    else:
        touching = nwell.interacting(loop)
        if not touching.is_empty():
            failures.append(f"NWell touches the ring diffusion near {flat.where(touching)}")

    # The mended rhigh GDS carries nSD over its strips, so a passive
    # ring must also stay clear of nSD.
    if kind in PASSIVE:
        under_nsd = loop & flat.region("nSD")
        if not under_nsd.is_empty():
            failures.append(f"ring diffusion is not p+, nSD over it near {flat.where(under_nsd)}")
    facts.append("p+ clear of nSD, outside NWell" if kind in PASSIVE else "p+ outside NWell")


def find_metal_loop(flat, kind, shape, loop, metal1, devices, failures):
    """Metal1 loop or mesh over the centre line of the ring diffusion, or None."""
    width = narrowest_width(loop)
    centre_line = loop.sized(-(width // 2 - 1)) if width > 2 else loop
    metal_loop = None
    for polygon in metal1.interacting(centre_line).each():
        if polygon.holes() and (centre_line - db.Region(polygon)).is_empty():
            metal_loop = polygon
    if metal_loop is None:
        open_line = centre_line - metal1
        if open_line.is_empty():
            failures.append(f"no closed Metal1 {shape} over the ring diffusion")
        else:
            failures.append(f"Metal1 open over the ring diffusion near {flat.where(open_line)}")
        say(failures[-1])
        return None

    # Dummy ties reach from the npn mesh over the device, so an npn
    # device need only lie within the outer edge of the Metal1 mesh.
    enclosure = hull(metal_loop) if kind == "npn" else interior(metal_loop)
    outside = devices.not_inside(enclosure)
    if not outside.is_empty():
        failures.append(f"{outside.count()} devices outside the Metal1 {shape}, first near"
                        f" {flat.where(outside)}")
    say(f"Metal1 {shape} covers the centre line of the {flat.um(width):.3f} um diffusion")
    return metal_loop


def check_contacts(flat, kind, loop, metal_cover, contacts, devices, failures, facts):
    ring_contacts = contacts.inside(loop).inside(metal_cover)
    if ring_contacts.is_empty():
        failures.append("no contacts on the ring")
        return
    contact_loop = (ContactMesh if kind == "npn" else ContactLoop)(ring_contacts, loop, devices)
    gap, point = contact_loop.worst_gap()
    allowed = round(ALLOWED_GAP / flat.dbu)
    where = f" near {flat.at(point)}" if point is not None else ""
    say(f"{ring_contacts.count()} contacts, worst gap {flat.um(gap):.3f} um{where}")
    if not contact_loop.closes(allowed):
        failures.append(f"contacts open, worst gap {flat.um(gap):.3f} um{where}"
                        f" over the allowed {ALLOWED_GAP:.3f} um")
    facts.append(f"{ring_contacts.count()} contacts")
    facts.append(f"worst contact gap {flat.um(gap):.3f} um of {ALLOWED_GAP:.3f}")


def check_label(flat, net, shape, metal_loop, failures):
    labels = flat.texts("Metal1.text") + flat.texts("Metal1")
    on_loop = labels.interacting(db.Region(metal_loop))
    names = sorted({text.string for text in on_loop.each()})
    if not names:
        elsewhere = [text for text in labels.each() if text.string == net]
        if elsewhere:
            failures.append(f"label {net} at {flat.at(elsewhere[0].position())} is off the Metal1 {shape}")
        else:
            failures.append(f"no label on the Metal1 {shape}, expected {net}")
    elif net not in names:
        failures.append(f"Metal1 {shape} labelled {', '.join(names)}, expected {net}")
    elif len(names) > 1:
        others = ", ".join(name for name in names if name != net)
        failures.append(f"Metal1 {shape} labelled {others} as well as {net}")
    say(f"labels on the Metal1 {shape}: {', '.join(names) or 'none'}")


def check(path, cell_name, net, kind):
    say(f"reading {path}, cell {cell_name}")
    flat = RingCell(path, cell_name)
    shape = "mesh" if kind == "npn" else "loop"
    activ, devices, contacts, metal1 = gather_devices(flat, cell_name, kind)

    # find the diffusion loop or mesh
    failures, ring = (find_mesh if kind == "npn" else find_loop)(flat, activ, devices)
    if failures:
        return failures, ""
    loop = db.Region(ring)
    facts = [net]

    # check implant and well
    if kind == "pmos":
        check_pmos_implant(flat, loop, failures, facts)
    else:
        check_substrate_implant(flat, kind, loop, failures, facts)
    say(f"implant and well for {kind}: {'ok' if not failures else failures[-1]}")

    # check the metal, the contacts along the loop and the label
    metal_loop = find_metal_loop(flat, kind, shape, loop, metal1, devices, failures)
    metal_cover = db.Region(metal_loop) if metal_loop is not None else metal1
    check_contacts(flat, kind, loop, metal_cover, contacts, devices, failures, facts)
    if metal_loop is not None:
        check_label(flat, net, shape, metal_loop, failures)
    return failures, ", ".join(facts)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Check the guard ring of one structure.")
    parser.add_argument("gds", help="build/gds/NAME.gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", required=True, help="net of the ring, as the structure's ring key")
    parser.add_argument("--kind", required=True, choices=("pmos", "nmos", "npn", "res", "cap"),
                        help="pmos or nmos for a MOS row, npn for an npn13G2 array,"
                             " res for an rppd or rhigh ladder, cap for a cap_cmim array")
    arguments = parser.parse_args()
    main("ring", arguments.cell, lambda: check(arguments.gds, arguments.cell, arguments.net, arguments.kind))
