#!/usr/bin/env python3
# Whole core at the corners

import argparse
import csv
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import cell  # noqa: E402
import core  # noqa: E402

sys.path.insert(0, str(core.ROOT))
from sizing import boxmethod  # noqa: E402

HBT_MODELS = cell.KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib"
NPN_MODEL = core.NPN_UNIT.split()[0]

# sweep grid, pull start and point temperatures
COLD_C = -40
HOT_C = 125
GRID = np.arange(COLD_C, HOT_C + 1, 1.0)
GRID_TOLERANCE_C = 1e-6
PULL_END_A = 1e-12
PULL_POINTS = round(cell.PULL_UA / cell.PULL_STEP_UA) + 1
POINT_TEMPERATURES = core.TEMPERATURES

# limits
LEAST_VCE_V = 0.2
LEAST_MARGIN_V = 0.0
LEAST_IP_SHARE = 0.5

# Ip is MP1's whole copy, which feeds Q1; In is MP3's, which feeds Rn.
IP_GROUP = "IP_MP1"
IN_GROUP = "IN_MP3"
STATE_CORNERS = ("tt", "ss_hbtwcs_reswcs", "ff_hbtbcs_resbcs")
STATE_NODESET = ("tt", 27)

LOG_FAILURE = re.compile(r"^\s*error|dc solution failed|source stepping failed|"
                         r"simulation\(s\) aborted|is not available|no such vector|timestep too small",
                         re.IGNORECASE)

PASS = 0
FAIL = 1
UNCHECKABLE = 2

TABLE_FIELDS = ("bench", "corner", "celsius", "figure", "value")


class BenchError(RuntimeError):
    pass


@dataclass
class Device:
    path: str
    group: str
    model: str

    def parameter(self, name):
        return f"@n.{self.path}.n{self.model}[{name}]"


@dataclass
class Sweep:
    corner: str
    temperatures: np.ndarray
    vref: np.ndarray
    iref: np.ndarray
    supply: np.ndarray
    ip: np.ndarray


@dataclass
class Point:
    corner: str
    celsius: int
    vce: dict
    vbc: float
    ip: float
    inn: float
    margins: dict = field(default_factory=dict)
    least: dict = field(default_factory=dict)


# kit model limit

def read_vce_max(path=HBT_MODELS, model=NPN_MODEL):
    """vce_max of one npn subcircuit of the kit's HBT model file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read the HBT models {path}: {error}")
    block = re.search(rf"^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise BenchError(f"{path} holds no subcircuit {model}")
    found = re.findall(r"^\+?\s*vce_max\s*=\s*(\S+)\s*$", block.group(1), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{path}: subcircuit {model} gives vce_max {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{path}: vce_max of {model} is {found[0]!r}, not a number")
    if not math.isfinite(value) or value <= LEAST_VCE_V:
        raise BenchError(f"{path}: vce_max of {model} is {value}, not above {LEAST_VCE_V} V")
    return value


# ngspice raw files

def vector_key(name):
    """A device parameter by its @ name, every other vector as ngspice names it."""
    inner = re.fullmatch(r"[vi]\((@.*)\)", name)
    return (inner.group(1) if inner else name).lower()


def read_raw(path):
    """Vectors of an ASCII raw file by name, each an array over the points."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no raw file {path}")
    lines = path.read_text().splitlines()
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (KeyError, ValueError):
        raise BenchError(f"{path} is not an ngspice ASCII raw file")
    if header.get("Flags") != "real":
        raise BenchError(f"{path} holds {header.get('Flags')!r} data, not real")
    if variables < 1 or points < 1:
        raise BenchError(f"{path} holds {variables} vectors of {points} points")

    names = []
    for index, line in enumerate(lines[start + 1:values_at]):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise BenchError(f"{path}: vector line {line!r} does not parse")
        names.append(vector_key(fields[1]))
    if len(names) != variables or len(set(names)) != variables:
        raise BenchError(f"{path} lists {len(names)} vectors, {len(set(names))} of them apart, not {variables}")

    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (variables + 1):
        raise BenchError(f"{path} holds {len(tokens)} values, not {points} points of {variables}")
    table = np.empty((points, variables))
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise BenchError(f"{path}: point {point} is numbered {row[0]!r}")
        try:
            table[point] = [float(token) for token in row[1:]]
        except ValueError:
            raise BenchError(f"{path}: point {point} holds a value that is not a number")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def vector(vectors, name, where):
    key = vector_key(name)
    if key not in vectors:
        raise BenchError(f"{where} has no vector {name}")
    return vectors[key]


