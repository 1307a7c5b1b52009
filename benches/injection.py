#!/usr/bin/env python3
# Injection bench of the mismatch gains

import argparse
import math
import pathlib
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cell  # noqa: E402
import core  # noqa: E402
import corners  # noqa: E402
import state  # noqa: E402

sys.path.insert(0, str(core.ROOT))
from sizing import budgets  # noqa: E402

CORNER = "tt"

# injection steps, each taken with both signs
FRACTION = 1e-3
CURRENT_A = 1e-9
OFFSET_V = 1e-3

# limits
LINEAR = 0.01
AGREE = 0.02

# A model nf outside 1 to this is taken as misread.
LARGEST_NF = 1.2

# The op from the nodeset must repeat the pull's VREF this closely.
SAME_VREF_V = 1e-6

PASS = 0
FAIL = 1
UNCHECKABLE = 2

# A2's inverting input sits on a node of its own, so that an offset source
# can stand between it and Q1's base.
A2_LINE = "XA2 rntop q1 inline a2bias vdd 0 a2"
A2_OFFSET_LINE = "XA2 rntop a2inn inline a2bias vdd 0 a2"

# ratio chains of core.core_text: first strip, top node and bottom node
CHAINS = {
    "r1_shared": ("R1S", "middle", "0"),
    "leg_a": ("LEGA", "q2ea", "middle"),
    "leg_b": ("LEGB", "q2eb", "middle"),
    "r2": ("R2", "vref", "mid"),
    "r3": ("R3", "mid", "0"),
    "rn": ("RN", "rntop", "0"),
}

UNIT_STEPS = {"%": FRACTION * 100, "nA": CURRENT_A * 1e9, "mV": OFFSET_V * 1e3}

POINT_FIELDS = ("ip_ua", "in_ua", "delta_vbe_mv", "vbe_q1_mv", "nf", "strip_kohm")
TABLE_FIELDS = ("corner", "celsius", "injection", "unit", "bench", "slope_plus", "slope_minus", "closed_form",
                "difference_pct") + POINT_FIELDS
SAVED_NODES = ("vref", "q1", "q2ea", "q2eb", "rntop", "mid", "middle")


# the corner bench's table reader raises its own error, so the two are one
BenchError = corners.BenchError


@dataclass(frozen=True)
class Injection:
    name: str
    unit: str
    line: str
    parameter: str
    branch: str = ""

    @property
    def element(self):
        return self.line.split()[0].lower()


def chain_injection(name):
    prefix, top, bottom = CHAINS[name]
    inner = f"{prefix.lower()}_in"
    return Injection(name, "%", f"Einj_{name} {top} {inner} {inner} {bottom} 0", "gain")


# MP2 is the Ip line's diode, so its error is a current beside it into the Ip line.
INJECTIONS = (
    Injection("mp1", "%", "Iinj_mp1 vdd eqg 0", "dc", corners.IP_GROUP),
    Injection("mp2", "%", "Iinj_mp2 vdd ipline 0", "dc", "IP_MP2"),
    Injection("q2c", "nA", "Iinj_q2c 0 q2c 0", "dc"),
    Injection("ipline", "nA", "Iinj_ipline 0 ipline 0", "dc"),
    Injection("a2_offset", "mV", "Vinj_a2_offset a2inn q1 0", "dc"),
    Injection("copy_a", "%", "Iinj_copy_a vdd vref 0", "dc", "IP_A"),
    Injection("copy_b", "%", "Iinj_copy_b vdd mid 0", "dc", "IN_B"),
) + tuple(chain_injection(name) for name in CHAINS)
NAMES = tuple(injection.name for injection in INJECTIONS)
BRANCHES = tuple(sorted({injection.branch for injection in INJECTIONS if injection.branch} | {corners.IN_GROUP}))


@dataclass
class Point:
    celsius: int
    ip: float
    inn: float
    delta_vbe: float
    vbe_q1: float
    strip_ohm: float
    nf: float
    vref: float
    branches: dict


