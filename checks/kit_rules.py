#!/usr/bin/env python3
# Kit latch-up and wide-metal rules

import argparse
import heapq
import itertools
import math
import pathlib
import sys
from dataclasses import dataclass

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from common import FlatCell, Uncheckable, main  # noqa: E402


# kit value LU_b from sg13g2_tech_default.json
LU_B_DISTANCE = 20.0


@dataclass
class WideRule:
    name: str
    layer: str
    space: float
    width: float
    run: float

    def text(self):
        return (f"{self.space:.2f} um beside a line wider than {self.width:g} um"
                f" over a run above {self.run:g} um")


# kit values from sg13g2_tech_default.json: M1_e, M1_f, Mn_e, Mn_f, TM2_bR
WIDE_RULES = [WideRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
              WideRule("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_RULES.append(WideRule(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0))
    WIDE_RULES.append(WideRule(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0))
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

WIDE_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# Stop refining the LU.b search once the farthest point is known to
# within a tenth of a database unit, well below the printed 1 nm.
DISTANCE_TOLERANCE = 0.1
SEARCH_CELL_LIMIT = 2_000_000


def say(message):
    print(f"kit_rules: {message}")


def counted(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


class RuleCell(FlatCell):
    def at(self, x, y):
        return f"({self.um(x):.3f}, {self.um(y):.3f})"


# LU.b

def lu_b_layers(flat):
    """N+ outside NWell and the contacted substrate ties, as the kit's deck forms them."""
    activ = flat.region("Activ")
    psd = flat.region("pSD")
    nwell = flat.region("NWell")

    # form pwell as ihp-sg13g2.drc does
    chip = db.Region(flat.cell.bbox())
    digisub = flat.region("DigiSub")
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - flat.region("PWell.block") - nwell - digisub_gap

    # form nact_fet and ptap, then keep the ties with a contact
    nactiv = activ - (psd + flat.region("nSD.block"))
    nplus = (nactiv & pwell).merged()
    ptap = (activ & psd & pwell).merged()
    ties = ptap.interacting(flat.region("Cont") & ptap)
    return nplus, ptap, ties


def segment_of(edge):
    return edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y


def point_distance(point, segment):
    """Distance from a point to a segment given as (x1, y1, x2, y2)."""
    x, y = point
    x1, y1, x2, y2 = segment
    along_x, along_y = x2 - x1, y2 - y1
    share = ((x - x1) * along_x + (y - y1) * along_y) / (along_x * along_x + along_y * along_y)
    share = min(1.0, max(0.0, share))
    return math.hypot(x - x1 - share * along_x, y - y1 - share * along_y)


def box_gap(first, second):
    """Gap between two boxes given as (left, bottom, right, top)."""
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


def bounding(points):
    xs = [point[0] for point in points]
    ys = [point[1] for point in points]
    return min(xs), min(ys), max(xs), max(ys)


def search_bounds(vertices, segments):
    """Lower bound with its point and upper bound of the tie distance over one convex piece.

    Distance to one segment is convex, so over a convex piece it peaks at a
    vertex; the nearest of those peaks bounds the distance to all ties.
    """
    centre = (sum(point[0] for point in vertices) / len(vertices),
              sum(point[1] for point in vertices) / len(vertices))
    lower, lower_point = -1.0, None
    for point in vertices + [centre]:
        nearest = min(point_distance(point, segment) for segment in segments)
        if nearest > lower:
            lower, lower_point = nearest, point
    upper = min(max(point_distance(point, segment) for point in vertices) for segment in segments)
    return lower, lower_point, max(upper, lower)


def clip(vertices, axis, cut, keep_below):
    """One side of a convex polygon cut along x (axis 0) or y (axis 1)."""
    kept = []
    count = len(vertices)
    for index in range(count):
        here = vertices[index]
        after = vertices[(index + 1) % count]
        here_in = here[axis] <= cut if keep_below else here[axis] >= cut
        after_in = after[axis] <= cut if keep_below else after[axis] >= cut
        if here_in:
            kept.append(here)
        if here_in != after_in:
            share = (cut - here[axis]) / (after[axis] - here[axis])
            kept.append((here[0] + share * (after[0] - here[0]), here[1] + share * (after[1] - here[1])))
    return kept if len(kept) >= 3 else None


def halves(vertices, axis):
    box = bounding(vertices)
    cut = (box[axis] + box[axis + 2]) / 2
    return [half for half in (clip(vertices, axis, cut, True), clip(vertices, axis, cut, False))
            if half is not None]


def farthest_point(nplus, ties):
    """Largest distance from any point of nplus to ties, in database units, and a point that lies that far."""
    all_segments = [segment_of(edge) for edge in ties.edges().each()]
    counter = itertools.count()
    queue = []
    best, best_point = -1.0, None

    # Seed with the convex pieces of every N+ area. A tie edge farther
    # from a piece than the piece's first bound is never the nearest for
    # any of its points, so each piece keeps only the edges within it.
    for polygon in nplus.each():
        for piece in polygon.decompose_convex():
            vertices = [(float(point.x), float(point.y)) for point in piece.each_point()]
            lower, point, upper = search_bounds(vertices, all_segments)
            box = bounding(vertices)
            segments = [segment for segment in all_segments
                        if box_gap(box, bounding([segment[:2], segment[2:]])) <= upper]
            if lower > best:
                best, best_point = lower, point
            heapq.heappush(queue, (-upper, next(counter), vertices, segments))

    # Split the piece with the highest bound each time, along the axis
    # that leaves less of its children's bounds above the best point. A
    # strip that runs parallel to a tie keeps its bound when cut along its
    # length, so cutting the longer side alone never settles on such a strip.
    cells = 0
    while queue:
        negative_upper, _, vertices, segments = heapq.heappop(queue)
        if -negative_upper <= best + DISTANCE_TOLERANCE:
            return max(best, -negative_upper), best_point
        box = bounding(vertices)
        spans = (box[2] - box[0], box[3] - box[1])
        if max(spans) <= DISTANCE_TOLERANCE:
            best = max(best, -negative_upper)
            continue
        cells += 1
        if cells > SEARCH_CELL_LIMIT:
            raise Uncheckable(f"LU.b search did not settle within {SEARCH_CELL_LIMIT} cells")

        splits = []
        for axis in (0, 1):
            if spans[axis] > DISTANCE_TOLERANCE:
                children = [(child, search_bounds(child, segments)) for child in halves(vertices, axis)]
                splits.append((axis, children))
                for _, (lower, point, _) in children:
                    if lower > best:
                        best, best_point = lower, point
        def excess(split):
            axis, children = split
            return sum(max(0.0, bounds[2] - best) for _, bounds in children), -spans[axis]

        _, children = min(splits, key=excess)
        for child, (_, _, upper) in children:
            if upper > best + DISTANCE_TOLERANCE:
                heapq.heappush(queue, (-upper, next(counter), child, segments))
    return best, best_point


def check_lu_b(flat, problems, facts):
    nplus, ptap, ties = lu_b_layers(flat)
    if nplus.is_empty():
        say("LU.b: no N+ area outside NWell")
        facts.append("LU.b: no N+ area outside NWell")
        return
    say(f"LU.b: {counted(nplus.count(), 'N+ area')} outside NWell,"
        f" {counted(ties.count(), 'substrate tie')} with a contact"
        f" among {counted(ptap.count(), 'p+ area')} outside NWell")
    if ties.is_empty():
        problems.append(f"LU.b: {counted(nplus.count(), 'N+ area')} outside NWell and no substrate tie"
                        " (p+ Activ outside NWell with a contact)")
        say(problems[-1])
        return

    # Measure every point of N+ rather than whole areas, as the deck flags
    # only an N+ area that lies wholly beyond reach of every tie.
    farthest, point = farthest_point(nplus, ties)
    distance = flat.um(farthest)
    margin = LU_B_DISTANCE - distance
    where = flat.at(*point)
    say(f"LU.b: farthest N+ point {where} lies {distance:.3f} um from a tie,"
        f" limit {LU_B_DISTANCE:.2f} um, margin {margin:.3f} um")
    if margin < 0:
        problems.append(f"LU.b worst distance {distance:.3f} um near {where}, margin {margin:.3f} um")
    else:
        facts.append(f"LU.b worst margin {margin:.3f} um")


# wide-metal spacing

def run_length(edge, onto):
    """Length of edge projected onto the segment onto."""
    length = onto.length()
    ux, uy = onto.dx() / length, onto.dy() / length
    ends = [(point.x - onto.p1.x) * ux + (point.y - onto.p1.y) * uy for point in (edge.p1, edge.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def edge_distance(first, second):
    if first.intersects(second):
        return 0.0
    return min([point_distance((point.x, point.y), segment_of(second)) for point in (first.p1, first.p2)]
               + [point_distance((point.x, point.y), segment_of(first)) for point in (second.p1, second.p2)])


def wide_places(metal, wide, run, window):
    """Spacing and wide edge of every place closer than window where a wide line faces metal over more than run."""
    # Take the pairs from the metal's own space and notch check, not from
    # the deck's separation of metal from its wide part: that separation
    # is shielded by the wide part's own edges and so misses two wide
    # lines side by side and a notch between two wide arms.
    places = []
    pairs = metal.space_check(window, True, db.Region.Euclidian, None, run + 1, None)
    for pair in pairs.each():
        spacings = []
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([edge]) & wide).each():
                if max(run_length(part, other), run_length(other, part)) > run:
                    spacings.append((edge_distance(part, other), part))
        if spacings:
            places.append(min(spacings, key=lambda spacing: spacing[0]))
    return places


def measure_wide_rule(flat, metal, wide_source, rule):
    """Worst place of one rule, or None with what was missing."""
    half = flat.dbu_of(rule.width) // 2
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return None, f"no line wider than {rule.width:g} um"
    run = flat.dbu_of(rule.run)

    # Widen the search until a place is found, as the nearest neighbour of
    # a wide line may stand far off.
    extent = metal.bbox()
    limit = math.ceil(math.hypot(extent.width(), extent.height())) + 1
    window = flat.dbu_of(rule.space + 1.0)
    while True:
        places = wide_places(metal, wide, run, window)
        if places or window >= limit:
            break
        window = min(2 * window, limit)
    if not places:
        return None, f"no neighbour beside a line wider than {rule.width:g} um over a run above {rule.run:g} um"
    below = sum(1 for distance, _ in places if distance < flat.dbu_of(rule.space))
    return (min(places, key=lambda place: place[0]), below), None


def check_wide_metal(flat, problems, facts):
    worst_by_layer = {}
    for layer_name in WIDE_LAYERS:
        metal = flat.region(layer_name)
        if metal.is_empty():
            say(f"{layer_name}: no shapes")
            continue
        wide_source = metal - flat.region("IND") if layer_name == "TopMetal2" else metal
        for rule in (rule for rule in WIDE_RULES if rule.layer == layer_name):
            found, missing = measure_wide_rule(flat, metal, wide_source, rule)
            if found is None:
                say(f"{layer_name} {rule.name} ({rule.text()}): {missing}")
                continue
            (distance, part), below = found
            spacing = flat.um(distance)
            margin = spacing - rule.space
            centre = part.bbox().center()
            where = flat.at(centre.x, centre.y)
            say(f"{layer_name} {rule.name} ({rule.text()}): worst spacing {spacing:.3f} um near {where},"
                f" margin {margin:.3f} um")
            if below:
                problems.append(f"{layer_name} {rule.name}: {counted(below, 'place')} below {rule.space:.2f} um,"
                                f" worst spacing {spacing:.3f} um near {where}, margin {margin:.3f} um")
            if layer_name not in worst_by_layer or margin < worst_by_layer[layer_name][0]:
                worst_by_layer[layer_name] = (margin, rule.name)

    # report each layer, then the worst of all
    for layer_name, (margin, rule_name) in worst_by_layer.items():
        say(f"{layer_name}: worst wide-metal margin {margin:.3f} um ({rule_name})")
    if not worst_by_layer:
        say("wide metal: no wide line with a neighbour over a long enough run")
        facts.append("wide metal: no wide line with a neighbour over a long enough run")
        return
    layer_name, (margin, _) = min(worst_by_layer.items(), key=lambda item: item[1][0])
    facts.append(f"wide metal worst margin {margin:.3f} um on {layer_name}")


def check(path, cell_name):
    say(f"reading {path}, cell {cell_name}")
    flat = RuleCell(path, cell_name)
    problems = []
    facts = []
    check_lu_b(flat, problems, facts)
    check_wide_metal(flat, problems, facts)
    return problems, "; ".join(facts)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Measure the kit's LU.b and wide-metal spacing rules on one layout.")
    parser.add_argument("gds", help="build/gds/NAME.gds")
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args()
    main("kit_rules", arguments.cell, lambda: check(arguments.gds, arguments.cell))
