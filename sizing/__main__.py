# Reference sizing run

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys
from collections import Counter
from dataclasses import dataclass, field

import numpy as np

from sizing import area as built_area
from sizing import budgets, design, montecarlo
from sizing.boxmethod import drift_ppm
from sizing.devices import Resistor, core_run, resistor_run, slope_mv_per_c, split_run
from sizing.limits import bound, read_limits

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import core as core_bench  # noqa: E402
import loop as loop_bench  # noqa: E402
import injection as injection_bench  # noqa: E402
import state as state_bench  # noqa: E402

# Thesis abstract, section 5: slopes of its bipolar pair, for comparison only
THESIS_SLOPES = {"measured": (97.9, -1.71), "simulated": (126.6, -2.06)}

TEMPERATURES = (-40, 27, 125)

# the design's own targets, inside the limits of the specification
SUPPLY_TARGET_UA = 16
SIGMA_TARGET_MV = 6.8
DRIFT_TARGET_PPM = 40
AREA_TARGET_UM2 = 25000

# leg resistor of each Q2 half, strips
LEG_STRIPS = 2

# Q1 units that the sizing accepts, with each Q2 half under 100 units
M_OPTIONS = tuple(range(12, 25, 2))
MOST_HALF_UNITS = 99

# the drawn A2, netlisted by make netlists
NETLISTS = ROOT / "build" / "netlist"

# start-up devices, planned until the start-up circuit is drawn
STARTUP_NMOS_UNITS = 3

# the corner and temperature of the worst supply current
SUPPLY_CORNER = ("sf_hbtwcs_resbcs", 125)

# A2's offset bench sits at the operating point of A2's loop bench at this corner
LOOP_CORNER = "tt"

# The whole-core Monte Carlo of make core-montecarlo ran on the committed dict. Its Ip without
# mismatch must lie this close to the sizing's Ip at tt, or the table is for other counts.
WHOLE_CORE = ROOT / "doc" / "core_montecarlo.csv"
COMMITTED_TCL = ROOT / "sizing" / "ferntile_sizing.tcl"
WHOLE_CORE_IP_SHARE = 0.02

# Routing between structures, as a share of their sum; the layout's area row decides
ROUTING_SHARE = 0.25

# Built structures that give the area of each kind of part
DENSITY_SOURCES = {
    "npn": ("npn_m1", "npn_m12"),
    "rppd": ("rppd_narrow_1to1", "rppd_narrow_1to4"),
    "pmos": ("pmos_mirror", "pmos_mirror_cc"),
    "nmos": ("nmos_mirror", "nmos_mirror_cc"),
    "pair": ("pmos_pair",),
    "cap": ("cmim_2x2", "cmim_4x4"),
}


class Report:
    def __init__(self):
        self.lines = []

    def say(self, text=""):
        print(text)
        self.lines.append(text)

    def table(self, header, rows):
        self.say("| " + " | ".join(header) + " |")
        self.say("|" + "---|" * len(header))
        for row in rows:
            self.say("| " + " | ".join(str(cell) for cell in row) + " |")
        self.say()


def fmt(value, places=3):
    return f"{value:.{places}f}"


def limit_text(value):
    return f"{value:g}"


@dataclass
class Limits:
    """The rows of the specification that the sizing reports against."""
    vref_max: float
    vref_min: float
    drift: float
    idd: float
    mismatch: float
    area: float
    area_stretch: float
    iref_drift: float

    @classmethod
    def read(cls):
        rows = read_limits()
        return cls(bound(rows, "vref_max", "max"), bound(rows, "vref_min", "min"), bound(rows, "drift", "max"),
                   bound(rows, "idd", "max"), bound(rows, "mismatch", "max"), bound(rows, "area", "max"),
                   bound(rows, "area_stretch", "max"), bound(rows, "iref_drift", "max"))


def parse_arguments():
    parser = argparse.ArgumentParser(description="Size the reference from the kit's npn13G2, rppd and hv MOS.")
    parser.add_argument("--n", type=int, default=8)
    parser.add_argument("--m", type=int, default=16)
    parser.add_argument("--vref", type=float, default=0.700)
    parser.add_argument("--ip-ua", type=float, default=0.9, help="Ip at 27 C and tt")
    parser.add_argument("--unit-w", type=float, default=0.5)
    parser.add_argument("--unit-l", type=float, default=20.0)
    parser.add_argument("--jobs", type=int, default=min(8, len(os.sched_getaffinity(0))),
                        help="ngspice runs at a time, each on one thread")
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--tcl", default=str(ROOT / "sizing" / "ferntile_sizing.tcl"))
    parser.add_argument("--figures", default=str(ROOT / "sizing" / "ferntile_figures.csv"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "sizing.md"))
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the drawn A2's netlist")
    parser.add_argument("--whole-core", default=str(WHOLE_CORE),
                        help="table of the whole-core Monte Carlo (make core-montecarlo)")
    arguments = parser.parse_args()
    if arguments.n < 2:
        sys.exit(f"sizing: N must be 2 or more, not {arguments.n}")
    if arguments.m not in M_OPTIONS:
        sys.exit(f"sizing: M must be one of {', '.join(map(str, M_OPTIONS))}, not {arguments.m}")
    if arguments.n * arguments.m // 2 > MOST_HALF_UNITS:
        sys.exit(f"sizing: N M / 2 = {arguments.n * arguments.m // 2} units in each Q2 half, more than "
                 f"{MOST_HALF_UNITS}")
    if arguments.jobs < 1:
        sys.exit(f"sizing: --jobs must be 1 or more, not {arguments.jobs}")
    return arguments


