# Reference core of kit devices at the sizing's counts

import dataclasses
import pathlib
import re
import subprocess
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
DICT_READER = ROOT / "benches" / "sizing_dict.tcl"
SIZING = ROOT / "sizing" / "ferntile_sizing.tcl"

# specification corners: MOS, HBT and resistor sections of the kit's libraries
CORNERS = {
    "tt": ("tt", "typ", "typ"),
    "ss_hbtwcs_reswcs": ("ss", "wcs", "wcs"),
    "ff_hbtbcs_resbcs": ("ff", "bcs", "bcs"),
    "sf_hbtwcs_resbcs": ("sf", "wcs", "bcs"),
    "fs_hbtbcs_reswcs": ("fs", "bcs", "wcs"),
}
TEMPERATURES = (-40, 27, 125)

LINE_UNIT = "sg13_hv_pmos w=4u l=20u ng=2"
NPN_UNIT = "npn13G2 Nx=1"

# the drain of each gate-line copy; MP2 is the Ip line's diode
IP_LINE_DRAINS = {"mp1": "eqg", "mp2": "ipline", "a": "vref", "c": "iref", "a2_bias": "a2bias"}
IN_LINE_DRAINS = {"mp3": "rntop", "b": "mid", "d": "iref"}

# VCE equaliser: the diode between MP1 and Q1, and the cascode above Q2
EQUALISER = {"diode": "eqg eqg q1 0", "cascode": "ipline eqg q2c 0"}

# Leakage feed: unused npn collectors leak into a pmos diode, whose copies
# supply the leakage of Q2 and Q1 from outside the core mirror. A cell's base
# and emitter sit on the substrate: a cell with all three on the feed node
# left ngspice's operating point with no start of its own and sent the
# loop benches' nodeset into another state. Its collector then leaks about
# 96 pA at 125 C against Q2's 85 pA a unit, 0.13 of Q2's leakage in excess.
FEED = {"cells": "feed 0 0 0", "diode": "feed feed vdd vdd", "q2": "q2c feed vdd vdd", "q1": "q1 feed vdd vdd"}

COUNT_KEYS = ("n", "m", "r1_shared", "leg", "r2", "r3", "rn")
WHOLE = re.compile(r"^[1-9][0-9]*$")
NODE = re.compile(r"^[a-z][a-z0-9_]*$")


class CoreError(ValueError):
    pass


@dataclass
class Counts:
    n: int
    m: int
    r1_shared: int
    leg: int
    r2: int
    r3: int
    rn: int
    strip: tuple
    ip_line: dict
    in_line: dict
    equaliser: dict
    equaliser_unit: tuple
    feed: dict = None
    feed_unit: tuple = None


def whole(text, where):
    if not WHOLE.match(text):
        raise CoreError(f"{where} is {text!r}, not a whole number of 1 or more")
    return int(text)


def line_counts(words, drains, where):
    if len(words) % 2:
        raise CoreError(f"{where} is {' '.join(words)}, not pairs of copy and units")
    counts = {}
    for name, units in zip(words[0::2], words[1::2]):
        if name not in drains:
            raise CoreError(f"{where} names {name}, which has no drain in the bench")
        if name in counts:
            raise CoreError(f"{where} names {name} twice")
        counts[name] = whole(units, f"{where} {name}")
    missing = sorted(set(drains) - set(counts))
    if missing:
        raise CoreError(f"{where} has no {', '.join(missing)}")
    return counts


