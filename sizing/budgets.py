# Budget arithmetic of the sizing

import math
import numbers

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


def mismatch_terms(point):
    """Each contribution to sigma(VREF) in mV at one temperature.

    point holds Gp, Gn, dVBE and VBE of Q1 in V, the temperature, N and M,
    A2's offset in mV, the core mirror error and the output copy errors in
    %, the a Ip (R2 + R3) and b In R3 shares of VREF in V, and the per-strip
    resistor mismatch in % with the strip counts."""
    gp, gn = finite("Gp", point["gp"]), finite("Gn", point["gn"])
    delta = finite("dVBE", point["delta_vbe"])
    if delta <= 0:
        raise BudgetError(f"dVBE is {delta:g} V, not above zero")
    vt = thermal_voltage(point["celsius"])
    n, m = point["n"], point["m"]
    if n < 2 or m < 1:
        raise BudgetError(f"N {n} and M {m}: N must be 2 or more and M 1 or more")

    # npn area: one 10 % factor per instance, Q1's through VBE and dVBE, Q2's through dVBE
    area = 0.10
    q1_gain = vt * (gp + gn + gn * vt / delta)
    q2_gain = vt * (gp + gn * vt / delta)

    # a core mirror error moves Q1's current, so it enters as Q1's area does
    core = finite("core mirror %", point["core_mirror_pct"]) / 100

    # resistor chains of whole strips, each strip independent
    sigma = finite("strip %", point["strip_pct"]) / 100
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
        "core mirror": q1_gain * core * 1e3,
        "output mirrors": math.hypot(point["copy_p"] * finite("a copy %", point["a_copy_pct"]) / 100,
                                     point["copy_n"] * finite("b copy %", point["b_copy_pct"]) / 100) * 1e3,
        "resistor ratios": ratio * 1e3,
        "A2 offset": gn * finite("A2 offset", point["a2_mv"]),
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
