#!/usr/bin/env python3
# Row end dummy check

import argparse
import pathlib
import re
import subprocess

from common import Uncheckable, group_rows, main, read_ext, um

QUERY = pathlib.Path(__file__).resolve().parent.parent / "tiler" / "query.tcl"
COUNT = re.compile(r"^[1-9][0-9]*$")


NPN_MODELS = ("npn13g2",)
RESISTOR_MODELS = ("rppd", "rhigh")
CAPACITOR_MODELS = ("cap_cmim",)

# terminals of each device kind, as Magic writes them after the substrate
TERMINALS = {
    "mos": "gate and two diffusions",
    "npn": "base, emitter and collector",
    "res": "body and two ends",
    "cap": "top and bottom plate",
}
TERMINAL_COUNTS = {"mos": 3, "npn": 3, "res": 3, "cap": 2}


def kind_of(device):
    if device.model in NPN_MODELS:
        return "npn"
    if device.model in RESISTOR_MODELS:
        return "res"
    if device.model in CAPACITOR_MODELS:
        return "cap"
    return "mos"


def nets(device):
    return [terminal.net for terminal in device.terminals]


# Magic leaves the npn13G2 emitter unconnected under a generated name, so an
# npn is judged by base and collector alone. Every npn unit is diode-connected,
# which puts its base and collector on one net too, so a dummy must also have
# them on the substrate, the ring that its leaf ties them to.
#
# A resistor strip's first terminal is its body node, which Magic names
# apart for every strip, so a strip is judged by its two ends alone.
def is_dummy(device):
    kind = kind_of(device)
    if kind == "npn":
        base, _, collector = nets(device)
        return base == collector == device.substrate
    if kind == "res":
        _, first, second = nets(device)
        return first == second
    if kind == "cap":
        top, bottom = nets(device)
        return top == bottom
    gate, first, second = nets(device)
    return gate == first == second


def dummy_net(device):
    return nets(device)[1] if kind_of(device) == "res" else nets(device)[0]


def terminal_text(device):
    kind = kind_of(device)
    if kind == "npn":
        base, _, collector = nets(device)
        return f"base {base}, collector {collector}, substrate {device.substrate}"
    if kind == "res":
        _, first, second = nets(device)
        return f"ends {first} {second}"
    if kind == "cap":
        top, bottom = nets(device)
        return f"top {top}, bottom {bottom}"
    gate, first, second = nets(device)
    return f"gate {gate}, diffusion {first} {second}"


def describe(device, unit):
    kind = "dummy" if is_dummy(device) else "not a dummy"
    return f"x {um(device.x * unit)} um, {terminal_text(device)} ({kind})"


def end_run(devices):
    count = 0
    for device in devices:
        if not is_dummy(device):
            break
        count += 1
    return count