def run_all(jobs, calls):
    """Run named calls on a pool, each an ngspice run in its own folder."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(function, *arguments) for name, (function, *arguments) in calls.items()}
        return {name: future.result() for name, future in futures.items()}


@dataclass
class Study:
    """Device runs, weights and counts of one sizing."""
    arguments: argparse.Namespace
    n: int
    m: int
    unit: Resistor
    strips: dict
    unit_ohms: float
    unit_curves: dict
    r1_units: int
    cores: dict
    typical: object
    hbt_cores: list
    spec_cores: dict
    weight_p: float
    weight_n: float
    bandgap: float
    choice: object
    real_p: float
    real_n: float
    split: tuple
    refused_r1: list
    densities: dict
    a2: object
    runs: dict = field(default_factory=dict)
    loops: dict = None
    terms: dict = None
    opamp_share: float = None


@dataclass
class Drawn:
    """Units of one drawn op-amp by group: prefix to (count, device, w, l)."""
    name: str
    netlist: pathlib.Path
    groups: dict

    def count(self, prefix):
        return self.groups[prefix][0] if prefix in self.groups else 0

    @property
    def pair(self):
        return self.count("MPA")

    @property
    def fold(self):
        return self.count("MNFA")

    def units(self):
        """Units by kind, such as pmos 16/4."""
        kinds = Counter()
        for count, device, w, l in self.groups.values():
            kinds[f"{device} {w:g}/{l:g}"] += count
        return kinds


def read_drawn(name, netlist):
    """Every unit of a drawn op-amp, after the checks of montecarlo.read_opamp."""
    opamp = montecarlo.read_opamp(netlist, name)
    groups = {}
    for line in opamp.instances:
        fields = line.split()
        found = re.match(r"X([A-Za-z]+)(_[0-9]+)?$", fields[0])
        size = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        if not found or len(fields) < 6 or not fields[5].startswith("sg13_hv_") or "w" not in size or "l" not in size:
            raise design.SizingError(f"{netlist}: {name} holds {line.strip()!r}, not a unit of the kit's hv MOS")
        shape = (fields[5][len("sg13_hv_"):], float(size["w"].rstrip("u")), float(size["l"].rstrip("u")))
        prefix = found.group(1).upper()
        count, *known = groups.get(prefix, (0, *shape))
        if tuple(known) != shape:
            raise design.SizingError(f"{netlist}: group {prefix} of {name} mixes unit sizes")
        groups[prefix] = (count + 1, *shape)
    return Drawn(name, pathlib.Path(netlist), groups)


def read_a2(folder=NETLISTS):
    try:
        return read_drawn("a2", pathlib.Path(folder) / "a2.spice")
    except (OSError, ValueError) as error:
        raise design.SizingError(f"cannot read the drawn a2: {error}; run make netlists")


def size(arguments):
    """Run the devices and choose the weights and counts."""
    run_dir = pathlib.Path(arguments.run_dir)
    n, m, jobs = arguments.n, arguments.m, arguments.jobs
    unit = Resistor(arguments.unit_w, arguments.unit_l)
    a2 = read_a2(arguments.netlists)

    # resistor strip over temperature at each resistor corner
    print(f"sizing: rppd strip w {arguments.unit_w:g} um, l {arguments.unit_l:g} um")
    strips = run_all(jobs, {corner: (resistor_run, unit, corner, run_dir / f"rppd_{corner}")
                            for corner in ("typ", "bcs", "wcs")})
    unit_ohms = strips["typ"].value(27)
    unit_curves = {corner: strip.ohms for corner, strip in strips.items()}

    # R1 for the requested Ip, from a first core run
    guess = max(LEG_STRIPS, round(0.055 / (arguments.ip_ua * 1e-6) / unit_ohms))
    probe = core_run(n, m, unit, guess, LEG_STRIPS, "typ", "typ", run_dir / "probe")
    exact = probe.at("ptat", 27) / (arguments.ip_ua * 1e-6) / unit_ohms
    candidates = sorted(range(max(LEG_STRIPS, math.floor(exact) - 2), math.ceil(exact) + 3),
                        key=lambda count: (abs(count - exact), count))

    # the nearest R1 for which whole counts exist, with every core run at it
    pairs = {("typ", "typ"), ("bcs", "typ"), ("wcs", "typ")} | {corner[1:] for corner in design.SPEC_CORNERS.values()}
    densities = measured_densities()
    refusals = []
    for r1_units in candidates:
        print(f"sizing: R1 of {r1_units} strips, R1' of {r1_units - LEG_STRIPS // 2} above legs of {LEG_STRIPS}")
        calls = {pair: (core_run, n, m, unit, r1_units, LEG_STRIPS, pair[0], pair[1],
                        run_dir / f"core_{pair[0]}_{pair[1]}") for pair in sorted(pairs)}
        calls["split"] = (split_run, n, m, unit, r1_units, LEG_STRIPS, run_dir / "split")
        cores = run_all(jobs, calls)
        split = cores.pop("split")
        typical = cores[("typ", "typ")]

        # weights for the least worst drift over tt and both HBT corners
        hbt_cores = [cores[(hbt, "typ")] for hbt in design.HBT_CORNERS]
        weight_p, weight_n, bandgap = design.solve_weights(hbt_cores, arguments.vref, typical)
        spec_cores = {name: cores[pair[1:]] for name, pair in design.SPEC_CORNERS.items()}
        try:
            choice = design.realise(weight_p, weight_n, typical, unit_ohms, r1_units, LEG_STRIPS,
                                    [(core, unit_curves[core.res]) for core in spec_cores.values()],
                                    densities["rppd"].leaf_um2, densities["pmos"].leaf_um2)
            break
        except design.SizingError as error:
            print(f"sizing: R1 of {r1_units} strips refused: {error}")
            refusals.append(r1_units)
    else:
        raise design.SizingError(f"no R1 of {', '.join(map(str, candidates))} strips gives whole counts")
    choice.c_units, choice.d_units = design.choose_iref(choice, list(spec_cores.values()), unit_curves, typical)
    return Study(arguments, n, m, unit, strips, unit_ohms, unit_curves, r1_units, cores, typical, hbt_cores,
                 spec_cores, weight_p, weight_n, bandgap, choice, choice.weight_p(), choice.weight_n(), split,
                 refusals, densities, a2)


def measured_densities():
    return {kind: built_area.density(*(built_area.built(name) for name in names))
            for kind, names in DENSITY_SOURCES.items()}


def loop_points(study):
    """Operating points of A2's loop bench on the kit-device core at this sizing's counts, by corner and
    temperature, each from its own Ip line pull."""
    arguments = study.arguments
    folder = pathlib.Path(arguments.run_dir) / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    dictionary = folder / "ferntile_sizing.tcl"
    dictionary.write_text(tcl_dict(study))
    try:
        counts = core_bench.without_feed(core_bench.read_counts(dictionary))
    except core_bench.CoreError as error:
        raise design.SizingError(f"the loop bench cannot read this sizing's dict: {error}")
    points = [(LOOP_CORNER, temperature) for temperature in TEMPERATURES] + [SUPPLY_CORNER]
    return run_all(arguments.jobs, {point: (loop_point, *point, folder, arguments.netlists, counts)
                                    for point in points})


def loop_point(corner, celsius, folder, netlists, counts):
    try:
        point, _ = loop_bench.run_point("a2", corner, celsius, folder, netlists, counts)
    except (loop_bench.LoopError, state_bench.StateError, core_bench.CoreError) as error:
        raise design.SizingError(f"A2's loop bench at {corner} and {celsius} C: {error}")
    print(f"sizing: A2's loop at {corner} and {celsius} C: In line {point['line']:.4f} V, VBE of Q1 "
          f"{point['vbe']:.4f} V")
    return point


def simulate_mismatch(study):
    """Monte Carlo runs of every mismatch term in sets of seeds, and the unit runs for the gate lines."""
    arguments, choice, typical = study.arguments, study.choice, study.typical
    folder = pathlib.Path(arguments.run_dir) / "montecarlo"
    size, firsts = montecarlo.SEEDS, montecarlo.seed_sets()
    calls = {}
    for temperature in TEMPERATURES:
        ip = typical.at("ip", temperature) * 1e6
        inn = in_current(study, typical, temperature) * 1e6
        loop = study.loops[(LOOP_CORNER, temperature)]
        for first in firsts:
            seeds = f"seeds_{montecarlo.seed_span(first)}"
            calls[("strip", temperature, first)] = (
                montecarlo.strip_mismatch, study.unit.w, study.unit.l, temperature,
                folder / f"strip_{temperature}" / seeds, size, first)
            calls[("ip line", temperature, first)] = (
                montecarlo.mirror_mismatch, design.MIRROR_BASE, {"MP2": design.MIRROR_BASE, "a": choice.a_units},
                ip / design.MIRROR_BASE, temperature, folder / f"ip_line_{temperature}" / seeds, size, "pmos", first)
            calls[("in line", temperature, first)] = (
                montecarlo.mirror_mismatch, design.MIRROR_BASE, {"b": choice.b_units}, inn / design.MIRROR_BASE,
                temperature, folder / f"in_line_{temperature}" / seeds, size, "pmos", first)
            calls[("a2", temperature, first)] = (
                montecarlo.opamp_offset, study.a2.netlist, "a2", ip / 2, temperature,
                folder / f"a2_{temperature}" / seeds, size, LOOP_CORNER, loop["vbe"], loop["line"], first)
        calls[("gate", temperature)] = (montecarlo.gate_capacitance, temperature, ip / design.MIRROR_BASE,
                                        folder / f"gate_{temperature}")

    # the drawn A2's supply at the corner of the worst supply, fed Ip / 2 there; two seeds, as only
    # the run without mismatch is read
    corner, celsius = SUPPLY_CORNER
    hot_ip = study.spec_cores[corner].at("ip", celsius) * 1e6
    loop = study.loops[SUPPLY_CORNER]
    calls["a2 supply"] = (montecarlo.opamp_offset, study.a2.netlist, "a2", hot_ip / 2, celsius,
                          folder / f"a2_{corner}_{celsius}", 2, design.SPEC_CORNERS[corner][0], loop["vbe"],
                          loop["line"])
    calls["plate"] = (montecarlo.plate_capacitance, folder / "plate")
    print(f"sizing: {len(calls)} Monte Carlo and unit runs, {arguments.jobs} at a time")
    found = run_all(arguments.jobs, calls)

    # gather the seed sets of each term, and hold A2's bench at the loop's point
    runs = {key: value for key, value in found.items() if not (isinstance(key, tuple) and len(key) == 3)}
    for temperature in TEMPERATURES:
        loop = study.loops[(LOOP_CORNER, temperature)]
        for name in ("strip", "ip line", "in line", "a2"):
            runs[(name, temperature)] = [found[(name, temperature, first)] for first in firsts]
        for first, (_, operating) in zip(firsts, runs[("a2", temperature)]):
            montecarlo.check_operating_point(operating, loop["line"], loop["vbe"],
                                             folder / f"a2_{temperature}" / f"seeds_{montecarlo.seed_span(first)}")
    montecarlo.check_operating_point(runs["a2 supply"][1], study.loops[SUPPLY_CORNER]["line"],
                                     study.loops[SUPPLY_CORNER]["vbe"], folder / f"a2_{corner}_{celsius}")
    return runs


def opamp_share(study):
    """The drawn A2 with its bias copy at the corner of the worst supply, in units of Ip there."""
    corner, celsius = SUPPLY_CORNER
    hot_ip = study.spec_cores[corner].at("ip", celsius) * 1e6
    return study.runs["a2 supply"][1].supply_ua / hot_ip


def in_current(study, core, temperature):
    _, inn = design.branch_currents(study.choice, core, study.unit_curves[core.res])
    return float(np.interp(temperature, core.temperatures, inn))


def report_devices(report, study):
    arguments, n, m, typical = study.arguments, study.n, study.m, study.typical
    report.say("# Reference sizing")
    report.say()
    report.say("This report is written by `make sizing` (`python -m sizing`), which runs ngspice on the kit's "
               "npn13G2, rppd and hv MOS models in its own decks, one run folder each under `build/sizing`. The core "
               "decks hold the npn units and strips of the self-biased cell, with an ideal follower in place of the "
               "VCE equaliser and an ideal 1:1 mirror in place of MP1 and MP2. A2's figures come from the drawn A2 "
               "(`make netlists`). Do not edit it by hand. Each table names the run folders that made it.")
    report.say()

    # device fits
    report.say("## Device runs")
    report.say()
    rows = []
    for hbt in design.HBT_CORNERS:
        core = study.cores[(hbt, "typ")]
        rows.append([hbt, fmt(core.at("ip", 27) * 1e6), fmt(core.at("vbe", 27), 4),
                     fmt(slope_mv_per_c(core.temperatures, core.vbe)),
                     fmt(slope_mv_per_c(core.temperatures, core.vbe_fixed)),
                     fmt(slope_mv_per_c(core.temperatures, core.delta_vbe) * 1e3, 1),
                     fmt(design.BOLTZMANN_OVER_Q * math.log(n) * 1e6, 1)])
    report.table(["HBT corner", "Ip(27 C) uA", "VBE1(27 C) V", "VBE1 slope at Ip mV/C",
                  "VBE slope, one unit at 1 uA, mV/C", "dVBE slope uV/C", "(k/q) ln N uV/C"], rows)
    choice = study.choice
    report.say(f"Runs `core_HBT_RES`. Q1 is {m} units, diode-connected on the node that MP1 feeds, so that "
               f"it carries Q1's collector current and every base current. Q2 is two halves of {n * m // 2} units "
               f"with their bases on Q1's node and their collectors held at its voltage by the follower, each "
               f"unit its own instance and each half with its own emitter node at the top of a leg of "
               f"{choice.leg} strips. R1' of {choice.r1_shared} strips below the legs makes R1 = R1' + r / 2 = "
               f"{choice.r1} strips. Ip is Q2's collector current, which MP2 carries. Ip R1, the PTAT voltage that "
               f"the copies scale, is {fmt(typical.at('ptat', 27) / typical.at('delta_vbe', 27), 4)} times dVBE at "
               f"27 C and {fmt(typical.at('ptat', 125) / typical.at('delta_vbe', 125), 4)} times at 125 C (tt), "
               "because R1 carries Q2's emitter current and Q2's collector also takes its leakage to the substrate. "
               f"A strip is rppd {arguments.unit_w:g} by {arguments.unit_l:g} um "
               f"({fmt(study.unit_ohms / 1e3)} kOhm at 27 C, run `rppd_typ`). Slopes are least-squares fits "
               "from -40 to 125 C.")
    report.say()
    temperatures, split, unsplit = study.split
    difference = float(np.max(np.abs(split / unsplit - 1)))
    report.say(f"Split core against an unsplit one (Q2 of {n * m} units above R1 of {choice.r1} strips), both in "
               f"run `split` at tt: Ip differs by at most {difference * 100:.2g} % from -40 to 125 C, "
               f"against 0.2 % allowed ({'met' if difference <= 0.002 else 'missed'}).")
    report.say()
    typical_delta = slope_mv_per_c(typical.temperatures, typical.delta_vbe) * 1e3
    typical_vbe = slope_mv_per_c(typical.temperatures, typical.vbe)
    report.table(["Source", "dVBE slope uV/C", "VBE slope mV/C"], [
        ["this run, N = %d, tt" % n, fmt(typical_delta, 1), fmt(typical_vbe)],
        ["thesis abstract, measured", fmt(THESIS_SLOPES["measured"][0], 1), fmt(THESIS_SLOPES["measured"][1], 2)],
        ["thesis abstract, simulated", fmt(THESIS_SLOPES["simulated"][0], 1), fmt(THESIS_SLOPES["simulated"][1], 2)],
    ])

    # wrong bias mode misplaces the zero-TC point, as the thesis found for a wrong model
    fixed_ratio = design.minimize_scalar(
        lambda ratio: max(drift_ppm(core.temperatures, ratio * core.ptat + core.vbe_fixed)
                          for core in study.hbt_cores),
        bounds=(0.0, 40.0), method="bounded").x
    misplaced = drift_ppm(typical.temperatures, fixed_ratio * typical.ptat + typical.vbe)
    report.say(f"The comparison is never a pass mark. As the thesis abstract found for a wrong bipolar model, a wrong "
               f"VBE misplaces the zero-TC point: weights fitted to VBE of one unit at a fixed 1 uA leave "
               f"{fmt(misplaced, 1)} ppm/C at tt in this core, where Q1 runs at the PTAT current.")
    report.say()


def split_ratio(study):
    choice, typical = study.choice, study.typical
    return (choice.b * in_current(study, typical, 27)) / (choice.a * typical.at("ip", 27))


def report_weights(report, study):
    choice, typical = study.choice, study.typical
    report.say("## Weights and counts")
    report.say()
    report.table(["Quantity", "Value"], [
        ["N, M", f"{study.n}, {study.m}"],
        ["extrapolated bandgap (VREF with Gn = 1)", fmt(study.bandgap, 4) + " V"],
        ["Gp = a (R2 + R3) / R1, solved / built", f"{fmt(study.weight_p, 4)} / {fmt(study.real_p, 4)}"],
        ["Gn = b R3 / Rn, solved / built", f"{fmt(study.weight_n, 4)} / {fmt(study.real_n, 4)}"],
        ["R1, R1', leg r, R2, R3, Rn (strips)",
         f"{choice.r1}, {choice.r1_shared}, {choice.leg}, {choice.r2}, {choice.r3}, {choice.rn}"],
        ["a, b (units over MP1's and MP3's 2)", f"{choice.a_units}/2, {choice.b_units}/2"],
        ["c, d for IREF (units over 2)", f"{choice.c_units}/2, {choice.d_units}/2"],
        ["r = b In / a Ip at 27 C", fmt(split_ratio(study), 2)],
        ["a Ip R2 at 27 C", fmt(choice.a * typical.at("ip", 27) * choice.r2 * study.unit_ohms, 4) + " V"],
    ])
    if study.refused_r1:
        report.say(f"R1 of {', '.join(map(str, study.refused_r1))} strips, nearer the Ip of "
                   f"{study.arguments.ip_ua:g} uA, gave no whole counts, so R1 is {choice.r1} strips.")
    report.say("Weights from the runs `core_typ_typ`, `core_bcs_typ` and `core_wcs_typ`, counts against the fault at "
               "every corner run `core_HBT_RES`. R2 is a whole multiple of 20 strips, so that the R2 +15 % fault adds "
               "exactly 15 %.")
    report.say()


def report_lines(report, study):
    """Units and gate capacitance of both gate lines."""
    choice, runs = study.choice, study.runs
    report.say("## Gate lines")
    report.say()
    lines = {"Ip line (MP2)": choice.ip_line(), "In line (A2)": choice.in_line()}
    rows = []
    for name, units in lines.items():
        count = sum(units.values())
        rows.append([name, ", ".join(f"{key} {value}" for key, value in units.items()), count]
                    + [fmt(count * runs[("gate", temperature)], 2) for temperature in TEMPERATURES])
    report.table(["Line", "4/20 pmos units", "units", "-40 C pF", "27 C pF", "125 C pF"], rows)
    report.say("One unit's gate capacitance is " + ", ".join(
        f"{fmt(runs[('gate', temperature)], 3)} pF at {temperature} C" for temperature in TEMPERATURES)
        + ", from an AC run of a 4/20 line copy at Ip / 2 (runs `montecarlo/gate_T`). MP2's diode drives the Ip "
        "line, and A2's output drives the In line, whose capacitance is the dominant pole of A2's loop. The VCE "
        f"equaliser is {design.EQUALISER['diode']} diode and {design.EQUALISER['cascode']} cascode units of nmos "
        f"{design.EQUALISER_UNIT[0]}/{design.EQUALISER_UNIT[1]}, in series with the branches of MP1 and MP2.")
    report.say()
    return lines


@dataclass
class Worst:
    supply: tuple = None
    drift: tuple = None
    iref: tuple = None
    caught: bool = True


def report_corners(report, study, limits):
    """VREF, IREF, supply and the R2 fault at every corner; the worst of each."""
    choice = study.choice
    report.say("## Corners")
    report.say()
    rows = []
    supply_rows = []
    fault_rows = []
    supplies, drifts, irefs = {}, {}, {}
    caught = True
    for name, core in study.spec_cores.items():
        ohms = study.unit_curves[core.res]
        ip, inn = design.branch_currents(choice, core, ohms)
        vref = design.vref_curve(core, study.real_p, study.real_n)
        iref = choice.c * ip + choice.d * inn
        supply = design.supply_current(choice, ip, inn, study.opamp_share) * 1e6
        faulted = vref + 0.15 * choice.a * ip * choice.r2 * ohms
        rows.append([name, fmt(np.interp(27, core.temperatures, vref), 4), fmt(vref.max(), 4), fmt(vref.min(), 4),
                     fmt(drift_ppm(core.temperatures, vref), 1), fmt(np.interp(27, core.temperatures, iref) * 1e6),
                     fmt(drift_ppm(core.temperatures, iref), 1)])
        supply_rows.append([name] + [fmt(np.interp(temperature, core.temperatures, supply), 2)
                                     for temperature in TEMPERATURES])
        hottest = int(np.argmax(supply))
        supplies[f"{name} at {core.temperatures[hottest]:g} C"] = float(supply[hottest])
        drifts[name] = drift_ppm(core.temperatures, vref)
        irefs[name] = drift_ppm(core.temperatures, iref)
        caught = caught and faulted.max() > limits.vref_max
        fault_rows.append([name, fmt(vref.max(), 4), fmt(faulted.max(), 4),
                           "caught" if faulted.max() > limits.vref_max else "missed"])
    report.table(["Corner", "VREF 27 C V", "VREF max V", "VREF min V", "drift ppm/C", "IREF 27 C uA",
                  "IREF drift ppm/C"], rows)
    report.say(f"From the core runs `core_HBT_RES` with the built weights. Limits: VREF "
               f"{limit_text(limits.vref_min)} to "
               f"{limit_text(limits.vref_max)} V, drift {limit_text(limits.drift)} ppm/C (design target "
               f"{DRIFT_TARGET_PPM}), IREF drift {limit_text(limits.iref_drift)} ppm/C (stretch). MOS corners do not "
               "enter these first-order figures.")
    report.say()

    report.say("## Supply current")
    report.say()
    report.table(["Corner", "-40 C uA", "27 C uA", "125 C uA"], supply_rows)
    worst = Worst(budgets.worst(supplies), budgets.worst(drifts), budgets.worst(irefs), caught)
    corner, celsius = SUPPLY_CORNER
    report.say(f"From the core runs `core_HBT_RES`: MP1 and MP2 at Ip each, In through MP3, a Ip + b In into "
               f"VREF, c Ip + d In as IREF, A2 with its bias copy and {design.STARTUP_LEAK_UA} uA of start-up "
               f"leakage. The VCE equaliser draws nothing of its own, because it sits in series with MP1 and MP2. "
               f"The drawn A2 draws {fmt(study.runs['a2 supply'][1].supply_ua, 3)} uA with its bias copy at "
               f"{corner} and {celsius} C (run `montecarlo/a2_{corner}_{celsius}`), {fmt(study.opamp_share, 3)} "
               f"times Ip there, and it is taken as that share of Ip at every corner and temperature, because every "
               f"current in it is a copy of Ip. Worst {fmt(worst.supply[1], 2)} uA ({worst.supply[0]}) against the "
               f"design target of {SUPPLY_TARGET_UA} uA and the limit of {limit_text(limits.idd)} uA.")
    report.say()

    report.say("## R2 +15 % fault")
    report.say()
    report.table(["Corner", "VREF max V", "faulted VREF max V", f"vref_max row ({limit_text(limits.vref_max)} V)"],
                 fault_rows)
    report.say(f"From the core runs `core_HBT_RES`, with R2 raised by 15 %. r = b In / a Ip is "
               f"{fmt(split_ratio(study), 2)} and a Ip R2 is "
               f"{fmt(choice.a * study.typical.at('ip', 27) * choice.r2 * study.unit_ohms, 4)} V at 27 C and tt; "
               f"the worst supply current is {fmt(worst.supply[1], 2)} uA ({worst.supply[0]}).")
    report.say()
    return worst


def copy_errors(ip_lines, in_lines):
    """Per-seed errors in %, one list a seed set, of MP1 against MP2, of the a
    copy against MP2 and of the b copy against MP3; MP1 and MP3 are the diode
    references. The first two share MP2's sample."""
    core, output, copy_b = [], [], []
    for ip_line, in_line in zip(ip_lines, in_lines, strict=True):
        mp2 = np.array(ip_line["MP2"].samples) / 100
        a_copy = np.array(ip_line["a"].samples) / 100
        core.append([float(value) for value in (1 / (1 + mp2) - 1) * 100])
        output.append([float(value) for value in ((1 + a_copy) / (1 + mp2) - 1) * 100])
        copy_b.append([float(value) for value in in_line["b"].samples])
    return core, output, copy_b


