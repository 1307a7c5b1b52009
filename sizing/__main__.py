# Reference sizing run

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from sizing import design
from sizing.boxmethod import drift_ppm
from sizing.devices import Resistor, core_run, resistor_run, slope_mv_per_c
from sizing.limits import bound, read_limits

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Thesis abstract, section 5: slopes of its bipolar pair, for comparison only
THESIS_SLOPES = {"measured": (97.9, -1.71), "simulated": (126.6, -2.06)}

# Area per unit, um2, with its share of tracks, ring and dummies: a 4/20
# pmos unit in a shared row (40.76 um pitch, about 9.8 um high), a 2/10 unit
# for bias and IREF copies and op-amp loads, a 16/4 pair unit from the built
# pmos_pair, and MIM area per pF from the built cmim_4x4
PRECISION_UNIT_UM2 = 400.0
SMALL_UNIT_UM2 = 190.0
PAIR_UNIT_UM2 = 958.48 / 6
CAP_UM2_PER_PF = 3205.9 / (16 * 0.096)
MILLER_PF = 1.5
LADDER_OVERHEAD_UM = 16.9
ROUTING_SHARE = 0.25

TEMPERATURES = (-40, 27, 125)

# the design's own targets, inside the limits of the specification
SUPPLY_TARGET_UA = 16
SIGMA_TARGET_MV = 7
DRIFT_TARGET_PPM = 40
AREA_TARGET_UM2 = 18000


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
    iref_drift: float

    @classmethod
    def read(cls):
        rows = read_limits()
        return cls(bound(rows, "vref_max", "max"), bound(rows, "vref_min", "min"), bound(rows, "drift", "max"),
                   bound(rows, "idd", "max"), bound(rows, "mismatch", "max"), bound(rows, "area", "max"),
                   bound(rows, "iref_drift", "max"))


def parse_arguments():
    parser = argparse.ArgumentParser(description="Size the reference from the kit's npn13G2 and rppd.")
    parser.add_argument("--n", type=int, default=8)
    parser.add_argument("--m", type=int, default=12)
    parser.add_argument("--vref", type=float, default=0.700)
    parser.add_argument("--ip-ua", type=float, default=1.0, help="Ip at 27 C and tt")
    parser.add_argument("--unit-w", type=float, default=0.5)
    parser.add_argument("--unit-l", type=float, default=10.0)
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--tcl", default=str(ROOT / "sizing" / "ferntile_sizing.tcl"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "sizing.md"))
    arguments = parser.parse_args()
    if arguments.n < 2:
        sys.exit(f"sizing: N must be 2 or more, not {arguments.n}")
    return arguments


@dataclass
class Study:
    """Device runs, weights and counts of one sizing."""
    arguments: argparse.Namespace
    n: int
    m: int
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


def size(arguments):
    """Run the devices and choose the weights and counts."""
    run_dir = pathlib.Path(arguments.run_dir)
    n, m = arguments.n, arguments.m

    # resistor strip over temperature at each resistor corner
    print(f"sizing: rppd strip w {arguments.unit_w} um, l {arguments.unit_l} um")
    unit = Resistor(arguments.unit_w, arguments.unit_l)
    strips = {corner: resistor_run(unit, corner, run_dir) for corner in ("typ", "bcs", "wcs")}
    unit_ohms = strips["typ"].value(27)
    unit_curves = {corner: strip.ohms for corner, strip in strips.items()}

    # R1 for the requested Ip, from a first core run
    probe = core_run(n, m, unit, max(1, round(0.055 / (arguments.ip_ua * 1e-6) / unit_ohms)), "typ", "typ", run_dir)
    r1_units = max(1, round(probe.at("delta_vbe", 27) / (arguments.ip_ua * 1e-6) / unit_ohms))
    print(f"sizing: R1 of {r1_units} strips")

    # cores at every HBT and resistor corner that the study needs
    pairs = {("typ", "typ"), ("bcs", "typ"), ("wcs", "typ")} | {corner[1:] for corner in design.SPEC_CORNERS.values()}
    cores = {pair: core_run(n, m, unit, r1_units, pair[0], pair[1], run_dir) for pair in sorted(pairs)}
    typical = cores[("typ", "typ")]

    # weights for the least worst drift over tt and both HBT corners
    hbt_cores = [cores[(hbt, "typ")] for hbt in design.HBT_CORNERS]
    weight_p, weight_n, bandgap = design.solve_weights(hbt_cores, arguments.vref, typical)
    spec_cores = {name: cores[pair[1:]] for name, pair in design.SPEC_CORNERS.items()}
    strip_area = (arguments.unit_w + 1.0) * (arguments.unit_l + LADDER_OVERHEAD_UM)
    choice = design.realise(weight_p, weight_n, typical, unit_ohms, r1_units,
                            [(core, unit_curves[core.res]) for core in spec_cores.values()],
                            strip_area, PRECISION_UNIT_UM2)
    choice.c_units, choice.d_units = design.choose_iref(choice, list(spec_cores.values()), unit_curves, typical)
    return Study(arguments, n, m, strips, unit_ohms, unit_curves, r1_units, cores, typical, hbt_cores, spec_cores,
                 weight_p, weight_n, bandgap, choice, choice.weight_p(), choice.weight_n())


