#!/usr/bin/env python3
# Collector leakage of Q2 in the core

import argparse
import csv
import dataclasses
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import cell  # noqa: E402
import core  # noqa: E402
import corners  # noqa: E402
from sizing import area as built_area  # noqa: E402
from sizing import boxmethod  # noqa: E402
from sizing.__main__ import DENSITY_SOURCES  # noqa: E402
from sizing.montecarlo import monte_carlo_loop, parse_rows  # noqa: E402
from sizing.ngspice import SimulationError  # noqa: E402

GENERATOR = "studies/leakage.py (make leakage)"
RUN_DIR = ROOT / "build" / "leakage"

HOT_C = 125
TABLE_C = (-40, 27, 85, 125)
KELVIN = 273.15
BOLTZMANN_V_PER_K = 8.617333262e-5

# limits
STEP_LIMIT_MV = 1.0
DRIFT_LIMIT_PPM = 40.0
HAND_TOLERANCE = 0.20

# a sweep against a pull at the same point
SWEEP_TOLERANCE_MV = 0.05
CELL_TOLERANCE_A = 1e-12
GMIN_S = 1e-12
RELTOL = ".option reltol=1e-4"

# feed mismatch run
SEEDS = 40
MISMATCH_CORNER = "tt"

PASS = 0
FAIL = 1
UNCHECKABLE = 2

TABLE_FIELDS = ("attempt", "corner", "celsius", "figure", "value")

# npn groups of the core by instance name, and the meters of the study's copy
NPN_GROUPS = {"Q1": "q1", "Q2A": "q2", "Q2B": "q2", "FEED_CELLS": "feed"}
EMITTER_METERS = {"q2ea": "Vemitter_a", "q2eb": "Vemitter_b"}
FEED_GROUPS = {"q2": "FEED_Q2", "q1": "FEED_Q1"}
FEED_KEYS = ("cells", "diode", "q2", "q1")

# misses that keep an attempt from meeting the limits, by kind
MISS_KINDS = {
    "bench": "the corner bench misses (VCE of Q2, saturation or Ip)",
    "cells": "the feed cells miss KCL",
    "apart": "the sweep leaves the pulls",
}

# Each attempt's feed and its change of strips against the sizing dict. A
# feed cell with its base and emitter on the substrate leaks about 13 % more
# than a Q2 unit at 125 C, so attempt 3 takes 14 cells in place of 16.
ATTEMPTS = {
    0: (None, {}),
    1: ({"cells": 16, "diode": 1, "q2": 8}, {}),
    2: ({"cells": 16, "diode": 1, "q2": 8, "q1": 1}, {}),
    3: ({"cells": 14, "diode": 1, "q2": 8, "q1": 1}, {}),
}
FEED_UNIT = ("4", "20")
STRIP_KEYS = ("r2", "r3", "rn")


class StudyError(RuntimeError):
    pass


def say(message):
    print(f"leakage: {message}", flush=True)


# attempts and their cost

@dataclass
class Attempt:
    number: int
    counts: core.Counts
    strips: int

    @property
    def cells(self):
        return (self.counts.feed or {}).get("cells", 0)

    @property
    def pmos(self):
        return sum(units for name, units in (self.counts.feed or {}).items() if name != "cells")


def attempts(base, chosen=None):
    """The core's Counts of each attempt on the sizing dict's core."""
    if base.feed:
        raise StudyError(f"the sizing dict already holds a feed {base.feed}; the attempts add their own")
    found = []
    for number, (feed, strips) in ATTEMPTS.items():
        if chosen is not None and number not in chosen:
            continue
        changes = {key: getattr(base, key) + step for key, step in strips.items()}
        found.append(Attempt(number, dataclasses.replace(base, feed=feed, feed_unit=FEED_UNIT if feed else None,
                                                         **changes), sum(strips.values())))
    return found


def leaf_areas(feed_unit):
    """um2 a leaf of the npn, the pmos feed unit and the strip, from the built structures the sizing uses."""
    areas = {}
    for kind in ("npn", "pmos", "rppd"):
        try:
            density = built_area.density(*(built_area.built(name) for name in DENSITY_SOURCES[kind]))
        except built_area.AreaError as error:
            raise StudyError(f"cannot read the {kind} area a leaf: {error}; run make structures")
        areas[kind] = density.leaf_um2
        if kind == "pmos" and density.unit != "w {} l {}".format(*feed_unit):
            raise StudyError(f"the pmos area a leaf is of unit {density.unit}, not of the feed's "
                             "w {} l {}".format(*feed_unit))
    return areas


# study copy of the core

def study_text(counts, leakage):
    """The core with a 0 V meter in every npn group's substrate, Q2's emitters,
    the feed cells and the tops of R2 and R3. With leakage off, every npn's
    substrate is tied to its collector."""
    lines = []
    groups = set()
    tops = 0
    npn_model = core.NPN_UNIT.split()[0]
    for line in core.core_text(counts).splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == npn_model:
            group = NPN_GROUPS.get(re.sub(r"_[0-9]+$", "", words[0][1:]))
            if group is None:
                raise StudyError(f"the core holds an npn {words[0]} of no known group")
            collector, base, emitter, substrate = words[1:5]
            if substrate != "0":
                raise StudyError(f"{words[0]} has its substrate on {substrate}, not on ground")
            if emitter in EMITTER_METERS:
                emitter += "_meter"
            if group == "feed":
                collector = "feed_cells"
                base = emitter = "feed_be" if leakage else collector
            substrate = f"sub_{group}" if leakage else collector
            groups.add(group)
            line = cool(" ".join([words[0], collector, base, emitter, substrate, *words[5:]]))
        elif words[:2] in (["XR2_1", "vref"], ["XR3_1", "mid"]):
            tops += 1
            line = " ".join([words[0], f"{words[0][1:3].lower()}_meter", *words[2:]])
        lines.append(line)
    if tops != 2 or not {"q1", "q2"} <= groups:
        raise StudyError("the core has no R2 strip on vref or R3 strip on mid, or no Q1 or Q2 units")

    # At ngspice's default reltol of 1e-3, a pull and a sweep at the same
    # point differ by up to 0.3 mV in VREF; at 1e-4 they agree within 1 uV.
    lines += ["* meters", RELTOL]
    lines += [f"{source} {node}_meter {node} 0" for node, source in EMITTER_METERS.items()]
    lines += ["Vr2 vref r2_meter 0", "Vr3 mid r3_meter 0"]
    if "feed" in groups:
        lines.append("Vcells feed feed_cells 0")
    if leakage:
        lines += [f"Vsub_{group} sub_{group} 0 0" for group in sorted(groups)]
        if "feed" in groups:
            lines.append("Vcells_be feed_be 0 0")
    return "\n".join(lines) + "\n"


