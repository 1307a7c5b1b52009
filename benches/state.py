# Operating state of the self-biased cell

import math
import pathlib
import re
from dataclasses import dataclass

import cell
import core

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15

# A run whose Ip (the mean of the two legs' dVBE over R1) is below this share
# of VT ln N / R1 sits in the zero state or on the way to it, and one above
# the greatest share has left the cell's own operating point as well.
LEAST_IP_SHARE = 0.5
GREATEST_IP_SHARE = 2.0

# A bench's own operating point must repeat the pull's Ip this closely.
SAME_STATE = 0.01

# The swept source's last value is 0 give or take its rounding.
PULL_END_A = 1e-15

PULL_DECK = "pull.sp"
PULL_RAW = "pull.raw"

# nodes of the deck and of A2; the kit devices' inner nodes are left to ngspice
NODESET_NAME = re.compile(r"^v\(((?:xa2\.)?[a-z0-9_]+)\)$")


class StateError(RuntimeError):
    pass


@dataclass
class Pull:
    corner: str
    celsius: int
    nodes: dict
    delta_vbe: float
    nominal: float


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + KELVIN)


def nominal_delta_vbe(n, celsius):
    """VT ln N, the dVBE at which Ip is its nominal value."""
    return thermal_voltage(celsius) * math.log(n)


def pull_text(corner, celsius):
    """The whole core with the Ip line pulled to zero in one DC analysis."""
    lines = cell.head(f"Ip line pulled to zero, {corner} at {celsius} C")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option numdgt=9",
        cell.PULL_SWEEP,
        "set filetype=ascii",
        f"write {PULL_RAW}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Every vector of an ngspice ASCII raw file by name, as lists."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StateError(f"ngspice wrote no pull result {path}")
    return read_raw_text(path.read_text(), path)


def read_raw_text(text, path="the raw file"):
    lines = text.splitlines()
    try:
        header = {}
        index = 0
        while lines[index] != "Variables:":
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        names = []
        for line in lines[index + 1:index + 1 + count]:
            words = line.split()
            if len(words) != 3 or words[0] != str(len(names)):
                raise ValueError(line)
            names.append(words[1])
        if lines[index + 1 + count] != "Values:":
            raise ValueError("no Values line")
        tokens = " ".join(lines[index + 2 + count:]).split()
    except (IndexError, KeyError, ValueError) as error:
        raise StateError(f"{path} is not an ASCII raw file: {error}")

    if len(tokens) != points * (count + 1) or points < 1:
        raise StateError(f"{path} holds {len(tokens)} numbers, not {points} points of {count} vectors")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise StateError(f"{path}: point {point} is numbered {row[0]!r}")
        for name, text in zip(names, row[1:]):
            try:
                value = float(text)
            except ValueError:
                raise StateError(f"{path}: {name} at point {point} does not parse: {text!r}")
            if not math.isfinite(value):
                raise StateError(f"{path}: {name} at point {point} is not finite")
            vectors[name].append(value)
    return vectors


def last_state(vectors, corner, celsius, n):
    """The node voltages at the pull's last point, which must carry Ip."""
    sweep = vectors.get("i(i-sweep)")
    if not sweep or abs(sweep[-1]) > PULL_END_A:
        raise StateError("the pull does not end at zero")
    nodes = {}
    for name, values in vectors.items():
        found = NODESET_NAME.match(name)
        if found:
            nodes[found.group(1)] = values[-1]
    for name in ("q2ea", "q2eb", "ipline", "inline", "q1"):
        if name not in nodes:
            raise StateError(f"the pull holds no node {name}")
    pull = Pull(corner, celsius, nodes, (nodes["q2ea"] + nodes["q2eb"]) / 2, nominal_delta_vbe(n, celsius))
    check_live(pull.delta_vbe, pull.nominal, "the pull's last point")
    return pull


def check_live(delta_vbe, nominal, where):
    """Refuse a point whose Ip is below half its nominal value or above twice it."""
    share = delta_vbe / nominal
    carries = (f"{where} carries {share * 100:.1f} % of the nominal Ip (dVBE {delta_vbe * 1e3:.2f} mV against "
               f"VT ln N = {nominal * 1e3:.2f} mV)")
    if not share >= LEAST_IP_SHARE:
        raise StateError(f"{carries}, below {LEAST_IP_SHARE * 100:.0f} %: the zero state")
    if not share <= GREATEST_IP_SHARE:
        raise StateError(f"{carries}, above {GREATEST_IP_SHARE * 100:.0f} %: not the operating state")


def check_same(delta_vbe, pull, where):
    """Refuse a bench whose own operating point is not the pull's state."""
    check_live(delta_vbe, pull.nominal, where)
    share = delta_vbe / pull.delta_vbe - 1
    if abs(share) > SAME_STATE:
        raise StateError(f"{where} carries Ip {share * 100:+.2f} % from the pull's at {pull.corner} {pull.celsius} C, "
                         f"more than {SAME_STATE * 100:g} %")


def nodeset_text(pull, aliases=None):
    """A .nodeset of every node at the pull's last point; aliases give a
    bench's own nodes (the far side of a break) the voltage of a pulled node."""
    lines = [f"* nodeset from the Ip line pull at {pull.corner} {pull.celsius} C, written by benches/state.py"]
    nodes = dict(pull.nodes)
    for alias, name in (aliases or {}).items():
        if name not in nodes:
            raise StateError(f"the pull holds no node {name} for {alias}")
        nodes[alias] = nodes[name]
    lines += [f".nodeset v({name})={value:.9g}" for name, value in sorted(nodes.items())]
    return "\n".join(lines) + "\n"


def reach(folder, counts, corner, celsius, netlist, simulate):
    """Pull the Ip line to zero at one corner and temperature in its own run
    folder; the last point's state. simulate(folder, deck) runs ngspice."""
    folder = pathlib.Path(folder)
    cell.write_folder(folder, counts, corner, celsius, netlist)
    (folder / PULL_DECK).write_text(pull_text(corner, celsius))
    simulate(folder, PULL_DECK)
    return last_state(read_raw(folder / PULL_RAW), corner, celsius, counts.n)
