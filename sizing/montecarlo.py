# Monte Carlo and unit runs

import argparse
import math
import pathlib
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from sizing.ngspice import SimulationError, run

SEEDS = 40

# the sizing's terms: four disjoint sets of SEEDS, seeds 1 to 160
SETS = 4

CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = ("pmos", "nmos")
SUPPLY_V = 3.3
COPY_DRAIN_V = 0.7

# unit W and L in um, two gate fingers each
LINE_UNIT = (4, 20)
PAIR_UNIT = (16, 4)

# VBE of an npn near 1 uA, the input common mode
VBE_POINTS_C = (-40.0, 27.0, 125.0)
VBE_POINTS_V = (0.76, 0.60, 0.52)
COLD_C, HOT_C = VBE_POINTS_C[0], VBE_POINTS_C[-1]

# The fold nodes sit at FOLD_V. The load cascodes take their gate from a
# replica unit at CASCODE_RATIO times their current under CASCODE_OFFSET_V, so
# that the mirror's VSD grows with its vdsat. A fixed drop that suits 0.5 uA
# leaves the diode-side cascode in triode at 0.05 uA and 125 C. These values
# leave every device at least 0.11 V past vdsat for tails of 0.1 to 1 uA, 2 to
# 8 pair units, every MOS corner and -40, 27 and 125 C.
FOLD_V = 0.6
CASCODE_OFFSET_V = 0.2
CASCODE_RATIO = 3
LINE_CURRENT_UA = 1.0

LOOP_GAIN = 100
HOLD_MV = 1.0

# The open-loop gain is taken at 1 Hz through an inductor and a capacitor that
# keep the DC loop closed and the AC loop open. At 1e12 H and 1e12 F the AC
# solve is ill-conditioned and returns a gain of 0 or of the wrong sign.
SENSE_HZ = 1
SENSE_HENRY = 1e9
SENSE_FARAD = 1e9

CAPACITANCE_HZ = 1e4
TAIL_START_V = 0.75

# ngspice goes on after a failed op inside a control loop, so its log is
# screened for these as well as for what sizing.ngspice.run refuses. A failed
# gmin stepping alone is not refused, because source stepping follows it.
LOG_FAILURE = re.compile(r"^\s*error|simulation\(s\) aborted|solution failed|could not be simulated|"
                         r"source stepping failed|timestep too small|singular matrix|no such (vector|variable)|"
                         r"is not available|nodeset on non-existent node", re.IGNORECASE | re.MULTILINE)


@dataclass
class Spread:
    """Samples of one figure over the seeds of a run."""
    name: str
    celsius: float
    unit: str
    samples: list = field(default_factory=list)

    @property
    def mean(self):
        return statistics.fmean(self.samples)

    @property
    def sigma(self):
        if len(self.samples) < 2:
            raise ValueError(f"{self.name}: a sigma needs two or more samples, not {len(self.samples)}")
        return statistics.stdev(self.samples)

    def __str__(self):
        return (f"{self.name} at {self.celsius:g} C: sigma {self.sigma:.4g} {self.unit}, "
                f"mean {self.mean:+.4g} {self.unit}, {len(self.samples)} samples")

    @classmethod
    def from_lines(cls, lines, names, celsius, unit, seeds, folder):
        """One Spread per name from result lines 'seed value value ...'."""
        rows = parse_rows(lines, seeds, len(names), folder)
        return {name: cls(name, celsius, unit, [row[index] for row in rows]) for index, name in enumerate(names)}


def parse_rows(lines, seeds, width, folder):
    """Values of exactly one line per seed, in seed order, every one finite."""
    seeds = list(seeds)
    rows = []
    for index, line in enumerate(lines):
        if index >= len(seeds):
            raise SimulationError(f"{folder}: line {index + 1} is extra, after the {len(seeds)} seeds run: {line!r}")
        fields = line.split()
        if len(fields) != width + 1:
            raise SimulationError(f"{folder}: line {index + 1} holds {len(fields)} fields, "
                                  f"not a seed and {width} values: {line!r}")
        try:
            seed = int(fields[0])
            values = [float(text) for text in fields[1:]]
        except ValueError:
            raise SimulationError(f"{folder}: line {index + 1} does not parse: {line!r}")
        if seed != seeds[index]:
            raise SimulationError(f"{folder}: line {index + 1} is seed {seed}, where seed {seeds[index]} was due")
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{folder}: line {index + 1} holds a value that is not finite: {line!r}")
        rows.append(values)
    if len(rows) != len(seeds):
        raise SimulationError(f"{folder}: {len(rows)} lines for the {len(seeds)} seeds run")
    return rows


def read_spreads(folder, result, names, celsius, unit, seeds):
    """Spreads of one result file that a deck wrote into folder."""
    path = pathlib.Path(folder) / result
    if not path.is_file():
        raise SimulationError(f"{folder}: ngspice wrote no result file {result}")
    return Spread.from_lines(path.read_text().splitlines(), names, celsius, unit, seeds, folder)


def read_single(folder, result, names, celsius):
    """Values of a result file of one line, numbered 0, from a run without seeds."""
    spreads = read_spreads(folder, result, names, celsius, "", [0])
    return {name: spreads[name].samples[0] for name in names}


def screen_log(log, folder):
    """Refuse a run whose log names a failure."""
    found = LOG_FAILURE.search(log)
    if found:
        start = log.rfind("\n", 0, found.start()) + 1
        line = log[start:].split("\n", 1)[0].strip()
        raise SimulationError(f"{folder}: ngspice reported {line!r}")