def cool(line):
    """An npn unit without self-heating.

    With self-heating on, ngspice's VBIC reports a NaN in its temperature
    limit, and in a sweep from -40 C the feed diode carries 1.70 nA at 125 C
    where the cells' substrates return 1.40 nA, which puts VREF 1.3 mV low.
    At the core's few nW a unit the heating is below 1 mK, so the study
    turns it off in every unit.
    """
    return line + " selft=0"


def feed_lines(counts):
    lines = [line for line in core.core_text(counts).splitlines() if line.startswith("XFEED_")]
    return [cool(line) if line.startswith("XFEED_CELLS_") else line for line in lines]


def cell_misses(vectors, where):
    """Points where the feed cells take more current than their substrates,
    bases and emitters return."""
    if "i(vcells)" not in vectors:
        return []
    taken = corners.vector(vectors, "i(vcells)", where)
    returned = corners.vector(vectors, "i(vsub_feed)", where) + corners.vector(vectors, "i(vcells_be)", where)
    apart = abs(taken - returned)
    bad = apart > CELL_TOLERANCE_A + 0.01 * abs(returned)
    if not bad.any():
        return []
    worst = int(apart.argmax())
    return [f"{where}: the feed cells take {taken[worst] * 1e12:.2f} pA and their substrates, bases and "
            f"emitters return {returned[worst] * 1e12:.2f} pA at {int(bad.sum())} points"]


# runs

def fresh(folder, counts, corner, celsius, netlist, leakage):
    folder = corners.fresh(folder, counts, corner, celsius, netlist)
    (folder / "core.inc").write_text(study_text(counts, leakage))
    return folder


def group_saves(all_devices, group):
    return [device.parameter("ids") for device in all_devices if device.group == group]


def meter_saves(counts, leakage):
    saves = ["v(vref)", "v(mid)", "v(q1)", "v(q2c)", "v(q2ea)", "v(q2eb)", "i(vdd)", "i(vr2)", "i(vr3)",
             "i(vemitter_a)", "i(vemitter_b)"]
    if leakage:
        saves += ["i(vsub_q1)", "i(vsub_q2)"]
        saves += ["i(vsub_feed)", "i(vcells_be)", "i(vcells)"] if (counts.feed or {}).get("cells") else []
    return saves


@dataclass
class Hot:
    """The core at a pull's last point."""
    vref: float
    q1: float
    q2c: float
    dvbe: float
    leak_q1: float
    leak_q2: float
    r2_r3: float
    feed_q2: float
    feed_q1: float


def read_hot(vectors, all_devices, leakage, where):
    last = corners.pulled(vectors, where)

    def value(name):
        return float(corners.vector(last, name, where))

    def group(name):
        return sum(value(device.parameter("ids")) for device in all_devices if device.group == name)

    return Hot(vref=value("v(vref)"), q1=value("v(q1)"), q2c=value("v(q2c)"),
               dvbe=(value("v(q2ea)") + value("v(q2eb)")) / 2,
               leak_q1=value("i(vsub_q1)") if leakage else 0.0, leak_q2=value("i(vsub_q2)") if leakage else 0.0,
               r2_r3=(value("v(vref)") - value("v(mid)")) / value("i(vr2)") + value("v(mid)") / value("i(vr3)"),
               feed_q2=abs(group(FEED_GROUPS["q2"])), feed_q1=abs(group(FEED_GROUPS["q1"])))


def pull(folder, counts, corner, celsius, netlist, all_devices, leakage):
    """A pull to the operating state; its last point as read by the corner bench and by the study."""
    folder = fresh(folder, counts, corner, celsius, netlist, leakage)
    vectors = corners.simulate(folder, corners.pull_deck(all_devices))
    return vectors, read_hot(vectors, all_devices, leakage, folder), folder


@dataclass
class Leakage:
    """Leakage and Q2's bias over the sweep, at the table's temperatures."""
    q2: dict
    q1: dict
    q1_volts: dict
    q2_emitter: dict


def sweep(folder, counts, corner, netlist, all_devices, nodeset):
    """The corner bench's sweep with the study's meters, but from -40 up to 125 C.

    Swept down from 125 C, the feed cells at some corners take about 0.3 nA
    at their terminals once their substrates return only 44 pA, and VREF
    reads up to 1.2 mV below a pull at the same point. The sweep therefore
    rises from a nodeset at -40 C.
    """
    folder = fresh(folder, counts, corner, corners.COLD_C, netlist, True)
    (folder / "nodeset.inc").write_text(nodeset)
    saves = ["v(vref)", "v(q1)", "v(ipline)", "i(vdd)", "i(viref)"] + group_saves(all_devices, corners.IP_GROUP)
    saves += [name for name in meter_saves(counts, True) if name not in saves]
    text = corners.deck("Whole core over temperature, with leakage meters", f"dc temp {corners.COLD_C} {HOT_C} 1",
                        saves, nodeset=True)
    vectors = corners.simulate(folder, text)
    temperatures = corners.vector(vectors, "temp-sweep", folder)
    found = corners.grid_misses(temperatures)
    if found:
        raise StudyError(f"{folder}: {found[0]}")

    def at(name):
        values = corners.vector(vectors, name, folder)
        return {celsius: corners.value_at(temperatures, values, celsius) for celsius in TABLE_C}

    emitters = {name: at(f"i(vemitter_{name})") for name in ("a", "b")}
    leakage = Leakage(q2=at("i(vsub_q2)"), q1=at("i(vsub_q1)"), q1_volts=at("v(q1)"),
                      q2_emitter={celsius: emitters["a"][celsius] + emitters["b"][celsius] for celsius in TABLE_C})
    return corners.read_sweep(vectors, all_devices, corner, folder), leakage, vectors