def mismatch_point(study, temperature, m=None):
    """Inputs of the mismatch terms at one temperature, every simulated one as its seed sets."""
    choice, typical, runs = study.choice, study.typical, study.runs
    core_pct, a_pct, b_pct = copy_errors(runs[("ip line", temperature)], runs[("in line", temperature)])
    ohms = study.strips["typ"].value(temperature)
    ip = typical.at("ip", temperature)
    inn = in_current(study, typical, temperature)
    return {
        "gp": study.real_p, "gn": study.real_n, "celsius": temperature, "n": study.n,
        "nf": injection_bench.emission_at(injection_bench.read_emission(), temperature),
        "m": study.m if m is None else m, "delta_vbe": typical.at("delta_vbe", temperature),
        "a2_mv": [offset.samples for offset, _ in runs[("a2", temperature)]],
        "core_mirror_pct": core_pct, "a_copy_pct": a_pct, "b_copy_pct": b_pct,
        "copy_p": choice.a * ip * (choice.r2 + choice.r3) * ohms, "copy_n": choice.b * inn * choice.r3 * ohms,
        "strip_pct": [strip.samples for strip in runs[("strip", temperature)]],
        "strips": {"r1": choice.r1, "r2": choice.r2, "r3": choice.r3, "rn": choice.rn},
        "share_p": study.real_p * typical.at("ptat", temperature),
        "share_n": study.real_n * typical.at("vbe", temperature),
    }


