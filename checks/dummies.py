#!/usr/bin/env python3
# Row end dummy check

import argparse
import pathlib

from common import Uncheckable, group_rows, main, read_ext, um


def is_dummy(device):
    gate, first, second = (terminal.net for terminal in device.terminals)
    return gate == first == second


def describe(device, unit):
    gate, first, second = (terminal.net for terminal in device.terminals)
    kind = "dummy" if is_dummy(device) else "not a dummy"
    return f"x {um(device.x * unit)} um, gate {gate}, diffusion {first} {second} ({kind})"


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

    # require gate and two diffusions
    for device in devices:
        if len(device.terminals) != 3:
            raise Uncheckable(
                f"{path} line {device.line}: device has {len(device.terminals)} terminals, not gate and two diffusions")

    # check both ends of every row
    rows = group_rows(devices, lambda device: device.y, lambda device: device.x)
    problems = []
    end_nets = set()
    for y, row in rows:
        left, right = row[0], row[-1]
        print(f"  row y {um(y * unit)} um: {len(row)} devices, "
              f"{end_run(row)} dummy fingers on the left, {end_run(reversed(row))} on the right")
        print(f"    left end  {describe(left, unit)}")
        print(f"    right end {describe(right, unit)}")
        for side, device in (("left", left), ("right", right)):
            if is_dummy(device):
                end_nets.add(device.terminals[0].net)
            else:
                gate, first, second = (terminal.net for terminal in device.terminals)
                problems.append(f"row y {um(y * unit)} um: {side} end device at x {um(device.x * unit)} um "
                                f"is not a dummy (gate {gate}, diffusion {first} {second})")

    counts = ", ".join(str(len(row)) for _, row in rows)
    facts = f"{len(rows)} {'row' if len(rows) == 1 else 'rows'}, devices {counts}, dummy ends on {', '.join(sorted(end_nets))}"
    return problems, facts


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Check that every row of a structure ends in dummies at both ends.")
    parser.add_argument("ext", type=pathlib.Path, help="build/ext/NAME_flat.ext")
    arguments = parser.parse_args()
    name = arguments.ext.stem.removesuffix("_flat")
    main("dummies", name, lambda: check(arguments.ext))