def unit_deck(volts, amps):
    return "\n".join([
        "* One npn13G2 unit biased as a Q2 unit of the core",
        ".include corner.inc",
        RELTOL,
        f"Vbias top 0 {volts:.9g}",
        f"Iemitter emitter 0 {amps:.9g}",
        cool(f"XQ top top emitter sub {core.NPN_UNIT}"),
        "Vsub sub 0 0",
        ".save all",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        "write bench.raw",
        ".endc",
        ".end",
    ]) + "\n"


def lone_unit(folder, corner, celsius, volts, amps):
    """Substrate current of one unit, collector and base at volts, emitter fed amps."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "corner.inc").write_text(core.corner_text(corner, celsius))
    shutil.copy(cell.SPICEINIT, folder / ".spiceinit")
    vectors = corners.simulate(folder, unit_deck(volts, amps))
    return float(corners.vector(vectors, "i(vsub)", folder)[0])


def feed_mismatch(folder, counts, q2c_volts, q1_volts, seeds=SEEDS):
    """Current of the feed's copies into q2c and q1 over the seeds, the feed
    alone with its drains held where the core holds them."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(cell.SPICEINIT, folder / ".spiceinit")
    seeds = list(range(1, seeds + 1))
    lines = [f"* Leakage feed alone at {MISMATCH_CORNER} and {HOT_C} C, kit mismatch",
             *core.corner_text(MISMATCH_CORNER, HOT_C, mismatch=True).splitlines(), RELTOL,
             "Vdd vdd 0 3.3", f"Vq2c q2c 0 {q2c_volts:.9g}", f"Vq1 q1 0 {q1_volts:.9g}",
             *feed_lines(counts),
             ".control",
             "set num_threads=1",
             *monte_carlo_loop(seeds, ["op", "let into_q2c = i(vq2c)", "let into_q1 = i(vq1)"], "feed.result",
                               ["into_q2c", "into_q1"]),
             ".endc",
             ".end"]
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "bench.txt").write_text(log)
    found = corners.complaints(log)
    if result.returncode != 0 or found:
        raise StudyError(f"{folder}: ngspice failed: {(found or ['exit ' + str(result.returncode)])[0]}")
    path = folder / "feed.result"
    if not path.is_file():
        raise StudyError(f"{folder}: ngspice wrote no feed.result")
    try:
        rows = parse_rows(path.read_text().splitlines(), seeds, 2, folder)
    except SimulationError as error:
        raise StudyError(str(error))
    return [row[0] for row in rows], [row[1] for row in rows]


# hand model

def thermal_volts(celsius):
    return BOLTZMANN_V_PER_K * (celsius + KELVIN)


def line_rise(leak_q2, leak_q1, vt, dvbe):
    """Rise of the Ip line's current for the leakage of Q2 and of Q1."""
    return leak_q2 + vt / dvbe * (leak_q2 - leak_q1)


def ratio(measured, expected, what):
    if not (math.isfinite(measured) and math.isfinite(expected)) or expected == 0:
        raise StudyError(f"{what}: {measured:g} against {expected:g} gives no ratio")
    return measured / expected


def within(value):
    return abs(value - 1) <= HAND_TOLERANCE


def worst(values):
    """The corner of the greatest value; a tie goes to the corner named first in the kit's order."""
    if not values:
        raise StudyError("no corner to pick from")
    order = list(core.CORNERS)
    return max(values, key=lambda corner: (values[corner], -order.index(corner)))


def feed_sigma_mv(into_q2c, into_q1, vt_over_dvbe, step_per_na):
    """sigma of VREF from the feed's own mismatch: each seed's currents as a rise of the Ip line."""
    if len(into_q2c) < 2 or len(into_q2c) != len(into_q1):
        raise StudyError(f"{len(into_q2c)} and {len(into_q1)} seeds give no sigma")
    errors = [step_per_na * (vt_over_dvbe * q1 - (1 + vt_over_dvbe) * q2) * 1e9
              for q2, q1 in zip(into_q2c, into_q1)]
    return statistics.stdev(errors)


# table

def row(attempt, corner, celsius, figure, value):
    return {"attempt": attempt, "corner": corner, "celsius": "" if celsius is None else celsius,
            "figure": figure, "value": f"{value:.6g}"}