KIND_DENSITY = {"pmos 4/20": "pmos", "nmos 4/20": "nmos", "pmos 16/4": "pair"}


def area_parts(study, densities, m=None):
    """Area of every part from the densities of built structures, in um2."""
    choice, n = study.choice, study.n
    m = study.m if m is None else m
    npn_units = (n + 1) * m
    npn_rows = max(1, round(math.sqrt(npn_units * 5.8 / 6.21)))
    strips = choice.r1_shared + 2 * choice.leg + choice.r2 + choice.r3 + choice.rn
    line_units = sum(choice.ip_line().values()) + sum(choice.in_line().values())
    a2 = study.a2.units()
    unknown = sorted(set(a2) - set(KIND_DENSITY))
    if unknown:
        raise design.SizingError(f"A2 holds units of {', '.join(unknown)}, which no built structure measures")
    equaliser = sum(design.EQUALISER.values())
    nmos = a2["nmos 4/20"] + equaliser + STARTUP_NMOS_UNITS
    parts = {
        f"npn array, {npn_units} units in {npn_rows} rows": densities["npn"].area(npn_units, npn_rows),
        f"ratio resistors, {strips} strips in one ladder": densities["rppd"].area(strips),
        f"gate lines, {line_units} pmos 4/20 units in 2 rows": densities["pmos"].area(line_units, 2),
        f"A2 pmos 16/4: pair of {study.a2.pair} units a side, tail and tail diode, {a2['pmos 16/4']} units in "
        f"2 rows": densities["pair"].area(a2["pmos 16/4"], 2),
        f"nmos 4/20: A2's {a2['nmos 4/20']} units, the VCE equaliser's {equaliser} and {STARTUP_NMOS_UNITS} "
        f"start-up units, {nmos} units in 2 rows": densities["nmos"].area(nmos, 2),
        f"A2 pmos 4/20 load, {a2['pmos 4/20']} units in 1 row": densities["pmos"].area(a2["pmos 4/20"], 1),
    }
    parts["routing"] = ROUTING_SHARE * sum(parts.values())
    return parts


