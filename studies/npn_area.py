#!/usr/bin/env python3
# Kit PCell npn array area

import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import klayout.db as db
import klayout.rdb as rdb

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from checks.common import Uncheckable, main, read_layout  # noqa: E402
from ferntile.layout import layer_index, region, texts  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
DRC = KIT / "tech" / "drc" / "run_drc.py"

TOP = "npn_pcell_m1"
COLUMNS = 3
ROWS = 3
Q1_SLOT = (1, 1)
NETS = {"Q1": "q1", "Q2": "q2"}
RING_NET = "vss"

GRID = 0.005
CONTACT = 0.16
CONTACT_ENCLOSURE = 0.07
CONTACT_STEP = 0.345
VIA = 0.19
TRACK = 0.3
STUB = 0.26
STRAP = 0.3

# Track offsets of the tiled array, from the unit origin
ABOVE = 1.75
BELOW = -1.65
TRACK_STEP = 0.6
STUB_START = 1.2
EMITTER_TIE = 0.3


def say(message):
    print(f"npn_area: {message}")


def snap(value):
    return round(value / GRID) * GRID


def square(x, y, size):
    half = size / 2
    return db.DBox(x - half, y - half, x + half, y + half)


def load_kit():
    # register the kit's technology
    if not db.Technology.has_technology("sg13g2"):
        technology = db.Technology()
        technology.load(str(KIT / "tech" / "sg13g2.lyt"))
        db.Technology.register_technology(technology)

    # load the SG13_dev PCell library
    if "SG13_dev" in db.Library.library_names():
        return
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        path = str(KIT / folder)
        if path not in sys.path:
            sys.path.append(path)

    # Hold back the output of the library while it loads and pass on all but
    # its psutil warnings, which KLayout writes to stdout: without psutil it
    # warns once per module that has #ifdef blocks, and npn13G2 has none.
    sys.stdout.flush()
    sys.stderr.flush()
    saved = {stream: os.dup(stream) for stream in (1, 2)}
    with tempfile.TemporaryFile() as held:
        for stream in saved:
            os.dup2(held.fileno(), stream)
        try:
            import sg13g2_pycell_lib  # noqa: F401
        except (Exception, SystemExit) as error:
            failure = f"{type(error).__name__}: {error}"
        else:
            failure = None
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for stream, copy in saved.items():
                os.dup2(copy, stream)
                os.close(copy)
        held.seek(0)
        for line in held.read().decode(errors="replace").splitlines():
            if "psutil" not in line:
                print(line, file=sys.stderr)
    if failure or "SG13_dev" not in db.Library.library_names():
        raise Uncheckable(f"cannot load the kit's SG13_dev library from {KIT}: {failure or 'not registered'}")


class Unit:
    """The kit's npn13G2 PCell and the drawn shapes the array is laid out from."""

    def __init__(self, layout):
        self.cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
        if self.cell is None:
            raise Uncheckable("the SG13_dev library has no npn13G2 PCell")
        self.layout = layout

        # read the ring from the drawn Activ
        rings = [polygon for polygon in self.region("Activ").each() if polygon.holes()]
        if len(rings) != 1:
            raise Uncheckable(f"npn13G2 has {len(rings)} Activ rings, expected one")
        dbu = layout.dbu
        self.ring = rings[0].to_dtype(dbu).bbox()
        hole = db.DPolygon(list(rings[0].to_dtype(dbu).each_point_hole(0))).bbox()
        widths = {round(hole.left - self.ring.left, 3), round(self.ring.right - hole.right, 3),
                  round(hole.bottom - self.ring.bottom, 3), round(self.ring.top - hole.top, 3)}
        if len(widths) != 1:
            raise Uncheckable(f"npn13G2 ring is not of one width: {sorted(widths)} um")
        self.ring_width = widths.pop()
        self.psd = self.region("pSD").bbox().to_dtype(dbu)

        # find the terminals by their pin labels
        self.pins = {}
        labels = texts(layout, self.cell, "TEXT", flat=False)
        for layer, names in (("Metal1.pin", "CB"), ("Metal2.pin", "E")):
            for polygon in self.region(layer).each():
                box = polygon.bbox().to_dtype(dbu)
                for text in labels.each():
                    if text.string in names and box.contains(text.position().to_dtype(dbu)):
                        self.pins[text.string] = box
        if sorted(self.pins) != ["B", "C", "E"]:
            raise Uncheckable(f"npn13G2 pins found: {', '.join(sorted(self.pins)) or 'none'}, expected B, C, E")

    def region(self, name):
        return region(self.layout, self.cell, name)

    def shared_pitch(self):
        return (round(self.ring.width() - self.ring_width, 3), round(self.ring.height() - self.ring_width, 3))