def write_table(path, rows, stamp):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {GENERATOR}; core {stamp}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=TABLE_FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    """Figures of a recorded table by (attempt, corner, celsius, figure), and its core."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read the table {path}: {error}")
    found = re.match(r"^# written by .*; core ([0-9a-f]{12}); do not edit$", lines[0]) if lines else None
    if not found:
        raise StudyError(f"{path} does not begin with the line that names its core")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != TABLE_FIELDS:
        raise StudyError(f"{path} does not have the columns {','.join(TABLE_FIELDS)}")
    figures = {}
    for number, entry in enumerate(reader, start=3):
        if None in entry or None in entry.values():
            raise StudyError(f"{path} line {number} does not have five fields")
        try:
            attempt = int(entry["attempt"])
            celsius = int(entry["celsius"]) if entry["celsius"] else None
            value = float(entry["value"])
        except ValueError:
            raise StudyError(f"{path} line {number} does not parse: {','.join(entry.values())}")
        if not math.isfinite(value):
            raise StudyError(f"{path} line {number} holds {entry['value']}, not a finite number")
        key = (attempt, entry["corner"], celsius, entry["figure"])
        if key in figures:
            raise StudyError(f"{path} line {number} repeats {key}")
        figures[key] = value
    return figures, found.group(1)


def figure(figures, attempt, corner, celsius, name):
    key = (attempt, corner, celsius, name)
    if key not in figures:
        raise StudyError(f"the table has no {name} of attempt {attempt}" + (f" at {corner}" if corner else "")
                         + (f" and {celsius} C" if celsius is not None else ""))
    return figures[key]


# judgement

@dataclass
class Hand:
    corner: str
    leak_q2_na: float
    units_na: float
    units_ratio: float
    vt_over_dvbe: float
    a_r23_kohm: float
    step_mv: float
    hand_mv: float
    step_ratio: float


@dataclass
class Verdict:
    number: int
    misses: list
    worst_step: str
    worst_drift: str


@dataclass
class Judgement:
    hands: list
    verdicts: list
    failed: list

    @property
    def meeting(self):
        return [verdict.number for verdict in self.verdicts if not verdict.misses]


def hand_comparisons(figures):
    hands = []
    units = figure(figures, 0, "", None, "q2_units")
    for corner in core.CORNERS:
        leak_q2 = figure(figures, 0, corner, HOT_C, "hot_q2_leak_na")
        leak_q1 = figure(figures, 0, corner, HOT_C, "hot_q1_leak_na")
        lone = figure(figures, 0, corner, HOT_C, "unit_leak_pa") * 1e-3
        vt = figure(figures, 0, corner, HOT_C, "vt_mv")
        dvbe = figure(figures, 0, corner, HOT_C, "dvbe_mv")
        if dvbe <= 0:
            raise StudyError(f"ΔVBE of attempt 0 at {corner} is {dvbe:g} mV, not above zero")
        a_r23 = figure(figures, 0, corner, HOT_C, "a_r23_kohm")
        step = figure(figures, 0, corner, HOT_C, "step_mv")
        hand = line_rise(leak_q2, leak_q1, vt, dvbe) * a_r23 * 1e-3
        hands.append(Hand(corner, leak_q2, units * lone, ratio(leak_q2, units * lone, f"Q2's leakage at {corner}"),
                          vt / dvbe, a_r23, step, hand, ratio(step, hand, f"the VREF step at {corner}")))
    return hands


def attempt_verdict(figures, number):
    steps = {corner: abs(figure(figures, number, corner, HOT_C, "step_mv")) for corner in core.CORNERS}
    drifts = {corner: figure(figures, number, corner, None, "drift_ppm") for corner in core.CORNERS}
    misses = []
    for corner in core.CORNERS:
        if steps[corner] > STEP_LIMIT_MV:
            misses.append(f"VREF at 125 C moves {steps[corner]:.3f} mV at {corner}, over {STEP_LIMIT_MV:g} mV")
        if drifts[corner] > DRIFT_LIMIT_PPM:
            misses.append(f"box drift {drifts[corner]:.2f} ppm/C at {corner}, over {DRIFT_LIMIT_PPM:g} ppm/C")
        for kind, text in MISS_KINDS.items():
            count = figure(figures, number, corner, None, f"{kind}_misses")
            if count:
                misses.append(f"{text} at {corner} ({count:g})")
    return Verdict(number, misses, worst(steps), worst(drifts))


def judge(figures):
    """Hand comparisons of the drawn core and the verdict of every attempt in the table."""
    hands = hand_comparisons(figures)
    failed = []
    for hand in hands:
        if not within(hand.units_ratio):
            failed.append(f"Q2's leakage at {hand.corner} is {hand.units_ratio:.3f} of the units' sum")
        if not within(hand.step_ratio):
            failed.append(f"the VREF step at {hand.corner} is {hand.step_ratio:.3f} of the hand figure")
    numbers = sorted({key[0] for key in figures})
    if 0 not in numbers or len(numbers) < 2:
        raise StudyError(f"the table holds attempts {numbers}, not the drawn core and one or more feeds")
    return Judgement(hands, [attempt_verdict(figures, number) for number in numbers], failed)


# report page

def table_text(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text)


def check_text(figures, number, corner):
    found = [f"{kind} {figure(figures, number, corner, None, f'{kind}_misses'):g}" for kind in MISS_KINDS
             if figure(figures, number, corner, None, f"{kind}_misses")]
    return ", ".join(found) or "none"


def change_text(figures, number):
    """What an attempt's feed is, from its counts in the table."""
    cells, diode, q2, q1 = (figure(figures, number, "", None, f"feed_{name}") for name in FEED_KEYS)
    if not cells:
        text = "no feed"
    else:
        text = f"{cells:g} cells into a pmos diode of {diode:g}, copied {q2:g} into q2c"
        text += f" and {q1:g} into q1" if q1 else " alone"
    for key in STRIP_KEYS:
        strips = figure(figures, number, "", None, f"{key}_strips")
        if strips != figure(figures, 0, "", None, f"{key}_strips"):
            text += f", {key.upper()} of {strips:g} strips"
    return text


def tilt_text(figures, numbers):
    """How VREF of the feed of the sizing dict leans, from its sweeps."""
    if 2 not in numbers:
        return []
    tilt = {corner: (figure(figures, 2, corner, HOT_C, "vref_v") - figure(figures, 2, corner, corners.COLD_C, "vref_v"))
            * 1e3 for corner in core.CORNERS}
    falling = [corner for corner, value in tilt.items() if value < 0]
    text = (f"With the leakage closed by the feed of attempt 2, VREF at 125 C lies below VREF at −40 C at "
            f"{len(falling)} of the {len(tilt)} corners, by {min(tilt.values()):+.2f} to {max(tilt.values()):+.2f} mV.")
    return [text, ""]


def added_strips(figures, number):
    return sum(figure(figures, number, "", None, f"{key}_strips") - figure(figures, 0, "", None, f"{key}_strips")
               for key in STRIP_KEYS)