def read_whole_core(path):
    try:
        return budgets.read_whole_core(path, TEMPERATURES)
    except budgets.BudgetError as error:
        raise design.SizingError(f"{error}; run make core-montecarlo")


def whole_core_misfits(study, whole):
    """Reasons why the whole-core table cannot be for this sizing's counts, or none."""
    misfits = []
    committed = COMMITTED_TCL.read_text() if COMMITTED_TCL.is_file() else None
    if tcl_dict(study) != committed:
        misfits.append(f"this run's dict differs from {COMMITTED_TCL.relative_to(ROOT)}, whose counts the "
                       "whole-core Monte Carlo ran")
    for temperature, entry in whole.items():
        ip = study.typical.at("ip", temperature) * 1e6
        if abs(entry.nominal_ip_ua / ip - 1) > WHOLE_CORE_IP_SHARE:
            misfits.append(f"its Ip without mismatch at {temperature} C is {entry.nominal_ip_ua:g} uA, more than "
                           f"{WHOLE_CORE_IP_SHARE:.0%} from this sizing's {ip:.4f} uA")
    return misfits


def spans(entry):
    return ", ".join(f"{first}-{last}" for first, last in entry.seeds)


def set_headers():
    return [f"seeds {montecarlo.seed_span(first)}" for first in montecarlo.seed_sets()] + ["pooled"]


