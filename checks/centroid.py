#!/usr/bin/env python3
# Common centroid check

import argparse
import itertools
import pathlib
import re
from decimal import Decimal

from common import Uncheckable, main, read_text

GRID = Decimal("0.005")
GROUP_LINE = re.compile(r"^group\s+(\S+)\s+devices\s+(\d+)\s+x\s+(-?\d+(?:\.\d+)?)\s+y\s+(-?\d+(?:\.\d+)?)$")


def read_groups(path):
    text = read_text(path, "centroid report")
    groups = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = GROUP_LINE.match(stripped)
        if not match:
            raise Uncheckable(f"{path} line {number} does not parse: {stripped}")
        name, count, x, y = match.groups()
        if name in groups:
            raise Uncheckable(f"{path} line {number}: group {name} appears twice")
        if int(count) < 1:
            raise Uncheckable(f"{path} line {number}: group {name} has no devices")
        groups[name] = (int(count), Decimal(x), Decimal(y))
    if len(groups) < 2:
        found = "no group" if not groups else "only group " + next(iter(groups))
        raise Uncheckable(f"{path} has {found}; a centroid match needs two or more groups")
    return groups


def check(path):
    print(f"centroid: reading {path}")
    groups = read_groups(path)
    for name, (count, x, y) in groups.items():
        print(f"  group {name}: {count} devices, centroid x {x} y {y} um")

    # find the worst pair, first one kept on a tie
    worst = None
    for (first, (_, x1, y1)), (second, (_, x2, y2)) in itertools.combinations(groups.items(), 2):
        offset = max(abs(x1 - x2), abs(y1 - y2))
        print(f"  {first}-{second}: {offset * 1000:.1f} nm")
        if worst is None or offset > worst[0]:
            worst = (offset, first, second)
    offset, first, second = worst
    nanometres = f"{offset * 1000:.1f} nm"
    print(f"  worst offset {nanometres} between {first} and {second} (larger of |dx| and |dy|), limit {GRID * 1000:.0f} nm")

    problems = []
    if offset > GRID:
        problems.append(f"groups {first} and {second} are {nanometres} apart (larger of |dx| and |dy|), over {GRID * 1000:.0f} nm")
    facts = f"{len(groups)} groups, worst offset {nanometres} between {first} and {second}"
    return problems, facts


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Check that all group centroids of a structure coincide.")
    parser.add_argument("report", type=pathlib.Path, help="build/reports/NAME.centroid")
    arguments = parser.parse_args()
    main("centroid", arguments.report.stem, lambda: check(arguments.report))
