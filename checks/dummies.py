#!/usr/bin/env python3
# Row end dummy check

import argparse
import pathlib

from common import Uncheckable, group_rows, main, read_ext, um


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


def check(path):
    print(f"dummies: reading {path}")
    devices, unit = read_ext(path)

    # require the terminals of each device kind
    for device in devices:
        kind = kind_of(device)
        if len(device.terminals) != TERMINAL_COUNTS[kind]:
            raise Uncheckable(
                f"{path} line {device.line}: device has {len(device.terminals)} terminals, not {TERMINALS[kind]}")

    # check both ends of every row
    rows = group_rows(devices, lambda device: device.y, lambda device: device.x)
    problems = []
    end_nets = set()
    for y, row in rows:
        left, right = row[0], row[-1]
        if any(kind_of(device) != "mos" for device in row):
            ends = f"end dummies {end_run(row)} left, {end_run(reversed(row))} right"
        else:
            ends = f"{end_run(row)} dummy fingers on the left, {end_run(reversed(row))} on the right"
        print(f"  row y {um(y * unit)} um: {len(row)} devices, {ends}")
        print(f"    left end  {describe(left, unit)}")
        print(f"    right end {describe(right, unit)}")
        for side, device in (("left", left), ("right", right)):
            if is_dummy(device):
                end_nets.add(dummy_net(device))
            else:
                problems.append(f"row y {um(y * unit)} um: {side} end device at x {um(device.x * unit)} um "
                                f"is not a dummy ({terminal_text(device)})")

    counts = ", ".join(str(len(row)) for _, row in rows)
    facts = f"{len(rows)} {'row' if len(rows) == 1 else 'rows'}, devices {counts}, dummy ends on {', '.join(sorted(end_nets))}"
    return problems, facts


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Check that every row of a structure ends in dummies at both ends.")
    parser.add_argument("ext", type=pathlib.Path, help="build/ext/NAME_flat.ext")
    arguments = parser.parse_args()
    name = arguments.ext.stem.removesuffix("_flat")
    main("dummies", name, lambda: check(arguments.ext))
