# Reference sizing: weights, resistor counts, mirror weights and budgets

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from sizing.boxmethod import drift_ppm
from sizing.budgets import BOLTZMANN_OVER_Q, KELVIN
from sizing.limits import bound, read_limits

# Corners of the specification: MOS, HBT and resistor
SPEC_CORNERS = {
    "tt": ("tt", "typ", "typ"),
    "ss_hbtwcs_reswcs": ("ss", "wcs", "wcs"),
    "ff_hbtbcs_resbcs": ("ff", "bcs", "bcs"),
    "sf_hbtwcs_resbcs": ("sf", "wcs", "bcs"),
    "fs_hbtbcs_reswcs": ("fs", "bcs", "wcs"),
}
HBT_CORNERS = ("typ", "bcs", "wcs")

STARTUP_LEAK_UA = 0.01

# Gate-line units besides the output copies: the core mirror and A2's bias copy
IP_LINE_FIXED = {"MP1": 2, "MP2": 2, "A2 bias": 1}
IN_LINE_FIXED = {"MP3": 2}

# VCE equaliser of nmos 4/20 units, in series with the core's branches
EQUALISER = {"diode": 2, "cascode": 2}
EQUALISER_UNIT = (4, 20)

VREF_MAX = bound(read_limits(), "vref_max", "max")

# Every copy is built of the line's 4/20 unit, and MP1 and MP3 are two units
# each, so a weight is a count of half units
MIRROR_BASE = 2
IREF_BASE = 2