def render(figures, stamp, judgement, table_name="doc/core_leakage.csv"):
    numbers = [verdict.number for verdict in judgement.verdicts]
    units = figure(figures, 0, "", None, "q2_units")
    lines = [
        "# Q2's collector leakage in the core",
        "",
        "Q2's collector-to-substrate junction leaks from `q2c`. MP2 supplies that current, so every copy on the "
        "Ip line carries it, and the line's current rises by Ileak2 + (VT / ΔVBE) (Ileak2 − Ileak1). VREF rises by "
        "that times a (R2 + R3), where a is the a copy's units over MP2's. A leakage feed closes the path. Unused "
        "npn13G2 units with the collector on `feed` and base and emitter on ground leak into a pmos 4/20 diode, and its copies "
        "supply the leakage into `q2c` (and `q1`) from outside the core mirror, so MP2 carries only Q2's collector "
        "current.",
        "",
        f"This page and `{table_name}` are written by `studies/leakage.py` (`make leakage`) from one run on core "
        f"{stamp}, with kit devices for the whole core, the drawn A2 and a 3.3 V supply. Do not edit them by hand.",
        "",
        "## Leakage",
        "",
        "The leakage is the current out of the substrate pins, read through 0 V sources in the study's own copy of "
        "the drawn core (attempt 0, no feed) over its temperature sweep. The lone unit is one npn13G2 in a run of "
        "its own, with its collector and base at V(q1) of that sweep and its emitter fed Q2's emitter current per "
        "unit, at the same corner and temperature. The last column is ngspice's gmin of 1 pS times that V(q1). "
        "Where the lone unit's current is close to it, the junction's own leakage is below what the simulator "
        "resolves.",
        "",
    ]
    rows = []
    for corner in core.CORNERS:
        for celsius in TABLE_C:
            leak_q2 = figure(figures, 0, corner, celsius, "q2_leak_na")
            rows.append([corner, str(celsius), f"{figure(figures, 0, corner, celsius, 'unit_leak_pa'):.3g}",
                         f"{leak_q2:.4g}", f"{leak_q2 / units * 1e3:.3g}",
                         f"{figure(figures, 0, corner, celsius, 'q1_leak_na'):.4g}",
                         f"{figure(figures, 0, corner, celsius, 'unit_bias_v') * GMIN_S * 1e12:.3f}"])
    lines += [table_text(["Corner", "T (C)", "One unit (pA)", "Q2 in the core (nA)", "Q2 a unit (pA)",
                          "Q1 in the core (nA)", "gmin × V(q1) (pA)"], rows), ""]

    lines += [
        "## Hand comparisons",
        "",
        "Both comparisons take the drawn core's pull to 125 C, with VT = kT/q and ΔVBE the voltage on Q2's "
        f"emitters. Q2's leakage is held against {units:g} times that of the lone unit, and the VREF step against "
        "(Ileak2 + (VT / ΔVBE) (Ileak2 − Ileak1)) a (R2 + R3), with R2 and R3 each read as its voltage over its "
        f"current. Each must agree within {HAND_TOLERANCE * 100:g} %.",
        "",
        table_text(["Corner", "Q2 in the core (nA)", f"{units:g} units (nA)", "Ratio", "VT / ΔVBE",
                    "a (R2 + R3) (kΩ)", "VREF step (mV)", "By hand (mV)", "Ratio"],
                   [[hand.corner, f"{hand.leak_q2_na:.3f}", f"{hand.units_na:.3f}", f"{hand.units_ratio:.3f}",
                     f"{hand.vt_over_dvbe:.4f}", f"{hand.a_r23_kohm:.1f}", f"{hand.step_mv:+.3f}",
                     f"{hand.hand_mv:+.3f}", f"{hand.step_ratio:.3f}"] for hand in judgement.hands]),
        "",
        f"Every comparison is within {HAND_TOLERANCE * 100:g} %." if not judgement.failed else
        f"Outside {HAND_TOLERANCE * 100:g} %: " + "; ".join(judgement.failed) + ".",
        "",
    ]

    leaves = {kind: figure(figures, 0, "", None, f"{kind}_leaf_um2") for kind in ("npn", "pmos", "rppd")}
    per_na = figure(figures, 0, MISMATCH_CORNER, HOT_C, "step_per_na_mv")
    lines += [
        "## Attempts",
        "",
        "Each attempt changes the feed in the core's counts. The step is VREF at "
        "125 C with the leakage junctions less VREF with every npn's substrate tied to its collector, the feed "
        "cells included, each from a pull of its own.",
        "",
        table_text(["Attempt", "Change", "npn units", "pmos 4/20 units", "Strips", "Area (um2)",
                    "sigma of the feed (mV)"],
                   [[str(number), change_text(figures, number), f"{figure(figures, number, '', None, 'feed_cells'):g}",
                     f"{sum(figure(figures, number, '', None, f'feed_{name}') for name in FEED_KEYS[1:]):g}",
                     f"{added_strips(figures, number):+g}",
                     f"{figure(figures, number, '', None, 'area_um2'):.0f}",
                     f"{figure(figures, number, '', None, 'sigma_mv'):.3f}"] for number in numbers]),
        "",
        f"The area counts the added leaves only, at {leaves['npn']:.2f} um2 an npn leaf, {leaves['pmos']:.2f} um2 "
        f"a pmos 4/20 leaf and {leaves['rppd']:.2f} um2 a strip, from the built structures that the sizing takes "
        "its areas from. Rings, dummies and routing are not counted. The sigma comes from a "
        f"{SEEDS}-seed Monte Carlo of the feed alone at {MISMATCH_CORNER} and {HOT_C} C with the kit's mismatch "
        "libraries, its copies' drains held at the drawn core's V(q2c) and V(q1). Each seed's currents into q2c "
        "(F2) and q1 (F1) are taken as a rise of the Ip line, (VT / ΔVBE) F1 − (1 + VT / ΔVBE) F2, times the drawn "
        f"core's VREF step per nA of that rise ({per_na:.4f} mV/nA at {MISMATCH_CORNER} and {HOT_C} C).",
        "",
        "The box drift and the supply come from the corner bench's temperature sweep and checks "
        "(`benches/corners.py`) on a copy of the attempt's core with the study's meters, with three changes. The "
        "sweep rises from −40 C, from a nodeset of the drawn core's pull at −40 C, because in a sweep down from "
        "125 C the feed cells pass current at their terminals that their substrates do not return. Every npn "
        "unit has self-heating turned off, because with it on the same happens in a rising sweep. ngspice's "
        "reltol is 1e-4, because at its default of 1e-3 a pull and a sweep at the same point differ by up to "
        "0.3 mV. The misses column counts "
        "three kinds of miss: the corner bench's own (Ip below half its 27 C value, VCE of Q2, saturation at "
        "125 C), a feed cell whose collector current differs from what its substrate, base and emitter return "
        "by more than "
        f"{CELL_TOLERANCE_A * 1e12:g} pA and 1 %, and a sweep that leaves a pull at the same point by more than "
        f"{SWEEP_TOLERANCE_MV:g} mV. An attempt with any miss does not meet the limits.",
        "",
    ]
    rows = []
    for number in numbers:
        for corner in core.CORNERS:
            def at(name, celsius=HOT_C):
                return figure(figures, number, corner, celsius, name)
            rows.append([str(number), corner, f"{at('vref_on_v'):.5f}", f"{at('vref_off_v'):.5f}",
                         f"{at('step_mv'):+.3f}", f"{at('drift_ppm', None):.2f}", f"{at('supply_ua'):.3f}",
                         f"{at('feed_q2c_na'):.3f} / {at('feed_q1_na'):.3f}", check_text(figures, number, corner)])
    lines += [table_text(["Attempt", "Corner", "VREF at 125 C (V)", "Leakage held off (V)", "Step (mV)",
                          "Box drift (ppm/C)", "Supply at 125 C (uA)", "Feed into q2c / q1 at 125 C (nA)",
                          "Misses"], rows), ""]

    rows = []
    for verdict in judgement.verdicts:
        step = figure(figures, verdict.number, verdict.worst_step, HOT_C, "step_mv")
        drift = figure(figures, verdict.number, verdict.worst_drift, None, "drift_ppm")
        rows.append([str(verdict.number), f"{step:+.3f} ({verdict.worst_step})",
                     f"{drift:.2f} ({verdict.worst_drift})", "meets" if not verdict.misses else "misses"])
    lines += [table_text(["Attempt", "Largest step (mV)", "Worst box drift (ppm/C)", "Limits"], rows), ""]

    lines += tilt_text(figures, numbers)
    limits = (f"at every corner VREF at 125 C moves by at most {STEP_LIMIT_MV:g} mV between the runs with and "
              f"without the leakage junctions, and the box drift is at most {DRIFT_LIMIT_PPM:g} ppm/C")
    meeting = judgement.meeting
    if meeting:
        lines.append(f"Attempt{'s' if len(meeting) > 1 else ''} {', '.join(map(str, meeting))} "
                     f"meet{'' if len(meeting) > 1 else 's'} the limits: {limits}.")
        verdict = next(verdict for verdict in judgement.verdicts if verdict.number == meeting[0])
        drift = figure(figures, verdict.number, verdict.worst_drift, None, "drift_ppm")
        lines += ["", f"Worst box drift: {drift:.2f} ppm/C at {verdict.worst_drift} (attempt {verdict.number}, "
                  "make leakage)."]
    else:
        lines.append(f"No attempt meets the limits: {limits}.")
    lines += [
        "",
        "## Running the study",
        "",
        "```",
        "make leakage",
        "```",
        "",
        "The study runs at most two ngspice processes at a time, each with one thread, in a folder of its own under "
        "`build/leakage`. It exits 1 when a hand comparison is outside 20 % or no attempt meets the limits, and 2 "
        "when it cannot check: ngspice fails, a vector or figure is missing, or a value does not parse. "
        "`studies/leakage.py --judge doc/core_leakage.csv` judges the recorded table again without a run.",
        "",
    ]
    return "\n".join(lines)


