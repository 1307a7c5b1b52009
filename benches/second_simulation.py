#!/usr/bin/env python3
# Second simulation of the sizing

import argparse
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DICT_READER = BENCHES / "sizing_dict.tcl"

DECK = "reference_ideal.sp"
MONTE_CARLO_DECK = "reference_ideal_mc.sp"
PARTS = "reference_parts.inc"
RESULT = "reference_ideal.txt"
MONTE_CARLO_RESULT = "reference_ideal_mc.txt"

TEMPERATURES = (-40, 27, 125)
SEEDS = 40
HOT = 125

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
NPN_AREA_SIGMA = 0.10

# tolerances
VREF_TOLERANCE_V = 0.5e-3
CURRENT_TOLERANCE = 0.005
MONTE_CARLO_TOLERANCE = 0.25
NPN_TOLERANCE = 0.05

# A core below this current has stayed in its zero-current state.
LEAST_IP_A = 10e-9

# The seeds' mean Ip must lie this close to Ip at 125 C. Ip rises by about a
# third from 27 to 125 C, so a Monte Carlo that ran at 27 C fails here.
MONTE_CARLO_IP_SPAN = 0.02

COUNT_KEYS = ("n", "m", "r1_shared", "leg", "r2", "r3", "rn")
WEIGHT_KEYS = ("a", "b", "c", "d")
WHOLE = re.compile(r"^(0|[1-9][0-9]*)$")
DECIMAL = re.compile(r"^[0-9]+(\.[0-9]+)?$")
NUMBER = re.compile(r"^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$")
NOT_FINITE = re.compile(r"^[+-]?(nan|inf|infinity)$", re.IGNORECASE)
# A singular matrix on the way to an operating point is normal here; these are not.
LOG_FAILURE = re.compile(r"^\s*error|dc solution failed|source stepping failed|transient op|timestep too small|"
                         r"simulation\(s\) aborted|is not available", re.IGNORECASE)

PASS = 0
FAIL = 1
UNCHECKABLE = 2


class Uncheckable(Exception):
    pass


def temperature_name(celsius):
    return f"m{-celsius}" if celsius < 0 else str(celsius)


def figure_units():
    units = {}
    for celsius in TEMPERATURES:
        suffix = temperature_name(celsius)
        units[f"vref_{suffix}"] = "V"
        for current in ("ip", "in", "iref"):
            units[f"{current}_{suffix}"] = "uA"
    for term in ("npn_q1_125", "npn_q2_125", "npn_125"):
        units[term] = "mV"
    return units


FIGURES = figure_units()


@dataclass
class Counts:
    n: int
    m: int
    unit_w: str
    unit_l: str
    r1_shared: int
    leg: int
    r2: int
    r3: int
    rn: int
    weights: dict

    @property
    def r1(self):
        return self.r1_shared + self.leg / 2

    def weight(self, name):
        units, base = self.weights[name]
        return units / base

    @property
    def gain_p(self):
        return self.weight("a") * (self.r2 + self.r3) / self.r1

    @property
    def gain_n(self):
        return self.weight("b") * self.r3 / self.rn


@dataclass
class Simulated:
    figures: dict
    vbe: float
    delta_vbe: float
    seeds: list


# sizing dict

def whole(text, key, path, least):
    if not WHOLE.match(text):
        raise Uncheckable(f"{path}: {key} is {text}, not a whole number")
    value = int(text)
    if value < least:
        raise Uncheckable(f"{path}: {key} is {value}, below its least value of {least}")
    return value


