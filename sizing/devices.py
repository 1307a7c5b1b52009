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
    """Q1, Q2 and R1 of the PTAT core at one corner; ptat is Ip x R1."""
    hbt: str
    res: str
    temperatures: np.ndarray
    vbe: np.ndarray
    delta_vbe: np.ndarray
    ip: np.ndarray
    vbe_fixed: np.ndarray
    ptat: np.ndarray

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


def ideal_cell(prefix=""):
    """Ideal forms of the VCE equaliser and of MP1 and MP2: a follower holds
    Q2's collectors at Q1's node through the sense source of Ip, and a 1:1
    mirror feeds Ip into Q1's node.

    The mirror senses Ip into the node mirror (1 V a uA) and drives Q1's node
    from it, so that the .nodeset can start the cell. With an F source in
    their place every sweep fell into the zero-current state."""
    return [
        f"E{prefix}follow {prefix}hold 0 {prefix}a 0 1",
        f"V{prefix}ip {prefix}hold {prefix}q2c 0",
        f"H{prefix}sense {prefix}mirror 0 V{prefix}ip 1e6",
        f"G{prefix}mirror 0 {prefix}a {prefix}mirror 0 1e-6",
    ]


def units(name, terminals, count):
    return [f"X{name}_{index} {terminals} npn13G2 Nx=1" for index in range(count)]


def diodes(name, node, count):
    return units(name, f"{node} {node} 0 0", count)


def core_lines(n, m, resistor, r1_units, leg, prefix=""):
    """Q1 and the split Q2 of the self-biased cell in ideal form. Q1's units
    sit diode-connected on node a, which carries Q1's collector current and
    every base current. Each half of Q2 has its emitters on its own leg above
    the shared R1' = R1 - leg / 2, and every unit is its own instance."""
    check_core(n, m, r1_units, leg)
    half = n * m // 2
    return [
        *ideal_cell(prefix),
        *diodes(f"{prefix}Q1", f"{prefix}a", m),
        *units(f"{prefix}Q2A", f"{prefix}q2c {prefix}a {prefix}q2ea 0", half),
        *units(f"{prefix}Q2B", f"{prefix}q2c {prefix}a {prefix}q2eb 0", half),
        *strip_chain(f"{prefix}LEGA", f"{prefix}q2ea", f"{prefix}mid", leg, resistor),
        *strip_chain(f"{prefix}LEGB", f"{prefix}q2eb", f"{prefix}mid", leg, resistor),
        f"V{prefix}ie {prefix}mid {prefix}r1top 0",
        *strip_chain(f"{prefix}R1S", f"{prefix}r1top", "0", r1_units - leg // 2, resistor),
        f".nodeset v({prefix}a)=0.62 v({prefix}hold)=0.62 v({prefix}q2c)=0.62 v({prefix}q2ea)=0.055 "
        f"v({prefix}q2eb)=0.055 v({prefix}mirror)=0.9",
    ]


def unsplit_lines(n, m, resistor, r1_units, prefix):
    """The same cell with Q2 as one group above R1 of r1_units strips."""
    return [
        *ideal_cell(prefix),
        *diodes(f"{prefix}Q1", f"{prefix}a", m),
        *units(f"{prefix}Q2", f"{prefix}q2c {prefix}a {prefix}q2e 0", n * m),
        *strip_chain(f"{prefix}R1", f"{prefix}q2e", "0", r1_units, resistor),
        f".nodeset v({prefix}a)=0.62 v({prefix}hold)=0.62 v({prefix}q2c)=0.62 v({prefix}q2e)=0.055 "
        f"v({prefix}mirror)=0.9",
    ]


TRACES = ["v(a)", "v(q2ea)", "v(q2eb)", "i(vip)", "i(vie)", "v(fixed)"]


def core_run(n, m, resistor, r1_units, leg, hbt, res, folder):
    """Split self-biased cell in ideal form, and a lone unit at 1 uA."""
    check_core(n, m, r1_units, leg)
    name = f"core_n{n}_m{m}_{hbt}_{res}"
    lines = [
        "* PTAT core, self-biased cell with an ideal follower and mirror",
        f".lib cornerHBT.lib hbt_{hbt}",
        f".lib cornerRES.lib res_{res}",
        *core_lines(n, m, resistor, r1_units, leg),
        "Ifixed 0 fixed 1u",
        "XQfixed fixed fixed 0 0 npn13G2 Nx=1",
        ".control",
        "set num_threads=1",
        *sweep_lines(TRACES, name),
        ".endc",
        ".end",
    ]
    run("\n".join(lines) + "\n", folder, name)
    axis, (vbe, vq2a, vq2b, ip, emitter, fixed) = read_both(folder, name, TRACES)
    if np.min(ip) < 1e-8 or np.min(emitter) < 1e-8:
        raise SimulationError(f"{name} fell into its zero-current state")
    if np.max(np.abs(vq2a - vq2b)) > 1e-6:
        raise SimulationError(f"{name}: the two halves of Q2 sit {np.max(np.abs(vq2a - vq2b)) * 1e6:.1f} uV apart")

    # Ip is Q2's collector current and R1 carries its emitter current, so
    # the PTAT voltage that a copy of Ip scales is dVBE x Ip / IE
    return Core(hbt, res, axis, vbe, vq2a, ip, fixed, vq2a * ip / emitter)


def split_run(n, m, resistor, r1_units, leg, folder):
    """Ip of the split core against one with Q2 unsplit, in one deck, at tt."""
    check_core(n, m, r1_units, leg)
    name = f"split_n{n}_m{m}"
    lines = [
        "* split and unsplit PTAT cores, ideal followers and mirrors",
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
    if min(np.min(split), np.min(unsplit)) < 1e-8:
        raise SimulationError(f"{name}: a core fell into its zero-current state")
    return axis, split, unsplit


def slope_mv_per_c(temperatures, values):
    """Least-squares slope over the sweep, in mV/C."""
    return float(np.polyfit(temperatures, values, 1)[0] * 1e3)