class Array:
    def __init__(self, pitch):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.unit = Unit(self.layout)
        self.pitch_x, self.pitch_y = pitch
        self.slots = {}

    def shapes(self, name):
        return self.top.shapes(layer_index(self.layout, name))

    def place(self):
        for row in range(ROWS):
            for column in range(COLUMNS):
                group = "Q1" if (column, row) == Q1_SLOT else "Q2"
                origin = db.DVector(column * self.pitch_x, row * self.pitch_y)
                self.top.insert(db.DCellInstArray(self.unit.cell.cell_index(), db.DTrans(origin)))
                self.slots[(column, row)] = (group, origin)

    def ring_lines(self):
        """Centre lines of the merged substrate rings, x then y."""
        ring = self.unit.ring
        reach_x = (ring.width() - self.unit.ring_width) / 2
        reach_y = (ring.height() - self.unit.ring_width) / 2
        centre = ring.center()
        xs = [centre.x - reach_x] + [(column + 0.5) * self.pitch_x + centre.x for column in range(COLUMNS - 1)]
        xs.append((COLUMNS - 1) * self.pitch_x + centre.x + reach_x)
        ys = [centre.y - reach_y] + [(row + 0.5) * self.pitch_y + centre.y for row in range(ROWS - 1)]
        ys.append((ROWS - 1) * self.pitch_y + centre.y + reach_y)
        return [snap(x) for x in xs], [snap(y) for y in ys]

    def draw_ring(self):
        xs, ys = self.ring_lines()

        # cover the ring diffusion with Metal1
        activ = region(self.layout, self.top, "Activ")
        ring = db.Region([polygon for polygon in activ.each() if polygon.holes()])
        self.shapes("Metal1").insert(ring)

        # contact every node and every segment between nodes
        centres = {(x, y) for x in xs for y in ys}
        for lines, across in ((xs, ys), (ys, xs)):
            for start, end in zip(lines, lines[1:]):
                count = math.floor((end - start) / CONTACT_STEP)
                for index in range(1, count):
                    along = snap(start + (end - start) * index / count)
                    for position in across:
                        centres.add((along, position) if lines is xs else (position, along))
        contacts = db.Region([square(x, y, CONTACT).to_itype(self.layout.dbu) for x, y in centres])
        outside = contacts - ring.sized(-round(CONTACT_ENCLOSURE / self.layout.dbu))
        if not outside.is_empty():
            raise Uncheckable(f"{outside.count()} ring contacts fall outside the ring diffusion at this pitch")
        self.shapes("Cont").insert(contacts)
        self.shapes("Metal1.text").insert(db.DText(RING_NET, db.DTrans(db.DVector(xs[0], ys[0]))))
        return len(centres)

    def draw_emitter_ties(self):
        xs, _ = self.ring_lines()
        for row in range(ROWS):
            y = row * self.pitch_y
            self.shapes("Metal2").insert(db.DBox(xs[0] - TRACK / 2, y - EMITTER_TIE, xs[-1] + TRACK / 2, y + EMITTER_TIE))
            for x in xs:
                self.shapes("Via1").insert(square(x, y, VIA))

    def draw_tracks(self):
        xs, _ = self.ring_lines()
        spans = {}
        for row in range(ROWS):
            row_y = row * self.pitch_y
            groups = sorted({self.slots[(column, row)][0] for column in range(COLUMNS)})

            # collector up and base down to the group's tracks
            for column in range(COLUMNS):
                group, origin = self.slots[(column, row)]
                track = groups.index(group)
                above = row_y + ABOVE + TRACK_STEP * track
                below = row_y + BELOW - TRACK_STEP * track
                x = origin.x
                self.shapes("Metal1").insert(db.DBox(x - STUB / 2, row_y + STUB_START, x + STUB / 2, above + TRACK / 2))
                self.shapes("Metal1").insert(db.DBox(x - STUB / 2, below - TRACK / 2, x + STUB / 2, row_y - STUB_START))
                self.shapes("Via1").insert(square(x, above, VIA))
                self.shapes("Via1").insert(square(x, below, VIA))

            # run each group's tracks along the row
            for track, group in enumerate(groups):
                for y in (row_y + ABOVE + TRACK_STEP * track, row_y + BELOW - TRACK_STEP * track):
                    self.shapes("Metal2").insert(db.DBox(xs[0], y - TRACK / 2, xs[-1], y + TRACK / 2))
                    spans.setdefault(group, []).append(y)

        # strap each group's tracks on Metal3 over a ring column
        for group, x in (("Q2", xs[1]), ("Q1", xs[2])):
            low, high = min(spans[group]), max(spans[group])
            self.shapes("Metal3").insert(db.DBox(x - STRAP / 2, low - TRACK / 2, x + STRAP / 2, high + TRACK / 2))
            for y in spans[group]:
                self.shapes("Via2").insert(square(x, y, VIA))
            self.shapes("Metal3.text").insert(db.DText(NETS[group], db.DTrans(db.DVector(x, (low + high) / 2))))

    def unseen_devices(self):
        """TRANS shapes that the kit deck's npnG2 rules cannot see."""
        psd = region(self.layout, self.top, "pSD")
        holes = db.Region([db.Polygon(list(polygon.each_point_hole(index)))
                           for polygon in psd.each() for index in range(polygon.holes())])
        trans = db.Region(self.top.begin_shapes_rec(layer_index(self.layout, "TRANS")))
        return trans.count() - trans.inside(holes).count()

    def nets(self):
        """Net of every terminal through Metal1, Via1, Metal2, Via2 and Metal3."""
        flat = self.layout.dup()
        top = flat.cell(TOP)
        top.flatten(True)
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
        names = ("metal1", "via1", "metal2", "via2", "metal3")
        layers = [l2n.make_layer(layer_index(flat, layer), name)
                  for layer, name in zip(("Metal1", "Via1", "Metal2", "Via2", "Metal3"), names)]
        for layer in layers:
            l2n.connect(layer)
        for lower, via, upper in ((layers[0], layers[1], layers[2]), (layers[2], layers[3], layers[4])):
            l2n.connect(lower, via)
            l2n.connect(via, upper)
        l2n.extract_netlist()

        def net_at(layer, point):
            net = l2n.probe_net(layer, point)
            return net.cluster_id if net is not None else None

        xs, ys = self.ring_lines()
        ring = net_at(layers[0], db.DPoint(xs[0], ys[0]))
        terminals = {}
        for (column, row), (group, origin) in self.slots.items():
            for pin, layer in (("C", layers[0]), ("B", layers[0]), ("E", layers[2])):
                point = self.unit.pins[pin].center() + origin
                terminals.setdefault(group, {}).setdefault(pin, set()).add(net_at(layer, point))
        return ring, terminals