def read_counts(path):
    path = pathlib.Path(path)
    keys = COUNT_KEYS + WEIGHT_KEYS + ("r1", "unit")
    try:
        result = subprocess.run(["tclsh", str(DICT_READER), str(path), *keys], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise Uncheckable(f"cannot start tclsh: {error}")
    if result.returncode != 0:
        reason = (result.stderr.strip().splitlines() or [f"tclsh exited {result.returncode}"])[0]
        raise Uncheckable(reason)
    values = {}
    for line in result.stdout.splitlines():
        key, _, words = line.partition(" ")
        values[key] = words.split()

    # read the counts, each one word
    least = {"n": 2, "m": 1, "r1_shared": 1, "leg": 1, "r2": 1, "r3": 1, "rn": 1}
    counts = {}
    for key in COUNT_KEYS:
        if len(values[key]) != 1:
            raise Uncheckable(f"{path}: {key} is {' '.join(values[key])}, not one whole number")
        counts[key] = whole(values[key][0], key, path, least[key])
    if len(values["r1"]) != 1 or not DECIMAL.match(values["r1"][0]):
        raise Uncheckable(f"{path}: r1 is {' '.join(values['r1'])}, not one number of strips")
    if float(values["r1"][0]) != counts["r1_shared"] + counts["leg"] / 2:
        raise Uncheckable(f"{path}: r1 is {values['r1'][0]}, not r1_shared + leg / 2 = "
                          f"{counts['r1_shared'] + counts['leg'] / 2:g}")
    if counts["n"] * counts["m"] % 2:
        raise Uncheckable(f"{path}: N M is {counts['n'] * counts['m']}, which does not split into two halves")

    # read the weights as units over a base
    weights = {}
    for key in WEIGHT_KEYS:
        if len(values[key]) != 2:
            raise Uncheckable(f"{path}: {key} is {' '.join(values[key])}, not {{units base}}")
        least_units = 1 if key in ("a", "b") else 0
        weights[key] = (whole(values[key][0], f"{key} units", path, least_units),
                        whole(values[key][1], f"{key} base", path, 1))
    if weights["c"][0] + weights["d"][0] == 0:
        raise Uncheckable(f"{path}: c and d are both zero, so IREF carries no current")

    # read the strip size
    unit = values["unit"]
    if len(unit) != 4 or sorted(unit[0::2]) != ["l", "w"]:
        raise Uncheckable(f"{path}: unit is {' '.join(unit)}, not {{w W l L}}")
    size = dict(zip(unit[0::2], unit[1::2]))
    for side in ("w", "l"):
        if not DECIMAL.match(size[side]) or float(size[side]) <= 0:
            raise Uncheckable(f"{path}: unit {side} is {size[side]}, not a positive number of um")
    return Counts(counts["n"], counts["m"], size["w"], size["l"], counts["r1_shared"], counts["leg"],
                  counts["r2"], counts["r3"], counts["rn"], weights)


# committed figures

def parse_value(text, where):
    text = text.strip()
    if NOT_FINITE.match(text):
        raise Uncheckable(f"{where} is {text}, not a finite number")
    if not NUMBER.match(text):
        raise Uncheckable(f"{where} is {text or 'empty'}, not a number")
    value = float(text)
    if not math.isfinite(value):
        raise Uncheckable(f"{where} is {text}, not a finite number")
    return value


def read_figures(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise Uncheckable(f"no figures file {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Uncheckable(f"cannot read {path}: {error}")

    # skip comments up to the header
    numbered = [(number, line.strip()) for number, line in enumerate(lines, 1) if line.strip()]
    while numbered and numbered[0][1].startswith("#"):
        numbered.pop(0)
    if not numbered:
        raise Uncheckable(f"{path} has no header line name,value,unit")
    number, header = numbered.pop(0)
    if [field.strip() for field in header.split(",")] != ["name", "value", "unit"]:
        raise Uncheckable(f"{path} line {number}: header is {header}, not name,value,unit")

    # read every row
    figures = {}
    for number, line in numbered:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 3 or not fields[0]:
            raise Uncheckable(f"{path} line {number} does not parse as name,value,unit: {line}")
        name, text, unit = fields
        if name in figures:
            raise Uncheckable(f"{path} line {number}: figure {name} is given twice")
        value = parse_value(text, f"{path} line {number}: {name}")
        if name in FIGURES and unit != FIGURES[name]:
            raise Uncheckable(f"{path} line {number}: {name} is in {unit or 'no unit'}, not {FIGURES[name]}")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise Uncheckable(f"{path} has no figure {', '.join(missing)}")
    return figures


# parts of the deck

def chain(prefix, first, last, count, counts):
    nodes = [first] + [f"{prefix.lower()}_{index}" for index in range(1, count)] + [last]
    return [f"X{prefix}_{index + 1} {nodes[index]} {nodes[index + 1]} 0 rppd w={counts.unit_w}u "
            f"l={counts.unit_l}u b=0" for index in range(count)]


def parts_text(counts):
    half = counts.n * counts.m // 2
    lines = [f"* N {counts.n}, M {counts.m}, strips of {counts.unit_w} by {counts.unit_l} um"]
    for name in WEIGHT_KEYS:
        units, base = counts.weights[name]
        lines.append(f".param weight_{name} = {units / base:.12g}")

    # write the npn units, each its own instance
    lines += ["", "* Q1, and the two halves of Q2 with their bases on Q1"]
    lines += [f"XQ1_{index} q1 q1 0 0 npn13G2 Nx=1" for index in range(1, counts.m + 1)]
    lines += [f"XQ2A_{index} q2c q1 q2ea 0 npn13G2 Nx=1" for index in range(1, half + 1)]
    lines += [f"XQ2B_{index} q2c q1 q2eb 0 npn13G2 Nx=1" for index in range(1, half + 1)]

    # write the strip chains
    lines += ["", "* a leg under each half of Q2, then the shared R1'"]
    lines += chain("LEGA", "q2ea", "middle", counts.leg, counts)
    lines += chain("LEGB", "q2eb", "middle", counts.leg, counts)
    lines += chain("R1S", "middle", "0", counts.r1_shared, counts)
    lines += ["", "* Rn, R2 and R3"]
    lines += chain("RN", "rntop", "0", counts.rn, counts)
    lines += chain("R2", "vref", "mid", counts.r2, counts)
    lines += chain("R3", "mid", "0", counts.r3, counts)
    return "\n".join(lines) + "\n"


# ngspice runs

def spiceinit():
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise Uncheckable(f"no kit .spiceinit {path}")
    return path


def log_name(deck):
    return pathlib.Path(deck).with_suffix(".log").name


def prepare(run_dir, parts):
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in (RESULT, MONTE_CARLO_RESULT, log_name(DECK), log_name(MONTE_CARLO_DECK)):
        (run_dir / stale).unlink(missing_ok=True)
    for deck in (DECK, MONTE_CARLO_DECK):
        shutil.copy(BENCHES / deck, run_dir / deck)
    shutil.copy(spiceinit(), run_dir / ".spiceinit")
    (run_dir / PARTS).write_text(parts)


def log_complaints(text):
    return [line.strip() for line in text.splitlines() if LOG_FAILURE.search(line)]


def run_decks(run_dir):
    """Both decks at once, each on one thread; the wall time in s."""
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    start = time.monotonic()
    runs = []
    for deck in (DECK, MONTE_CARLO_DECK):
        log = run_dir / log_name(deck)
        stream = log.open("w")
        try:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=run_dir, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            stream.close()
            raise Uncheckable(f"cannot start ngspice: {error}")
        runs.append((deck, log, stream, process))
    for deck, log, stream, process in runs:
        process.wait()
        stream.close()
        print(f"second simulation: {deck} done after {time.monotonic() - start:.1f} s")
    seconds = time.monotonic() - start

    # report the first complaint of each log
    for deck, log, stream, process in runs:
        complaints = log_complaints(log.read_text(errors="replace"))
        if process.returncode != 0:
            first = f": {complaints[0]}" if complaints else ""
            raise Uncheckable(f"ngspice exited {process.returncode} on {deck}{first} (log {log})")
        if complaints:
            raise Uncheckable(f"ngspice reported {complaints[0]} on {deck} (log {log})")
    return seconds


def result_lines(path):
    if not path.is_file():
        raise Uncheckable(f"no result file {path}")
    lines = path.read_text(errors="replace").splitlines()
    return [(number, line.split()) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]


def read_temperature_results(path):
    values = {}
    for number, fields in result_lines(path):
        if len(fields) != 3 or not re.match(r"^-?[0-9]+$", fields[1]):
            raise Uncheckable(f"{path} line {number} does not parse as figure celsius value: {' '.join(fields)}")
        key = (fields[0], int(fields[1]))
        if key in values:
            raise Uncheckable(f"{path} line {number}: {fields[0]} at {fields[1]} C is given twice")
        values[key] = parse_value(fields[2], f"{path} line {number}: {fields[0]} at {fields[1]} C")
    for name in ("vref", "ip", "in", "iref", "vbe", "dvbe"):
        for celsius in TEMPERATURES:
            if (name, celsius) not in values:
                raise Uncheckable(f"{path} has no line for {name} at {celsius} C")

    # require current in every branch
    for celsius in TEMPERATURES:
        if values[("ip", celsius)] < LEAST_IP_A:
            raise Uncheckable(f"{path}: Ip is {values[('ip', celsius)]:.3g} A at {celsius} C, so the core "
                              "stayed in its zero-current state")
        for name in ("in", "iref"):
            if values[(name, celsius)] <= 0:
                raise Uncheckable(f"{path}: {name} is {values[(name, celsius)]:.3g} A at {celsius} C, not positive")
    if values[("dvbe", HOT)] <= 0:
        raise Uncheckable(f"{path}: dVBE is {values[('dvbe', HOT)]:.3g} V at {HOT} C, not positive")
    return values


def read_monte_carlo_results(path):
    seeds = []
    currents = []
    for number, fields in result_lines(path):
        if len(fields) != 4 or fields[0] != "seed" or not WHOLE.match(fields[1]):
            raise Uncheckable(f"{path} line {number} does not parse as seed N vref ip: {' '.join(fields)}")
        seed = int(fields[1])
        if seed != len(seeds) + 1:
            raise Uncheckable(f"{path} line {number}: seed {seed} where seed {len(seeds) + 1} was due")
        vref = parse_value(fields[2], f"{path} line {number}: VREF of seed {seed}")
        ip = parse_value(fields[3], f"{path} line {number}: Ip of seed {seed}")
        if ip < LEAST_IP_A:
            raise Uncheckable(f"{path}: Ip is {ip:.3g} A at seed {seed}, so the core stayed in its zero-current state")
        seeds.append(vref)
        currents.append(ip)
    if len(seeds) != SEEDS:
        raise Uncheckable(f"{path} holds {len(seeds)} seeds, not {SEEDS}")
    return seeds, currents


def read_simulated(run_dir):
    values = read_temperature_results(run_dir / RESULT)
    figures = {}
    for celsius in TEMPERATURES:
        suffix = temperature_name(celsius)
        figures[f"vref_{suffix}"] = values[("vref", celsius)]
        for name in ("ip", "in", "iref"):
            figures[f"{name}_{suffix}"] = values[(name, celsius)] * 1e6
    seeds, currents = read_monte_carlo_results(run_dir / MONTE_CARLO_RESULT)

    # check the seeds ran hot
    mean = statistics.mean(currents)
    if abs(mean / values[("ip", HOT)] - 1) > MONTE_CARLO_IP_SPAN:
        raise Uncheckable(f"the seeds' mean Ip is {mean * 1e6:.4f} uA against {values[('ip', HOT)] * 1e6:.4f} uA at "
                          f"{HOT} C, so the Monte Carlo did not run at {HOT} C")
    return Simulated(figures, values[("vbe", HOT)], values[("dvbe", HOT)], seeds)


def simulate(counts, run_dir, stored):
    parts = parts_text(counts)
    if stored is not None:
        print(f"second simulation: reading the results of an earlier run in {stored}")
        parts_file = stored / PARTS
        if not parts_file.is_file() or parts_file.read_text() != parts:
            raise Uncheckable(f"{stored} holds no run of these counts ({parts_file} differs or is missing)")
        return read_simulated(stored)
    print(f"second simulation: running {DECK} and {MONTE_CARLO_DECK} in {run_dir}")
    prepare(run_dir, parts)
    seconds = run_decks(run_dir)
    print(f"second simulation: ngspice took {seconds:.1f} s of wall time")
    return read_simulated(run_dir)


# comparisons

def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def hand_terms(counts, delta_vbe, celsius=HOT):
    """npn area terms of sigma(VREF) for Q1 and Q2, in mV."""
    vt = thermal_voltage(celsius)
    q1 = vt * (counts.gain_p + counts.gain_n + counts.gain_n * vt / delta_vbe) * NPN_AREA_SIGMA / math.sqrt(counts.m)
    q2 = vt * (counts.gain_p + counts.gain_n * vt / delta_vbe) * NPN_AREA_SIGMA / math.sqrt(counts.n * counts.m)
    return q1 * 1e3, q2 * 1e3


@dataclass
class Row:
    figure: str
    committed: float
    simulated: float
    hand: float
    unit: str
    relative: bool
    tolerance: float

    @property
    def reference(self):
        return self.simulated if self.hand is None else self.hand

    @property
    def value(self):
        return self.committed if self.committed is not None else self.simulated

    @property
    def difference(self):
        if not self.relative:
            return self.value - self.reference
        if self.reference <= 0:
            raise Uncheckable(f"{self.figure}: reference value {self.reference:g} {self.unit} is not positive")
        return self.value / self.reference - 1

    @property
    def share(self):
        """The difference as a share of the tolerance."""
        return abs(self.difference) / self.tolerance

    @property
    def passed(self):
        return abs(self.difference) <= self.tolerance


def comparison_rows(counts, figures, simulated):
    rows = []
    for prefix in ("vref", "ip", "in", "iref"):
        for celsius in TEMPERATURES:
            name = f"{prefix}_{temperature_name(celsius)}"
            if prefix == "vref":
                rows.append(Row(name, figures[name], simulated.figures[name], None, "V", False, VREF_TOLERANCE_V))
            else:
                rows.append(Row(name, figures[name], simulated.figures[name], None, "uA", True, CURRENT_TOLERANCE))
    q1, q2 = hand_terms(counts, simulated.delta_vbe)
    total = math.hypot(q1, q2)
    rows.append(Row("npn_q1_125", figures["npn_q1_125"], None, q1, "mV", True, NPN_TOLERANCE))
    rows.append(Row("npn_q2_125", figures["npn_q2_125"], None, q2, "mV", True, NPN_TOLERANCE))
    rows.append(Row("npn_125", figures["npn_125"], None, total, "mV", True, NPN_TOLERANCE))
    sigma = statistics.stdev(simulated.seeds) * 1e3
    rows.append(Row("npn_125_monte_carlo", None, sigma, total, "mV", True, MONTE_CARLO_TOLERANCE))
    return rows


def cell(value, unit):
    if value is None:
        return "-"
    places = 6 if unit == "V" else 4
    return f"{value:.{places}f} {unit}"


def print_row(row):
    difference = (f"{row.difference * 1e3:+.3f} mV" if not row.relative else f"{row.difference * 100:+.2f} %")
    tolerance = f"{row.tolerance * 1e3:g} mV" if not row.relative else f"{row.tolerance * 100:g} %"
    print(f"{row.figure:<20} {cell(row.committed, row.unit):>14} {cell(row.simulated, row.unit):>14} "
          f"{cell(row.hand, row.unit):>12} {difference:>11} {tolerance:>9}  {'pass' if row.passed else 'FAIL'}")


def compare(counts, figures, simulated):
    """Print every comparison; the failing figures and the worst row."""
    print(f"second simulation: Gp {counts.gain_p:.4f}, Gn {counts.gain_n:.4f}, VBE(Q1) {simulated.vbe:.6f} V and "
          f"dVBE {simulated.delta_vbe * 1e3:.4f} mV at {HOT} C, VT {thermal_voltage(HOT) * 1e3:.4f} mV")
    print(f"{'figure':<20} {'committed':>14} {'simulated':>14} {'hand':>12} {'difference':>11} {'tolerance':>9}  "
          "verdict")
    rows = comparison_rows(counts, figures, simulated)
    for row in rows:
        print_row(row)
    worst = max(rows, key=lambda row: row.share)
    return [row.figure for row in rows if not row.passed], worst


def check(arguments):
    print(f"second simulation: reading {arguments.tcl}")
    counts = read_counts(arguments.tcl)
    print(f"second simulation: N {counts.n}, M {counts.m}, R1 {counts.r1:g} strips ({counts.r1_shared} shared and "
          f"legs of {counts.leg}), R2 {counts.r2}, R3 {counts.r3}, Rn {counts.rn}, strips of {counts.unit_w} by "
          f"{counts.unit_l} um, weights " + ", ".join(f"{name} {counts.weight(name):g}" for name in WEIGHT_KEYS))
    print(f"second simulation: reading {arguments.figures}")
    figures = read_figures(arguments.figures)
    simulated = simulate(counts, pathlib.Path(arguments.run_dir), arguments.simulated)
    return compare(counts, figures, simulated)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Simulate the committed sizing apart from the sizing's own decks.")
    parser.add_argument("--tcl", type=pathlib.Path, default=ROOT / "sizing" / "ferntile_sizing.tcl")
    parser.add_argument("--figures", type=pathlib.Path, default=ROOT / "sizing" / "ferntile_figures.csv")
    parser.add_argument("--run-dir", type=pathlib.Path, default=ROOT / "build" / "second_simulation")
    parser.add_argument("--simulated", type=pathlib.Path, metavar="RUN_DIR",
                        help="compare with the results of an earlier run in RUN_DIR instead of running ngspice")
    arguments = parser.parse_args()

    # Count any exception as input that cannot be checked, so that a crash
    # ends in exit 2 rather than in a pass.
    try:
        failed, worst = check(arguments)
    except Uncheckable as error:
        print(f"second simulation: FAIL cannot check: {error}")
        sys.exit(UNCHECKABLE)
    except Exception as error:
        print(f"second simulation: FAIL cannot check: {type(error).__name__}: {error}")
        sys.exit(UNCHECKABLE)
    worst_text = f"worst {worst.figure} at {worst.share:.2f} of its tolerance"
    if failed:
        print(f"second simulation: FAIL {', '.join(failed)} ({worst_text})")
        sys.exit(FAIL)
    print(f"second simulation: pass ({len(FIGURES) + 1} comparisons, {worst_text})")
    sys.exit(PASS)


if __name__ == "__main__":
    main()
