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