@dataclass
class Gain:
    name: str
    unit: str
    bench: float
    plus: float
    minus: float


# kit model

def model_value(block, name, path, model):
    found = re.findall(rf"^\+?\s*{name}\s*=\s*(\S+)\s*$", block, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{path}: subcircuit {model} gives {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{path}: {name} of {model} is {found[0]!r}, not a number")
    if not math.isfinite(value):
        raise BenchError(f"{path}: {name} of {model} is not finite")
    return value


def read_emission(path=corners.HBT_MODELS, model=corners.NPN_MODEL):
    """nf, tnf and tnom of one npn subcircuit of the kit's HBT model file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the HBT models {path}: {error}")
    block = re.search(rf"^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise BenchError(f"{path} holds no subcircuit {model}")
    return tuple(model_value(block.group(1), name, path, model) for name in ("nf", "tnf", "tnom"))


def emission_at(emission, celsius):
    """The npn's forward emission coefficient at one temperature, by VBIC's
    rule NF (1 + TNF (T - TNOM)); it sets the slope of VBE against ln IC."""
    nf, tnf, tnom = emission
    value = nf * (1 + tnf * (celsius - tnom))
    if not 1 <= value <= LARGEST_NF:
        raise BenchError(f"the npn's nf at {celsius} C is {value:.5f}, not within 1 to {LARGEST_NF}")
    return value


# decks

def injected_core(counts):
    """The core with a series source above every ratio chain, 0 V at rest."""
    text = core.core_text(counts)
    for prefix, top, _ in CHAINS.values():
        pattern = re.compile(rf"^(X{prefix}_1) {re.escape(top)} ", re.MULTILINE)
        text, found = pattern.subn(rf"\1 {prefix.lower()}_in ", text)
        if found != 1:
            raise BenchError(f"the core holds {found} first strips X{prefix}_1 on {top}, not one")
    return text


def head(title):
    lines = cell.head(title)
    if lines.count(A2_LINE) != 1:
        raise BenchError(f"the deck head holds no line {A2_LINE!r}")
    lines[lines.index(A2_LINE)] = A2_OFFSET_LINE
    return lines + ["* injections, all at rest"] + [injection.line for injection in INJECTIONS]


def pull_text(all_devices):
    saves = [f"v({node})" for node in SAVED_NODES] + ["all"]
    saves += [device.parameter("ids") for device in all_devices if device.group in BRANCHES]
    lines = head("Injection bench, pulled to its operating state")
    lines += [".save " + " ".join(saves),
              ".control",
              "set num_threads=1",
              "set filetype=ascii",
              cell.PULL_SWEEP,
              "write bench.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def step(injection, point):
    """The injected value in SPICE units: a share of the branch's current,
    a ratio for a chain's series source, or a fixed current or offset."""
    if injection.parameter == "gain":
        return FRACTION
    if injection.branch:
        return FRACTION * point.branches[injection.branch]
    return CURRENT_A if injection.unit == "nA" else OFFSET_V


def injection_text(point):
    """Every injection with both signs, each op from the nodeset."""
    lines = head(f"Injection bench at {point.celsius} C")
    lines += [".include nodeset.inc",
              ".save " + " ".join(f"v({node})" for node in SAVED_NODES),
              ".control",
              "set num_threads=1",
              "set filetype=ascii",
              "op",
              "write bench.raw"]
    for injection in INJECTIONS:
        value = step(injection, point)
        for sign, suffix in ((1, "plus"), (-1, "minus")):
            lines += [f"alter {injection.element} {injection.parameter}={sign * value:.9e}",
                      "op",
                      f"write {injection.name}_{suffix}.raw"]
        lines.append(f"alter {injection.element} {injection.parameter}=0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def fresh(folder, counts, celsius, netlist):
    folder = corners.fresh(folder, counts, CORNER, celsius, netlist)
    (folder / "core.inc").write_text(injected_core(counts))
    return folder


def live(nodes, counts, celsius, where):
    delta_vbe = (nodes["q2ea"] + nodes["q2eb"]) / 2
    state.check_live(delta_vbe, state.nominal_delta_vbe(counts.n, celsius), where)
    return delta_vbe


def read_nodes(path):
    vectors = corners.read_raw(path)
    return {node: float(corners.vector(vectors, f"v({node})", path)[-1]) for node in SAVED_NODES}


def read_pull(vectors, all_devices, counts, celsius, nf, where):
    last = corners.pulled(vectors, where)
    nodes = {node: float(corners.vector(last, f"v({node})", where)) for node in SAVED_NODES}
    branches = {}
    for group in BRANCHES:
        branches[group] = float(corners.group_current(last, all_devices, group, where))
        if not branches[group] > 0:
            raise BenchError(f"{where}: {group} carries {branches[group]:g} A, not a current above zero")
    inn = branches[corners.IN_GROUP]
    return Point(celsius, branches[corners.IP_GROUP], inn, live(nodes, counts, celsius, where), nodes["q1"],
                 nodes["rntop"] / (counts.rn * inn), nf, nodes["vref"], branches)


def run_temperature(celsius, run_dir, counts, netlist, all_devices, emission):
    """Pull in one run, then every injection from the pull's nodeset in a second."""
    base = pathlib.Path(run_dir) / f"{CORNER}_{celsius}"
    if base.exists():
        shutil.rmtree(base)
    folder = fresh(base / "pull", counts, celsius, netlist)
    vectors = corners.simulate(folder, pull_text(all_devices))
    point = read_pull(vectors, all_devices, counts, celsius, emission_at(emission, celsius), folder)
    print(f"injection: {CORNER} {celsius} C pulled, Ip {point.ip * 1e6:.4f} uA, In {point.inn * 1e6:.4f} uA",
          flush=True)

    folder = fresh(base / "inject", counts, celsius, netlist)
    (folder / "nodeset.inc").write_text(corners.nodeset_text(vectors, base / "pull" / "bench.raw"))
    corners.simulate(folder, injection_text(point))
    rest = read_nodes(folder / "bench.raw")
    live(rest, counts, celsius, f"{folder}: the op at rest")
    if abs(rest["vref"] - point.vref) > SAME_VREF_V:
        raise BenchError(f"{folder}: VREF at rest is {rest['vref']:.6f} V, {(rest['vref'] - point.vref) * 1e6:+.2f} uV "
                         f"from the pull's, more than {SAME_VREF_V * 1e6:g} uV")

    gains = []
    for injection in INJECTIONS:
        plus = read_nodes(folder / f"{injection.name}_plus.raw")
        minus = read_nodes(folder / f"{injection.name}_minus.raw")
        for nodes, suffix in ((plus, "plus"), (minus, "minus")):
            live(nodes, counts, celsius, f"{folder}: {injection.name} {suffix}")
        gains.append(gain(injection, rest["vref"], plus["vref"], minus["vref"]))
    print(f"injection: {CORNER} {celsius} C injected {len(gains)} errors with both signs", flush=True)
    return point, gains


def gain(injection, rest, plus, minus):
    """Slopes of VREF in mV per unit: the central one and each side's."""
    size = UNIT_STEPS[injection.unit]
    return Gain(injection.name, injection.unit, (plus - minus) / (2 * size) * 1e3, (plus - rest) / size * 1e3,
                (rest - minus) / size * 1e3)


# judgement

def linear(plus, minus):
    """True when the two slopes agree in sign and within LINEAR of their mean."""
    mean = (abs(plus) + abs(minus)) / 2
    return plus * minus > 0 and abs(plus - minus) <= LINEAR * mean


def difference(bench, closed_form):
    """bench / closed_form - 1; a closed form of zero cannot be judged."""
    if closed_form == 0 or not math.isfinite(closed_form) or not math.isfinite(bench):
        raise BenchError(f"bench {bench!r} against closed form {closed_form!r} cannot be compared")
    return bench / closed_form - 1


def budget_point(point, counts):
    """The closed forms' inputs at one point."""
    return {"celsius": point["celsius"], "ip": point["ip_ua"] * 1e-6, "inn": point["in_ua"] * 1e-6,
            "delta_vbe": point["delta_vbe_mv"] * 1e-3, "vbe_q1": point["vbe_q1_mv"] * 1e-3, "nf": point["nf"],
            "strip_ohm": point["strip_kohm"] * 1e3, "a": counts.ip_line["a"] / counts.ip_line["mp1"],
            "b": counts.in_line["b"] / counts.in_line["mp3"], "r1_shared": counts.r1_shared, "leg": counts.leg,
            "r2": counts.r2, "r3": counts.r3, "rn": counts.rn}


def point_values(point):
    return {"celsius": point.celsius, "ip_ua": point.ip * 1e6, "in_ua": point.inn * 1e6,
            "delta_vbe_mv": point.delta_vbe * 1e3, "vbe_q1_mv": point.vbe_q1 * 1e3, "nf": point.nf,
            "strip_kohm": point.strip_ohm * 1e-3}


def table_rows(point, gains, counts, closed_forms=budgets.injection_gains):
    values = point_values(point)
    forms = closed_forms(budget_point(values, counts))
    rows = []
    for item in gains:
        closed, unit = forms[item.name]
        if unit != item.unit:
            raise BenchError(f"{item.name}: the closed form is per {unit}, the bench per {item.unit}")
        rows.append({"corner": CORNER, "celsius": str(point.celsius), "injection": item.name, "unit": item.unit,
                     "bench": f"{item.bench:.7g}", "slope_plus": f"{item.plus:.7g}", "slope_minus": f"{item.minus:.7g}",
                     "closed_form": f"{closed:.7g}", "difference_pct": f"{difference(item.bench, closed) * 100:.3f}",
                     **{name: f"{values[name]:.9g}" for name in POINT_FIELDS}})
    return rows


def judge(rows, counts, temperatures, closed_forms=budgets.injection_gains):
    """Misses of a table: every injection at every temperature, each linear
    and within AGREE of its closed form, recomputed from the row's point."""
    misses = []
    seen = {}
    for row in rows:
        where = f"{row['injection']} at {row['celsius']} C"
        try:
            celsius = int(row["celsius"])
            values = {name: float(row[name]) for name in ("bench", "slope_plus", "slope_minus") + POINT_FIELDS}
        except (TypeError, ValueError):
            raise BenchError(f"{where}: a figure does not parse: {row}")
        if not all(math.isfinite(value) for value in values.values()):
            raise BenchError(f"{where}: a figure is not finite")
        if row["corner"] != CORNER:
            raise BenchError(f"{where}: corner {row['corner']}, not {CORNER}")
        if (celsius, row["injection"]) in seen:
            raise BenchError(f"{where} is given twice")
        if row["injection"] not in NAMES:
            raise BenchError(f"{where}: unknown injection")
        seen[celsius, row["injection"]] = True

        closed, unit = closed_forms(budget_point(dict(values, celsius=celsius), counts))[row["injection"]]
        if unit != row["unit"]:
            misses.append(f"{where}: the bench is per {row['unit']}, the closed form per {unit}")
            continue
        if not linear(values["slope_plus"], values["slope_minus"]):
            misses.append(f"{where}: slopes {values['slope_plus']:.5g} and {values['slope_minus']:.5g} {unit} differ "
                          f"by more than {LINEAR * 100:g} %")
        share = difference(values["bench"], closed)
        if abs(share) > AGREE:
            misses.append(f"{where}: bench {values['bench']:.5g} against closed form {closed:.5g} mV per {unit}, "
                          f"{share * 100:+.2f} %, beyond {AGREE * 100:g} %")
    for celsius in temperatures:
        missing = [name for name in NAMES if (celsius, name) not in seen]
        if missing:
            misses.append(f"{celsius} C: no bench figure for {', '.join(missing)}")
    extra = sorted({celsius for celsius, _ in seen} - set(temperatures))
    if extra:
        misses.append(f"the table holds {', '.join(map(str, extra))} C, not asked for")
    return misses


# tables

def write_table(path, rows, generator, core_stamp):
    corners.write_table(path, rows, generator, core_stamp, TABLE_FIELDS)


def read_table(path, core_stamp):
    """Rows of a table written from this core."""
    return corners.read_table(path, core_stamp, TABLE_FIELDS, "make injection")


# report

def print_rows(rows):
    print(f"injection: {'':18s} {'bench':>11s} {'closed form':>11s} {'diff':>8s} {'slope +':>11s} {'slope -':>11s}")
    for row in rows:
        label = f"{row['celsius']:>4s} C {row['injection']:9s} mV/{row['unit']}"
        print(f"injection: {label:18s} {float(row['bench']):11.5g} {float(row['closed_form']):11.5g} "
              f"{float(row['difference_pct']):+7.2f}% {float(row['slope_plus']):11.5g} "
              f"{float(row['slope_minus']):11.5g}")


def parse_temperatures(text):
    try:
        temperatures = [int(word) for word in text.split(",")]
    except ValueError:
        raise BenchError(f"{text!r} is not celsius,...")
    unknown = [celsius for celsius in temperatures if celsius not in core.TEMPERATURES]
    if unknown or len(set(temperatures)) != len(temperatures):
        raise BenchError(f"{text!r} must name each of {core.TEMPERATURES} C at most once")
    return temperatures


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="dVREF per unit of each injected error, against its closed form")
    parser.add_argument("--temperatures", default=",".join(map(str, core.TEMPERATURES)))
    parser.add_argument("--run-dir", type=pathlib.Path, default=core.ROOT / "build" / "injection")
    parser.add_argument("--sizing", type=pathlib.Path, default=core.SIZING)
    parser.add_argument("--netlist", type=pathlib.Path, default=cell.A2_NETLIST)
    parser.add_argument("--table", type=pathlib.Path, help="write every gain to this CSV file")
    parser.add_argument("--check", type=pathlib.Path, help="judge this recorded table and run no ngspice")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    # Count any exception as a check that cannot run, so that a crash ends in exit 2.
    try:
        return check(arguments)
    except (BenchError, core.CoreError, corners.BenchError, state.StateError, budgets.BudgetError) as error:
        print(f"injection: FAIL cannot check: {error}")
    except Exception as error:
        print(f"injection: FAIL cannot check: {type(error).__name__}: {error}")
    return UNCHECKABLE


def check(arguments):
    temperatures = parse_temperatures(arguments.temperatures)
    # the injections start from a nodeset, so the core runs without its feed
    counts, core_text, a2_text, core_stamp = corners.load_core(arguments.sizing, arguments.netlist, feed=False)

    if arguments.check:
        rows = read_table(arguments.check, core_stamp)
        print(f"injection: judging {arguments.check} (core {core_stamp})")
    else:
        if arguments.jobs < 1:
            raise BenchError("--jobs must be 1 or more")
        all_devices = corners.devices(core_text, a2_text)
        emission = read_emission()
        print(f"injection: {CORNER} at {', '.join(map(str, temperatures))} C on {arguments.jobs} workers; "
              f"core {core_stamp}; steps {FRACTION * 100:g} %, {CURRENT_A * 1e9:g} nA and {OFFSET_V * 1e3:g} mV")
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [pool.submit(run_temperature, celsius, arguments.run_dir, counts, arguments.netlist,
                                   all_devices, emission) for celsius in temperatures]
            results = [future.result() for future in futures]
        rows = [row for point, gains in results for row in table_rows(point, gains, counts)]
        if arguments.table:
            write_table(arguments.table, rows, "benches/injection.py (make injection)", core_stamp)
            print(f"injection: wrote {arguments.table}")

    print_rows(rows)
    misses = judge(rows, counts, temperatures)
    if misses:
        print(f"injection: FAIL {len(misses)} misses: " + "; ".join(misses))
        return FAIL
    print(f"injection: pass: every gain at {', '.join(map(str, temperatures))} C is linear within {LINEAR * 100:g} % "
          f"and within {AGREE * 100:g} % of its closed form")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
