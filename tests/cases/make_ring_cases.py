# Ring check cases, written as GDS files into tests/cases/ring

import functools
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from ferntile.layout import layer_index, write_gds  # noqa: E402

OUTPUT = pathlib.Path(__file__).resolve().parent / "ring"

# ring centre line, in nm, 25 and 13 contact pitches long
LEFT = -1250
RIGHT = 7250
BOTTOM = -1360
TOP = 3060
CONTACT = 160
SPACE = 180
PITCH = CONTACT + SPACE

# resistor strips as Magic writes rppd_w1_l20, shortened to 2 um to fit the
# ring: a PolyRes body under SalBlock and pSD, GatPoly heads at both ends
STRIP_PITCH = 2000
STRIP_WIDTH = 1000
STRIP_LENGTH = 2000
STRIPS = 4

# MIM plates, shrunk to 1.6 um to fit the ring, on one Metal5 sheet
PLATE_PITCH = 2400
PLATE_SIDE = 1600
PLATES = 3

# npn unit around its origin, in nm, on the pitch of npn13g2_nx1, so
# that neighbours share one side of the ring with its contacts and Metal1
NPN_PITCH_X = 5800
NPN_PITCH_Y = 6210
NPN_RING = db.Box(-3150, -3130, 3150, 3580)
NPN_RING_WIDTH = 500
NPN_TRANS = db.Box(-2450, -2430, 2450, 2880)
NPN_EMITTER = db.Box(-35, -450, 35, 450)
NPN_INNER_ACTIV = db.Box(-925, 980, 925, 1280)
NPN_TIE = db.Box(-130, 1250, 130, 3080)

# a contact on the outer bottom side, and one on the side that the first two units share
NPN_MISSING_OUTER = (-1200, -2880)
NPN_MISSING_INNER = (2900, -500)


def loop_boxes(half, left=LEFT, bottom=BOTTOM, right=RIGHT, top=TOP):
    return [
        db.Box(left - half, bottom - half, right + half, bottom + half),
        db.Box(left - half, top - half, right + half, top + half),
        db.Box(left - half, bottom - half, left + half, top + half),
        db.Box(right - half, bottom - half, right + half, top + half),
    ]


def run_positions(start, end, gaps):
    """Lower edges of the contacts between two corner contacts, the given gaps first, then the minimum space."""
    positions = []
    edge = start + CONTACT // 2
    last = end - CONTACT // 2
    for gap in gaps:
        positions.append(edge + gap)
        edge += gap + CONTACT
    while last - (edge + SPACE + CONTACT) >= SPACE:
        positions.append(edge + SPACE)
        edge += SPACE + CONTACT
    assert last - edge >= SPACE, "contact run does not fit its side"
    return positions


def ring_contacts(bottom_gaps=(), top_gaps=()):
    half = CONTACT // 2
    boxes = [db.Box(x - half, y - half, x + half, y + half)
             for x in (LEFT, RIGHT) for y in (BOTTOM, TOP)]
    for y, gaps in ((BOTTOM, bottom_gaps), (TOP, top_gaps)):
        for x in run_positions(LEFT, RIGHT, gaps):
            boxes.append(db.Box(x, y - half, x + CONTACT, y + half))
    for x in (LEFT, RIGHT):
        for y in run_positions(BOTTOM, TOP, ()):
            boxes.append(db.Box(x - half, y, x + half, y + CONTACT))
    return boxes


def devices(layout, cell, offset=0):
    """Three gate fingers on one diffusion, with a contact and Metal1 on each end."""
    shapes = lambda layer: cell.shapes(layer_index(layout, layer))
    shapes("Activ").insert(db.Box(offset, 0, offset + 6000, 2000))
    for x in (1000, 2500, 4000):
        shapes("GatPoly").insert(db.Box(offset + x, -300, offset + x + 500, 2300))
    for x in (400, 5440):
        shapes("Cont").insert(db.Box(offset + x, 920, offset + x + CONTACT, 1080))
        shapes("Metal1").insert(db.Box(offset + x - 50, 500, offset + x + 210, 1500))