def report_devices(report, study):
    arguments, n, m, typical = study.arguments, study.n, study.m, study.typical
    report.say("# Reference sizing")
    report.say()
    report.say("Generated by `python -m sizing` (`make sizing`), which runs ngspice on the kit's npn13G2 and rppd "
               "models with an ideal amplifier and mirror in its own decks. Do not edit by hand; run it again.")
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
    report.say(f"Q1 is {m} units and Q2 {n * m} units, each its own instance; R1 is {study.r1_units} rppd strips of "
               f"{arguments.unit_w} by {arguments.unit_l} um ({fmt(study.unit_ohms / 1e3)} kOhm each at 27 C). "
               "Slopes are least-squares fits from -40 to 125 C.")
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
        lambda ratio: max(drift_ppm(core.temperatures, ratio * core.delta_vbe + core.vbe_fixed)
                          for core in study.hbt_cores),
        bounds=(0.0, 40.0), method="bounded").x
    misplaced = drift_ppm(typical.temperatures, fixed_ratio * typical.delta_vbe + typical.vbe)
    report.say(f"The comparison is never a pass mark. As the thesis abstract found for a wrong bipolar model, a wrong "
               f"VBE misplaces the zero-TC point: weights fitted to VBE of one unit at a fixed 1 uA leave "
               f"{fmt(misplaced, 1)} ppm/C at tt in this core, where Q1 runs at the PTAT current.")
    report.say()


def report_weights(report, study):
    choice, typical = study.choice, study.typical
    split = (choice.b * typical.at("vbe", 27) / (choice.rn * study.unit_ohms)) / (choice.a * typical.at("ip", 27))
    report.say("## Weights and counts")
    report.say()
    report.table(["Quantity", "Value"], [
        ["N, M", f"{study.n}, {study.m}"],
        ["extrapolated bandgap (VREF with Gn = 1)", fmt(study.bandgap, 4) + " V"],
        ["Gp = a (R2 + R3) / R1, solved / built", f"{fmt(study.weight_p, 4)} / {fmt(study.real_p, 4)}"],
        ["Gn = b R3 / Rn, solved / built", f"{fmt(study.weight_n, 4)} / {fmt(study.real_n, 4)}"],
        ["R1, R2, R3, Rn (strips)", f"{choice.r1}, {choice.r2}, {choice.r3}, {choice.rn}"],
        ["a, b (units over a base of 2)", f"{choice.a_units}/2, {choice.b_units}/2"],
        ["c, d for IREF (units over a base of 4)", f"{choice.c_units}/4, {choice.d_units}/4"],
        ["r = b In / a Ip at 27 C", fmt(split, 2)],
        ["a Ip R2 at 27 C", fmt(choice.a * typical.at("ip", 27) * choice.r2 * study.unit_ohms, 4) + " V"],
    ])


@dataclass
class Worst:
    supply: float = 0.0
    drift: float = 0.0
    iref: float = 0.0
    caught: bool = True