class SizingError(ValueError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (np.asarray(celsius, dtype=float) + KELVIN)


def vref_curve(core, weight_p, weight_n):
    return weight_p * core.ptat + weight_n * core.vbe


def worst_drift(cores, ratio):
    """Worst box drift of ptat x ratio + vbe over the given cores."""
    return max(drift_ppm(core.temperatures, vref_curve(core, ratio, 1.0)) for core in cores)


def solve_weights(cores, vref, typical):
    """Gp and Gn: the worst drift over the cores made least, then the level set."""
    result = minimize_scalar(lambda ratio: worst_drift(cores, ratio), bounds=(0.0, 40.0), method="bounded",
                             options={"xatol": 1e-6})
    ratio = float(result.x)
    bandgap = ratio * typical.at("ptat", 27) + typical.at("vbe", 27)
    if vref >= bandgap:
        raise SizingError(f"VREF of {vref:.3f} V is not below the extrapolated bandgap of {bandgap:.3f} V")
    weight_n = vref / bandgap
    return ratio * weight_n, weight_n, bandgap


def first_order_drift(vbe_points, delta_slope, is_factors, vref=0.7):
    """Worst drift over tt and the HBT corners from three VBE points, a PTAT
    slope and the IS factors of the corners, with the balanced weights."""
    (temperatures, voltages) = zip(*vbe_points)
    fit = np.polyfit(temperatures, voltages, 2)
    grid = np.arange(-40.0, 126.0, 1.0)

    @dataclass
    class Curve:
        temperatures: np.ndarray
        vbe: np.ndarray
        ptat: np.ndarray

        def at(self, name, temperature):
            return float(np.interp(temperature, self.temperatures, getattr(self, name)))

    delta = delta_slope * (grid + KELVIN)
    curves = [Curve(grid, np.polyval(fit, grid) - thermal_voltage(grid) * math.log(factor), delta)
              for factor in (1.0,) + tuple(is_factors)]
    weight_p, weight_n, _ = solve_weights(curves, vref, curves[0])
    return [drift_ppm(grid, vref_curve(curve, weight_p, weight_n)) for curve in curves]


@dataclass
class Choice:
    r1: int
    leg: int
    r2: int
    r3: int
    rn: int
    a_units: int
    b_units: int
    c_units: int = 0
    d_units: int = 0

    @property
    def a(self):
        return self.a_units / MIRROR_BASE

    @property
    def b(self):
        return self.b_units / MIRROR_BASE

    @property
    def c(self):
        return self.c_units / IREF_BASE

    @property
    def d(self):
        return self.d_units / IREF_BASE

    @property
    def r1_shared(self):
        return self.r1 - self.leg // 2

    def ip_line(self):
        return {**IP_LINE_FIXED, "a": self.a_units, "c": self.c_units}

    def in_line(self):
        return {**IN_LINE_FIXED, "b": self.b_units, "d": self.d_units}

    def weight_p(self):
        return self.a * (self.r2 + self.r3) / self.r1

    def weight_n(self):
        return self.b * self.r3 / self.rn


def faulted_peak(choice, core, unit_curve):
    """Highest VREF over temperature with R2 raised by 15 %."""
    ip, _ = branch_currents(choice, core, unit_curve)
    return float(np.max(vref_curve(core, choice.weight_p(), choice.weight_n())
                        + 0.15 * choice.a * ip * choice.r2 * unit_curve))


def realise(weight_p, weight_n, typical, unit_ohms, r1_units, leg, fault_cores, strip_um2, unit_um2,
            fault_margin=0.002, split_span=(3.0, 4.0)):
    """Whole resistor and mirror units that meet Gp and Gn, with R2 a multiple
    of 20 strips, r = b In / a Ip inside split_span and the R2 +15 % fault
    above the VREF limit by fault_margin at every corner, and the least area
    and current."""
    vbe = typical.at("vbe", 27)
    ip = typical.at("ip", 27)
    best = None
    for a_units in range(1, 9):
        for b_units in range(1, 9):
            a = a_units / MIRROR_BASE
            b = b_units / MIRROR_BASE
            for r2 in range(20, 201, 20):
                r3_float = weight_p * r1_units / a - r2
                for r3 in sorted({math.floor(r3_float), math.ceil(r3_float)}):
                    if r3 < 1:
                        continue
                    rn = round(b * r3 / weight_n)
                    if rn < 1:
                        continue
                    choice = Choice(r1_units, leg, r2, r3, rn, a_units, b_units)
                    error_p = abs(choice.weight_p() / weight_p - 1)
                    error_n = abs(choice.weight_n() / weight_n - 1)
                    split = (b * vbe / (rn * unit_ohms)) / (a * ip)
                    if error_p > 0.01 or error_n > 0.004 or not split_span[0] <= split <= split_span[1]:
                        continue
                    if min(faulted_peak(choice, core, curve) for core, curve in fault_cores) < VREF_MAX + fault_margin:
                        continue

                    # strip and copy area, each microamp of supply taken as 300 um2; A2's
                    # share is the same for every choice, so it is left out here
                    inn = vbe / (rn * unit_ohms)
                    supply = supply_current(choice, ip, inn) * 1e6
                    area = (r1_units + leg + r2 + r3 + rn) * strip_um2 + (a_units + b_units) * unit_um2
                    score = (area + 300 * supply, error_n + error_p)
                    if best is None or score < best[0]:
                        best = (score, choice)
    if best is None:
        raise SizingError(f"no whole resistor and mirror counts meet the weights within 1 % and 0.4 %, give r "
                          f"from {split_span[0]} to {split_span[1]} and catch the R2 fault at every corner")
    return best[1]


def branch_currents(choice, core, unit_ohms_curve):
    """Ip and In over temperature at one corner, in A."""
    ip = core.ip
    inn = core.vbe / (choice.rn * unit_ohms_curve)
    return ip, inn


def supply_current(choice, ip, inn, opamp_share=0.0):
    """Supply current in A; opamp_share is A2 with its bias copy, in units of Ip. The VCE
    equaliser sits in series with the core's branches and draws nothing of its own."""
    copies = 2 + choice.a + choice.c + opamp_share
    return copies * ip + (1 + choice.b + choice.d) * inn + STARTUP_LEAK_UA * 1e-6


def choose_iref(choice, cores, unit_curves, typical, span_ua=(0.8, 2.5)):
    """IREF mirror weights that make its worst box drift least, with IREF at
    27 C and tt inside span_ua."""
    best = None
    ip, inn = branch_currents(choice, typical, unit_curves[typical.res])
    for c_units in range(0, 9):
        for d_units in range(0, 9):
            if c_units + d_units == 0:
                continue
            nominal = np.interp(27, typical.temperatures, c_units / IREF_BASE * ip + d_units / IREF_BASE * inn)
            if not span_ua[0] <= nominal * 1e6 <= span_ua[1]:
                continue
            worst = 0.0
            for core in cores:
                core_ip, core_in = branch_currents(choice, core, unit_curves[core.res])
                iref = c_units / IREF_BASE * core_ip + d_units / IREF_BASE * core_in
                worst = max(worst, drift_ppm(core.temperatures, iref))
            key = (worst, c_units + d_units)
            if best is None or key < best[0]:
                best = (key, c_units, d_units)
    if best is None:
        raise SizingError(f"no IREF weights give {span_ua[0]} to {span_ua[1]} uA at 27 C")
    (_, c_units, d_units) = best
    return c_units, d_units