def strips(layout, cell, offset=0, count=STRIPS):
    """Resistor strips on their pitch, a contact and Metal1 on each head."""
    shapes = lambda layer: cell.shapes(layer_index(layout, layer))
    half = STRIP_WIDTH // 2
    for index in range(count):
        x = offset + index * STRIP_PITCH
        shapes("PolyRes").insert(db.Box(x - half, 0, x + half, STRIP_LENGTH))
        shapes("SalBlock").insert(db.Box(x - half - 200, 0, x + half + 200, STRIP_LENGTH))
        shapes("pSD").insert(db.Box(x - half - 180, -610, x + half + 180, STRIP_LENGTH + 610))
        for bottom in (-430, STRIP_LENGTH):
            shapes("GatPoly").insert(db.Box(x - half, bottom, x + half, bottom + 430))
        for bottom in (-360, STRIP_LENGTH + 200):
            shapes("Cont").insert(db.Box(x - 80, bottom, x + 80, bottom + CONTACT))
            shapes("Metal1").insert(db.Box(x - half + 20, bottom - 70, x + half - 20, bottom + 230))


def mended(layout, cell):
    """EXTBlock over the ladder and nSD over each strip, as the mended rhigh GDS has them."""
    shapes = lambda layer: cell.shapes(layer_index(layout, layer))
    half = STRIP_WIDTH // 2
    for index in range(STRIPS):
        x = index * STRIP_PITCH
        shapes("nSD").insert(db.Box(x - half - 180, -610, x + half + 180, STRIP_LENGTH + 610))
    shapes("EXTBlock").insert(db.Box(-half - 180, -610, (STRIPS - 1) * STRIP_PITCH + half + 180, STRIP_LENGTH + 610))


def plates(layout, cell, offset=0, count=PLATES):
    """MIM plates on one Metal5 sheet, each with its top contact and TopMetal1."""
    shapes = lambda layer: cell.shapes(layer_index(layout, layer))
    for index in range(count):
        x = offset + index * PLATE_PITCH
        shapes("MIM").insert(db.Box(x, 0, x + PLATE_SIDE, PLATE_SIDE))
        shapes("Vmim").insert(db.Box(x + 200, 200, x + PLATE_SIDE - 200, PLATE_SIDE - 200))
        shapes("TopMetal1").insert(db.Box(x, 0, x + PLATE_SIDE, PLATE_SIDE))
    shapes("Metal5").insert(db.Box(offset - 400, -400, offset + (count - 1) * PLATE_PITCH + PLATE_SIDE + 400,
                                   PLATE_SIDE + 400))


