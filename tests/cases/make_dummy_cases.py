# Dummy check cases with two dummies a row end, written into tests/cases/dummies
#
# two_dummies_good.ext is Magic's extraction of the built nmos_mirror_d2
# (build/ext/nmos_mirror_d2_flat.ext) and two_dummies.tcl a copy of its dict.
# Each case below drops or adds device lines of that extraction.

import pathlib
import re

CASES = pathlib.Path(__file__).resolve().parent / "dummies"
GOOD = CASES / "two_dummies_good.ext"

# a finger every 20.38 um, two fingers a leaf, in 5 nm units
FINGER = 4076
DEVICE = re.compile(r"^device msubckt \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) ")


def split(text):
    lines = text.splitlines(keepends=True)
    devices = [line for line in lines if line.startswith("device")]
    first = lines.index(devices[0])
    rest = [line for line in lines if not line.startswith("device")]
    return rest[:first], devices, rest[first:]


def x_of(line):
    return int(DEVICE.match(line).group(1))


def shifted(line, offset):
    x, y, x2, y2 = (int(value) for value in DEVICE.match(line).groups())
    head = f"device msubckt {line.split()[2]} {x + offset} {y} {x2 + offset} {y2} "
    return head + line[DEVICE.match(line).end():]


def write(name, head, devices, tail):
    (CASES / f"{name}.ext").write_text("".join(head + devices + tail))
    print(f"wrote {name}.ext")


def main():
    head, devices, tail = split(GOOD.read_text())
    ordered = sorted(devices, key=x_of)
    left, right = ordered[0], ordered[-1]

    # one leaf of the left or right dummies taken away: 1 and 2, then 2 and 1
    write("two_dummies_left_short", head, [line for line in devices if line not in ordered[:2]], tail)
    write("two_dummies_right_short", head, [line for line in devices if line not in ordered[-2:]], tail)

    # a third dummy leaf beyond the left end
    extra = [shifted(left, -2 * FINGER), shifted(left, -FINGER)]
    write("two_dummies_left_extra", head, extra + devices, tail)

    # the outer left dummy with one finger only
    write("two_dummies_one_finger", head, [line for line in devices if line is not left], tail)

    # a unit finger missing between the dummies
    write("two_dummies_unit_finger", head, [line for line in devices if line is not ordered[4]], tail)
    print(f"outer fingers at x {x_of(left)} and {x_of(right)}")


if __name__ == "__main__":
    main()
