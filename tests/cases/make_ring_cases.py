# Ring check cases, written as GDS files into tests/cases/ring

import pathlib

import klayout.db as db

OUTPUT = pathlib.Path(__file__).resolve().parent / "ring"

# ring centre line, in nm, 25 and 13 contact pitches long
LEFT = -1250
RIGHT = 7250
BOTTOM = -1360
TOP = 3060
CONTACT = 160
SPACE = 180
PITCH = CONTACT + SPACE

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)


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
    shapes = lambda layer: cell.shapes(layout.layer(*layer))
    shapes(ACTIV).insert(db.Box(offset, 0, offset + 6000, 2000))
    for x in (1000, 2500, 4000):
        shapes(GATPOLY).insert(db.Box(offset + x, -300, offset + x + 500, 2300))
    for x in (400, 5440):
        shapes(CONT).insert(db.Box(offset + x, 920, offset + x + CONTACT, 1080))
        shapes(METAL1).insert(db.Box(offset + x - 50, 500, offset + x + 210, 1500))


def write_ring(name, kind="pmos", net=None, bottom_gaps=(), top_gaps=(), activ_cut=None,
               metal_cut=None, outside_device=False, label=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    shapes = lambda layer: cell.shapes(layout.layer(*layer))

    # draw the devices and their implant
    devices(layout, cell)
    if outside_device:
        devices(layout, cell, offset=9000)
    if kind == "pmos":
        shapes(PSD).insert(db.Box(-300, -300, 6300, 2300))
        shapes(NWELL).insert(db.Box(LEFT - 870, BOTTOM - 870, RIGHT + 870, TOP + 870))
    else:
        for box in loop_boxes(280):
            shapes(PSD).insert(box)

    # draw the ring
    activ = db.Region(loop_boxes(250))
    if activ_cut is not None:
        activ -= db.Region(activ_cut)
    shapes(ACTIV).insert(activ)
    metal = db.Region(loop_boxes(180))
    if metal_cut is not None:
        metal -= db.Region(metal_cut)
    shapes(METAL1).insert(metal)
    for box in ring_contacts(bottom_gaps, top_gaps):
        shapes(CONT).insert(box)

    # label the ring with its net
    if label:
        text = net or ("vdd" if kind == "pmos" else "vss")
        shapes(METAL1_LABEL).insert(db.Text(text, db.Trans(db.Vector(LEFT, (BOTTOM + TOP) // 2))))

    save(layout, name)


def write_without_ring_layers(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*NWELL)).insert(db.Box(-1000, -1000, 7000, 3000))
    cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(1000, -300, 1500, 2300))
    cell.shapes(layout.layer(*METAL2)).insert(db.Box(0, 2500, 6000, 2800))
    save(layout, name)


def write_garbled(name, source):
    # Keep the GDS header and cut the stream mid-record, so that the reader gets past the format test.
    data = (OUTPUT / f"{source}.gds").read_bytes()
    path = OUTPUT / f"{name}.gds"
    path.write_bytes(data[: len(data) // 2] + bytes(range(7, 250, 3)))
    print(f"make_ring_cases: wrote {path}")


def save(layout, name):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    path = OUTPUT / f"{name}.gds"
    layout.write(str(path), options)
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

    # write inputs that cannot be checked
    write_without_ring_layers("no_ring_layers")
    write_garbled("garbled", "pmos_regular")


if __name__ == "__main__":
    main()