def finish(figures, stamp, doc):
    """Judge a table, write its page and give the exit status."""
    judgement = judge(figures)
    for hand in judgement.hands:
        say(f"{hand.corner:18s} Q2 {hand.leak_q2_na:.3f} nA against {hand.units_na:.3f} nA of the units "
            f"({hand.units_ratio:.3f}); step {hand.step_mv:+.3f} mV against {hand.hand_mv:+.3f} mV by hand "
            f"({hand.step_ratio:.3f})")
    for verdict in judgement.verdicts:
        say(f"attempt {verdict.number}: largest step at {verdict.worst_step}, worst drift at {verdict.worst_drift}; "
            + ("meets the limits" if not verdict.misses else "misses: " + "; ".join(verdict.misses)))
    if doc:
        pathlib.Path(doc).write_text(render(figures, stamp, judgement))
        say(f"wrote {doc}")
    if judgement.failed:
        say("FAIL outside 20 %: " + "; ".join(judgement.failed))
        return FAIL
    if not judgement.meeting:
        say("FAIL no attempt meets the limits")
        return FAIL
    say(f"pass: attempt {', '.join(map(str, judgement.meeting))} meets the limits at every corner")
    return PASS


# study runs

@dataclass
class CornerRun:
    number: int
    corner: str
    on: Hot
    off: Hot
    drift: float
    supply: float
    apart: float
    misses: dict
    leakage: Leakage
    cold: str
    vref: dict
    lone: dict = None