def query(structure, key):
    try:
        result = subprocess.run(["tclsh", str(QUERY), str(structure), key], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Uncheckable(f"cannot read {key} of {structure}: {error}")
    if result.returncode != 0:
        reason = (result.stderr.strip().splitlines() or [f"tclsh exited {result.returncode}"])[-1]
        raise Uncheckable(f"cannot read {key} of {structure}: {reason}")
    return result.stdout.strip()


def whole(text, what, structure):
    if not COUNT.match(text):
        raise Uncheckable(f"{what} of {structure} is {text!r}, not a whole number of 1 or more")
    return int(text)


# The dict is read through the tiler's own reader, so a dict that the tiler
# refuses cannot be checked either.
def read_plan(structure):
    """Dummies at each row end, rows, and units in every row, from the dict."""
    if not pathlib.Path(structure).is_file():
        raise Uncheckable(f"no structure dict {structure}")
    dummies = whole(query(structure, "dummies"), "dummies", structure)
    rows = 1
    if query(structure, "pattern") == "common_centroid":
        rows = whole(query(structure, "rows"), "rows", structure)
    words = query(structure, "groups").split()
    if not words or len(words) % 2:
        raise Uncheckable(f"groups of {structure} is {' '.join(words)!r}, not pairs of group and count")
    units = sum(whole(count, f"group {group}", structure) for group, count in zip(words[0::2], words[1::2]))
    if units % rows:
        raise Uncheckable(f"{units} units of {structure} do not fill {rows} rows")
    return dummies, rows, units // rows


def end_text(count, per_leaf):
    if per_leaf == 1:
        return f"{count} {'dummy' if count == 1 else 'dummies'}"
    leaves = f"{count // per_leaf}" if count % per_leaf == 0 else f"{count / per_leaf:g}"
    return f"{count} dummy {'finger' if count == 1 else 'fingers'} ({leaves} {'leaf' if leaves == '1' else 'leaves'})"


def unit_text(count, per_leaf):
    if per_leaf == 1:
        return f"{count} {'unit' if count == 1 else 'units'}"
    units = f"{count // per_leaf}" if count % per_leaf == 0 else f"{count / per_leaf:g}"
    return f"{count} {'finger' if count == 1 else 'fingers'} ({units} {'unit' if units == '1' else 'units'})"


def check(path, structure):
    print(f"dummies: reading {path} against {structure}")
    dummies, row_count, units = read_plan(structure)
    devices, unit = read_ext(path)

    # require the terminals of each device kind
    for device in devices:
        kind = kind_of(device)
        if len(device.terminals) != TERMINAL_COUNTS[kind]:
            raise Uncheckable(
                f"{path} line {device.line}: device has {len(device.terminals)} terminals, not {TERMINALS[kind]}")

    # a MOS leaf extracts as its two fingers
    per_leaf = 2 if all(kind_of(device) == "mos" for device in devices) else 1
    asked = end_text(dummies * per_leaf, per_leaf)
    print(f"  dict: {dummies} {'dummy' if dummies == 1 else 'dummies'} at each row end, "
          f"{row_count} {'row' if row_count == 1 else 'rows'} of {units} units")

    # count both ends of every row against the dict
    rows = group_rows(devices, lambda device: device.y, lambda device: device.x)
    problems = []
    if len(rows) != row_count:
        problems.append(f"{len(rows)} {'row' if len(rows) == 1 else 'rows'} extracted, the dict asks {row_count}")
    end_nets = set()
    for y, row in rows:
        where = f"row y {um(y * unit)} um"
        left, right = end_run(row), end_run(reversed(row))
        print(f"  {where}: {len(row)} devices, {end_text(left, per_leaf)} on the left, "
              f"{end_text(right, per_leaf)} on the right")
        print(f"    left end  {describe(row[0], unit)}")
        print(f"    right end {describe(row[-1], unit)}")
        if left == len(row):
            problems.append(f"{where}: every device is a dummy")
            continue
        for side, count, device in (("left", left, row[0]), ("right", right, row[-1])):
            if count == 0:
                problems.append(f"{where}: {side} end device at x {um(device.x * unit)} um "
                                f"is not a dummy ({terminal_text(device)})")
                continue
            end_nets.add(dummy_net(device))
            if count != dummies * per_leaf:
                problems.append(f"{where}: {side} end has {end_text(count, per_leaf)}, the dict asks {asked}")

        # units between the dummies, where both ends hold dummies
        if not left or not right:
            continue
        inner = row[left:len(row) - right]
        inside = [device for device in inner if is_dummy(device)]
        if inside:
            problems.append(f"{where}: dummy inside the row at x {um(inside[0].x * unit)} um")
        elif len(inner) != units * per_leaf:
            problems.append(f"{where}: {unit_text(len(inner), per_leaf)} between the end dummies, "
                            f"the dict asks {unit_text(units * per_leaf, per_leaf)}")

    counts = ", ".join(str(len(row)) for _, row in rows)
    facts = (f"{len(rows)} {'row' if len(rows) == 1 else 'rows'}, devices {counts}, "
             f"{asked} at each end, dummy ends on {', '.join(sorted(end_nets))}")
    return problems, facts


if __name__ == "__main__":
    parser = argparse.ArgumentParser(
        description="Check that every row of a structure ends in as many dummies as its dict asks, at both ends.")
    parser.add_argument("ext", type=pathlib.Path, help="build/ext/NAME_flat.ext")
    parser.add_argument("--dict", type=pathlib.Path, required=True, dest="structure", help="structures/NAME.tcl")
    arguments = parser.parse_args()
    name = arguments.ext.stem.removesuffix("_flat")
    main("dummies", name, lambda: check(arguments.ext, arguments.structure))