def report_mismatch(report, study, limits, whole, misfits):
    """The mismatch budget at every temperature, its seed sets, A2's operating point and the whole core;
    the worst sigma(VREF) in mV."""
    runs = study.runs
    compared = not misfits
    study.terms, study.budget, study.sigma = {}, {}, {}
    points, term_sets = {}, {}
    for temperature in TEMPERATURES:
        point = points[temperature] = mismatch_point(study, temperature)
        study.terms[temperature] = budgets.mismatch_terms(point)
        term_sets[temperature] = budgets.mismatch_sets(point)
        study.budget[temperature] = budgets.root_sum_square(study.terms[temperature])
        study.sigma[temperature] = (budgets.corrected_sigma(study.budget[temperature], whole[temperature])
                                    if compared else study.budget[temperature])

    # budget and sigma by temperature
    report.say("## Mismatch")
    report.say()
    rows = []
    for temperature in TEMPERATURES:
        rows.append([f"{temperature} C"] + [fmt(value, 2) for value in study.terms[temperature].values()]
                    + [fmt(study.budget[temperature], 2),
                       fmt(whole[temperature].sigma, 2) if compared else "not compared",
                       fmt(study.sigma[temperature], 2)])
    report.table(["T"] + list(study.terms[125]) + ["budget mV", "whole core mV", "sigma(VREF) mV"], rows)
    worst_name, worst_sigma = budgets.worst({f"{temperature} C": study.sigma[temperature]
                                             for temperature in TEMPERATURES})
    report.say(f"Each term is in mV at VREF, and the budget adds them in quadrature. sigma(VREF) is the budget where "
               f"it explains the whole-core Monte Carlo, and the whole-core figure where it does not (section "
               f"\"Against the whole core\"). The worst is {fmt(worst_sigma, 3)} mV at {worst_name}, against the "
               f"design target of {SIGMA_TARGET_MV} mV and the limit of {limit_text(limits.mismatch)} mV.")
    report.say()

    # each simulated figure in its four sets
    report.say("### Seed sets")
    report.say()
    rows = []
    for temperature in TEMPERATURES:
        point = points[temperature]
        figures = [
            ("A2 offset at the input, mV", point["a2_mv"], None),
            ("core mirror, MP1 against MP2, %", point["core_mirror_pct"], None),
            ("a copy against MP2, %", point["a_copy_pct"], None),
            ("core mirror and a copy at VREF, mV", None, "core mirror and a copy"),
            ("b copy against MP3, %", point["b_copy_pct"], None),
            ("rppd strip, %", point["strip_pct"], None),
        ]
        for name, sets, term in figures:
            if term:
                values = [entry[term] for entry in term_sets[temperature]] + [study.terms[temperature][term]]
            else:
                values = [budgets.pooled_sigma(name, [samples]) for samples in sets]
                values.append(budgets.pooled_sigma(name, sets))
            rows.append([name, f"{temperature} C"] + [fmt(value, 3) for value in values])
    report.table(["Figure", "T"] + set_headers(), rows)
    hot = points[125]
    pooled = {key: [value for samples in hot[key] for value in samples] for key in ("core_mirror_pct", "a_copy_pct")}
    correlation = float(np.corrcoef(pooled["core_mirror_pct"], pooled["a_copy_pct"])[0, 1])
    apart = budgets.mismatch_terms(dict(hot, core_mirror_pct=budgets.pooled_sigma("core", hot["core_mirror_pct"]),
                                        a_copy_pct=budgets.pooled_sigma("a", hot["a_copy_pct"])))
    size, count = montecarlo.SEEDS, montecarlo.SETS
    report.say(f"Every simulated figure is a sigma over seeds 1 to {size * count}, run as {count} disjoint sets of "
               f"{size} (runs `montecarlo/NAME_T/seeds_S`). The pooled figure, the root of the sets' variances "
               f"weighted by their degrees of freedom, enters the budget. A {size}-seed sigma spreads by about "
               f"{100 / math.sqrt(2 * (size - 1)):.0f} % and the pooled one by about "
               f"{100 / math.sqrt(2 * count * (size - 1)):.1f} %.")
    report.say()
    report.say(f"The core mirror and the a copy are combined seed by seed, because both errors are taken against "
               f"the one MP2 of each sample. Each seed's VREF error, VT (Gp + Gn + Gn VT / dVBE) times the core "
               f"mirror error plus a Ip (R2 + R3) times the a copy error, is formed first, and the sigma of those "
               f"sums is the term. At 125 C the two errors correlate at {correlation:+.2f}, and the term is "
               f"{fmt(study.terms[125]['core mirror and a copy'], 3)} mV where the two in quadrature give "
               f"{fmt(apart['core mirror and a copy'], 3)} mV. Every other term has devices of its own and is "
               "added in quadrature.")
    report.say()

    # A2's bench at the loop's point
    report.say("### A2 at its operating point")
    report.say()
    rows = []
    for temperature in TEMPERATURES:
        loop = study.loops[(LOOP_CORNER, temperature)]
        _, operating = runs[("a2", temperature)][0]
        rows.append([f"{temperature} C", fmt(loop["line"], 4), fmt(operating.output_v, 4), fmt(loop["vbe"], 4),
                     fmt(operating.vcm, 4), fmt(operating.bias_ua, 3), fmt(study.terms[temperature]["A2 offset"]
                                                                           / study.real_n, 3)])
    report.table(["T", "In line, loop V", "A2 output, bench V", "VBE of Q1, loop V", "A2 inputs, bench V",
                  "A2 bias uA", "A2 offset mV"], rows)
    corner, celsius = SUPPLY_CORNER
    report.say(f"A2's offset bench holds its output at the In line's level and its inputs at VBE of Q1, both from "
               f"the operating point of A2's loop bench (`benches/loop.py` with `benches/loop_a2.sp`) on the "
               f"kit-device core at this sizing's counts and {LOOP_CORNER}, each from its own Ip line pull (runs "
               f"`loop/a2_{LOOP_CORNER}_T`). Its bias is Ip / 2 of the run `core_typ_typ`, as the bias copy on the Ip "
               f"line feeds it, and every unit of the drawn A2 (`build/netlist/a2.spice`, {study.a2.pair} pair and "
               f"{study.a2.fold} folding units a side) is in the bench. The sizing stops where the bench's output or "
               f"inputs lie more than {montecarlo.SAME_POINT_V * 1e3:g} mV from the loop's. The supply run at "
               f"{corner} and {celsius} C sits at the loop's point there (run `loop/a2_{corner}_{celsius}`).")
    report.say()

    # the budget against the whole core
    report.say("### Against the whole core")
    report.say()
    if compared:
        rows = []
        for temperature in TEMPERATURES:
            entry = whole[temperature]
            difference = study.budget[temperature] - entry.sigma
            rows.append([f"{temperature} C", fmt(study.budget[temperature], 2), fmt(entry.sigma, 2), spans(entry),
                         sum(entry.live), fmt(entry.spread, 2), f"{difference:+.2f}",
                         "explains" if budgets.explains(study.budget[temperature], entry) else "does not explain"])
        report.table(["T", "budget mV", "whole core mV", "whole-core seeds", "live samples", "spread mV",
                      "budget - whole core mV", "verdict"], rows)
        report.say("The whole-core Monte Carlo (`make core-montecarlo`, table `doc/core_montecarlo.csv`) simulates "
                   "the self-biased cell with the drawn A2 and the kit's mismatch on every device, at the committed "
                   "counts and tt. Where it has several sets, its figure is pooled as above. Its spread is the "
                   "standard error of a sigma, sigma / sqrt(2 k) for k degrees of freedom, and the budget explains "
                   "the whole core where the two differ by no more than that spread.")
        report.say()
        shared = shared_seeds_text(whole)
        if shared:
            report.say(shared)
            report.say()
        for temperature in TEMPERATURES:
            if not budgets.explains(study.budget[temperature], whole[temperature]):
                report.say(missing_term_text(study, temperature, whole[temperature]))
                report.say()
    else:
        report.say("The whole-core Monte Carlo is not compared, because " + "; ".join(misfits) + ". Run "
                   "`make core-montecarlo` on this sizing's dict and size again. Until then sigma(VREF) is the "
                   "budget alone, and it is not judged against its target.")
        report.say()

    # sources of each term
    a2, a2_point = runs[("a2", 125)][0]
    report.table(["Term", "Source"], [
        ["npn Q1, Q2", "VT (Gp + Gn + Gn VT / dVBE) x 10 % / sqrt(M), and VT (Gp + Gn VT / dVBE) x 10 % / "
         "sqrt(N M), with dVBE and VBE from the run `core_typ_typ`"],
        ["core mirror and a copy", "Monte Carlo of the Ip line (runs `montecarlo/ip_line_T`), MP1 and the a copy "
         "against MP2, the first entering as Q1's area does and the second times a Ip (R2 + R3)"],
        ["b copy", "Monte Carlo of the In line (runs `montecarlo/in_line_T`), the b copy against MP3, times b In R3"],
        ["resistor ratios", "Monte Carlo of two strip leaves (runs `montecarlo/strip_T`), each chain of n strips "
         "taken as sigma / sqrt(n)"],
        ["A2 offset", f"Monte Carlo of the drawn A2 with its load, bias branch and every current source (runs "
         f"`montecarlo/a2_T`), times Gn"],
    ])
    report.say("The VCE equaliser adds no term, because its mismatch moves only Q2's VCE.")
    report.say()
    report_trade(report, study, whole if compared else None)
    return worst_name, worst_sigma, compared


