# Budget arithmetic of the sizing

import csv
import math
import numbers
import pathlib
from dataclasses import dataclass

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15


class BudgetError(ValueError):
    pass


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise BudgetError(f"{name} is {value!r}, not a finite number")
    return float(value)


def root_sum_square(terms):
    """Terms of one sigma in quadrature; every term a finite number of 0 or more."""
    if not terms:
        raise BudgetError("no terms to add")
    total = 0.0
    for name, value in terms.items():
        value = finite(f"term {name}", value)
        if value < 0:
            raise BudgetError(f"term {name} is {value:g}, below zero")
        total += value ** 2
    return math.sqrt(total)


def worst(values):
    """Key and value of the greatest entry; ties go to the first key given."""
    if not values:
        raise BudgetError("nothing to pick a worst from")
    best_key, best_value = None, None
    for key, value in values.items():
        value = finite(f"value at {key}", value)
        if best_value is None or value > best_value:
            best_key, best_value = key, value
    return best_key, best_value


def verdict(value, target, limit):
    """Where one estimate stands against its design target and its limit."""
    value, target, limit = (finite(name, number) for name, number in
                            (("estimate", value), ("target", target), ("limit", limit)))
    if target > limit:
        raise BudgetError(f"target {target:g} lies beyond the limit {limit:g}")
    if value > limit:
        return "misses the limit"
    return "meets the target" if value <= target else "misses the target"


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (finite("temperature", celsius) + KELVIN)


# sets of per-seed samples

def is_sets(value):
    return isinstance(value, (list, tuple))


def check_sets(name, sets):
    """Disjoint sets of per-seed samples, each two or more finite numbers."""
    if not is_sets(sets) or not sets:
        raise BudgetError(f"{name} holds no sets of samples")
    checked = []
    for index, samples in enumerate(sets):
        if not is_sets(samples) or len(samples) < 2:
            raise BudgetError(f"{name}: set {index + 1} is not two or more samples")
        checked.append([finite(f"{name}, set {index + 1}", value) for value in samples])
    return checked


def set_sigma(samples):
    mean = math.fsum(samples) / len(samples)
    return math.sqrt(math.fsum((value - mean) ** 2 for value in samples) / (len(samples) - 1))


def pooled_sigma(name, sets):
    """Sigma of disjoint sets: their variances weighted by their degrees of freedom."""
    sets = check_sets(name, sets)
    degrees = [len(samples) - 1 for samples in sets]
    return math.sqrt(sum(degree * set_sigma(samples) ** 2 for degree, samples in zip(degrees, sets))
                     / sum(degrees))


def degrees_of(sets):
    return sum(len(samples) - 1 for samples in sets)


def sigma_spread(sigma, degrees):
    """Standard error of a sigma estimated with this many degrees of freedom."""
    if degrees < 1:
        raise BudgetError(f"a sigma of {degrees} degrees of freedom has no spread")
    return sigma / math.sqrt(2 * degrees)


def seed_sum(name, columns):
    """Per-seed sums of gain x sample over columns of (gain, sets). Every
    column must hold the same seeds, so their sets must be of one shape."""
    if not columns:
        raise BudgetError(f"{name}: nothing to add")
    shaped = [(finite(f"{name}, gain", gain), check_sets(name, sets)) for gain, sets in columns]
    shape = [len(samples) for samples in shaped[0][1]]
    for _, sets in shaped[1:]:
        if [len(samples) for samples in sets] != shape:
            raise BudgetError(f"{name}: the columns hold sets of {shape} and {[len(s) for s in sets]} samples, "
                              "not one sample of each seed")
    return [[math.fsum(gain * sets[index][seed] for gain, sets in shaped) for seed in range(size)]
            for index, size in enumerate(shape)]


def simulated_sigma(name, value):
    """A sigma given as a number, or pooled from sets of per-seed samples."""
    if is_sets(value):
        return pooled_sigma(name, value)
    value = finite(name, value)
    if value < 0:
        raise BudgetError(f"{name} is {value:g}, below zero")
    return value


SAMPLED = ("a2_mv", "core_mirror_pct", "a_copy_pct", "b_copy_pct", "strip_pct")


def set_count(point):
    """Number of seed sets behind the point's sampled inputs, all alike."""
    counts = {len(point[key]) for key in SAMPLED if is_sets(point[key])}
    if len(counts) > 1:
        raise BudgetError(f"the sampled inputs hold {sorted(counts)} sets, not one count")
    return counts.pop() if counts else 0