def check_wiring(ring, terminals):
    problems = []
    q1, q2 = terminals["Q1"], terminals["Q2"]
    q1_nets = q1["C"] | q1["B"]
    q2_nets = q2["C"] | q2["B"]
    if len(q1_nets) != 1 or None in q1_nets:
        problems.append(f"Q1 collector and base on {len(q1_nets)} nets")
    if len(q2_nets) != 1 or None in q2_nets:
        problems.append(f"Q2 collectors and bases on {len(q2_nets)} nets")
    if q1_nets & q2_nets:
        problems.append("Q1 and Q2 share a net")
    if ring in q1_nets | q2_nets:
        problems.append("the ring shares a net with a collector or base")
    emitters = q1["E"] | q2["E"]
    if emitters != {ring}:
        problems.append("not every emitter reaches the ring")
    return problems


def write_gds(layout, cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)


def run_drc(gds, cell, run_dir):
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    log = run_dir / "run_drc.log"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(DRC), f"--path={gds}", f"--topcell={cell}", f"--run_dir={run_dir}",
               "--mp=2", "--no_density"]
    say(f"running the kit's DRC on {gds}, log {log}")
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode

    # count the markers of every rule
    report = run_dir / f"{gds.stem}_{cell}_full.lyrdb"
    if not report.is_file():
        raise Uncheckable(f"the kit's DRC wrote no {report.name}, see {log}")
    database = rdb.ReportDatabase("")
    database.load(str(report))
    counts = {}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        counts[rule] = counts.get(rule, 0) + 1
    if status != 0 and not counts:
        raise Uncheckable(f"the kit's DRC ended with status {status} and no markers, see {log}")
    return counts