def run_corner(attempt, corner, run_dir, netlist, a2_text, vce_max, cold=None):
    """Pulls at 125 C with the leakage on and held off, and the sweep from the
    nodeset of the drawn core's pull at -40 C. For the drawn core, that pull,
    the table's points of the sweep and the lone unit."""
    counts = attempt.counts
    base = pathlib.Path(run_dir) / f"attempt_{attempt.number}" / corner
    all_devices = corners.devices(core.core_text(counts), a2_text)
    name = f"attempt {attempt.number} {corner}"

    # pulls at 125 C
    vectors, on, folder = pull(base / f"pull_{HOT_C}", counts, corner, HOT_C, netlist, all_devices, True)
    point = corners.read_point(vectors, all_devices, corner, HOT_C, folder)
    misses = {"cells": cell_misses(vectors, folder),
              "bench": [f"{HOT_C} C: {text}" for text in corners.point_misses(point, vce_max)]}
    _, off, _ = pull(base / "held_off", counts, corner, HOT_C, netlist, all_devices, False)
    say(f"{name}: VREF at {HOT_C} C {on.vref:.5f} V, held off {off.vref:.5f} V, "
        f"step {(on.vref - off.vref) * 1e3:+.3f} mV")

    # drawn core's pull at -40 C
    pulls = {HOT_C: on}
    if cold is None:
        vectors, pulls[corners.COLD_C], folder = pull(base / f"pull_{corners.COLD_C}", counts, corner,
                                                      corners.COLD_C, netlist, all_devices, True)
        cold = corners.nodeset_text(vectors, folder / "bench.raw")

    # sweep, checked against the pulls
    swept, leakage, vectors = sweep(base / "sweep", counts, corner, netlist, all_devices, cold)
    misses["cells"] += cell_misses(vectors, base / "sweep")
    misses["bench"] += corners.sweep_misses(swept.temperatures, swept.ip)
    apart = max(abs(corners.value_at(swept.temperatures, swept.vref, celsius) - hot.vref)
                for celsius, hot in pulls.items())
    misses["apart"] = [f"the sweep leaves the pulls by {apart * 1e3:.3f} mV"] if apart * 1e3 > SWEEP_TOLERANCE_MV else []
    drift = boxmethod.drift_ppm(swept.temperatures, swept.vref)
    supply = corners.value_at(swept.temperatures, swept.supply, HOT_C)
    found = [text for texts in misses.values() for text in texts]
    say(f"{name}: box drift {drift:.2f} ppm/C, supply at {HOT_C} C {supply * 1e6:.3f} uA, sweep within "
        f"{apart * 1e3:.3f} mV of the pulls" + ("; misses: " + "; ".join(found[:3]) if found else ""))
    vref = {celsius: corners.value_at(swept.temperatures, swept.vref, celsius) for celsius in TABLE_C}
    result = CornerRun(attempt.number, corner, on, off, drift, supply, apart, misses, leakage, cold, vref)
    if attempt.number != 0:
        return result

    # lone unit biased as a Q2 unit
    units = counts.n * counts.m
    result.lone = {}
    for celsius in TABLE_C:
        volts = leakage.q1_volts[celsius]
        amps = leakage.q2_emitter[celsius] / units
        result.lone[celsius] = lone_unit(base / f"unit_{celsius}", corner, celsius, volts, amps)
    say(f"{name}: Q2 leaks {leakage.q2[HOT_C] * 1e9:.3f} nA at {HOT_C} C, one unit {result.lone[HOT_C] * 1e12:.2f} pA")
    return result


def corner_rows(run, a_weight):
    number, corner = run.number, run.corner
    rows = [row(number, corner, HOT_C, "vref_on_v", run.on.vref),
            row(number, corner, HOT_C, "vref_off_v", run.off.vref),
            row(number, corner, HOT_C, "step_mv", (run.on.vref - run.off.vref) * 1e3),
            row(number, corner, HOT_C, "supply_ua", run.supply * 1e6),
            row(number, corner, HOT_C, "feed_q2c_na", run.on.feed_q2 * 1e9),
            row(number, corner, HOT_C, "feed_q1_na", run.on.feed_q1 * 1e9),
            row(number, corner, HOT_C, "q2_leak_na", run.leakage.q2[HOT_C] * 1e9),
            row(number, corner, None, "drift_ppm", run.drift),
            row(number, corner, None, "sweep_apart_mv", run.apart * 1e3)]
    rows += [row(number, corner, celsius, "vref_v", value) for celsius, value in run.vref.items()]
    rows += [row(number, corner, None, f"{kind}_misses", len(texts)) for kind, texts in run.misses.items()]
    if run.lone is None:
        return rows
    rows += [row(0, corner, HOT_C, "hot_q2_leak_na", run.on.leak_q2 * 1e9),
             row(0, corner, HOT_C, "hot_q1_leak_na", run.on.leak_q1 * 1e9),
             row(0, corner, HOT_C, "vt_mv", thermal_volts(HOT_C) * 1e3),
             row(0, corner, HOT_C, "dvbe_mv", run.on.dvbe * 1e3),
             row(0, corner, HOT_C, "a_r23_kohm", a_weight * run.on.r2_r3 * 1e-3)]
    for celsius in TABLE_C:
        if celsius != HOT_C:
            rows.append(row(0, corner, celsius, "q2_leak_na", run.leakage.q2[celsius] * 1e9))
        rows += [row(0, corner, celsius, "q1_leak_na", run.leakage.q1[celsius] * 1e9),
                 row(0, corner, celsius, "unit_leak_pa", run.lone[celsius] * 1e12),
                 row(0, corner, celsius, "unit_bias_v", run.leakage.q1_volts[celsius]),
                 row(0, corner, celsius, "unit_emitter_na", run.leakage.q2_emitter[celsius] * 1e9)]
    return rows