def one_set(point, index):
    """The point with every sampled input cut down to its set index."""
    return {key: [value[index]] if key in SAMPLED and is_sets(value) else value for key, value in point.items()}


def mismatch_sets(point):
    """mismatch_terms of each seed set on its own."""
    return [mismatch_terms(one_set(point, index)) for index in range(set_count(point))]


# whole-core Monte Carlo

WHOLE_CORE_COLUMNS = ("core", "corner", "celsius", "seeds", "live", "sigma_mv", "nominal_ip_ua")


@dataclass
class WholeCore:
    """Sets of the whole-core Monte Carlo of the self-biased cell at one temperature, tt."""
    celsius: int
    seeds: list
    live: list
    sigmas: list
    nominal_ip_ua: float

    @property
    def degrees(self):
        return sum(count - 1 for count in self.live)

    @property
    def sigma(self):
        """Pooled sigma in mV, the sets' variances weighted by their degrees of freedom."""
        return math.sqrt(sum((count - 1) * sigma ** 2 for count, sigma in zip(self.live, self.sigmas))
                         / self.degrees)

    @property
    def spread(self):
        return sigma_spread(self.sigma, self.degrees)


def read_whole_core(path, temperatures):
    """The self-biased cell's sets at tt by temperature from the table of the
    whole-core Monte Carlo; every temperature must be there."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read the whole-core table {path}: {error}")
    rows = list(csv.DictReader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows or any(column not in rows[0] for column in WHOLE_CORE_COLUMNS):
        raise BudgetError(f"{path} is not a whole-core table with the columns {', '.join(WHOLE_CORE_COLUMNS)}")
    found = {}
    for number, row in enumerate(rows, start=1):
        if row["core"] != "new" or row["corner"] != "tt":
            continue
        where = f"{path}: row {number}"
        try:
            celsius = int(row["celsius"])
            live = int(row["live"])
            first, last = (int(text) for text in row["seeds"].split("-"))
            sigma = float(row["sigma_mv"])
            nominal = float(row["nominal_ip_ua"])
        except (TypeError, ValueError):
            raise BudgetError(f"{where} does not parse: {row}")
        if not (math.isfinite(sigma) and sigma > 0 and math.isfinite(nominal) and nominal > 0):
            raise BudgetError(f"{where} holds a sigma or Ip that is not a number above zero: {row}")
        if not 2 <= live <= last - first + 1:
            raise BudgetError(f"{where} has {live} live samples of seeds {first}-{last}")
        entry = found.setdefault(celsius, WholeCore(celsius, [], [], [], nominal))
        if nominal != entry.nominal_ip_ua:
            raise BudgetError(f"{where}: Ip without mismatch {nominal:g} uA, where an earlier set at {celsius} C "
                              f"gives {entry.nominal_ip_ua:g} uA")
        if any(first <= other_last and other_first <= last for other_first, other_last in entry.seeds):
            raise BudgetError(f"{where}: seeds {first}-{last} overlap another set at {celsius} C")
        entry.seeds.append((first, last))
        entry.live.append(live)
        entry.sigmas.append(sigma)
    missing = [celsius for celsius in temperatures if celsius not in found]
    if missing:
        raise BudgetError(f"{path} holds no set of the self-biased cell at tt and "
                          f"{', '.join(f'{celsius} C' for celsius in missing)}")
    return {celsius: found[celsius] for celsius in temperatures}


def explains(budget, whole):
    """True where the budget lies within the whole-core figure's spread."""
    return abs(finite("budget", budget) - whole.sigma) <= whole.spread


def corrected_sigma(budget, whole):
    """The budget where it explains the whole core, else the whole-core figure."""
    return budget if explains(budget, whole) else whole.sigma


def q1_current_gain(gp, gn, delta, vt):
    """VREF per unit of a fractional change of Q1's current: dVBE moves VT,
    which reaches VREF through Ip (Gp), and VBE of Q1 moves VT, which reaches
    it through In (Gn) and through Ip in VBE (Gn VT / dVBE)."""
    return vt * (gp + gn + gn * vt / delta)