def tiled_area(path, cell_name):
    layout, top = read_layout(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise Uncheckable(f"no cell {cell_name} in {path} (top cells: {top.name})")
    box = cell.dbbox()
    if box.empty() or box.area() <= 0:
        raise Uncheckable(f"cell {cell_name} in {path} is empty")
    return box


def choose_pitch(arguments):
    probe = Unit(db.Layout())
    shared = probe.shared_pitch()
    pitch = tuple(arguments.pitch) if arguments.pitch else shared
    say(f"npn13G2 PCell: Activ ring {probe.ring.width():.3f} x {probe.ring.height():.3f} um,"
        f" {probe.ring_width:.3f} um wide, pSD {probe.psd.width():.3f} x {probe.psd.height():.3f} um")
    say(f"pitch {pitch[0]:.3f} x {pitch[1]:.3f} um (shared ring {shared[0]:.3f} x {shared[1]:.3f} um)")
    if pitch[0] > probe.ring.width() or pitch[1] > probe.ring.height():
        raise Uncheckable(f"pitch {pitch[0]:.3f} x {pitch[1]:.3f} um leaves the neighbouring rings apart")
    return pitch


def wire_array(array):
    """Draw the ring, emitter ties and tracks, and the wiring problems they leave."""
    contacts = array.draw_ring()
    array.draw_emitter_ties()
    array.draw_tracks()
    say(f"placed {COLUMNS * ROWS} npn13G2 (Q1 at column {Q1_SLOT[0]}, row {Q1_SLOT[1]}),"
        f" {contacts} ring contacts, Metal2 tracks and Metal3 straps for {', '.join(NETS.values())}")

    # trace the wiring
    ring, terminals = array.nets()
    problems = check_wiring(ring, terminals)
    say("wiring: " + ("; ".join(problems) if problems else
                      f"Q1 c and b on {NETS['Q1']}, 8 Q2 c and b on {NETS['Q2']}, 9 emitters on the {RING_NET} ring"))
    return problems


def check_kit_drc(out, run_dir, problems, facts):
    counts = run_drc(out, TOP, pathlib.Path(run_dir))
    if counts:
        listed = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
        say(f"kit DRC: {sum(counts.values())} markers: {listed}")
        problems.append(f"kit DRC: {listed}")
    else:
        say("kit DRC: no markers")
        facts.append("kit DRC clean")


def check(arguments):
    load_kit()
    pitch = choose_pitch(arguments)

    # place nine units
    array = Array(pitch)
    array.place()

    # Refuse a pitch below the shared ring even though the kit's DRC still
    # passes 5.5 by 5.91 um: the neighbour's pSD then cuts into TRANS, the tie
    # hole no longer holds TRANS, and the deck's npnG2 rules skip the unit.
    unseen = array.unseen_devices()
    if unseen:
        return [f"pitch {pitch[0]:.3f} x {pitch[1]:.3f} um puts neighbouring pSD over {unseen} of"
                f" {COLUMNS * ROWS} TRANS, outside every substrate-tie hole, where the kit deck's"
                " npnG2 rules no longer see them"], ""
    problems = wire_array(array)

    # write the array and report its box
    out = pathlib.Path(arguments.out)
    write_gds(array.layout, array.top, out)
    box = array.top.dbbox()
    kit_area = box.width() * box.height()
    say(f"wrote {out}, cell {TOP}")
    say(f"kit PCell array {box.width():.3f} x {box.height():.3f} um = {kit_area:.3f} um2")

    # run the kit's DRC once
    facts = [f"kit PCell array {kit_area:.3f} um2 on {pitch[0]:.3f} x {pitch[1]:.3f} um"]
    if arguments.drc:
        check_kit_drc(out, arguments.drc_dir, problems, facts)

    # compare with the tiled array
    say(f"reading {arguments.tiled}, cell {arguments.cell}")
    tiled = tiled_area(arguments.tiled, arguments.cell)
    area = tiled.width() * tiled.height()
    say(f"tiled {arguments.cell} {tiled.width():.3f} x {tiled.height():.3f} um = {area:.3f} um2")
    facts.append(f"tiled {arguments.cell} {area:.3f} um2")
    facts.append(f"ratio {area / kit_area:.3f}")
    return problems, ", ".join(facts)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Area of a 1:8 npn13G2 array of kit PCells against the tiled array.")
    parser.add_argument("--tiled", default=str(ROOT / "build" / "gds" / "npn_m1.gds"))
    parser.add_argument("--cell", default="npn_m1", help="top cell of the tiled array")
    parser.add_argument("--out", default=str(ROOT / "build" / "npn_area" / f"{TOP}.gds"))
    parser.add_argument("--pitch", nargs=2, type=float, metavar=("X", "Y"),
                        help="unit pitch in um; the default shares every ring between neighbours")
    parser.add_argument("--drc", action="store_true", help="run the kit's DRC on the written array")
    parser.add_argument("--drc-dir", default=str(ROOT / "build" / "npn_area" / "drc"))
    arguments = parser.parse_args()
    main("npn_area", arguments.cell, lambda: check(arguments))
