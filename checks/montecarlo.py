#!/usr/bin/env python3
# npn array mismatch check

import argparse
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
from dataclasses import dataclass

from common import Uncheckable, read_text, run

SAMPLES = 40
FACTOR = 1.5
UNIT_CURRENT_UA = 1
CELSIUS = 27.0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# The kit draws one emitter-area factor agauss(1, 0.1, 1) per npn13G2
# instance, whatever its Nx, so each unit must be its own instance.
AREA_SIGMA = 0.1

# A diode at 1 uA per unit sits near 0.67 V; a node outside this window
# means ngspice settled on no real operating point.
VBE_WINDOW = (0.5, 0.9)
DIFFERENCE_TOLERANCE = 10e-6

PORTS = ("q1", "q2", "vss")
DEVICE = "npn13g2"
RESULT = "result.txt"
LOG = "ngspice.log"
DECK = "montecarlo.sp"
LOG_FAILURE = re.compile(r"^\s*error|source stepping failed|transient op|timestep too small", re.IGNORECASE)


@dataclass
class Sample:
    number: int
    q1: float
    q2: float
    difference: float


@dataclass
class Array:
    ports: list
    units: dict


def spice_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def unit_parameter(tokens, key, name, path, number):
    for token in tokens:
        if "=" in token and token.split("=", 1)[0].lower() == key:
            value = token.split("=", 1)[1]
            try:
                return float(value)
            except ValueError:
                raise Uncheckable(f"{path} line {number}: {name} has {token}, not a number")
    return 1.0


def classify_unit(tokens, path, number):
    """Group of one npn13G2 line: q1, q2 or dummy."""
    name = tokens[0]
    lowered = [token.lower() for token in tokens]
    index = lowered.index(DEVICE)
    nets = set(lowered[1:index])

    # require one unit per instance
    for key in ("nx", "m"):
        value = unit_parameter(tokens[index + 1:], key, name, path, number)
        if value != 1:
            raise Uncheckable(f"{path} line {number}: {name} has {key}={value:g}; "
                           f"the check needs one npn13G2 instance of Nx=1 per unit")

    # sort by the nets it touches
    others = nets - {"vss"}
    if not others:
        return "dummy"
    if others in ({"q1"}, {"q2"}) and "vss" in nets:
        return others.pop()
    raise Uncheckable(f"{path} line {number}: {name} connects {' '.join(sorted(nets))}, "
                   f"not a diode on q1 or q2 or a dummy on vss")


def read_netlist(path, cell):
    """Port order and unit counts of one array subcircuit."""
    text = read_text(path, "netlist")
    lines = spice_lines(text)

    # find the subcircuit
    start = None
    for position, (number, line) in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            start = position
            break
    if start is None:
        raise Uncheckable(f"{path} has no subcircuit {cell}")
    header = lines[start][1].split()
    ports = [token.lower() for token in header[2:] if "=" not in token and token.lower() != "params:"]
    if sorted(ports) != sorted(PORTS):
        raise Uncheckable(f"{path}: subcircuit {cell} has ports {' '.join(ports) or 'none'}, "
                       f"expected {', '.join(PORTS)} in any order")

    # count the units of each group
    units = {"q1": 0, "q2": 0, "dummy": 0}
    for number, line in lines[start + 1:]:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword.startswith(".ends"):
            break
        if keyword.startswith(".subckt"):
            raise Uncheckable(f"{path} line {number}: subcircuit inside {cell}")
        if keyword.startswith("x") and DEVICE in (token.lower() for token in tokens):
            units[classify_unit(tokens, path, number)] += 1
    else:
        raise Uncheckable(f"{path}: subcircuit {cell} has no .ends")
    return Array(ports, units)


def write_deck(run_dir, netlist, cell, array, m, n, samples):
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise Uncheckable(f"no kit .spiceinit {spiceinit}")
    shutil.copy(spiceinit, run_dir / ".spiceinit")

    # drop results of an earlier run
    for name in (RESULT, LOG):
        (run_dir / name).unlink(missing_ok=True)

    # write the deck, vss on ground
    nodes = " ".join("0" if port == "vss" else port for port in array.ports)
    seeds = " ".join(str(sample) for sample in range(1, samples + 1))
    deck = f"""* {cell} VBE mismatch, {samples} samples
.lib cornerHBT.lib hbt_typ_mismatch
.include {netlist.resolve()}
.temp {CELSIUS:g}

Iq1 0 q1 {UNIT_CURRENT_UA * m}u
Iq2 0 q2 {UNIT_CURRENT_UA * n * m}u
Xarray {nodes} {cell}

.control
set num_threads=1
echo "# sample v(q1) v(q2) v(q1)-v(q2), V" > {RESULT}
foreach sample {seeds}
  setseed $sample
  mc_source
  destroy all
  op
  let vq1 = v(q1)
  let vq2 = v(q2)
  let difference = vq1 - vq2
  echo "$sample $&vq1 $&vq2 $&difference" >> {RESULT}
end
.endc
.end
"""
    path = run_dir / DECK
    path.write_text(deck)
    return path


def run_ngspice(deck):
    run_dir = deck.parent
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    log = run_dir / LOG
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise Uncheckable(f"cannot start ngspice: {error}")

    # report the first complaint of the log
    complaints = [line.strip() for line in log.read_text(errors="replace").splitlines() if LOG_FAILURE.search(line)]
    if result.returncode != 0:
        first = f": {complaints[0]}" if complaints else ""
        raise Uncheckable(f"ngspice exited {result.returncode}{first} (log {log})")
    if complaints:
        raise Uncheckable(f"ngspice reported {complaints[0]} (log {log})")