def report_corners(report, study, limits):
    """VREF, IREF, supply and the R2 fault at every corner; the worst of each."""
    choice = study.choice
    report.say("## Corners")
    report.say()
    rows = []
    supply_rows = []
    fault_rows = []
    worst = Worst()
    for name, core in study.spec_cores.items():
        ohms = study.unit_curves[core.res]
        ip, inn = design.branch_currents(choice, core, ohms)
        vref = design.vref_curve(core, study.real_p, study.real_n)
        iref = choice.c * ip + choice.d * inn
        supply = design.supply_current(choice, ip, inn) * 1e6
        faulted = vref + 0.15 * choice.a * ip * choice.r2 * ohms
        rows.append([name, fmt(np.interp(27, core.temperatures, vref), 4), fmt(vref.max(), 4), fmt(vref.min(), 4),
                     fmt(drift_ppm(core.temperatures, vref), 1), fmt(np.interp(27, core.temperatures, iref) * 1e6),
                     fmt(drift_ppm(core.temperatures, iref), 1)])
        supply_rows.append([name] + [fmt(np.interp(temperature, core.temperatures, supply), 2)
                                     for temperature in TEMPERATURES])
        worst.supply = max(worst.supply, supply.max())
        worst.drift = max(worst.drift, drift_ppm(core.temperatures, vref))
        worst.iref = max(worst.iref, drift_ppm(core.temperatures, iref))
        worst.caught = worst.caught and faulted.max() > limits.vref_max
        fault_rows.append([name, fmt(vref.max(), 4), fmt(faulted.max(), 4),
                           "caught" if faulted.max() > limits.vref_max else "missed"])
    report.table(["Corner", "VREF 27 C V", "VREF max V", "VREF min V", "drift ppm/C", "IREF 27 C uA",
                  "IREF drift ppm/C"], rows)
    report.say(f"Limits: VREF {limit_text(limits.vref_min)} to {limit_text(limits.vref_max)} V, drift "
               f"{limit_text(limits.drift)} ppm/C (design target {DRIFT_TARGET_PPM}), IREF drift "
               f"{limit_text(limits.iref_drift)} ppm/C (stretch). MOS corners do not enter these first-order figures.")
    report.say()

    report.say("## Supply current")
    report.say()
    report.table(["Corner", "-40 C uA", "27 C uA", "125 C uA"], supply_rows)
    weights = ", ".join(f"{key} {value}" for key, value in design.AMPLIFIER_WEIGHTS.items())
    report.say(f"Core 2 Ip, In, a Ip + b In, IREF, op-amp copies of Ip ({weights}) and {design.STARTUP_LEAK_UA} uA of "
               f"start-up leakage. Worst {fmt(worst.supply, 2)} uA against the design target of {SUPPLY_TARGET_UA} uA "
               f"and the limit of {limit_text(limits.idd)} uA.")
    report.say()

    report.say("## R2 +15 % fault")
    report.say()
    report.table(["Corner", "VREF max V", "faulted VREF max V", f"vref_max row ({limit_text(limits.vref_max)} V)"],
                 fault_rows)
    return worst


def mismatch_terms(study, temperature, gm_over_i):
    """Each term of sigma(VREF) at one temperature, in mV."""
    arguments, choice, typical = study.arguments, study.choice, study.typical
    core_side = math.sqrt(2) * design.PMOS_AVT / math.sqrt(design.MIRROR_BASE * 4 * 20) * 1e-3 * gm_over_i
    offset_a1 = math.sqrt(2) * design.PMOS_AVT / math.sqrt(2 * 16 * 4)
    offset_a2 = math.sqrt(2) * design.PMOS_AVT / math.sqrt(1 * 16 * 4)

    def mirror_error(units):
        return gm_over_i * design.PMOS_AVT * 1e-3 / math.sqrt(4 * 20) * math.sqrt(1 / design.MIRROR_BASE + 1 / units)

    def chain(strips):
        return design.RPPD_SHEET_SIGMA / 100 / math.sqrt(arguments.unit_w * arguments.unit_l) / math.sqrt(strips)

    delta = typical.at("delta_vbe", temperature)
    vt = float(design.thermal_voltage(temperature))
    q1, q2 = design.npn_sigma_mv(study.real_p, study.real_n, delta, temperature, study.n, study.m)
    share_p = study.real_p * delta
    share_n = study.real_n * typical.at("vbe", temperature)
    ip = typical.at("ip", temperature)
    ohms = study.strips["typ"].value(temperature)
    inn = typical.at("vbe", temperature) / (choice.rn * ohms)
    return {
        "npn Q1": q1,
        "npn Q2": q2,
        "A1 offset": study.real_p * offset_a1,
        "core mirror": study.real_p * vt * core_side * 1e3,
        "output mirrors": math.hypot(choice.a * ip * (choice.r2 + choice.r3) * ohms * mirror_error(choice.a_units),
                                     choice.b * inn * choice.r3 * ohms * mirror_error(choice.b_units)) * 1e3,
        "resistor ratios": math.hypot(share_p * math.hypot(chain(choice.r2 + choice.r3), chain(choice.r1)),
                                      share_n * math.hypot(chain(choice.r3), chain(choice.rn))) * 1e3,
        "A2 offset": study.real_n * offset_a2,
    }, offset_a1, offset_a2