def shared_seeds_text(whole):
    """A note on temperatures whose whole-core seeds are one set of the pooled temperature's."""
    pooled = max(whole.values(), key=lambda entry: len(entry.seeds))
    notes = {}
    for temperature, entry in whole.items():
        if len(entry.seeds) == 1 and len(pooled.seeds) > 1 and entry.seeds[0] in pooled.seeds:
            notes.setdefault(entry.seeds[0], []).append(f"{temperature} C")
    sentences = []
    for seeds, names in notes.items():
        share = pooled.sigmas[pooled.seeds.index(seeds)] / pooled.sigma - 1
        sentences.append(f"At {' and '.join(names)} the whole core holds seeds {seeds[0]}-{seeds[1]} only, whose set "
                         f"at {pooled.celsius} C reads {abs(share) * 100:.1f} % {'below' if share < 0 else 'above'} "
                         f"the pooled figure there. The same seeds draw the same mismatch at every temperature, so "
                         f"the figures at {' and '.join(names)} share that set's draw.")
    return " ".join(sentences)


def missing_term_text(study, temperature, entry):
    difference = study.budget[temperature] - entry.sigma
    side = "above" if difference > 0 else "below"
    return (f"At {temperature} C the budget lies {fmt(abs(difference), 2)} mV {side} the whole core, "
            f"{abs(difference) / entry.spread:.1f} times its spread, so some term of the budget is missing or "
            f"misjudged there, and sigma(VREF) there is the whole-core figure until that term is found.")