# devices of the core and of A2

def bench_netlist(text):
    """A2's netlist with every unit named GROUP_k, because ngspice cannot
    address a device parameter under a name that holds brackets."""
    return re.sub(r"^(X[A-Za-z]+)\[([0-9]+)\](\s)", r"\1_\2\3", text, flags=re.MULTILINE)


def mos_lines(text):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][:1].upper() == "X" and words[5].lower() in ("sg13_hv_pmos", "sg13_hv_nmos"):
            yield words[0].lower(), words[5].lower()


def devices(core_text, a2_text):
    """Every MOS device of the core and of A2, grouped by instance name."""
    found = [Device(name, re.sub(r"_[0-9]+$", "", name[1:]).upper(), model) for name, model in mos_lines(core_text)]
    subcircuit = re.search(r"^\.subckt\s+a2\s(.*?)^\.ends", a2_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not subcircuit:
        raise BenchError("the A2 netlist holds no subcircuit a2")
    a2_devices = [Device(f"xa2.{name}", "A2." + re.sub(r"_[0-9]+$", "", name[1:]).upper(), model)
                  for name, model in mos_lines(subcircuit.group(1))]
    if not a2_devices:
        raise BenchError("subcircuit a2 holds no MOS device")
    for group in (IP_GROUP, IN_GROUP):
        if not any(device.group == group for device in found):
            raise BenchError(f"the core holds no {group} units")
    if any("[" in device.path for device in found + a2_devices):
        raise BenchError("a device name holds brackets")
    return found + a2_devices


def stamp(core_text, a2_text):
    """Digest of the core and of A2's device lines, which names the core a table came from."""
    lines = [line for line in (core_text + a2_text).splitlines() if line.strip() and not line.startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:12]


# decks

def deck(title, analysis, saves, nodeset=False):
    lines = cell.head(title)
    if nodeset:
        lines.append(".include nodeset.inc")
    lines += [".save " + " ".join(saves),
              ".control",
              "set num_threads=1",
              "set filetype=ascii",
              analysis,
              "write bench.raw",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def current_saves(all_devices, group):
    return [device.parameter("ids") for device in all_devices if device.group == group]


def pull_deck(all_devices):
    saves = ["all"] + [device.parameter(name) for device in all_devices for name in ("ids", "vds", "vdss")]
    return deck("Whole core, pulled to its operating state", cell.PULL_SWEEP, saves)


def sweep_deck(all_devices, first, last, step, nodeset):
    saves = ["v(vref)", "v(q1)", "v(ipline)", "i(vdd)", "i(viref)"] + current_saves(all_devices, IP_GROUP)
    return deck("Whole core over temperature", f"dc temp {first} {last} {step}", saves, nodeset)


def op_deck(all_devices):
    saves = ["v(q1)", "v(ipline)"] + current_saves(all_devices, IP_GROUP)
    return deck("Whole core from a nodeset", "op", saves, nodeset=True)


def nodeset_text(vectors, source):
    """A .nodeset of every node at the last point of a pull sweep."""
    lines = [f"* last point of {source}"]
    for key, values in vectors.items():
        found = re.fullmatch(r"v\(([^@#()]+)\)", key)
        if found:
            lines.append(f".nodeset v({found.group(1)})={values[-1]:.9g}")
    if len(lines) < 2:
        raise BenchError(f"{source} gives no node voltage for a nodeset")
    return "\n".join(lines) + "\n"


# runs

def complaints(log):
    return [line.strip() for line in log.splitlines() if LOG_FAILURE.search(line)]


def simulate(folder, text, environment=None):
    """Run one deck in its own folder with one thread and read its raw file."""
    (folder / "bench.sp").write_text(text)
    run_log(folder, environment)
    return read_raw(folder / "bench.raw")


def fresh(folder, counts, corner, celsius, netlist):
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    cell.write_folder(folder, counts, corner, celsius, netlist)
    (folder / "a2.spice").write_text(bench_netlist((folder / "a2.spice").read_text()))
    return folder


def pulled(vectors, where):
    """The last point of a pull sweep, which must end with no pull."""
    axis = vector(vectors, "i(i-sweep)", where)
    if abs(axis[-1]) > PULL_END_A:
        raise BenchError(f"{where}: the pull ends at {axis[-1]:g} A, not at zero")
    return {key: values[-1] for key, values in vectors.items()}


def group_current(vectors, all_devices, group, where):
    return sum(vector(vectors, device.parameter("ids"), where) for device in all_devices if device.group == group)


def read_point(vectors, all_devices, corner, celsius, where):
    """Q2's VCE and VBC, Ip, In and vds - vdsat of every MOS device at the pull's last point."""
    last = pulled(vectors, where)
    volts = {node: float(vector(last, f"v({node})", where)) for node in ("q1", "q2c", "q2ea", "q2eb")}
    margins = {}
    for device in all_devices:
        margins[device.path] = float(vector(last, device.parameter("vds"), where)
                                     - vector(last, device.parameter("vdss"), where))
    groups = {device.path: device.group for device in all_devices}
    return Point(corner, celsius,
                 vce={"a": volts["q2c"] - volts["q2ea"], "b": volts["q2c"] - volts["q2eb"]},
                 vbc=volts["q1"] - volts["q2c"],
                 ip=float(group_current(last, all_devices, IP_GROUP, where)),
                 inn=float(group_current(last, all_devices, IN_GROUP, where)),
                 margins=margins, least=least_margins(margins, groups))


def read_sweep(vectors, all_devices, corner, where):
    temperatures = vector(vectors, "temp-sweep", where)
    return Sweep(corner, temperatures, vector(vectors, "v(vref)", where), vector(vectors, "i(viref)", where),
                 -vector(vectors, "i(vdd)", where), group_current(vectors, all_devices, IP_GROUP, where))


# checks

def grid_misses(temperatures):
    """Empty when the sweep holds exactly -40 to 125 C in 1 C steps."""
    temperatures = np.sort(np.asarray(temperatures, dtype=float))
    if len(temperatures) != len(GRID):
        return [f"the sweep holds {len(temperatures)} points, not the {len(GRID)} of {COLD_C} to {HOT_C} C "
                "in 1 C steps"]
    off = np.flatnonzero(np.abs(temperatures - GRID) > GRID_TOLERANCE_C)
    if len(off):
        return [f"the sweep holds {temperatures[off[0]]:g} C where {GRID[off[0]]:g} C belongs"]
    return []


def value_at(temperatures, values, celsius):
    found = np.flatnonzero(np.abs(np.asarray(temperatures) - celsius) <= GRID_TOLERANCE_C)
    if len(found) != 1:
        raise BenchError(f"the sweep holds {len(found)} points at {celsius} C, not one")
    return float(np.asarray(values)[found[0]])


def ip_misses(temperatures, ip):
    """Every point whose Ip lies below half of Ip at 27 C in the same sweep."""
    floor = LEAST_IP_SHARE * value_at(temperatures, ip, 27)
    if floor <= 0:
        return [f"Ip at 27 C is {floor / LEAST_IP_SHARE:g} A, not above zero"]
    return [f"Ip {value * 1e6:.4f} uA at {celsius:g} C lies below half of {floor / LEAST_IP_SHARE * 1e6:.4f} uA at 27 C"
            for celsius, value in zip(temperatures, ip) if value < floor]


def sweep_misses(temperatures, ip):
    """A sweep off the grid, or every point below the Ip floor."""
    return grid_misses(temperatures) or ip_misses(temperatures, ip)


def vce_misses(vce, vce_max):
    found = []
    for half, value in vce.items():
        if value < LEAST_VCE_V:
            found.append(f"VCE of Q2 half {half} is {value:.4f} V, below {LEAST_VCE_V} V")
        elif value > vce_max:
            found.append(f"VCE of Q2 half {half} is {value:.4f} V, above the model's vce_max of {vce_max:g} V")
    return found


def margin_misses(margins):
    return [f"{name} is {-value:.4f} V out of saturation" for name, value in margins.items() if value < LEAST_MARGIN_V]


def point_misses(point, vce_max):
    return vce_misses(point.vce, vce_max) + margin_misses(point.margins)


def least_margins(margins, groups):
    """Least vds - vdsat of each group, with the device that has it."""
    least = {}
    for name, value in margins.items():
        group = groups[name]
        if group not in least or value < least[group][1]:
            least[group] = (name, value)
    return least


def least_margin(points):
    """The point, group and device of the least vds - vdsat of all points."""
    found = [(point, group, least) for point in points for group, least in point.least.items()]
    if not found:
        raise BenchError("no point holds a margin")
    return min(found, key=lambda item: item[2][1])


def worst_drift(rows):
    """The corner of a table whose VREF drift is highest."""
    drifts = {row["corner"]: float(row["value"]) for row in rows
              if row["bench"] == "sweep" and row["figure"] == "vref_drift_ppm"}
    if not drifts:
        raise BenchError("the table holds no VREF drift")
    return max(drifts, key=lambda corner: (drifts[corner], -list(drifts).index(corner)))


# sweep figures

def sweep_figures(sweep):
    return {
        "vref_27_v": value_at(sweep.temperatures, sweep.vref, 27),
        "vref_max_v": float(np.max(sweep.vref)),
        "vref_min_v": float(np.min(sweep.vref)),
        "vref_drift_ppm": boxmethod.drift_ppm(sweep.temperatures, sweep.vref),
        "supply_max_ua": float(np.max(sweep.supply)) * 1e6,
        "iref_27_ua": value_at(sweep.temperatures, sweep.iref, 27) * 1e6,
        "iref_drift_ppm": boxmethod.drift_ppm(sweep.temperatures, sweep.iref),
        "ip_27_ua": value_at(sweep.temperatures, sweep.ip, 27) * 1e6,
        "ip_least_share": float(np.min(sweep.ip) / value_at(sweep.temperatures, sweep.ip, 27)),
    }


def leaves_zero(temperatures, ip, live_ip):
    """The first temperature of a rising sweep whose Ip reaches half the live Ip, or None."""
    for celsius, value in zip(temperatures, ip):
        if value >= LEAST_IP_SHARE * live_ip:
            return float(celsius)
    return None


# tables

def table_line(generator, core_stamp):
    return f"# written by {generator}; core {core_stamp}; do not edit\n"


def write_table(path, rows, generator, core_stamp, fields=TABLE_FIELDS):
    with open(path, "w", newline="") as handle:
        handle.write(table_line(generator, core_stamp))
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path, core_stamp, fields=TABLE_FIELDS, remedy="make core-tables"):
    """Rows of a table written from this core; remedy names the run that writes it again."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the table {path}: {error}")
    found = re.match(r"^# written by .*; core ([0-9a-f]{12}); do not edit$", lines[0]) if lines else None
    if not found:
        raise BenchError(f"{path} does not begin with the line that names its core")
    if found.group(1) != core_stamp:
        raise BenchError(f"{path} was written from core {found.group(1)}, not from this core {core_stamp}; "
                         f"run {remedy}")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != tuple(fields):
        raise BenchError(f"{path} does not have the columns {','.join(fields)}")
    rows = list(reader)
    if not rows:
        raise BenchError(f"{path} holds no rows")
    for row in rows:
        if None in row or None in row.values():
            raise BenchError(f"{path}: a row does not have {len(fields)} fields: {row}")
    return rows


def row(bench, corner, celsius, figure, value, digits=6):
    text = "none" if value is None else f"{value:.{digits}g}"
    return {"bench": bench, "corner": corner, "celsius": "" if celsius is None else celsius, "figure": figure,
            "value": text}


def point_rows(point):
    rows = [row("point", point.corner, point.celsius, f"vce_{half}_v", value) for half, value in point.vce.items()]
    rows += [row("point", point.corner, point.celsius, "vbc_v", point.vbc),
             row("point", point.corner, point.celsius, "ip_ua", point.ip * 1e6),
             row("point", point.corner, point.celsius, "in_ua", point.inn * 1e6)]
    rows += [row("point", point.corner, point.celsius, f"margin_{group}_v", value, 4)
             for group, (_, value) in point.least.items()]
    return rows


# corner and state runs

def pull_loop_deck(all_devices, temperatures):
    """One pull to the operating state at every temperature, each its own DC
    analysis, with the last point's figures echoed as one line."""
    ip = " + ".join(f"{device.parameter('ids')}[n]" for device in all_devices if device.group == IP_GROUP)
    saves = ["v(vref)", "i(vdd)", "i(viref)"] + current_saves(all_devices, IP_GROUP)
    lines = cell.head("Whole core pulled at every temperature")
    lines += [".save " + " ".join(saves),
              ".control",
              "set num_threads=1",
              "option numdgt=9",
              f"foreach celsius {' '.join(f'{celsius:g}' for celsius in temperatures)}",
              "  option temp=$celsius",
              f"  {cell.PULL_SWEEP}",
              "  let n = length(v(vref)) - 1",
              "  let vref_last = v(vref)[n]",
              "  let iref_last = i(viref)[n]",
              "  let supply_last = -i(vdd)[n]",
              f"  let ip_last = {ip}",
              "  let points = n + 1",
              "  echo pulled $celsius $&vref_last $&iref_last $&supply_last $&ip_last $&points",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_pulled(log, corner, where):
    """The sweep from the echoed lines of a pull loop, one line a temperature:
    temperature, VREF, IREF, supply, Ip and the pull's point count."""
    rows = []
    for line in log.splitlines():
        if not line.startswith("pulled"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"{where}: line does not parse: {line.strip()}")
        if len(values) != 6 or not np.all(np.isfinite(values)):
            raise BenchError(f"{where}: line does not hold six finite figures: {line.strip()}")
        if values[5] != PULL_POINTS:
            raise BenchError(f"{where}: the pull at {values[0]:g} C stopped after {values[5]:g} of its "
                             f"{PULL_POINTS} points, before the pull reached zero")
        rows.append(values)
    if not rows:
        raise BenchError(f"{where}: no pulled point")
    rows = np.array(rows)
    order = np.argsort(rows[:, 0])
    rows = rows[order]
    return Sweep(corner, rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 4])


def run_corner(corner, run_dir, counts, netlist, all_devices, vce_max):
    """A pull at every temperature from -40 to 125 C, and the points at -40, 27 and 125 C."""
    base = pathlib.Path(run_dir) / corner
    points = {}
    for celsius in POINT_TEMPERATURES:
        folder = fresh(base / f"pull_{celsius}", counts, corner, celsius, netlist)
        vectors = simulate(folder, pull_deck(all_devices))
        points[celsius] = read_point(vectors, all_devices, corner, celsius, folder)
        print(f"core: {corner} {celsius} C pulled, Ip {points[celsius].ip * 1e6:.4f} uA", flush=True)

    # The feed of Q2's leakage runs at nanoamperes, so a DC sweep of
    # temperature can carry a feed node off by some millivolts from one step
    # to the next and read VREF about 1 mV off. A pull of its own at every
    # temperature does not depend on the point before.
    folder = fresh(base / "sweep", counts, corner, HOT_C, netlist)
    (folder / "bench.sp").write_text(pull_loop_deck(all_devices, GRID))
    log = run_log(folder)
    sweep = read_pulled(log, corner, folder)
    print(f"core: {corner} pulled at every temperature from {COLD_C} to {HOT_C} C", flush=True)
    return sweep, [points[celsius] for celsius in POINT_TEMPERATURES]


def run_log(folder, environment=None):
    """Run the deck of a folder with one thread and return its log."""
    environment = dict(environment or os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"cannot start ngspice: {error}")
    log = result.stdout + result.stderr
    (folder / "bench.txt").write_text(log)
    found = complaints(log)
    if result.returncode != 0 or found:
        raise BenchError(f"{folder}: ngspice failed: {(found or ['exit ' + str(result.returncode)])[0]}")
    return log


@dataclass
class State:
    corner: str
    zero_ip: float
    zero_q1: float
    zero_ipline: float
    rise_ip: float
    rise_q1: float
    rise_ipline: float
    leaves_c: float


def run_nodeset_source(run_dir, counts, netlist, all_devices):
    corner, celsius = STATE_NODESET
    folder = fresh(pathlib.Path(run_dir) / "states" / f"pull_{corner}_{celsius}", counts, corner, celsius, netlist)
    vectors = simulate(folder, pull_deck(all_devices))
    pulled(vectors, folder)
    return nodeset_text(vectors, folder / "bench.raw")


def run_state(corner, nodeset, live_ip, run_dir, counts, netlist, all_devices):
    """An op at -40 C from the tt 27 C nodeset, and a rising sweep from -40 C with no start."""
    base = pathlib.Path(run_dir) / "states"
    folder = fresh(base / f"zero_{corner}", counts, corner, COLD_C, netlist)
    (folder / "nodeset.inc").write_text(nodeset)
    vectors = simulate(folder, op_deck(all_devices))
    zero = (float(group_current(vectors, all_devices, IP_GROUP, folder)[0]),
            float(vector(vectors, "v(q1)", folder)[0]), float(vector(vectors, "v(ipline)", folder)[0]))

    folder = fresh(base / f"rise_{corner}", counts, corner, COLD_C, netlist)
    vectors = simulate(folder, sweep_deck(all_devices, COLD_C, HOT_C, 1, False))
    temperatures = vector(vectors, "temp-sweep", folder)
    found = grid_misses(temperatures)
    if found:
        raise BenchError(f"{folder}: {found[0]}")
    ip = group_current(vectors, all_devices, IP_GROUP, folder)
    rise = (float(ip[0]), float(vector(vectors, "v(q1)", folder)[0]), float(vector(vectors, "v(ipline)", folder)[0]))
    print(f"core: {corner} states run", flush=True)
    return State(corner, *zero, *rise, leaves_zero(temperatures, ip, live_ip))


def state_rows(state):
    return [row("zero_state", state.corner, COLD_C, "ip_na", state.zero_ip * 1e9),
            row("zero_state", state.corner, COLD_C, "q1_v", state.zero_q1),
            row("zero_state", state.corner, COLD_C, "ipline_v", state.zero_ipline),
            row("rise", state.corner, COLD_C, "ip_na", state.rise_ip * 1e9),
            row("rise", state.corner, COLD_C, "q1_v", state.rise_q1),
            row("rise", state.corner, COLD_C, "ipline_v", state.rise_ipline),
            row("rise", state.corner, None, "leaves_zero_c", state.leaves_c)]


# report

def print_sweep(corner, figures, found):
    print(f"core: {corner:18s} VREF {figures['vref_27_v']:.5f} V at 27 C, max {figures['vref_max_v']:.5f}, "
          f"min {figures['vref_min_v']:.5f}, drift {figures['vref_drift_ppm']:.2f} ppm/C, supply "
          f"{figures['supply_max_ua']:.3f} uA, IREF {figures['iref_27_ua']:.4f} uA at 27 C, drift "
          f"{figures['iref_drift_ppm']:.2f} ppm/C, least Ip {figures['ip_least_share']:.3f} of 27 C"
          + ("  MISS: " + "; ".join(found) if found else ""))


def print_point(point, found):
    print(f"core: {point.corner:18s} {point.celsius:4d} C  VCE of Q2 {point.vce['a']:.4f} / {point.vce['b']:.4f} V, "
          f"VBC {point.vbc * 1e3:.2f} mV, Ip {point.ip * 1e6:.4f} uA, In {point.inn * 1e6:.4f} uA"
          + ("  MISS: " + "; ".join(found) if found else ""))
    print("core:     least vds - vdsat "
          + ", ".join(f"{group} {value:.3f}" for group, (_, value) in point.least.items()))


def print_state(state):
    leaves = "stays in the zero state to 125 C" if state.leaves_c is None else (
        "is live at -40 C" if state.leaves_c == COLD_C else f"leaves the zero state at {state.leaves_c:g} C")
    print(f"core: {state.corner:18s} -40 C from the tt 27 C nodeset: Ip {state.zero_ip * 1e9:.3f} nA, V(q1) "
          f"{state.zero_q1:.4f} V, Ip line {state.zero_ipline:.4f} V; rising sweep with no start: Ip "
          f"{state.rise_ip * 1e9:.3f} nA, V(q1) {state.rise_q1:.4f} V, Ip line {state.rise_ipline:.4f} V at -40 C, "
          f"{leaves}")


def parse_corners(text):
    if text == "all":
        return list(core.CORNERS)
    corners = text.split(",") if text else []
    unknown = [name for name in corners if name not in core.CORNERS]
    if unknown:
        raise BenchError(f"unknown corner {', '.join(unknown)}")
    if len(set(corners)) != len(corners):
        raise BenchError(f"{text!r} names a corner twice")
    return corners


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Whole core at the corners from -40 to 125 C")
    parser.add_argument("--corners", default="tt", help="corner,... or all")
    parser.add_argument("--worst-from", type=pathlib.Path,
                        help="also run the corner with the highest VREF drift of this table")
    parser.add_argument("--states", action="store_true", help="also run the zero-state points")
    parser.add_argument("--run-dir", type=pathlib.Path, default=core.ROOT / "build" / "core")
    parser.add_argument("--sizing", type=pathlib.Path, default=core.SIZING)
    parser.add_argument("--netlist", type=pathlib.Path, default=cell.A2_NETLIST)
    parser.add_argument("--table", type=pathlib.Path, help="write every figure to this CSV file")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    # Count any exception as a check that cannot run, so that a crash ends in exit 2.
    try:
        return check(arguments)
    except (BenchError, core.CoreError, boxmethod.SweepError) as error:
        print(f"core: FAIL cannot check: {error}")
    except Exception as error:
        print(f"core: FAIL cannot check: {type(error).__name__}: {error}")
    return UNCHECKABLE


def load_core(sizing, netlist, feed=True):
    """Counts, core text, A2's bench netlist and the core's stamp; with
    feed False, the core without its leakage feed."""
    counts = core.read_counts(sizing)
    if not feed:
        counts = core.without_feed(counts)
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no A2 netlist {netlist}; run make netlists")
    core_text = core.core_text(counts)
    a2_text = bench_netlist(netlist.read_text())
    return counts, core_text, a2_text, stamp(core_text, a2_text)


def check(arguments):
    corners = parse_corners(arguments.corners)
    counts, core_text, a2_text, core_stamp = load_core(arguments.sizing, arguments.netlist)
    all_devices = devices(core_text, a2_text)
    vce_max = read_vce_max()
    if arguments.worst_from:
        worst = worst_drift(read_table(arguments.worst_from, core_stamp))
        print(f"core: {worst} has the highest VREF drift of {arguments.worst_from}")
        corners += [worst] if worst not in corners else []
    if arguments.states and not set(STATE_CORNERS) <= set(corners):
        raise BenchError(f"the states need the live sweeps of {', '.join(STATE_CORNERS)}")
    if arguments.jobs < 1:
        raise BenchError("--jobs must be 1 or more")
    print(f"core: {', '.join(corners)} on {arguments.jobs} workers; core {core_stamp}; "
          f"{len(all_devices)} MOS devices; vce_max {vce_max:g} V from {HBT_MODELS.name}")

    # corners
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {corner: pool.submit(run_corner, corner, arguments.run_dir, counts, arguments.netlist, all_devices,
                                       vce_max) for corner in corners}
        results = {corner: future.result() for corner, future in futures.items()}

    failed = []
    rows = []
    drifts = {}
    for corner, (sweep, points) in results.items():
        found = sweep_misses(sweep.temperatures, sweep.ip)
        if grid_misses(sweep.temperatures):
            raise BenchError(f"{corner}: {found[0]}")
        figures = sweep_figures(sweep)
        drifts[corner] = figures["vref_drift_ppm"]
        print_sweep(corner, figures, found)
        failed += [f"{corner}: {text}" for text in found]
        rows += [row("sweep", corner, None, name, value) for name, value in figures.items()]
        for point in points:
            found = point_misses(point, vce_max)
            print_point(point, found)
            failed += [f"{corner} {point.celsius} C: {text}" for text in found]
            rows += point_rows(point)

    # worst figures
    drift = worst_drift(rows)
    print(f"core: highest VREF drift {drifts[drift]:.2f} ppm/C at {drift}")
    point, group, (name, value) = least_margin([point for _, points in results.values() for point in points])
    print(f"core: least vds - vdsat {value:.4f} V, {name} ({group}) at {point.corner} {point.celsius} C")

    # states, shown and not gated
    if arguments.states:
        nodeset = run_nodeset_source(arguments.run_dir, counts, arguments.netlist, all_devices)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [pool.submit(run_state, corner, nodeset, value_at(results[corner][0].temperatures,
                                                                          results[corner][0].ip, 27),
                                   arguments.run_dir, counts, arguments.netlist, all_devices)
                       for corner in STATE_CORNERS]
            states = [future.result() for future in futures]
        for state in states:
            print_state(state)
            rows += state_rows(state)

    if arguments.table:
        generator = f"benches/corners.py --corners {arguments.corners}" + (" --states" if arguments.states else "")
        write_table(arguments.table, rows, generator + " (make core-tables)", core_stamp)
        print(f"core: wrote {arguments.table}")

    if failed:
        print(f"core: FAIL {len(failed)} misses: " + "; ".join(failed))
        return FAIL
    print(f"core: pass at {', '.join(corners)}: every swept Ip at or above half its 27 C value, VCE of Q2 inside "
          f"{LEAST_VCE_V} to {vce_max:g} V and every MOS device in saturation at -40, 27 and 125 C")
    return PASS


if __name__ == "__main__":
    sys.exit(main())