def report_mismatch(report, study, limits):
    """The mismatch budget; returns the worst total in mV."""
    report.say("## Mismatch")
    report.say()
    gm_over_i = 4.0
    rows = []
    totals = []
    for temperature in TEMPERATURES:
        terms, offset_a1, offset_a2 = mismatch_terms(study, temperature, gm_over_i)
        total = math.sqrt(sum(value ** 2 for value in terms.values()))
        totals.append(total)
        rows.append([f"{temperature} C"] + [fmt(value, 2) for value in terms.values()] + [fmt(total, 2)])
    report.table(["T", "npn Q1", "npn Q2", "A1 offset", "core mirror", "output mirrors", "resistor ratios",
                  "A2 offset", "total mV"], rows)
    report.say(f"Worst {fmt(max(totals), 2)} mV against the design target of {SIGMA_TARGET_MV} mV and the limit of "
               f"{limit_text(limits.mismatch)} mV. "
               f"A1's pair is two 16/4 units a side ({fmt(offset_a1, 2)} mV offset), A2's one a side "
               f"({fmt(offset_a2, 2)} mV); mirror units are 4/20 with gm/I taken as {gm_over_i} /V; rppd strips "
               f"take {design.RPPD_SHEET_SIGMA} % over sqrt(w l) each.")
    report.say()
    return max(totals)


def report_area(report, study, limits):
    """The per-part area estimate; returns the total in um2."""
    arguments, choice, n, m = study.arguments, study.choice, study.n, study.m
    report.say("## Area")
    report.say()
    rows_grid = 9 if n * m + m == 108 else max(1, round(math.sqrt((n + 1) * m * 6.21 / 5.8)))
    columns = math.ceil((n + 1) * m / rows_grid)
    npn_area = ((columns + 2) * 5.8 + 3.2) * (rows_grid * 6.21 + 0.5)
    strips_total = choice.r1 + choice.r2 + choice.r3 + choice.rn
    ladder_area = strips_total * (arguments.unit_w + 1.0) * (arguments.unit_l + LADDER_OVERHEAD_UM)
    precision_units = 3 * design.MIRROR_BASE + choice.a_units + choice.b_units
    small_units = choice.c_units + choice.d_units + round(sum(design.AMPLIFIER_WEIGHTS.values()) * design.MIRROR_BASE) \
        + 8
    pair_units = 6 + 4
    mos_area = precision_units * PRECISION_UNIT_UM2 + small_units * SMALL_UNIT_UM2 + pair_units * PAIR_UNIT_UM2
    cap_area = MILLER_PF * CAP_UM2_PER_PF
    parts = {"npn array": npn_area, "resistors": ladder_area, "MOS structures": mos_area, "capacitors": cap_area}
    parts["routing"] = ROUTING_SHARE * sum(parts.values())
    report.table(["Part", "um2"], [[name, fmt(value, 0)] for name, value in parts.items()]
                 + [["total", fmt(sum(parts.values()), 0)]])
    report.say(f"The npn array is {rows_grid} by {columns} units with a dummy at each row end; strips take their "
               f"pitch times l + {LADDER_OVERHEAD_UM} um; {precision_units} precision 4/20 pmos units (core, MP3, "
               f"a and b copies) at {PRECISION_UNIT_UM2:.0f} um2, {small_units} small 2/10 units (IREF and bias "
               f"copies, op-amp loads) at {SMALL_UNIT_UM2:.0f} um2, {pair_units} input pair units with dummies at "
               f"{PAIR_UNIT_UM2:.0f} um2; {MILLER_PF} pF of Miller capacitance; routing "
               f"{int(ROUTING_SHARE * 100)} %. Target {AREA_TARGET_UM2} um2, limit {limit_text(limits.area)} um2.")
    report.say()
    return sum(parts.values())