def report_trade(report, study, whole=None):
    """sigma(VREF) and area against M, with every other count of this sizing."""
    report.say("## M")
    report.say()
    rows = []
    for m in M_OPTIONS:
        if study.n * m // 2 > MOST_HALF_UNITS:
            continue
        sigmas = []
        for temperature in TEMPERATURES:
            here, there = study.terms[temperature], budgets.mismatch_terms(mismatch_point(study, temperature, m))
            rest = study.sigma[temperature] ** 2 - here["npn Q1"] ** 2 - here["npn Q2"] ** 2
            sigmas.append(math.sqrt(max(0.0, rest + there["npn Q1"] ** 2 + there["npn Q2"] ** 2)))
            if temperature == 125:
                hot = there
        area = sum(area_parts(study, study.densities, m).values())
        rows.append([m, study.n * m // 2, fmt(hot["npn Q1"], 2), fmt(hot["npn Q2"], 2)]
                    + [fmt(value, 2) for value in sigmas] + [fmt(area, 0)])
    report.table(["M", "units a Q2 half", "npn Q1 125 C mV", "npn Q2 125 C mV", "sigma(VREF) -40 C mV",
                  "sigma(VREF) 27 C mV", "sigma(VREF) 125 C mV", "area um2"], rows)
    meeting = [row for row in rows if max(float(cell) for cell in row[4:7]) <= SIGMA_TARGET_MV]
    if meeting:
        least = meeting[0]
        margin = 1 - max(float(cell) for cell in least[4:7]) / SIGMA_TARGET_MV
        verdict = (f"The least M whose sigma(VREF) meets the design target of {SIGMA_TARGET_MV} mV at every "
                   f"temperature is {least[0]} ({least[6]} mV at 125 C, {least[7]} um2), {margin * 100:.1f} % "
                   f"under the target.")
        if whole and margin < whole[125].spread / whole[125].sigma:
            verdict += (f" That margin lies inside the whole-core figure's own spread of "
                        f"{whole[125].spread / whole[125].sigma * 100:.1f} % at 125 C.")
    else:
        verdict = f"No M here meets the design target of {SIGMA_TARGET_MV} mV at every temperature."
    report.say(f"Rows at another M keep this sizing's counts, weights and every other term, and change only the "
               f"npn terms and the npn array, so they show the direction of the trade. Where sigma(VREF) is the "
               f"whole-core figure, the row puts its own npn terms in place of the budget's within it. A sizing run "
               f"at that M (`python -m sizing --m M`) chooses every count again. M is {study.m}, and each Q2 half "
               f"must stay under {MOST_HALF_UNITS + 1} units. " + verdict.strip())
    report.say()


def report_area(report, study, limits):
    """The per-part area estimate; returns the total in um2."""
    densities = study.densities
    parts = area_parts(study, densities)
    report.say("## Area")
    report.say()
    report.table(["Part", "um2"], [[name, fmt(value, 0)] for name, value in parts.items()]
                 + [["total", fmt(sum(parts.values()), 0)]])
    rows = [[kind, ", ".join(density.sources), fmt(density.fixed_um2, 1), fmt(density.leaf_um2, 2)]
            for kind, density in densities.items()]
    report.table(["Kind", "Built structures", "fixed um2", "um2 a leaf"], rows)
    report.say("Each part is a structure of fixed + leaves x area a leaf, with a dummy at both ends of every row, "
               "from the bounding boxes of the built GDS files in `build/gds` (ring included). Two built sizes give "
               "the fixed part and the part a leaf; the pair has one built size, so its area a leaf is the mean, "
               "ring included. A2's units are counted from the drawn A2 (`build/netlist/a2.spice`). The VCE "
               "equaliser's units share one nmos structure with A2's, and the "
               f"{STARTUP_NMOS_UNITS} start-up units are planned until the start-up circuit is drawn. No capacitor "
               "is counted beyond the gate lines. Routing is taken as "
               f"{int(ROUTING_SHARE * 100)} % of the structures. Target {AREA_TARGET_UM2} um2, limit "
               f"{limit_text(limits.area)} um2, stretch row {limit_text(limits.area_stretch)} um2.")
    report.say()
    return sum(parts.values())


def report_budgets(report, worst, sigma, area, limits):
    report.say("## Budgets")
    report.say()
    report.table(["Budget", "Estimate", "Design target", "Limit", "Verdict"], [
        ["supply current, worst corner and temperature", f"{fmt(worst.supply[1], 2)} uA ({worst.supply[0]})",
         f"{SUPPLY_TARGET_UA} uA", f"{limit_text(limits.idd)} uA",
         budgets.verdict(worst.supply[1], SUPPLY_TARGET_UA, limits.idd)],
        ["sigma(VREF), worst temperature", f"{fmt(sigma[1], 3)} mV ({sigma[0]})", f"{SIGMA_TARGET_MV} mV",
         f"{limit_text(limits.mismatch)} mV",
         budgets.verdict(sigma[1], SIGMA_TARGET_MV, limits.mismatch) if sigma[2]
         else "not judged, the whole core is not compared"],
        ["box drift, worst corner", f"{fmt(worst.drift[1], 1)} ppm/C ({worst.drift[0]})", f"{DRIFT_TARGET_PPM} ppm/C",
         f"{limit_text(limits.drift)} ppm/C", budgets.verdict(worst.drift[1], DRIFT_TARGET_PPM, limits.drift)],
        ["area", fmt(area, 0) + " um2", f"{AREA_TARGET_UM2} um2", f"{limit_text(limits.area)} um2",
         budgets.verdict(area, AREA_TARGET_UM2, limits.area)],
        ["IREF drift, worst corner (stretch row)", f"{fmt(worst.iref[1], 1)} ppm/C ({worst.iref[0]})",
         f"{limit_text(limits.iref_drift)} ppm/C", "none",
         "meets the stretch row" if worst.iref[1] <= limits.iref_drift else "misses the stretch row"],
        ["R2 +15 % fault", "caught at every corner" if worst.caught else "missed at some corner", "caught", "caught",
         "meets" if worst.caught else "misses"],
    ])
    report.say("Each estimate is taken from the section above it. These are first-order figures from the sizing "
               "decks, with an ideal follower, mirror and bias; the reference's own benches on the extracted layout "
               "decide the rows.")
    report.say()


def figures(study):
    """Figures at tt that the second simulation checks."""
    typical, choice = study.typical, study.choice
    ohms = study.unit_curves["typ"]
    ip, inn = design.branch_currents(choice, typical, ohms)
    vref = design.vref_curve(typical, study.real_p, study.real_n)
    iref = choice.c * ip + choice.d * inn
    rows = []
    for temperature in TEMPERATURES:
        name = f"m{-temperature}" if temperature < 0 else str(temperature)
        rows.append((f"vref_{name}", np.interp(temperature, typical.temperatures, vref), "V"))
        rows.append((f"ip_{name}", np.interp(temperature, typical.temperatures, ip) * 1e6, "uA"))
        rows.append((f"in_{name}", np.interp(temperature, typical.temperatures, inn) * 1e6, "uA"))
        rows.append((f"iref_{name}", np.interp(temperature, typical.temperatures, iref) * 1e6, "uA"))
    terms = study.terms[125]
    rows.append(("npn_q1_125", terms["npn Q1"], "mV"))
    rows.append(("npn_q2_125", terms["npn Q2"], "mV"))
    rows.append(("npn_125", math.hypot(terms["npn Q1"], terms["npn Q2"]), "mV"))
    return rows


def tcl_dict(study):
    choice, arguments, a2 = study.choice, study.arguments, study.a2
    diode, cascode = design.EQUALISER["diode"], design.EQUALISER["cascode"]
    width, length = design.EQUALISER_UNIT

    def pairs(units):
        return " ".join(f"{key.replace(' ', '_').replace('-', '_').lower()} {value}" for key, value in units.items())

    return (
        "# Reference sizing, written by sizing/__main__.py (make sizing); do not edit\n"
        f"dict create n {study.n} m {study.m} unit {{w {arguments.unit_w:g} l {arguments.unit_l:g}}} \\\n"
        f"    r1 {choice.r1} r1_shared {choice.r1_shared} leg {choice.leg} r2 {choice.r2} r3 {choice.r3} "
        f"rn {choice.rn} \\\n"
        f"    a {{{choice.a_units} {design.MIRROR_BASE}}} b {{{choice.b_units} {design.MIRROR_BASE}}} \\\n"
        f"    c {{{choice.c_units} {design.IREF_BASE}}} d {{{choice.d_units} {design.IREF_BASE}}} \\\n"
        "    npn_unit {nx 1} line_unit {w 4 l 20} pair_unit {w 16 l 4} fold_unit {w 4 l 20} \\\n"
        f"    ip_line {{{pairs(choice.ip_line())}}} \\\n"
        f"    in_line {{{pairs(choice.in_line())}}} \\\n"
        f"    equaliser {{diode {diode} cascode {cascode}}} equaliser_unit {{w {width:g} l {length:g}}} \\\n"
        f"    a2 {{pair {a2.pair} fold {a2.fold}}}\n")


def write_outputs(report, study):
    """The Tcl dict for the structures, the figures for the second simulation and the sizing document."""
    arguments = study.arguments
    tcl = pathlib.Path(arguments.tcl)
    tcl.write_text(tcl_dict(study))
    print(f"sizing: wrote {tcl}")
    table = pathlib.Path(arguments.figures)
    table.write_text("# Reference sizing figures at tt, written by sizing/__main__.py (make sizing); do not edit\n"
                     "name,value,unit\n" + "".join(f"{name},{value:.6g},{unit}\n"
                                                   for name, value, unit in figures(study)))
    print(f"sizing: wrote {table}")
    doc = pathlib.Path(arguments.doc)
    doc.write_text("\n".join(report.lines).rstrip() + "\n")
    print(f"sizing: wrote {doc}")


def main():
    arguments = parse_arguments()
    limits = Limits.read()
    try:
        whole = read_whole_core(arguments.whole_core)
    except design.SizingError as error:
        sys.exit(f"sizing: {error}")
    study = size(arguments)
    study.loops = loop_points(study)
    study.runs = simulate_mismatch(study)
    study.opamp_share = opamp_share(study)
    misfits = whole_core_misfits(study, whole)
    report = Report()
    report_devices(report, study)
    report_weights(report, study)
    report_lines(report, study)
    worst = report_corners(report, study, limits)
    sigma = report_mismatch(report, study, limits, whole, misfits)
    area = report_area(report, study, limits)
    report_budgets(report, worst, sigma, area, limits)
    write_outputs(report, study)
    if misfits:
        print("sizing: the whole-core Monte Carlo is not compared, because " + "; ".join(misfits)
              + "; run make core-montecarlo on this dict and size again", file=sys.stderr)


if __name__ == "__main__":
    main()