def parse_number(field):
    value = float(field)
    if not math.isfinite(value):
        raise ValueError(field)
    return value


def read_results(path, samples):
    """Samples of a result file, numbered 1 up to the count asked for."""
    text = read_text(path, "result file")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue

        # parse sample, v(q1), v(q2), difference
        fields = stripped.split()
        try:
            if len(fields) != 4:
                raise ValueError(stripped)
            sample = Sample(int(fields[0]), *(parse_number(field) for field in fields[1:]))
        except ValueError:
            raise Uncheckable(f"{path} line {number} does not parse: {stripped}")

        # check order and arithmetic
        if sample.number != len(found) + 1:
            raise Uncheckable(f"{path} line {number}: sample {sample.number} where sample {len(found) + 1} was due")
        if abs(sample.q1 - sample.q2 - sample.difference) > DIFFERENCE_TOLERANCE:
            raise Uncheckable(f"{path} line {number}: difference {sample.difference:g} V is not "
                           f"v(q1) - v(q2) = {sample.q1 - sample.q2:g} V")
        found.append(sample)

    if len(found) != samples:
        raise Uncheckable(f"{path} holds {len(found)} samples, {samples} were asked for")
    return found


def spread(values):
    """Mean and sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise Uncheckable(f"a spread needs two or more values, got {len(values)}")
    return statistics.fmean(values), statistics.stdev(values)


def thermal_voltage(celsius=CELSIUS):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def hand_sigma(m, n):
    """Sigma of v(q1) - v(q2) in V for M units against N M units."""
    return thermal_voltage() * AREA_SIGMA * math.sqrt(1 / m + 1 / (n * m))


def check(arguments):
    netlist, cell, m, n, samples = arguments.netlist, arguments.cell, arguments.m, arguments.n, arguments.samples
    print(f"montecarlo: {cell} from {netlist}, M {m}, N {n}, {samples} samples in {arguments.run_dir}")

    # refuse unusable settings
    if samples != SAMPLES:
        raise Uncheckable(f"the check runs {SAMPLES} samples, not {samples}")
    if m < 1 or n < 1:
        raise Uncheckable(f"M and N must be 1 or more, got M {m} and N {n}")

    # read the array
    array = read_netlist(netlist, cell)
    print(f"  ports {' '.join(array.ports)}; units q1 {array.units['q1']}, q2 {array.units['q2']}, "
          f"dummies {array.units['dummy']}")
    if array.units["q1"] != m or array.units["q2"] != n * m:
        raise Uncheckable(f"{cell} has {array.units['q1']} units on q1 and {array.units['q2']} on q2, "
                       f"expected {m} and {n * m} for M {m}, N {n}")

    # run every sample in one ngspice
    deck = write_deck(arguments.run_dir, netlist, cell, array, m, n, samples)
    print(f"  running ngspice on {deck}: tt, {CELSIUS:g} C, HBT mismatch, "
          f"{m * UNIT_CURRENT_UA} uA into q1, {n * m * UNIT_CURRENT_UA} uA into q2, seeds 1 to {samples}")
    run_ngspice(deck)

    # read back and screen each sample
    results = read_results(arguments.run_dir / RESULT, samples)
    low, high = VBE_WINDOW
    for sample in results:
        print(f"  sample {sample.number:2d}: v(q1) {sample.q1 * 1e3:.3f} mV, v(q2) {sample.q2 * 1e3:.3f} mV, "
              f"v(q1) - v(q2) {sample.difference * 1e3:+.4f} mV")
        for node, value in (("q1", sample.q1), ("q2", sample.q2)):
            if not low <= value <= high:
                raise Uncheckable(f"sample {sample.number}: v({node}) = {value:g} V lies outside "
                               f"{low:g} to {high:g} V, so ngspice found no diode operating point")

    # compare with the hand value
    mean, sigma = spread([sample.difference for sample in results])
    hand = hand_sigma(m, n)
    ratio = sigma / hand
    print(f"  mean {mean * 1e3:+.3f} mV, sigma {sigma * 1e3:.3f} mV")
    print(f"  hand sigma VT x {AREA_SIGMA:g} x sqrt(1/M + 1/(N M)) = {thermal_voltage() * 1e3:.3f} mV x "
          f"{AREA_SIGMA:g} x {math.sqrt(1 / m + 1 / (n * m)):.4f} = {hand * 1e3:.3f} mV")
    print(f"  ratio {ratio:.3f}, accepted {1 / FACTOR:.3f} to {FACTOR:.3f}")

    problems = []
    if not 1 / FACTOR <= ratio <= FACTOR:
        problems.append(f"sigma {sigma * 1e3:.3f} mV is {ratio:.2f} times the hand value {hand * 1e3:.3f} mV, "
                        f"outside a factor of {FACTOR:g}")
    facts = f"sigma {sigma * 1e3:.3f} mV, hand {hand * 1e3:.3f} mV, ratio {ratio:.2f}, mean {mean * 1e3:+.3f} mV, {samples} samples"
    return problems, facts


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Monte Carlo VBE mismatch of a diode-connected npn13G2 1:N array.")
    parser.add_argument("netlist", type=pathlib.Path, help="netlist holding the array subcircuit")
    parser.add_argument("--cell", required=True, help="subcircuit name, such as npn_m1")
    parser.add_argument("--m", type=int, required=True, help="units of Q1")
    parser.add_argument("--n", type=int, required=True, help="ratio of Q2 units to Q1 units")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"must be {SAMPLES}")
    parser.add_argument("--run-dir", type=pathlib.Path, required=True, help="folder of this ngspice run")
    arguments = parser.parse_args()
    sys.exit(run("montecarlo", arguments.cell, lambda: check(arguments)))


if __name__ == "__main__":
    main()