def dict_values(path, keys, optional=False):
    """Words of each key of the sizing dict; with optional, a missing key gives nothing."""
    try:
        result = subprocess.run(["tclsh", str(DICT_READER), str(path), *keys], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise CoreError(f"cannot start tclsh: {error}")
    if result.returncode != 0:
        message = (result.stderr.strip().splitlines() or [f"tclsh exited {result.returncode}"])[0]
        if optional and message == f"{path} has no key {keys[0]}":
            return {}
        raise CoreError(message)
    values = {}
    for line in result.stdout.splitlines():
        key, _, words = line.partition(" ")
        values[key] = words.split()
    return values


def read_counts(path=SIZING):
    """Core counts and line copies from the sizing dict."""
    values = dict_values(path, COUNT_KEYS + ("unit", "ip_line", "in_line", "equaliser", "equaliser_unit"))
    for key in ("feed", "feed_unit"):
        values.update(dict_values(path, (key,), optional=True))

    counts = {}
    for key in COUNT_KEYS:
        if len(values.get(key, [])) != 1:
            raise CoreError(f"{path}: {key} is not one whole number")
        counts[key] = whole(values[key][0], f"{path}: {key}")
    if counts["n"] * counts["m"] % 2:
        raise CoreError(f"{path}: N M of {counts['n'] * counts['m']} does not split into two halves")
    unit = unit_size(values, "unit", path)
    ip_line = line_counts(values["ip_line"], IP_LINE_DRAINS, f"{path}: ip_line")
    in_line = line_counts(values["in_line"], IN_LINE_DRAINS, f"{path}: in_line")
    equaliser = line_counts(values["equaliser"], EQUALISER, f"{path}: equaliser")
    # a dict without a feed is a core without one; a feed needs both keys
    feed = feed_unit = None
    if "feed" in values or "feed_unit" in values:
        feed = line_counts(values.get("feed", []), FEED, f"{path}: feed")
        feed_unit = unit_size(values, "feed_unit", path)
    return Counts(**counts, strip=unit, ip_line=ip_line, in_line=in_line, equaliser=equaliser,
                  equaliser_unit=unit_size(values, "equaliser_unit", path), feed=feed, feed_unit=feed_unit)


# The feed's copies carry nanoamperes. An operating point that starts from a
# nodeset passes through gmin stepping, which drives milliamperes through the
# feed's cells and copies and ends in another state, so the benches that take
# their point from a nodeset (loop, release, line, PSRR, injection) run the
# core without its feed. Its small-signal share is a few nanoamperes of a
# microampere line. The DC benches pull the Ip line at every point and keep it.
def without_feed(counts):
    """The same counts with no leakage feed."""
    return dataclasses.replace(counts, feed=None)


def unit_size(values, key, path):
    words = values.get(key, [])
    unit = dict(zip(words[0::2], words[1::2]))
    if sorted(unit) != ["l", "w"] or len(words) != 4:
        raise CoreError(f"{path}: {key} is {' '.join(words)}, not {{w W l L}}")
    return unit["w"], unit["l"]


def strips(name, first, last, count, strip):
    w, l = strip
    nodes = [first] + [f"{name.lower()}_{index}" for index in range(1, count)] + [last]
    return [f"X{name}_{index + 1} {nodes[index]} {nodes[index + 1]} 0 rppd w={w}u l={l}u b=0"
            for index in range(count)]


def units(name, count, terminals, device):
    return [f"X{name}_{index} {terminals} {device}" for index in range(1, count + 1)]


def core_text(counts, cascode_drain="ipline"):
    """The self-biased core: npn units, strips, gate-line copies and the VCE
    equaliser. A2, its link to the In line and the supply are the deck's own.
    cascode_drain names the node that the equaliser cascode feeds, MP2's diode
    on the Ip line unless a bench breaks the cell's loop there."""
    if not NODE.match(cascode_drain):
        raise CoreError(f"{cascode_drain!r} is not a node name")
    half = counts.n * counts.m // 2
    lines = [f"* reference core, N {counts.n}, M {counts.m}, written by benches/core.py from the sizing dict"]

    # npn units, each its own instance; Q2's halves share Q1's base
    lines += units("Q1", counts.m, "q1 q1 0 0", NPN_UNIT)
    lines += units("Q2A", half, "q2c q1 q2ea 0", NPN_UNIT)
    lines += units("Q2B", half, "q2c q1 q2eb 0", NPN_UNIT)

    # ratio strips: a leg under each half of Q2, then the shared R1'
    lines += strips("LEGA", "q2ea", "middle", counts.leg, counts.strip)
    lines += strips("LEGB", "q2eb", "middle", counts.leg, counts.strip)
    lines += strips("R1S", "middle", "0", counts.r1_shared, counts.strip)
    lines += strips("R2", "vref", "mid", counts.r2, counts.strip)
    lines += strips("R3", "mid", "0", counts.r3, counts.strip)
    lines += strips("RN", "rntop", "0", counts.rn, counts.strip)

    # gate-line copies
    for name, count in counts.ip_line.items():
        lines += units(f"IP_{name.upper()}", count, f"{IP_LINE_DRAINS[name]} ipline vdd vdd", LINE_UNIT)
    for name, count in counts.in_line.items():
        lines += units(f"IN_{name.upper()}", count, f"{IN_LINE_DRAINS[name]} inline vdd vdd", LINE_UNIT)

    # VCE equaliser
    w, l = counts.equaliser_unit
    terminals = dict(EQUALISER, cascode=EQUALISER["cascode"].replace("ipline", cascode_drain, 1))
    for name, count in counts.equaliser.items():
        lines += units(f"EQ_{name.upper()}", count, terminals[name], f"sg13_hv_nmos w={w}u l={l}u ng=2")

    # leakage feed
    if counts.feed:
        w, l = counts.feed_unit
        for name, count in counts.feed.items():
            device = NPN_UNIT if name == "cells" else f"sg13_hv_pmos w={w}u l={l}u ng=2"
            lines += units(f"FEED_{name.upper()}", count, FEED[name], device)
    return "\n".join(lines) + "\n"


def corner_text(corner, celsius, mismatch=False):
    """Library sections and temperature of one corner."""
    if corner not in CORNERS:
        raise CoreError(f"unknown corner {corner}")
    if not -40 <= celsius <= 125:
        raise CoreError(f"temperature {celsius} C lies outside -40 to 125 C")
    mos, hbt, res = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([f"* corner {corner} at {celsius} C",
                      f".lib cornerMOShv.lib mos_{mos}{suffix}",
                      f".lib cornerHBT.lib hbt_{hbt}{suffix}",
                      f".lib cornerRES.lib res_{res}{suffix}",
                      f".temp {celsius}"]) + "\n"