def simulate(lines, folder, name, results):
    """Run one deck in folder after removing its old results."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for result in results:
        (folder / result).unlink(missing_ok=True)
    log = run("\n".join(lines) + "\n", folder, name)
    screen_log(log, folder)


def check_seeds(seeds, first=1):
    """Seeds first to first + seeds - 1."""
    if isinstance(seeds, bool) or not isinstance(seeds, int) or seeds < 2:
        raise ValueError(f"a Monte Carlo needs a whole number of 2 or more seeds, not {seeds!r}")
    if isinstance(first, bool) or not isinstance(first, int) or first < 1:
        raise ValueError(f"the first seed must be a whole number of 1 or more, not {first!r}")
    return list(range(first, first + seeds))


def seed_sets(sets=SETS, size=SEEDS):
    """First seed of each of sets disjoint sets of size seeds, from seed 1."""
    check_count("sets", sets)
    check_seeds(size)
    return [1 + index * size for index in range(sets)]


def seed_span(first, size=SEEDS):
    return f"{first}-{first + size - 1}"


def check_celsius(celsius):
    if not COLD_C <= celsius <= HOT_C:
        raise ValueError(f"temperature {celsius:g} C lies outside {COLD_C:g} to {HOT_C:g} C")


def check_corner(corner):
    if corner not in CORNERS:
        raise ValueError(f"MOS corner {corner!r} is not one of {', '.join(CORNERS)}")


def check_device(device):
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is not one of {', '.join(DEVICES)}")


def check_count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} must be a whole number of 1 or more, not {value!r}")


def check_current(name, value):
    if not value > 0:
        raise ValueError(f"{name} must be above 0 uA, not {value!r}")


def check_level(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < SUPPLY_V:
        raise ValueError(f"{name} must lie between 0 and {SUPPLY_V:g} V, not {value!r}")


def check_held(seeds, held_mv, folder):
    """Refuse a seed whose loop let the output go from its target. Seed 0 is
    the copy without mismatch."""
    for seed, held in zip(seeds, held_mv, strict=True):
        if abs(held) > HOLD_MV:
            run = f"seed {seed}" if seed else "the copy without mismatch"
            raise SimulationError(f"{folder}: {run} holds the output {held:+.4g} mV off its target, "
                                  f"more than {HOLD_MV:g} mV")


def check_sense(gain, folder):
    """Refuse a stage whose inp does not raise the output."""
    if not gain > 0:
        raise SimulationError(f"{folder}: open-loop gain from inp to the output is {gain:g}, "
                              "so inp is not the non-inverting input")


def common_mode(celsius):
    """VBE of an npn near 1 uA at this temperature, in V."""
    check_celsius(celsius)
    return float(np.interp(celsius, VBE_POINTS_C, VBE_POINTS_V))


def mos(name, drain, gate, source, bulk, device, unit, nominal=False):
    w, l = unit
    line = f"X{name} {drain} {gate} {source} {bulk} sg13_hv_{device} w={w}u l={l}u ng=2"
    return line + " mm_ok=0" if nominal else line


def point(instance, quantity):
    """An operating-point quantity of one instance written by mos()."""
    device = "pmos" if instance.startswith("p") else "nmos"
    return f"@n.x{instance}.nsg13_hv_{device}[{quantity}]"


def monte_carlo_loop(seeds, body, result, values):
    """Control lines that run body once per seed and append one result line."""
    echoed = " ".join(f"$&{value}" for value in values)
    return [
        f"foreach seed {' '.join(str(seed) for seed in seeds)}",
        "  setseed $seed",
        "  mc_source",
        "  destroy all",
        *[f"  {line}" for line in body],
        f'  echo "$seed {echoed}" >> {result}',
        "end",
    ]


# input stage of the folded cascode

MARGIN_GROUPS = ("pair", "fold", "ncascode", "mirror", "pcascode")


@dataclass
class StagePoint:
    """Operating point of the input stage without mismatch.

    The gm figures are of one side in uS (every pair unit of the side, every
    folding unit of the side and the load's mirror unit). supply_ua is the
    current from VDD into the tail and the load, and the ideal bias branches
    sit on their own rail. gain is the open-loop gain from inp to the output
    at SENSE_HZ, and margins_v holds the least vds - vdsat of each device group.
    """
    celsius: float
    corner: str
    vcm: float
    target_v: float
    offset_mv: float
    gm_pair_us: float
    gm_fold_us: float
    gm_load_us: float
    supply_ua: float
    gain: float
    margins_v: dict


def stage_lines(suffix, pair_units, fold_units, tail_ua, nominal, step_mv):
    """One copy of the input stage on its own nodes, with its own bias replicas.

    inp drives the pair side that drains into the fold node under the load's
    diode. A rise of inp cuts that side's current, raises the current in the
    diode-side cascode and lifts the output, so inp is the non-inverting input.
    """
    shared = ("0", "rail", "cm")

    def node(name):
        return name if name in shared else f"{name}{suffix}"

    def unit(name, drain, gate, source, bulk, device, shape):
        return mos(f"{name}{suffix}", node(drain), node(gate), node(source), node(bulk), device, shape, nominal)

    lines = [
        f"Vdd{suffix} {node('vdd')} 0 {SUPPLY_V}",
        f"Itail{suffix} {node('vdd')} {node('tail')} {tail_ua:g}u",
        f"Vstep{suffix} {node('inpg')} {node('inp')} {step_mv:g}m",
    ]

    # place the pair, bulk on vdd as in the built pair
    lines += [unit(f"pa{index}", "fa", "inpg", "tail", "vdd", "pmos", PAIR_UNIT) for index in range(pair_units)]
    lines += [unit(f"pb{index}", "fb", "inn", "tail", "vdd", "pmos", PAIR_UNIT) for index in range(pair_units)]

    # bias the folding sources from a diode replica
    lines += [
        f"Ifold{suffix} rail {node('nbias')} {tail_ua / fold_units:g}u",
        unit("nr", "nbias", "nbias", "0", "0", "nmos", LINE_UNIT),
    ]
    lines += [unit(f"nfa{index}", "fa", "nbias", "0", "0", "nmos", LINE_UNIT) for index in range(fold_units)]
    lines += [unit(f"nfb{index}", "fb", "nbias", "0", "0", "nmos", LINE_UNIT) for index in range(fold_units)]

    # set the nmos cascode gates one VGS above FOLD_V
    lines += [
        f"Vfold{suffix} {node('nset')} 0 {FOLD_V:g}",
        f"Incas{suffix} rail {node('ncas')} {tail_ua / 2:g}u",
        unit("ncr", "ncas", "ncas", "nset", "0", "nmos", LINE_UNIT),
        unit("nca", "da", "ncas", "fa", "0", "nmos", LINE_UNIT),
        unit("ncb", "out", "ncas", "fb", "0", "nmos", LINE_UNIT),
    ]

    # build the low-voltage cascoded load and its cascode bias
    lines += [
        f"Vdrop{suffix} rail {node('pset')} {CASCODE_OFFSET_V:g}",
        f"Ipcas{suffix} {node('pcas')} 0 {CASCODE_RATIO * tail_ua / 2:g}u",
        unit("pcr", "pcas", "pcas", "pset", "rail", "pmos", LINE_UNIT),
        unit("pma", "xa", "da", "vdd", "vdd", "pmos", LINE_UNIT),
        unit("pmb", "xb", "da", "vdd", "vdd", "pmos", LINE_UNIT),
        unit("pca", "da", "pcas", "xa", "vdd", "pmos", LINE_UNIT),
        unit("pcb", "out", "pcas", "xb", "vdd", "pmos", LINE_UNIT),
    ]

    # take the output target from a line unit
    lines += [
        f"Itarget{suffix} {node('target')} 0 {LINE_CURRENT_UA:g}u",
        unit("pt", "target", "target", "rail", "rail", "pmos", LINE_UNIT),
    ]

    # close the ideal loop, open for AC in the copy without mismatch
    if nominal:
        lines += [
            f"Efeedback{suffix} {node('loop')} cm {node('target')} {node('out')} {LOOP_GAIN:g}",
            f"Lsense{suffix} {node('loop')} {node('inp')} {SENSE_HENRY:g}",
            f"Csense{suffix} {node('inp')} {node('sense')} {SENSE_FARAD:g}",
            f"Vsense{suffix} {node('sense')} 0 dc 0 ac 1",
        ]
    else:
        lines.append(f"Efeedback{suffix} {node('inp')} cm {node('target')} {node('out')} {LOOP_GAIN:g}")
    lines.append(f"Vinn{suffix} {node('inn')} cm 0")
    return lines


def margin_lines(suffix, pair_units, fold_units):
    """Least vds - vdsat of each device group, one device a line, because
    ngspice fails on one long nested expression."""
    groups = {
        "pair": [f"pa{index}" for index in range(pair_units)] + [f"pb{index}" for index in range(pair_units)],
        "fold": [f"nfa{index}" for index in range(fold_units)] + [f"nfb{index}" for index in range(fold_units)],
        "ncascode": ["nca", "ncb"],
        "mirror": ["pma", "pmb"],
        "pcascode": ["pca", "pcb"],
    }
    lines = []
    for group in MARGIN_GROUPS:
        for position, name in enumerate(groups[group]):
            margin = f"{point(name + suffix, 'vds')} - {point(name + suffix, 'vdss')}"
            lines.append(f"let {group} = {margin}" if position == 0 else f"let {group} = min({group}, {margin})")
    return lines


def input_stage_offset(pair_units, fold_units, tail_ua, celsius, folder, seeds=SEEDS, corner="tt",
                       vcm=None, step_mv=0.0):
    """Input-referred offset of the folded cascode's input stage in mV, one
    value per seed, and its operating point without mismatch.

    A mismatched copy and a copy without mismatch run side by side in one
    deck. step_mv is a source in series with the inp gate, which moves every
    offset reading by -step_mv.
    """
    check_count("pair_units", pair_units)
    check_count("fold_units", fold_units)
    check_current("tail current", tail_ua)
    check_celsius(celsius)
    check_corner(corner)
    vcm = common_mode(celsius) if vcm is None else vcm
    seeds = check_seeds(seeds)

    # write both copies
    lines = [
        f"* folded cascode input stage, {pair_units} pair and {fold_units} fold units a side, {tail_ua:g} uA tail",
        f".lib cornerMOShv.lib mos_{corner}_mismatch",
        f".temp {celsius:g}",
        f"Vrail rail 0 {SUPPLY_V}",
        f"Vcm cm 0 {vcm:g}",
        *stage_lines("", pair_units, fold_units, tail_ua, nominal=False, step_mv=step_mv),
        *stage_lines("_nom", pair_units, fold_units, tail_ua, nominal=True, step_mv=step_mv),
    ]

    # read the offset per seed
    body = ["op", "let offset = (v(inp) - v(inn)) * 1e3", "let held = (v(out) - v(target)) * 1e3"]

    # read the copy without mismatch after the last seed, then its gain
    gm_pair = " + ".join(point(f"pa{index}_nom", "gm") for index in range(pair_units))
    gm_fold = " + ".join(point(f"nfa{index}_nom", "gm") for index in range(fold_units))
    figures = ["offset", "target", "held", "gmpair", "gmfold", "gmload", "supply", *MARGIN_GROUPS]
    nominal = [
        "let offset = (v(inp_nom) - v(inn_nom)) * 1e3",
        "let target = v(target_nom)",
        "let held = (v(out_nom) - v(target_nom)) * 1e3",
        f"let gmpair = ({gm_pair}) * 1e6",
        f"let gmfold = ({gm_fold}) * 1e6",
        f"let gmload = {point('pma_nom', 'gm')} * 1e6",
        "let supply = -i(vdd_nom) * 1e6",
        *margin_lines("_nom", pair_units, fold_units),
        f'echo "0 {" ".join("$&" + name for name in figures)}" >> nominal.result',
        f"ac lin 1 {SENSE_HZ:g} {SENSE_HZ:g}",
        "let gain = real(v(out_nom))",
        'echo "0 $&gain" >> sense.result',
    ]
    control = [
        ".control",
        "set num_threads=1",
        *monte_carlo_loop(seeds, body, "offset.result", ["offset", "held"]),
        *nominal,
        ".endc",
        ".end",
    ]
    results = ["offset.result", "nominal.result", "sense.result"]

    # Retry a failed run once with the tail started one VSG above the inputs. One seed of a 4 and 8
    # stage at 0.48 uA and -40 C found no operating point without it, and a start on every run made
    # seeds of other stages fail, so it is given only after a failure.
    simulate_with_start(lines, control, folder, "offset", results, ["tail", "tail_nom"], vcm)

    # read back and screen
    runs = read_spreads(folder, "offset.result", ["offset", "held"], celsius, "mV", seeds)
    value = read_single(folder, "nominal.result", figures, celsius)
    gain = read_single(folder, "sense.result", ["gain"], celsius)["gain"]
    check_held(seeds, runs["held"].samples, folder)
    check_held([0], [value["held"]], folder)
    check_sense(gain, folder)

    offset = runs["offset"]
    offset.name = f"offset, {pair_units} pair and {fold_units} fold units a side, {tail_ua:g} uA tail, {corner}"
    stage = StagePoint(celsius, corner, vcm, value["target"], value["offset"], value["gmpair"], value["gmfold"],
                       value["gmload"], value["supply"], gain, {group: value[group] for group in MARGIN_GROUPS})
    return offset, stage


# finished op-amps

AMPLIFIERS = ("a2",)
OPAMP_PORTS = ("inp", "inn", "out", "ibias", "vdd", "vss")
OPAMP_MARGIN_GROUPS = {"pair": ("MPA", "MPB"), "fold": ("MNFA", "MNFB"), "cascode": ("MNCA", "MNCB"),
                       "load": ("MPLA", "MPLB")}
OPAMP_GROUPS = tuple(prefix for prefixes in OPAMP_MARGIN_GROUPS.values() for prefix in prefixes)
OPAMP_DEVICES = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos"}

LOOP_SWING_V = 1.0

# bias of A2, Ip / 2, at the temperatures where the sizing gives it
OPAMP_BIAS_UA = {27.0: 0.444, 125.0: 0.594}
OPAMP_NETLIST = pathlib.Path(__file__).resolve().parent.parent / "benches" / "opamps_reference.inc"


@dataclass
class OpampPoint:
    """Operating point of one op-amp without mismatch.

    The gm figures are in uS, summed over side a's pair units, side a's
    folding sources and the load diode. supply_ua is the current into the
    op-amp's vdd pin plus its bias current, which a pmos copy draws from the
    same supply. gain is the open-loop gain from inp to out at SENSE_HZ, and
    margins_v holds the least vds - vdsat of each group.
    """
    amplifier: str
    celsius: float
    corner: str
    vcm: float
    bias_ua: float
    output_v: float
    offset_mv: float
    gm_pair_us: float
    gm_fold_us: float
    gm_load_us: float
    supply_ua: float
    gain: float
    margins_v: dict


@dataclass
class Opamp:
    """One op-amp subcircuit as read from its netlist, with its instances by group."""
    name: str
    netlist: pathlib.Path
    ports: list
    groups: dict
    tail: str
    text: str
    renamed: list
    instances: list = field(default_factory=list)


def logical_lines(text):
    """Lines of a netlist with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def rename_brackets(text):
    """Netlist text with every bracketed instance name written with an underscore.

    ngspice takes XMPA[2] as an instance but reads the bracket in
    @n.xamp.xmpa[2]... as a vector index, so its operating point cannot be
    read. XMPA[2] becomes XMPA_2, which changes no connection.
    """
    lines = []
    renamed = []
    for line in text.splitlines(keepends=True):
        fields = line.split(maxsplit=1)
        if fields and fields[0][0].isalpha() and "[" in fields[0]:
            name = re.sub(r"\[([^\]]*)\]", r"_\1", fields[0])
            renamed.append((fields[0], name))
            line = line.replace(fields[0], name, 1)
        lines.append(line)
    return "".join(lines), renamed


def group_of(instance):
    """Group prefix of an instance name, or None. A prefix counts only where no letter follows it."""
    name = instance[1:].upper() if instance[:1] in "xX" else instance.upper()
    for prefix in sorted(OPAMP_GROUPS, key=len, reverse=True):
        if re.match(rf"{prefix}(?![A-Z])", name):
            return prefix
    return None


def read_opamp(netlist, amplifier):
    """Ports, group instances and tail net of one op-amp subcircuit, refused
    when the netlist lacks it, its ports or any group."""
    if amplifier not in AMPLIFIERS:
        raise ValueError(f"op-amp {amplifier!r} is not one of {', '.join(AMPLIFIERS)}")
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no netlist {netlist}")
    text, renamed = rename_brackets(netlist.read_text())

    # find the subcircuit
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == amplifier:
            if start is not None:
                raise ValueError(f"{netlist}: subcircuit {amplifier} is defined twice")
            start = index
    if start is None:
        raise ValueError(f"{netlist}: no subcircuit {amplifier}")
    ports = [port.lower() for port in lines[start].split()[2:] if "=" not in port]
    if sorted(ports) != sorted(OPAMP_PORTS):
        raise ValueError(f"{netlist}: subcircuit {amplifier} has ports {' '.join(ports)}, "
                         f"not {' '.join(OPAMP_PORTS)}")

    # sort its instances into groups
    groups = {prefix: [] for prefix in OPAMP_GROUPS}
    names = set()
    instances = []
    tail = None
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            break
        if fields[0].lower() == ".subckt":
            raise ValueError(f"{netlist}: subcircuit {amplifier} has no .ends before the next .subckt")
        if not fields[0][0].isalpha():
            continue
        if fields[0].lower() in names:
            rewritten = ", after bracketed names were rewritten" if renamed else ""
            raise ValueError(f"{netlist}: instance {fields[0]} of {amplifier} appears twice{rewritten}")
        names.add(fields[0].lower())
        instances.append(line)
        prefix = group_of(fields[0])
        if prefix is None:
            continue
        if len(fields) < 6 or fields[5].lower() not in OPAMP_DEVICES:
            raise ValueError(f"{netlist}: {fields[0]} of group {prefix} is not a unit of "
                             f"{' or '.join(OPAMP_DEVICES)}: {line.strip()!r}")
        multiplier = [field for field in fields[6:] if field.lower().startswith("m=") and field.lower() != "m=1"]
        if multiplier:
            raise ValueError(f"{netlist}: {fields[0]} carries {multiplier[0]}; every unit must be an instance")
        groups[prefix].append((fields[0].lower(), OPAMP_DEVICES[fields[5].lower()]))
        if prefix == "MPA" and tail is None:
            tail = fields[3].lower()
    else:
        raise ValueError(f"{netlist}: subcircuit {amplifier} has no .ends")

    missing = [prefix for prefix, members in groups.items() if not members]
    if missing:
        raise ValueError(f"{netlist}: subcircuit {amplifier} has no instance of group {', '.join(missing)}")
    return Opamp(amplifier, netlist, ports, groups, tail, text, renamed, instances)


def opamp_point(instance, device, quantity):
    """An operating-point quantity of one instance inside the op-amp Xamp."""
    return f"@n.xamp.{instance}.nsg13_hv_{device}[{quantity}]"


def opamp_lines(opamp, include, bias_ua, vcm, sense, output_v=None):
    """The op-amp on its own supply, its bias, the output target and the ideal loop.
    The target is output_v where given, else the gate of a pmos diode fed bias_ua."""
    nets = {"inp": "inp", "inn": "inn", "out": "out", "ibias": "ibias", "vdd": "vdd", "vss": "0"}
    lines = [
        f".include {include}",
        f"Vdd vdd 0 {SUPPLY_V}",
        f"Vrail rail 0 {SUPPLY_V}",
        f"Vcm cm 0 {vcm:g}",
        f"Ibias rail ibias {bias_ua:g}u",
        f"Xamp {' '.join(nets[port] for port in opamp.ports)} {opamp.name}",
    ]
    if output_v is None:
        lines += [f"Itarget target 0 {bias_ua:g}u",
                  mos("target", "target", "target", "rail", "rail", "pmos", LINE_UNIT, nominal=True)]
    else:
        lines.append(f"Vtarget target 0 {output_v:.6g}")
    lines.append("Vinn inn cm 0")

    # Close the ideal loop through a tanh that holds inp within LOOP_SWING_V of the common mode. With
    # a linear source one a2 seed at 125 C settled at a false point, with inp near 60 V and out 0.59 V
    # below its target.
    drive = f"{LOOP_SWING_V:g} * tanh({LOOP_GAIN:g} / {LOOP_SWING_V:g} * (v(target) - v(out)))"
    if sense:
        lines += [
            f"Bfeedback loop cm V = {drive}",
            f"Lsense loop inp {SENSE_HENRY:g}",
            f"Csense inp sense {SENSE_FARAD:g}",
            "Vsense sense 0 dc 0 ac 1",
        ]
    else:
        lines.append(f"Bfeedback inp cm V = {drive}")
    return lines


def opamp_margin_lines(opamp):
    """Least vds - vdsat of each group, one device a line."""
    lines = []
    for group, prefixes in OPAMP_MARGIN_GROUPS.items():
        members = [member for prefix in prefixes for member in opamp.groups[prefix]]
        for position, (instance, device) in enumerate(members):
            margin = f"{opamp_point(instance, device, 'vds')} - {opamp_point(instance, device, 'vdss')}"
            lines.append(f"let {group} = {margin}" if position == 0 else f"let {group} = min({group}, {margin})")
    return lines


def gm_sum(opamp, prefix):
    return " + ".join(opamp_point(instance, device, "gm") for instance, device in opamp.groups[prefix])


def simulate_with_start(lines, control, folder, name, results, tail_nodes, vcm):
    """Run a deck, and once more with the tails started one VSG above the inputs if it fails."""
    try:
        simulate(lines + control, folder, name, results)
    except SimulationError as failure:
        start = vcm + TAIL_START_V
        print(f"montecarlo: {failure}; running again with the tail started at {start:.3f} V")
        nodeset = ".nodeset " + " ".join(f"v({node})={start:.3f}" for node in tail_nodes)
        simulate(lines + [nodeset] + control, folder, name, results)


def opamp_offset(netlist, amplifier, bias_ua, celsius, folder, seeds=SEEDS, corner="tt", vcm=None,
                 output_v=None, first_seed=1):
    """Input offset of one finished op-amp in mV over the seeds, and its
    operating point from a run without mismatch.

    An ideal loop drives inp until out sits at output_v, or where that is not
    given at the gate voltage of a pmos 4/20 diode fed the bias current, the
    level of an Ip line copy.
    """
    opamp = read_opamp(netlist, amplifier)
    check_current("bias current", bias_ua)
    check_celsius(celsius)
    check_corner(corner)
    vcm = common_mode(celsius) if vcm is None else vcm
    check_level("common mode", vcm)
    if output_v is not None:
        check_level("output level", output_v)
    seeds = check_seeds(seeds, first_seed)

    # copy the netlist, bracketed names rewritten
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / opamp.netlist.name
    copy.write_text(opamp.text)
    include = f"../{copy.name}"
    tail_node = f"xamp.{opamp.tail}"
    title = f"* op-amp {amplifier}, {bias_ua:g} uA bias, {corner}"

    # run the seeds
    lines = [
        f"{title}, mismatch",
        f".lib cornerMOShv.lib mos_{corner}_mismatch",
        f".temp {celsius:g}",
        *opamp_lines(opamp, include, bias_ua, vcm, sense=False, output_v=output_v),
    ]
    body = ["op", "let offset = (v(inp) - v(inn)) * 1e3", "let held = (v(out) - v(target)) * 1e3"]
    control = [".control", "set num_threads=1",
               *monte_carlo_loop(seeds, body, "offset.result", ["offset", "held"]), ".endc", ".end"]
    simulate_with_start(lines, control, folder / "montecarlo", "offset", ["offset.result"], [tail_node], vcm)

    # run the operating point without mismatch, then its gain
    figures = ["offset", "output", "held", "gmpair", "gmfold", "gmload", "supply", *OPAMP_MARGIN_GROUPS]
    lines = [
        title,
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {celsius:g}",
        *opamp_lines(opamp, include, bias_ua, vcm, sense=True, output_v=output_v),
    ]
    control = [
        ".control",
        "set num_threads=1",
        "op",
        "let offset = (v(inp) - v(inn)) * 1e3",
        "let output = v(out)",
        "let held = (v(out) - v(target)) * 1e3",
        f"let gmpair = ({gm_sum(opamp, 'MPA')}) * 1e6",
        f"let gmfold = ({gm_sum(opamp, 'MNFA')}) * 1e6",
        f"let gmload = ({gm_sum(opamp, 'MPLA')}) * 1e6",
        f"let supply = -i(vdd) * 1e6 + {bias_ua:g}",
        *opamp_margin_lines(opamp),
        f'echo "0 {" ".join("$&" + name for name in figures)}" >> point.result',
        f"ac lin 1 {SENSE_HZ:g} {SENSE_HZ:g}",
        "let gain = real(v(out))",
        'echo "0 $&gain" >> sense.result',
        ".endc",
        ".end",
    ]
    simulate_with_start(lines, control, folder / "point", "point", ["point.result", "sense.result"],
                        [tail_node], vcm)

    # read back and screen
    runs = read_spreads(folder / "montecarlo", "offset.result", ["offset", "held"], celsius, "mV", seeds)
    value = read_single(folder / "point", "point.result", figures, celsius)
    gain = read_single(folder / "point", "sense.result", ["gain"], celsius)["gain"]
    check_held(seeds, runs["held"].samples, folder)
    check_held([0], [value["held"]], folder)
    check_sense(gain, folder)

    offset = runs["offset"]
    offset.name = f"offset of {amplifier}, {bias_ua:g} uA bias, {corner}"
    operating = OpampPoint(amplifier, celsius, corner, vcm, bias_ua, value["output"], value["offset"], value["gmpair"],
                       value["gmfold"], value["gmload"], value["supply"], gain,
                       {group: value[group] for group in OPAMP_MARGIN_GROUPS})
    return offset, operating


# the op-amp bench against the loop

# the bench's output and inputs must lie this close to the loop's In line and VBE of Q1, in V
SAME_POINT_V = 0.010


def check_operating_point(operating, line_v, vbe_v, where):
    """Refuse an op-amp bench whose output or common mode lies more than
    SAME_POINT_V from the In line level and VBE of Q1 of the loop."""
    for name, bench, loop in (("output", operating.output_v, line_v), ("common mode", operating.vcm, vbe_v)):
        if not abs(bench - loop) <= SAME_POINT_V:
            raise SimulationError(f"{where}: the op-amp bench's {name} of {bench:.4f} V lies "
                                  f"{(bench - loop) * 1e3:+.1f} mV from the loop's {loop:.4f} V, more than "
                                  f"{SAME_POINT_V * 1e3:g} mV")


# rppd strip

def strip_mismatch(w, l, celsius, folder, seeds=SEEDS, first_seed=1):
    """Relative mismatch of one rppd strip in %, from two strips at 1 V.

    (R1 - R2) over their mean drops every shift common to both strips, and
    1/sqrt(2) turns the spread of a difference into that of one strip.
    """
    check_celsius(celsius)
    seeds = check_seeds(seeds, first_seed)
    lines = [
        f"* rppd strip mismatch, w {w:g} um, l {l:g} um",
        ".lib cornerRES.lib res_typ_mismatch",
        f".temp {celsius:g}",
        "V1 top1 0 1",
        "V2 top2 0 1",
        f"XR1 top1 0 0 rppd w={w:g}u l={l:g}u b=0",
        f"XR2 top2 0 0 rppd w={w:g}u l={l:g}u b=0",
        ".control",
        "set num_threads=1",
        *monte_carlo_loop(seeds, [
            "op",
            "let r1 = -1 / i(v1)",
            "let r2 = -1 / i(v2)",
            "let mismatch = (r1 - r2) / ((r1 + r2) / 2) / sqrt(2) * 100",
        ], "strip.result", ["mismatch"]),
        ".endc",
        ".end",
    ]
    simulate(lines, folder, "strip", ["strip.result"])
    name = f"rppd {w:g} by {l:g} um"
    return read_spreads(folder, "strip.result", [name], celsius, "%", seeds)[name]


# current mirror

def mirror_lines(suffix, device, reference_units, copies, unit_current_ua, nominal):
    """Diode-connected reference and its copies, each copy's drain held at COPY_DRAIN_V."""
    rail = f"vdd{suffix}"
    line = f"line{suffix}"
    source = rail if device == "pmos" else "0"
    current = reference_units * unit_current_ua
    lines = [f"Vdd{suffix} {rail} 0 {SUPPLY_V}"]
    if device == "pmos":
        lines.append(f"Iref{suffix} {line} 0 {current:g}u")
    else:
        lines.append(f"Iref{suffix} {rail} {line} {current:g}u")
    for index in range(reference_units):
        lines.append(mos(f"{device[0]}ref{index}{suffix}", line, line, source, source, device, LINE_UNIT, nominal))
    for position, units in enumerate(copies.values()):
        drain = f"copy{position}{suffix}"
        lines.append(f"Vcopy{position}{suffix} {drain} 0 {COPY_DRAIN_V:g}")
        for index in range(units):
            lines.append(mos(f"{device[0]}copy{position}u{index}{suffix}", drain, line, source, source, device,
                             LINE_UNIT, nominal))
    return lines


def mirror_mismatch(reference_units, copies, unit_current_ua, celsius, folder, seeds=SEEDS, device="pmos",
                    first_seed=1):
    """Error of each copy's current in %, against its own current without mismatch."""
    check_count("reference_units", reference_units)
    check_current("unit current", unit_current_ua)
    check_celsius(celsius)
    check_device(device)
    seeds = check_seeds(seeds, first_seed)
    if not copies:
        raise ValueError("a mirror needs one or more copies")
    for name, units in copies.items():
        check_count(f"copy {name}", units)

    errors = [f"let error{position} = (i(vcopy{position}) / i(vcopy{position}_nom) - 1) * 100"
              for position in range(len(copies))]
    lines = [
        f"* {device} mirror mismatch, {reference_units} reference units at {unit_current_ua:g} uA each",
        ".lib cornerMOShv.lib mos_tt_mismatch",
        f".temp {celsius:g}",
        *mirror_lines("", device, reference_units, copies, unit_current_ua, nominal=False),
        *mirror_lines("_nom", device, reference_units, copies, unit_current_ua, nominal=True),
        ".control",
        "set num_threads=1",
        *monte_carlo_loop(seeds, ["op", *errors], "mirror.result",
                          [f"error{position}" for position in range(len(copies))]),
        ".endc",
        ".end",
    ]
    simulate(lines, folder, "mirror", ["mirror.result"])
    return read_spreads(folder, "mirror.result", list(copies), celsius, "%", seeds)


# one unit without mismatch

@dataclass
class UnitPoint:
    """Diode-connected 4/20 unit at its current, vgs and vdsat in V and gm/I in 1/V."""
    device: str
    celsius: float
    corner: str
    vgs: float
    gm_over_i: float
    vdsat: float


def unit_point(device, unit_current_ua, celsius, folder, corner="tt"):
    """VGS, gm/I and vdsat of one diode-connected 4/20 unit."""
    check_device(device)
    check_current("unit current", unit_current_ua)
    check_celsius(celsius)
    check_corner(corner)
    name = f"{device[0]}unit"
    if device == "pmos":
        diode = [f"Idiode diode 0 {unit_current_ua:g}u", mos(name, "diode", "diode", "vdd", "vdd", device, LINE_UNIT)]
        vgs = "v(vdd) - v(diode)"
    else:
        diode = [f"Idiode vdd diode {unit_current_ua:g}u", mos(name, "diode", "diode", "0", "0", device, LINE_UNIT)]
        vgs = "v(diode)"
    lines = [
        f"* {device} 4/20 unit at {unit_current_ua:g} uA",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {celsius:g}",
        f"Vdd vdd 0 {SUPPLY_V}",
        *diode,
        ".control",
        "set num_threads=1",
        "op",
        f"let vgs = {vgs}",
        f"let gmoveri = {point(name, 'gm')} / {point(name, 'ids')}",
        f"let vdsat = {point(name, 'vdss')}",
        'echo "0 $&vgs $&gmoveri $&vdsat" >> unit.result',
        ".endc",
        ".end",
    ]
    simulate(lines, folder, "unit", ["unit.result"])
    value = read_single(folder, "unit.result", ["vgs", "gmoveri", "vdsat"], celsius)
    return UnitPoint(device, celsius, corner, value["vgs"], value["gmoveri"], value["vdsat"])


# gate capacitance of a line unit

def gate_capacitance(celsius, unit_current_ua, folder, corner="tt"):
    """Gate capacitance in pF of one pmos 4/20 unit biased as a line copy."""
    check_current("unit current", unit_current_ua)
    check_celsius(celsius)
    check_corner(corner)
    lines = [
        f"* pmos 4/20 line unit gate capacitance at {unit_current_ua:g} uA",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {celsius:g}",
        f"Vdd vdd 0 {SUPPLY_V}",
        f"Idiode diode 0 {unit_current_ua:g}u",
        mos("pdiode", "diode", "diode", "vdd", "vdd", "pmos", LINE_UNIT),
        "Ecopy bias 0 diode 0 1",
        "Vgate gate bias dc 0 ac 1",
        f"Vdrain drain 0 {COPY_DRAIN_V:g}",
        mos("pcopy", "drain", "gate", "vdd", "vdd", "pmos", LINE_UNIT),
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
        # the source's current runs from gate to bias, against the gate current
        f"let capacitance = -imag(i(vgate)) / (2 * pi * {CAPACITANCE_HZ:g}) * 1e12",
        'echo "0 $&capacitance" >> capacitance.result',
        ".endc",
        ".end",
    ]
    simulate(lines, folder, "capacitance", ["capacitance.result"])
    return read_single(folder, "capacitance.result", ["capacitance"], celsius)["capacitance"]



# one cap_cmim plate

def plate_capacitance(folder):
    """Capacitance in pF of one 8 by 8 um cap_cmim plate at tt and 27 C."""
    lines = [
        "* one cap_cmim plate",
        ".lib cornerCAP.lib cap_typ",
        "Vac top 0 dc 0 ac 1",
        "XC top 0 cap_cmim w=8e-6 l=8e-6",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
        f"let capacitance = abs(imag(i(vac))) / (2 * pi * {CAPACITANCE_HZ:g}) * 1e12",
        'echo "0 $&capacitance" >> plate.result',
        ".endc",
        ".end",
    ]
    simulate(lines, folder, "plate", ["plate.result"])
    return read_single(folder, "plate.result", ["capacitance"], 27.0)["capacitance"]


# figures for the sizing

STAGES = ((2, 1, 1.0), (4, 2, 1.0), (8, 4, 1.0), (2, 1, 0.1))
STRIPS = ((0.5, 10), (0.5, 20))
MIRROR_COPIES = {"one": 1, "two": 2, "four": 4}


def timed(work, *arguments, **keywords):
    start = time.monotonic()
    result = work(*arguments, **keywords)
    return result, time.monotonic() - start


def report(run_dir, celsius, opamp_netlist=OPAMP_NETLIST, jobs=3):
    """Run every figure once, jobs ngspice runs at a time, and print it."""
    run_dir = pathlib.Path(run_dir)
    with ThreadPoolExecutor(jobs) as pool:
        opamps = []
        if celsius in OPAMP_BIAS_UA:
            opamps = [pool.submit(timed, opamp_offset, opamp_netlist, amplifier, OPAMP_BIAS_UA[celsius], celsius,
                                  run_dir / f"opamp_{amplifier}")
                      for amplifier in AMPLIFIERS]
        stages = [pool.submit(timed, input_stage_offset, pair, fold, tail, celsius,
                              run_dir / f"offset_p{pair}_k{fold}_{tail:g}ua")
                  for pair, fold, tail in STAGES]
        strips = [pool.submit(timed, strip_mismatch, w, l, celsius, run_dir / f"strip_w{w:g}_l{l:g}")
                  for w, l in STRIPS]
        mirror = pool.submit(timed, mirror_mismatch, 2, MIRROR_COPIES, 1.0, celsius, run_dir / "mirror")
        capacitances = [pool.submit(timed, gate_capacitance, temperature, 1.0,
                                    run_dir / f"capacitance_{temperature:g}c")
                        for temperature in VBE_POINTS_C]

        print(f"input stage at {celsius:g} C, tt, {SEEDS} seeds")
        for future in stages:
            (offset, stage), seconds = future.result()
            print(f"  {offset}  ({seconds:.1f} s)")
            print(f"    gm pair {stage.gm_pair_us:.3f} uS, fold {stage.gm_fold_us:.3f} uS, "
                  f"load {stage.gm_load_us:.3f} uS; supply {stage.supply_ua:.3f} uA; gain {stage.gain:.3g}; "
                  f"offset without mismatch {stage.offset_mv:+.4f} mV; output target {stage.target_v:.3f} V")
            print("    least vds - vdsat " + ", ".join(f"{group} {margin:.3f} V"
                                                   for group, margin in stage.margins_v.items()))
        for future in strips:
            spread, seconds = future.result()
            print(f"  {spread}  ({seconds:.2f} s)")
        spreads, seconds = mirror.result()
        print(f"  pmos mirror, 2 reference units at 1 uA each ({seconds:.2f} s)")
        for spread in spreads.values():
            print(f"    copy {spread}")
        for temperature, future in zip(VBE_POINTS_C, capacitances):
            capacitance, seconds = future.result()
            print(f"  gate capacitance of a pmos 4/20 line unit at 1 uA, {temperature:g} C: "
                  f"{capacitance:.4f} pF  ({seconds:.2f} s)")

        if not opamps:
            print(f"a2: its bias is given only at {' and '.join(f'{t:g}' for t in OPAMP_BIAS_UA)} C")
        for future in opamps:
            (offset, operating), seconds = future.result()
            print(f"op-amp {operating.amplifier} from {opamp_netlist}, {operating.bias_ua:g} uA bias")
            print(f"  {offset}  ({seconds:.1f} s)")
            print(f"    gm pair {operating.gm_pair_us:.3f} uS, fold {operating.gm_fold_us:.3f} uS, "
                  f"load {operating.gm_load_us:.3f} uS; supply {operating.supply_ua:.3f} uA; "
                  f"gain {operating.gain:.3g}; offset without mismatch {operating.offset_mv:+.4f} mV; "
                  f"output {operating.output_v:.3f} V")
            print("    least vds - vdsat " + ", ".join(f"{group} {margin:.3f} V"
                                                   for group, margin in operating.margins_v.items()))


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Monte Carlo and unit runs of the sizing.")
    parser.add_argument("--run-dir", type=pathlib.Path, default=pathlib.Path("build/montecarlo"),
                        help="folder that holds one subfolder per ngspice run")
    parser.add_argument("--celsius", type=float, default=HOT_C, help="temperature of the Monte Carlo runs")
    parser.add_argument("--opamp-netlist", type=pathlib.Path, default=OPAMP_NETLIST,
                        help="netlist that holds the subcircuit a2")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time, each on one thread")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        sys.exit(f"montecarlo: --jobs must be 1 or more, not {arguments.jobs}")
    report(arguments.run_dir, arguments.celsius, arguments.opamp_netlist, arguments.jobs)


if __name__ == "__main__":
    main()
