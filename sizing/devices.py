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


def check_core(n, m, r1_units, leg):
    if n < 2 or m < 1:
        raise ValueError(f"the core needs N of 2 or more and M of 1 or more, not N {n}, M {m}")
    if (n * m) % 2:
        raise ValueError(f"Q2 of N M = {n * m} units cannot be split into two equal halves")
    if leg < 2 or leg % 2:
        raise ValueError(f"each leg must be an even number of strips, 2 or more, not {leg}")
    if r1_units - leg // 2 < 1:
        raise ValueError(f"R1 of {r1_units} strips leaves no shared R1' above legs of {leg} strips")


def ideal_loop(prefix=""):
    """Ideal amplifier holding a at b and the ideal mirror that feeds Ip into both."""
    return [
        f"E{prefix}amp {prefix}control 0 {prefix}a {prefix}b 1e6",
        f"G{prefix}mirror1 0 {prefix}a {prefix}control 0 1e-6",
        f"G{prefix}mirror2 0 {prefix}b {prefix}control 0 1e-6",
        f"V{prefix}ip {prefix}b {prefix}r1top 0",
    ]


def diodes(name, node, count):
    return [f"X{name}_{index} {node} {node} 0 0 npn13G2 Nx=1" for index in range(count)]


def core_lines(n, m, resistor, r1_units, leg, prefix=""):
    """Q1 and the split Q2 held at Ip = dVBE / R1 by an ideal amplifier and
    mirror. R1' = R1 - leg / 2 sits above one leg for each half of Q2, and
    every unit of Q1 and Q2 is its own instance."""
    check_core(n, m, r1_units, leg)
    return [
        *ideal_loop(prefix),
        *strip_chain(f"{prefix}R1S", f"{prefix}r1top", f"{prefix}mid", r1_units - leg // 2, resistor),
        *strip_chain(f"{prefix}LEGA", f"{prefix}mid", f"{prefix}q2a", leg, resistor),
        *strip_chain(f"{prefix}LEGB", f"{prefix}mid", f"{prefix}q2b", leg, resistor),
        f".nodeset v({prefix}a)=0.62 v({prefix}b)=0.62 v({prefix}q2a)=0.57 v({prefix}q2b)=0.57 v({prefix}control)=1",
        *diodes(f"{prefix}Q1", f"{prefix}a", m),
        *diodes(f"{prefix}Q2A", f"{prefix}q2a", n * m // 2),
        *diodes(f"{prefix}Q2B", f"{prefix}q2b", n * m // 2),
    ]


def unsplit_lines(n, m, resistor, r1_units, prefix):
    """The same core with Q2 as one group under R1 of r1_units strips."""
    return [
        *ideal_loop(prefix),
        *strip_chain(f"{prefix}R1", f"{prefix}r1top", f"{prefix}q2", r1_units, resistor),
        f".nodeset v({prefix}a)=0.62 v({prefix}b)=0.62 v({prefix}q2)=0.57 v({prefix}control)=1",
        *diodes(f"{prefix}Q1", f"{prefix}a", m),
        *diodes(f"{prefix}Q2", f"{prefix}q2", n * m),
    ]


def core_run(n, m, resistor, r1_units, leg, hbt, res, folder):
    """Split PTAT core with an ideal amplifier and mirror, and a lone unit at 1 uA."""
    check_core(n, m, r1_units, leg)
    name = f"core_n{n}_m{m}_{hbt}_{res}"
    lines = [
        "* PTAT core, ideal amplifier and mirror",
        f".lib cornerHBT.lib hbt_{hbt}",
        f".lib cornerRES.lib res_{res}",
        *core_lines(n, m, resistor, r1_units, leg),
        "Ifixed 0 fixed 1u",
        "XQfixed fixed fixed 0 0 npn13G2 Nx=1",
        ".control",
        "set num_threads=1",
        *sweep_lines(["v(a)", "v(q2a)", "v(q2b)", "i(vip)", "v(fixed)"], name),
        ".endc",
        ".end",
    ]
    run("\n".join(lines) + "\n", folder, name)
    axis, (vbe, vq2a, vq2b, ip, fixed) = read_both(folder, name, ["v(a)", "v(q2a)", "v(q2b)", "i(vip)", "v(fixed)"])
    ip = np.abs(ip)
    if np.min(ip) < 1e-8:
        raise SimulationError(f"{name} fell into its zero-current state")
    if np.max(np.abs(vq2a - vq2b)) > 1e-6:
        raise SimulationError(f"{name}: the two halves of Q2 sit {np.max(np.abs(vq2a - vq2b)) * 1e6:.1f} uV apart")
    return Core(hbt, res, axis, vbe, vbe - vq2a, ip, fixed)


def split_run(n, m, resistor, r1_units, leg, folder):
    """Ip of the split core against one with Q2 unsplit, in one deck, at tt."""
    check_core(n, m, r1_units, leg)
    name = f"split_n{n}_m{m}"
    lines = [
        "* split and unsplit PTAT cores, ideal amplifiers and mirrors",
        ".lib cornerHBT.lib hbt_typ",
        ".lib cornerRES.lib res_typ",
        *core_lines(n, m, resistor, r1_units, leg, prefix="s"),
        *unsplit_lines(n, m, resistor, r1_units, prefix="u"),
        ".control",
        "set num_threads=1",
        *sweep_lines(["i(vsip)", "i(vuip)"], name),
        ".endc",
        ".end",
    ]
    run("\n".join(lines) + "\n", folder, name)
    axis, (split, unsplit) = read_both(folder, name, ["i(vsip)", "i(vuip)"])
    split, unsplit = np.abs(split), np.abs(unsplit)
    if min(np.min(split), np.min(unsplit)) < 1e-8:
        raise SimulationError(f"{name}: a core fell into its zero-current state")
    return axis, split, unsplit


def slope_mv_per_c(temperatures, values):
    """Least-squares slope over the sweep, in mV/C."""
    return float(np.polyfit(temperatures, values, 1)[0] * 1e3)