def mismatch_terms(point):
    """Each contribution to sigma(VREF) in mV at one temperature.

    point holds Gp, Gn, dVBE and VBE of Q1 in V, the temperature, the npn's
    emission coefficient nf at that temperature, N and M,
    A2's offset in mV, the core mirror error and the output copy errors in
    %, the a Ip (R2 + R3) and b In R3 shares of VREF in V, and the per-strip
    resistor mismatch in % with the strip counts. Each simulated input is
    either a sigma or sets of per-seed samples; samples of the core mirror
    and the a copy must come from one run, seed for seed."""
    gp, gn = finite("Gp", point["gp"]), finite("Gn", point["gn"])
    delta = finite("dVBE", point["delta_vbe"])
    if delta <= 0:
        raise BudgetError(f"dVBE is {delta:g} V, not above zero")
    # the npn's emission coefficient sets VBE against ln IC, as the injection bench shows
    nf = finite("nf", point["nf"])
    if not 1 <= nf <= 1.1:
        raise BudgetError(f"nf is {nf:g}, not within 1 to 1.1")
    vt = nf * thermal_voltage(point["celsius"])
    n, m = point["n"], point["m"]
    if n < 2 or m < 1:
        raise BudgetError(f"N {n} and M {m}: N must be 2 or more and M 1 or more")

    # npn area: one 10 % factor per instance, Q1's through VBE and dVBE, Q2's through dVBE
    area = 0.10
    q1_gain = q1_current_gain(gp, gn, delta, vt)
    q2_gain = vt * (gp + gn * vt / delta)

    # A core mirror error moves Q1's current, so it enters as Q1's area does. MP2 sets both the
    # core mirror's and the a copy's error, so their samples add seed by seed before the sigma.
    copy_p, copy_n = finite("a Ip (R2 + R3)", point["copy_p"]), finite("b In R3", point["copy_n"])
    core, a_copy = point["core_mirror_pct"], point["a_copy_pct"]
    if is_sets(core) or is_sets(a_copy):
        ip_line = pooled_sigma("core mirror and a copy", seed_sum("core mirror and a copy", [
            (q1_gain * 10, core), (copy_p * 10, a_copy)]))
    else:
        ip_line = math.hypot(q1_gain * simulated_sigma("core mirror %", core),
                             copy_p * simulated_sigma("a copy %", a_copy)) * 10

    # resistor chains of whole strips, each strip independent
    sigma = simulated_sigma("strip %", point["strip_pct"]) / 100
    strips = point["strips"]
    for name in ("r1", "r2", "r3", "rn"):
        if strips[name] < 1:
            raise BudgetError(f"{name} of {strips[name]} strips")
    share_p, share_n = finite("PTAT share", point["share_p"]), finite("CTAT share", point["share_n"])
    r2, r3 = strips["r2"], strips["r3"]
    ratio = math.sqrt(sum((coefficient * sigma) ** 2 / strips[name] for name, coefficient in (
        ("r1", share_p), ("r2", share_p * r2 / (r2 + r3)), ("r3", share_p * r3 / (r2 + r3) + share_n),
        ("rn", share_n))))

    return {
        "npn Q1": q1_gain * area / math.sqrt(m) * 1e3,
        "npn Q2": q2_gain * area / math.sqrt(n * m) * 1e3,
        "core mirror and a copy": ip_line,
        "b copy": copy_n * simulated_sigma("b copy %", point["b_copy_pct"]) * 10,
        "resistor ratios": ratio * 1e3,
        "A2 offset": gn * simulated_sigma("A2 offset", point["a2_mv"]),
    }



# gains of single injected errors in the whole core

PER_PERCENT = 1e3 / 100
PER_MV = 1.0
PER_NA = 1e3 * 1e-9

INJECTION_INPUTS = ("ip", "inn", "delta_vbe", "vbe_q1", "nf", "strip_ohm", "a", "b", "r1_shared", "leg", "r2", "r3",
                    "rn")


def injection_point(point):
    """Checked inputs of the injection gains, with R1 in strips, Gp, Gn, the
    PTAT share a Ip (R2 + R3) and the CTAT share b In R3 in V. VT here is
    NF kT / q, the slope of VBE against ln IC of the kit's npn."""
    missing = [name for name in ("celsius",) + INJECTION_INPUTS if name not in point]
    if missing:
        raise BudgetError(f"the point has no {', '.join(missing)}")
    values = {name: finite(name, point[name]) for name in ("celsius",) + INJECTION_INPUTS}
    for name in INJECTION_INPUTS:
        if values[name] <= 0:
            raise BudgetError(f"{name} is {values[name]:g}, not above zero")
    values["vt"] = values["nf"] * thermal_voltage(values["celsius"])
    values["r1"] = values["r1_shared"] + values["leg"] / 2
    values["gp"] = values["a"] * (values["r2"] + values["r3"]) / values["r1"]
    values["gn"] = values["b"] * values["r3"] / values["rn"]
    values["ptat"] = values["a"] * values["ip"] * (values["r2"] + values["r3"]) * values["strip_ohm"]
    values["ctat"] = values["b"] * values["inn"] * values["r3"] * values["strip_ohm"]
    return values