def verdict(value, target, limit):
    if value > limit:
        return "misses the limit"
    return "meets the target" if value <= target else "misses the target"


def report_budgets(report, worst, sigma, area, limits):
    report.say("## Budgets")
    report.say()
    report.table(["Budget", "Estimate", "Design target", "Limit", "Verdict"], [
        ["supply current, worst corner and temperature", fmt(worst.supply, 2) + " uA", f"{SUPPLY_TARGET_UA} uA",
         f"{limit_text(limits.idd)} uA", verdict(worst.supply, SUPPLY_TARGET_UA, limits.idd)],
        ["sigma(VREF), worst temperature", fmt(sigma, 2) + " mV", f"{SIGMA_TARGET_MV} mV",
         f"{limit_text(limits.mismatch)} mV", verdict(sigma, SIGMA_TARGET_MV, limits.mismatch)],
        ["box drift, worst corner", fmt(worst.drift, 1) + " ppm/C", f"{DRIFT_TARGET_PPM} ppm/C",
         f"{limit_text(limits.drift)} ppm/C", verdict(worst.drift, DRIFT_TARGET_PPM, limits.drift)],
        ["area", fmt(area, 0) + " um2", f"{AREA_TARGET_UM2} um2", f"{limit_text(limits.area)} um2",
         verdict(area, AREA_TARGET_UM2, limits.area)],
        ["IREF drift, worst corner (stretch row)", fmt(worst.iref, 1) + " ppm/C",
         f"{limit_text(limits.iref_drift)} ppm/C", "none",
         "meets the stretch row" if worst.iref <= limits.iref_drift else "misses the stretch row"],
        ["R2 +15 % fault", "caught at every corner" if worst.caught else "missed at some corner", "caught", "caught",
         "meets" if worst.caught else "misses"],
    ])
    report.say("These are first-order figures from the sizing decks, with ideal amplifiers; the reference's own "
               "benches on the extracted layout decide the rows.")
    report.say()


def write_outputs(report, study):
    """The Tcl dict for the structures and the sizing document."""
    arguments, choice = study.arguments, study.choice
    tcl = pathlib.Path(arguments.tcl)
    tcl.write_text(
        "# Reference sizing, written by sizing/__main__.py (python -m sizing); do not edit\n"
        f"dict create n {study.n} m {study.m} unit {{w {arguments.unit_w} l {arguments.unit_l}}} \\\n"
        f"    r1 {choice.r1} r2 {choice.r2} r3 {choice.r3} rn {choice.rn} \\\n"
        f"    a {{{choice.a_units} {design.MIRROR_BASE}}} b {{{choice.b_units} {design.MIRROR_BASE}}} \\\n"
        f"    c {{{choice.c_units} {design.IREF_BASE}}} d {{{choice.d_units} {design.IREF_BASE}}}\n")
    print(f"sizing: wrote {tcl}")
    doc = pathlib.Path(arguments.doc)
    doc.write_text("\n".join(report.lines).rstrip() + "\n")
    print(f"sizing: wrote {doc}")


def main():
    arguments = parse_arguments()
    limits = Limits.read()
    study = size(arguments)
    report = Report()
    report_devices(report, study)
    report_weights(report, study)
    worst = report_corners(report, study, limits)
    sigma = report_mismatch(report, study, limits)
    area = report_area(report, study, limits)
    report_budgets(report, worst, sigma, area, limits)
    write_outputs(report, study)


if __name__ == "__main__":
    main()