def study(arguments):
    base = core.read_counts(arguments.sizing)
    chosen = attempts(base, arguments.attempts)
    corner_names = corners.parse_corners(arguments.corners)
    if not arguments.netlist.is_file():
        raise StudyError(f"no A2 netlist {arguments.netlist}; run make netlists")
    if arguments.jobs < 1:
        raise StudyError("--jobs must be 1 or more")
    a2_text = corners.bench_netlist(arguments.netlist.read_text())
    stamp = corners.stamp(core.core_text(base), a2_text)
    vce_max = corners.read_vce_max()
    areas = leaf_areas(FEED_UNIT)
    a_weight = base.ip_line["a"] / base.ip_line["mp2"]
    say(f"attempts {', '.join(str(attempt.number) for attempt in chosen)} at {', '.join(corner_names)} on "
        f"{arguments.jobs} workers; core {stamp}")

    # the drawn core first, whose pulls at -40 C start every attempt's sweep
    if chosen[0].number != 0:
        raise StudyError("the attempts must include the drawn core, attempt 0")
    runs = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for group in (chosen[:1], chosen[1:]):
            colds = {run.corner: run.cold for run in runs}
            futures = [pool.submit(run_corner, attempt, corner, arguments.run_dir, arguments.netlist, a2_text,
                                   vce_max, colds.get(corner)) for attempt in group for corner in corner_names]
            runs += [future.result() for future in futures]
    by_key = {(run.number, run.corner): run for run in runs}

    # the drawn core's VREF step per nA of line rise, for the feed's sigma
    drawn = by_key.get((0, MISMATCH_CORNER))
    if drawn is None:
        raise StudyError(f"the feed's sigma needs the drawn core at {MISMATCH_CORNER}")
    vt_over_dvbe = thermal_volts(HOT_C) / drawn.on.dvbe
    rise_na = line_rise(drawn.on.leak_q2, drawn.on.leak_q1, thermal_volts(HOT_C), drawn.on.dvbe) * 1e9
    step_per_na = (drawn.on.vref - drawn.off.vref) * 1e3 / rise_na
    say(f"drawn core at {MISMATCH_CORNER}: VT / ΔVBE {vt_over_dvbe:.4f}, VREF step {step_per_na:.4f} mV "
        "per nA of line rise")

    # feed mismatch at the drawn core's q2c and q1
    sigmas = {}
    feeds = [attempt for attempt in chosen if attempt.counts.feed]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {attempt.number: pool.submit(feed_mismatch, arguments.run_dir / f"attempt_{attempt.number}" /
                                               "mismatch", attempt.counts, drawn.on.q2c, drawn.on.q1)
                   for attempt in feeds}
        for number, future in futures.items():
            into_q2c, into_q1 = future.result()
            sigmas[number] = feed_sigma_mv(into_q2c, into_q1, vt_over_dvbe, step_per_na)
            say(f"attempt {number}: feed into q2c {statistics.fmean(into_q2c) * 1e9:.3f} nA, into q1 "
                f"{statistics.fmean(into_q1) * 1e9:.3f} nA over {SEEDS} seeds; sigma of VREF "
                f"{sigmas[number]:.4f} mV")

    rows = [row(0, "", None, "q2_units", base.n * base.m), row(0, "", None, "q1_units", base.m),
            row(0, "", None, "npn_leaf_um2", areas["npn"]), row(0, "", None, "pmos_leaf_um2", areas["pmos"]),
            row(0, "", None, "rppd_leaf_um2", areas["rppd"]),
            row(0, MISMATCH_CORNER, HOT_C, "step_per_na_mv", step_per_na)]
    for attempt in chosen:
        feed = attempt.counts.feed or {}
        rows += [row(attempt.number, "", None, f"feed_{name}", feed.get(name, 0)) for name in FEED_KEYS]
        rows += [row(attempt.number, "", None, f"{key}_strips", getattr(attempt.counts, key)) for key in STRIP_KEYS]
        area = attempt.cells * areas["npn"] + attempt.pmos * areas["pmos"] + attempt.strips * areas["rppd"]
        rows += [row(attempt.number, "", None, "area_um2", area),
                 row(attempt.number, "", None, "sigma_mv", sigmas.get(attempt.number, 0.0))]
    for run in runs:
        rows += corner_rows(run, a_weight)
    return rows, stamp


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Q2's collector leakage in the core and the feeds that close it")
    parser.add_argument("--judge", type=pathlib.Path, help="judge this recorded table and run nothing")
    parser.add_argument("--corners", default="all", help="corner,... or all")
    parser.add_argument("--attempts", help="attempt numbers, comma separated; all by default")
    parser.add_argument("--run-dir", type=pathlib.Path, default=RUN_DIR)
    parser.add_argument("--sizing", type=pathlib.Path, default=core.SIZING)
    parser.add_argument("--netlist", type=pathlib.Path, default=cell.A2_NETLIST)
    parser.add_argument("--table", type=pathlib.Path, help="write every figure to this CSV file")
    parser.add_argument("--doc", type=pathlib.Path, help="write the report page here")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    # Count any exception as a check that cannot run, so that a crash ends in exit 2.
    try:
        if arguments.attempts is not None:
            words = arguments.attempts.split(",")
            if not all(word.isdigit() and int(word) in ATTEMPTS for word in words):
                raise StudyError(f"--attempts {arguments.attempts} names an attempt that is not one of "
                                 f"{', '.join(map(str, ATTEMPTS))}")
            arguments.attempts = [int(word) for word in words]
        if arguments.judge:
            figures, stamp = read_table(arguments.judge)
            return finish(figures, stamp, arguments.doc)
        rows, stamp = study(arguments)
        table = arguments.table or arguments.run_dir / "core_leakage.csv"
        write_table(table, rows, stamp)
        say(f"wrote {table}")
        figures, stamp = read_table(table)
        return finish(figures, stamp, arguments.doc)
    except (StudyError, core.CoreError, corners.BenchError, boxmethod.SweepError, built_area.AreaError) as error:
        say(f"FAIL cannot check: {error}")
    except Exception as error:
        say(f"FAIL cannot check: {type(error).__name__}: {error}")
    return UNCHECKABLE


if __name__ == "__main__":
    sys.exit(main())