def ip_gain(p):
    """Ip up x: the a copy adds x a Ip (R2 + R3) and VBE(Q1) rises x VT, so dVBE (Gp + Gn VT / dVBE) x."""
    return p["ptat"] + p["gn"] * p["vt"]


def mp1_gain(p):
    """MP1 up e: dVBE rises e VT, so Ip moves e VT / dVBE and VBE(Q1) e VT: VT (Gp + Gn VT / dVBE) + Gn VT."""
    return ip_gain(p) * p["vt"] / p["delta_vbe"] + p["gn"] * p["vt"]


def mp2_gain(p):
    """MP2 up e: Q2 keeps dVBE / R1, so the line falls e and dVBE e VT with it: -(dVBE + VT)(Gp + Gn VT / dVBE)."""
    return -ip_gain(p) * (1 + p["vt"] / p["delta_vbe"])


def collector_gain(p):
    """i into q2c: Q2 takes i that MP2 no longer carries, so MP2 up i / Ip: -(dVBE + VT)(Gp + Gn VT / dVBE) / Ip."""
    return mp2_gain(p) / p["ip"]


def ip_line_gain(p):
    """i into the Ip line: the cascode hands it on to q2c, so as at q2c: -(dVBE + VT)(Gp + Gn VT / dVBE) / Ip."""
    return collector_gain(p)


def a2_offset_gain(p):
    """v at A2's input: Rn carries (VBE + v) / Rn and Ip stays, so Gn."""
    return p["gn"]


def copy_a_gain(p):
    """a copy up e: only R2 + R3 carry it, so a Ip (R2 + R3)."""
    return p["ptat"]


def copy_b_gain(p):
    """b copy up e: only R3 carries it, so b In R3."""
    return p["ctat"]


def r1_shared_gain(p):
    """R1' up e: R1 = R1' + leg / 2 rises e R1' / R1 and Ip falls as much: -dVBE (Gp + Gn VT / dVBE) R1' / R1."""
    return -ip_gain(p) * p["r1_shared"] / p["r1"]


def leg_gain(p):
    """One leg up e: it carries half of Ip, so R1 rises e leg / 4: -dVBE (Gp + Gn VT / dVBE) leg / (4 R1)."""
    return -ip_gain(p) * p["leg"] / (4 * p["r1"])


def r2_gain(p):
    """R2 up e: a Ip R2."""
    return p["ptat"] * p["r2"] / (p["r2"] + p["r3"])


def r3_gain(p):
    """R3 up e: (a Ip + b In) R3."""
    return p["ptat"] * p["r3"] / (p["r2"] + p["r3"]) + p["ctat"]


def rn_gain(p):
    """Rn up e: In falls e, so -b In R3."""
    return -p["ctat"]


INJECTION_GAINS = {
    "mp1": (mp1_gain, "%", PER_PERCENT),
    "mp2": (mp2_gain, "%", PER_PERCENT),
    "q2c": (collector_gain, "nA", PER_NA),
    "ipline": (ip_line_gain, "nA", PER_NA),
    "a2_offset": (a2_offset_gain, "mV", PER_MV),
    "copy_a": (copy_a_gain, "%", PER_PERCENT),
    "copy_b": (copy_b_gain, "%", PER_PERCENT),
    "r1_shared": (r1_shared_gain, "%", PER_PERCENT),
    "leg_a": (leg_gain, "%", PER_PERCENT),
    "leg_b": (leg_gain, "%", PER_PERCENT),
    "r2": (r2_gain, "%", PER_PERCENT),
    "r3": (r3_gain, "%", PER_PERCENT),
    "rn": (rn_gain, "%", PER_PERCENT),
}


def injection_gains(point):
    """dVREF in mV per % (per mV, per nA) of each injected error, with its unit.

    point holds Ip and In in A, dVBE and VBE of Q1 in V, the temperature in
    C, the npn's forward emission coefficient nf at that temperature, one
    strip's value in ohm, the copy weights a and b and the strip counts
    r1_shared, leg, r2, r3 and rn."""
    values = injection_point(point)
    return {name: (function(values) * scale, unit) for name, (function, unit, scale) in INJECTION_GAINS.items()}
