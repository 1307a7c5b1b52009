# npn13G2 and rppd runs over temperature

import pathlib
from dataclasses import dataclass

import numpy as np

from sizing.ngspice import SimulationError, read_sweep, run

STEP_C = 1


@dataclass
class Resistor:
    """One rppd strip and its value over temperature."""
    w: float
    l: float
    temperatures: np.ndarray = None
    ohms: np.ndarray = None

    def value(self, temperature):
        return float(np.interp(temperature, self.temperatures, self.ohms))


@dataclass
class Core:
    """Q1, Q2 and R1 of the PTAT core at one corner."""
    hbt: str
    res: str
    temperatures: np.ndarray
    vbe: np.ndarray
    delta_vbe: np.ndarray
    ip: np.ndarray
    vbe_fixed: np.ndarray

    def at(self, name, temperature):
        return float(np.interp(temperature, self.temperatures, getattr(self, name)))


def sweep_lines(traces, name):
    """Sweep from 27 C outwards, so that the core stays in its live state."""
    saved = " ".join(traces)
    return [
        "dc temp 27 27 1",
        f"write {name}_27.raw {saved}",
        f"dc temp {27 - STEP_C} -40 -{STEP_C}",
        f"write {name}_cold.raw {saved}",
        f"dc temp {27 + STEP_C} 125 {STEP_C}",
        f"write {name}_hot.raw {saved}",
    ]


def temperature_grid():
    """-40 to 125 C in 1 C steps, 27 C among them, as the box method needs."""
    return np.arange(-40.0, 126.0, STEP_C)


def read_both(folder, name, traces):
    parts = [read_sweep(pathlib.Path(folder) / f"{name}_{part}.raw", "temp-sweep", traces)
             for part in ("cold", "27", "hot")]
    axis = np.concatenate([part[0] for part in parts])
    columns = [np.concatenate([part[1][index] for part in parts]) for index in range(len(traces))]
    order = np.argsort(axis)
    axis = axis[order]
    columns = [column[order] for column in columns]
    expected = temperature_grid()
    if len(axis) != len(expected) or np.max(np.abs(axis - expected)) > 1e-6:
        raise SimulationError(f"sweep of {name} does not cover -40 to 125 C in {STEP_C} C steps")
    return axis, columns


def resistor_run(resistor, res_corner, folder):
    """Strip value from -40 to 125 C at one resistor corner."""
    name = f"rppd_{res_corner}"
    deck = [
        "* rppd strip over temperature",
        f".lib cornerRES.lib res_{res_corner}",
        "Vforce top 0 1",
        f"XR top 0 0 rppd w={resistor.w}u l={resistor.l}u b=0",
        ".control",
        "set num_threads=1",
        *sweep_lines(["i(vforce)"], name),
        ".endc",
        ".end",
    ]
    run("\n".join(deck) + "\n", folder, name)
    axis, (current,) = read_both(folder, name, ["i(vforce)"])
    return Resistor(resistor.w, resistor.l, axis, -1.0 / current)


def strip_chain(prefix, first, last, count, resistor):
    """A chain of count strips from node first to node last."""
    nodes = [first] + [f"{prefix}_{index}" for index in range(1, count)] + [last]
    return [f"X{prefix}_{index} {nodes[index]} {nodes[index + 1]} 0 rppd w={resistor.w}u l={resistor.l}u b=0"
            for index in range(count)]


def core_lines(title, n, m, resistor, r1_units, hbt, res):
    """Q1, Q2 and R1 held at Ip = dVBE / R1 by an ideal amplifier and mirror,
    with each unit of Q1 and Q2 its own instance."""
    lines = [
        f"* {title}",
        f".lib cornerHBT.lib hbt_{hbt}",
        f".lib cornerRES.lib res_{res}",
        "Eamp control 0 a b 1e6",
        "Gmirror1 0 a control 0 1e-6",
        "Gmirror2 0 b control 0 1e-6",
        "Vip b r1top 0",
        *strip_chain("R1", "r1top", "q2", r1_units, resistor),
        ".nodeset v(a)=0.62 v(b)=0.62 v(q2)=0.57 v(control)=1",
    ]
    lines += [f"XQ1_{index} a a 0 0 npn13G2 Nx=1" for index in range(m)]
    lines += [f"XQ2_{index} q2 q2 0 0 npn13G2 Nx=1" for index in range(n * m)]
    return lines


def core_run(n, m, resistor, r1_units, hbt, res, folder):
    """PTAT core with an ideal amplifier and mirror, and a lone unit at 1 uA."""
    if n < 2 or m < 1:
        raise ValueError(f"the core needs N of 2 or more and M of 1 or more, not N {n}, M {m}")
    name = f"core_n{n}_m{m}_{hbt}_{res}"
    lines = core_lines("PTAT core, ideal amplifier and mirror", n, m, resistor, r1_units, hbt, res)
    lines += [
        "Ifixed 0 fixed 1u",
        "XQfixed fixed fixed 0 0 npn13G2 Nx=1",
        ".control",
        "set num_threads=1",
        *sweep_lines(["v(a)", "v(q2)", "i(vip)", "v(fixed)"], name),
        ".endc",
        ".end",
    ]
    run("\n".join(lines) + "\n", folder, name)
    axis, (vbe, vq2, ip, fixed) = read_both(folder, name, ["v(a)", "v(q2)", "i(vip)", "v(fixed)"])
    ip = np.abs(ip)
    if np.min(ip) < 1e-8:
        raise SimulationError(f"{name} fell into its zero-current state")
    return Core(hbt, res, axis, vbe, vbe - vq2, ip, fixed)


def slope_mv_per_c(temperatures, values):
    """Least-squares slope over the sweep, in mV/C."""
    return float(np.polyfit(temperatures, values, 1)[0] * 1e3)


def reference_run(n, m, resistor, choice, hbt, res, folder):
    """The whole reference with ideal amplifiers and mirrors: VREF and IREF
    over temperature, a second simulation of the sizing's figures."""
    name = f"reference_n{n}_m{m}_{hbt}_{res}"
    lines = core_lines("reference with ideal amplifiers and mirrors", n, m, resistor, choice.r1, hbt, res)
    lines += [
        # VBE of Q1 across Rn, and In measured in Vin
        "Ecopy rntop 0 a 0 1",
        "Vin rntop rn0 0",
        *strip_chain("RN", "rn0", "0", choice.rn, resistor),
        # a Ip through R2 and R3, b In into their junction
        f"Gpcopy 0 vref control 0 {choice.a * 1e-6}",
        f"Fncopy 0 mid Vin {choice.b}",
        *strip_chain("R2", "vref", "mid", choice.r2, resistor),
        *strip_chain("R3", "mid", "0", choice.r3, resistor),
        # IREF into a node held by Viref
        f"Gpiref 0 iref control 0 {choice.c * 1e-6}",
        f"Fniref 0 iref Vin {choice.d}",
        "Viref iref 0 0",
        ".control",
        "set num_threads=1",
        *sweep_lines(["v(vref)", "i(viref)", "i(vip)", "i(vin)"], name),
        ".endc",
        ".end",
    ]
    run("\n".join(lines) + "\n", folder, name)
    axis, (vref, iref, ip, inn) = read_both(folder, name, ["v(vref)", "i(viref)", "i(vip)", "i(vin)"])
    return axis, vref, np.abs(iref), np.abs(ip), np.abs(inn)