def write_ring(name, kind="pmos", net=None, bottom_gaps=(), top_gaps=(), activ_cut=None,
               metal_cut=None, outside_device=False, label=True, draw=devices, stray=None, extra=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    shapes = lambda layer: cell.shapes(layer_index(layout, layer))

    # draw the devices and their implant
    draw(layout, cell)
    if outside_device:
        (stray or draw)(layout, cell, offset=9000)
    if extra is not None:
        extra(layout, cell)
    if kind == "pmos":
        shapes("pSD").insert(db.Box(-300, -300, 6300, 2300))
        shapes("NWell").insert(db.Box(LEFT - 870, BOTTOM - 870, RIGHT + 870, TOP + 870))
    else:
        for box in loop_boxes(280):
            shapes("pSD").insert(box)

    # draw the ring
    activ = db.Region(loop_boxes(250))
    if activ_cut is not None:
        activ -= db.Region(activ_cut)
    shapes("Activ").insert(activ)
    metal = db.Region(loop_boxes(180))
    if metal_cut is not None:
        metal -= db.Region(metal_cut)
    shapes("Metal1").insert(metal)
    for box in ring_contacts(bottom_gaps, top_gaps):
        shapes("Cont").insert(box)

    # label the ring with its net
    if label:
        text = net or ("vdd" if kind == "pmos" else "vss")
        shapes("Metal1.text").insert(db.Text(text, db.Trans(db.Vector(LEFT, (BOTTOM + TOP) // 2))))

    save(layout, name)


def npn_contacts(x, y):
    """Ring contacts of one npn unit, a closed run on the centre line of its ring."""
    half = CONTACT // 2
    inset = NPN_RING_WIDTH // 2
    left, right = NPN_RING.left + inset, NPN_RING.right - inset
    bottom, top = NPN_RING.bottom + inset, NPN_RING.top - inset
    boxes = [db.Box(cx - half, cy - half, cx + half, cy + half) for cx in (left, right) for cy in (bottom, top)]
    for cy in (bottom, top):
        boxes += [db.Box(cx, cy - half, cx + CONTACT, cy + half) for cx in run_positions(left, right, ())]
    for cx in (left, right):
        boxes += [db.Box(cx - half, cy, cx + half, cy + CONTACT) for cy in run_positions(bottom, top, ())]
    return [box.moved(x, y) for box in boxes]


def write_mesh(name, columns=2, rows=2, inner_cut=False, metal_cut=None, missing_contact=None, outside_device=False,
               nwell=None, label=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    shapes = lambda layer: cell.shapes(layer_index(layout, layer))
    places = [(column * NPN_PITCH_X, row * NPN_PITCH_Y) for row in range(rows) for column in range(columns)]

    # draw the devices, tying the left column like dummies
    for x, y in places:
        shapes("TRANS").insert(NPN_TRANS.moved(x, y))
        shapes("EmWind").insert(NPN_EMITTER.moved(x, y))
        shapes("Activ").insert(NPN_INNER_ACTIV.moved(x, y))
        if x == 0:
            shapes("Metal1").insert(NPN_TIE.moved(x, y))
    if outside_device:
        x, y = columns * NPN_PITCH_X + 2000, 0
        shapes("TRANS").insert(NPN_TRANS.moved(x, y))
        shapes("EmWind").insert(NPN_EMITTER.moved(x, y))

    # draw the shared rings with Metal1 over them, the side between the first two units cut if asked
    ring = db.Region()
    for x, y in places:
        ring += db.Region(NPN_RING.moved(x, y)) - db.Region(NPN_RING.enlarged(-NPN_RING_WIDTH).moved(x, y))
    metal = ring.dup()
    if inner_cut:
        hole = NPN_RING.enlarged(-NPN_RING_WIDTH)
        ring -= db.Region(db.Box(hole.right, hole.bottom, NPN_PITCH_X + hole.left, hole.top))
    if metal_cut is not None:
        metal -= db.Region(metal_cut)
    shapes("Activ").insert(ring.merged())
    shapes("Metal1").insert(metal.merged())
    shapes("pSD").insert(ring.merged().sized(200))
    if nwell is not None:
        shapes("NWell").insert(nwell)

    # draw the ring contacts, a shared one once, less one if asked
    contacts = []
    for x, y in places:
        contacts += [box for box in npn_contacts(x, y) if box not in contacts]
    if missing_contact is not None:
        kept = [box for box in contacts if not box.contains(db.Point(*missing_contact))]
        assert len(kept) == len(contacts) - 1, "no single contact at the missing point"
        contacts = kept
    for box in contacts:
        shapes("Cont").insert(box)

    # label the ring at the left edge
    if label:
        centre = db.Vector(NPN_RING.left + NPN_RING_WIDTH // 2, (NPN_RING.bottom + NPN_RING.top) // 2)
        shapes("Metal1.text").insert(db.Text("vss", db.Trans(centre)))

    save(layout, name)


def write_without_ring_layers(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layer_index(layout, "NWell")).insert(db.Box(-1000, -1000, 7000, 3000))
    cell.shapes(layer_index(layout, "GatPoly")).insert(db.Box(1000, -300, 1500, 2300))
    cell.shapes(layer_index(layout, "Metal2")).insert(db.Box(0, 2500, 6000, 2800))
    save(layout, name)


def write_garbled(name, source):
    # Keep the GDS header and cut the stream mid-record, so that the reader gets past the format test.
    data = (OUTPUT / f"{source}.gds").read_bytes()
    path = OUTPUT / f"{name}.gds"
    path.write_bytes(data[: len(data) // 2] + bytes(range(7, 250, 3)))
    print(f"make_ring_cases: wrote {path}")


def save(layout, name):
    path = OUTPUT / f"{name}.gds"
    write_gds(layout, path)
    print(f"make_ring_cases: wrote {path}")


def main():
    OUTPUT.mkdir(exist_ok=True)
    for stale in OUTPUT.glob("*.gds"):
        stale.unlink()

    # write passing rings
    write_ring("pmos_regular")
    write_ring("nmos_regular", kind="nmos")
    write_ring("gap_at_limit", bottom_gaps=[SPACE] * 5 + [270, 430])

    # write rings that break one rule
    write_ring("gap_over_limit", bottom_gaps=[SPACE] * 5 + [269, 431])
    write_ring("missing_contact", bottom_gaps=[SPACE] * 5 + [SPACE + PITCH])
    write_ring("activ_open", activ_cut=db.Box(RIGHT - 300, 1000, RIGHT + 300, 1600))
    write_ring("metal_open", metal_cut=db.Box(3000, TOP - 300, 3600, TOP + 300))
    write_ring("device_outside", outside_device=True)
    write_ring("no_label", label=False)
    write_ring("wrong_net", net="vss")

    # write two unequal gaps in both orders
    write_ring("gaps_small_first", bottom_gaps=[SPACE] * 3 + [300] + [SPACE] * 5 + [400])
    write_ring("gaps_large_first", bottom_gaps=[SPACE] * 3 + [400] + [SPACE] * 5 + [300])
    write_ring("open_small_first", bottom_gaps=[520], top_gaps=[SPACE] * 4 + [860])
    write_ring("open_large_first", bottom_gaps=[860], top_gaps=[SPACE] * 4 + [520])

    # write rings around resistor strips and MIM plates
    one_strip = functools.partial(strips, count=1)
    one_plate = functools.partial(plates, count=1)
    write_ring("res_strips", kind="res", draw=strips)
    write_ring("res_strips_mended", kind="res", draw=strips, extra=mended)
    write_ring("cap_plates", kind="cap", draw=plates)
    write_ring("res_gap", kind="res", draw=strips, bottom_gaps=[SPACE] * 5 + [SPACE + PITCH])
    write_ring("res_strip_outside", kind="res", draw=strips, outside_device=True, stray=one_strip)
    write_ring("cap_plate_outside", kind="cap", draw=plates, outside_device=True, stray=one_plate)
    write_ring("res_ring_nsd", kind="res", draw=strips,
               extra=lambda layout, cell: cell.shapes(layer_index(layout, "nSD")).insert(
                   db.Box(RIGHT - 400, BOTTOM - 400, RIGHT + 400, TOP + 400)))
    write_ring("cap_ring_in_nwell", kind="cap", draw=plates,
               extra=lambda layout, cell: cell.shapes(layer_index(layout, "NWell")).insert(
                   db.Box(LEFT - 870, BOTTOM - 870, RIGHT + 870, TOP + 870)))

    # write npn meshes, one good and seven broken
    write_mesh("npn_mesh")
    write_mesh("npn_inner_open", inner_cut=True)
    write_mesh("npn_contact_missing", missing_contact=NPN_MISSING_OUTER)
    write_mesh("npn_device_outside", outside_device=True)
    write_mesh("npn_no_label", label=False)
    write_mesh("npn_metal_open", metal_cut=db.Box(2500, 270, 3300, 430))
    write_mesh("npn_nwell_touching", nwell=db.Box(NPN_RING.left - 2000, 0, NPN_RING.left, 1000))
    write_mesh("npn_inner_contact_missing", missing_contact=NPN_MISSING_INNER)

    # write inputs that cannot be checked
    write_without_ring_layers("no_ring_layers")
    write_garbled("garbled", "pmos_regular")


if __name__ == "__main__":
    main()
