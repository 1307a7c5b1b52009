# Loop-gain and slew benches

import collections
import math
import os
import re
import subprocess
import sys
import time

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import core  # noqa: E402
import loop  # noqa: E402
import slew  # noqa: E402
import state  # noqa: E402

CASE = CASES / "benches"
SIZING = CASE / "sizing.tcl"
IDEAL_DECK = CASE / "loop_ideal.sp"
IDEAL_CELL_DECK = CASE / "loop_ideal_cell.sp"
NETLISTS = ROOT / "build" / "netlist"
KIT = {"PDK": "ihp-sg13g2", "PDK_ROOT": "/opt/pdk", "OMP_NUM_THREADS": "1"}

SPICE_SCALE = {"": 1.0, "k": 1e3, "meg": 1e6, "u": 1e-6, "p": 1e-12}

# meet every operating-point rule
HEALTHY_POINT = {"out_low": 0.5, "out_high": 0.5, "pair": 0.3, "fold": 0.3, "tail": 0.3}
HEALTHY_FIGURES = loop.Figures(60.0, 1e5, 60.0, 20.0, 3e5, False)


@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    for name, value in KIT.items():
        monkeypatch.setenv(name, value)


def with_poles(frequency, dc_gain, *corners):
    """dc_gain over (1 + j f / corner) for each corner."""
    loop_gain = np.full(len(frequency), dc_gain, dtype=complex)
    for corner in corners:
        loop_gain /= 1 + 1j * np.asarray(frequency) / corner
    return loop_gain


def shaped(magnitude_db, phase_degrees):
    return 10 ** (np.asarray(magnitude_db, dtype=float) / 20) * np.exp(1j * np.radians(phase_degrees))


def two_pole_margin(dc_gain, first, second):
    """Crossover in Hz and phase margin in degrees of two real poles."""
    # solve |T|^2 = 1 as a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


# check the double injection by hand

def hand_injections(gm, output_resistance, line_impedance, beta):
    """Out and line voltages, probe current and true loop gain of the hand loop."""
    gain = gm * beta
    voltage_ratio = output_resistance * (gain + 1 / line_impedance)
    current_ratio = line_impedance * (gain + 1 / output_resistance)
    line = 1 / (1 + voltage_ratio)
    probe = current_ratio / (1 + current_ratio)
    loop_gain = gain * output_resistance * line_impedance / (output_resistance + line_impedance)
    return line - 1, line, probe, loop_gain


HAND_LOOP = {"gm": 20e-6, "output_resistance": 50e6, "beta": 0.4}
LINE_IMPEDANCES = [1e6, 2e6 - 5e6j, 3e4 - 8e4j, 5e5 + 1e5j, 1e8 - 1e9j, 40e3 - 1e3j]


@pytest.mark.parametrize("line_impedance", LINE_IMPEDANCES, ids=str)
def test_double_injection_against_hand_loop(line_impedance):
    out, line, probe, expected = hand_injections(line_impedance=line_impedance, **HAND_LOOP)
    found = complex(loop.double_injection(out, line, probe))
    print(f"Zl {line_impedance:.3g} ohm: T {found:.6g} against {expected:.6g}")
    assert abs(found - expected) <= 1e-9 * abs(expected)


def test_double_injection_on_arrays():
    rows = [hand_injections(line_impedance=impedance, **HAND_LOOP) for impedance in LINE_IMPEDANCES]
    out, line, probe, expected = (np.array(column) for column in zip(*rows))
    found = loop.double_injection(out, line, probe)
    print(f"{len(found)} line impedances at once, worst error {np.max(np.abs(found / expected - 1)):.2e}")
    np.testing.assert_allclose(found, expected, rtol=1e-9, atol=0)


# run an ideal loop in ngspice

def spice_number(text):
    match = re.fullmatch(r"(-?[0-9.]+(?:e-?[0-9]+)?)(meg|k|u|p|)", text.lower())
    assert match, f"{text} is not a plain SPICE number"
    return float(match[1]) * SPICE_SCALE[match[2]]


def deck_parameters(text):
    lines = [line for line in text.splitlines() if line.startswith(".param ")]
    assert len(lines) == 1, "the ideal deck must hold one .param line"
    return {name: spice_number(value) for name, _, value in (item.partition("=") for item in lines[0].split()[1:])}


def run_ideal_deck(folder, text, name=IDEAL_DECK.name):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    loop.simulate(folder, name)
    return loop.read_loop(folder / "loop.data")


@pytest.mark.parametrize("ideal, bench", [(IDEAL_DECK, "loop_a2.sp"), (IDEAL_CELL_DECK, "loop_cell.sp")], ids=str)
def test_ideal_deck_breaks_like_bench(ideal, bench):
    lines = {line.strip() for line in (ROOT / "benches" / bench).read_text().splitlines()}
    shared = [line for line in ideal.read_text().splitlines()
              if re.match(r"(Vinj|Iinj|ac|alter|let|wrdata|set|option) ", line)]
    kinds = collections.Counter(line.split()[0] for line in shared)
    print(f"{ideal.name} against {bench}: {len(shared)} injection, analysis and output lines: {dict(kinds)}")
    assert [kinds[kind] for kind in ("Vinj", "Iinj", "ac", "alter", "let", "wrdata")] == [1, 1, 2, 2, 8, 1]
    assert [line for line in shared if line not in lines] == []


def test_ideal_loop_against_two_poles(tmp_path):
    text = IDEAL_DECK.read_text()
    value = deck_parameters(text)
    assert value["sense"] == 1

    # place the poles at the break and in the feedback
    parallel = value["ro"] * value["rl"] / (value["ro"] + value["rl"])
    dc_gain = value["gm"] * value["beta"] * parallel
    first = 1 / (2 * math.pi * parallel * (value["co"] + value["cl"]))
    second = 1 / (2 * math.pi * value["rf"] * value["cf"])
    crossover, phase_margin = two_pole_margin(dc_gain, first, second)

    figures = loop.loop_figures(*run_ideal_deck(tmp_path / "ideal", text))
    print(f"ideal loop: crossover {figures.crossover_hz / 1e3:.2f} kHz against {crossover / 1e3:.2f} kHz, "
          f"phase margin {figures.phase_margin:.2f} against {phase_margin:.2f} degrees, "
          f"dc {figures.dc_db:.2f} against {20 * math.log10(dc_gain):.2f} dB")
    assert figures.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert figures.phase_margin == pytest.approx(phase_margin, rel=0.01)
    assert figures.dc_db == pytest.approx(20 * math.log10(dc_gain), abs=0.01)
    assert figures.gain_margin_bound


def test_positive_feedback_refused(tmp_path):
    text = IDEAL_DECK.read_text()
    flipped = re.sub(r"\bsense=1\b", "sense=-1", text)
    assert flipped.count("sense=-1") == 1
    frequency, loop_gain = run_ideal_deck(tmp_path / "flipped", flipped)
    print(f"flipped loop: T at {frequency[0]:g} Hz is {loop_gain[0]:.4g}")
    with pytest.raises(loop.LoopError, match="not negative feedback"):
        loop.loop_figures(frequency, loop_gain)
    print("positive feedback refused")


# run an ideal positive loop broken like the cell

def ideal_cell_gain(frequency, value):
    """gp (Rd || Ro) over the pole of the joined node and the pole of the path."""
    parallel = value["rd"] * value["ro"] / (value["rd"] + value["ro"])
    node = 1 / (2 * math.pi * parallel * (value["cd"] + value["co"]))
    path = 1 / (2 * math.pi * value["rf"] * value["cf"])
    dc_gain = value["sense"] * value["gp"] * parallel
    return with_poles(frequency, dc_gain, node, path), dc_gain, node, path


def test_ideal_cell_loop_against_closed_form(tmp_path):
    text = IDEAL_CELL_DECK.read_text()
    value = deck_parameters(text)
    frequency, loop_gain = run_ideal_deck(tmp_path / "cell", text, IDEAL_CELL_DECK.name)
    expected, dc_gain, node, path = ideal_cell_gain(frequency, value)
    fall = brentq(lambda f: abs(ideal_cell_gain([f], value)[0][0]) - dc_gain / math.sqrt(2), 1e3, 1e8)

    figures = loop.cell_figures(frequency, loop_gain)
    error = np.max(np.abs(-loop_gain / expected - 1))
    print(f"ideal cell: dc {figures.dc_gain:+.5f} against {dc_gain:+.5f}, largest {figures.peak:.5f}, falls by "
          f"{figures.fall_hz / 1e3:.2f} kHz against {fall / 1e3:.2f} kHz, worst error over the sweep {error:.2e}")
    assert error < 1e-4
    assert figures.dc_gain == pytest.approx(dc_gain, rel=1e-4)
    assert figures.peak == pytest.approx(dc_gain, rel=1e-4)
    assert figures.fall_hz == pytest.approx(fall, rel=0.01)
    assert loop.feedback_sense(figures.dc_gain) == "positive feedback"
    assert loop.cell_misses(figures) == []


def test_ideal_cell_loop_negative_sense(tmp_path):
    flipped = re.sub(r"\bsense=1\b", "sense=-1", IDEAL_CELL_DECK.read_text())
    assert flipped.count("sense=-1") == 1
    figures = loop.cell_figures(*run_ideal_deck(tmp_path / "flipped", flipped, IDEAL_CELL_DECK.name))
    print(f"flipped cell: dc {figures.dc_gain:+.5f}, {loop.feedback_sense(figures.dc_gain)}")
    assert figures.dc_gain == pytest.approx(-0.4, rel=1e-4)
    assert loop.feedback_sense(figures.dc_gain) == "negative feedback"


def test_ideal_cell_loop_just_past_one(tmp_path):
    raised = re.sub(r"\bgp=10u\b", "gp=25.1u", IDEAL_CELL_DECK.read_text())
    assert raised.count("gp=25.1u") == 1
    figures = loop.cell_figures(*run_ideal_deck(tmp_path / "raised", raised, IDEAL_CELL_DECK.name))
    found = loop.cell_misses(figures)
    print(f"cell at gp 25.1 uS: dc {figures.dc_gain:+.4f}: {found}")
    assert figures.dc_gain == pytest.approx(1.004, rel=1e-4)
    assert len(found) == 1 and found[0].startswith("loop gain reaches 1.004 at ")


# check the loop figures and limits

GRID = np.logspace(0, 8, 1601)


def phase_margin_case(target):
    """Two poles at 100 Hz and T0 = 1000, the second placed for the target margin."""
    second = brentq(lambda corner: two_pole_margin(1000, 100, corner)[1] - target, 1e3, 1e9)
    return with_poles(GRID, 1000, 100, second)


def gain_margin_case(target):
    """Three poles at 1 kHz, where the phase reaches -180 degrees at sqrt(3) kHz and |T| = T0 / 8."""
    return with_poles(GRID, 8 / 10 ** (target / 20), 1e3, 1e3, 1e3)


@pytest.mark.parametrize("target, missed", [(45.1, False), (44.9, True)])
def test_phase_margin_limit(target, missed):
    figures = loop.loop_figures(GRID, phase_margin_case(target))
    found = loop.misses(figures, HEALTHY_POINT)
    print(f"phase margin {figures.phase_margin:.3f} degrees (target {target}): {found}")
    assert figures.phase_margin == pytest.approx(target, abs=0.02)
    if missed:
        assert found == [f"phase margin {target:.1f} degrees is below 45"]
    else:
        assert found == []


@pytest.mark.parametrize("target, missed", [(10.1, False), (9.9, True)])
def test_gain_margin_limit(target, missed):
    figures = loop.loop_figures(GRID, gain_margin_case(target))
    found = loop.misses(figures, HEALTHY_POINT)
    print(f"gain margin {figures.gain_margin:.3f} dB at {figures.phase_crossover_hz:.1f} Hz (target {target}): {found}")
    assert not figures.gain_margin_bound
    assert figures.phase_crossover_hz == pytest.approx(1e3 * math.sqrt(3), rel=1e-3)
    assert figures.gain_margin == pytest.approx(target, abs=0.01)
    if missed:
        assert found == [f"gain margin {target:.1f} dB is below 10"]
    else:
        assert found == []


def test_phase_never_reaching_180_gives_bound():
    loop_gain = with_poles(GRID, 1000, 100, 1e5)
    figures = loop.loop_figures(GRID, loop_gain)
    top = -20 * math.log10(abs(loop_gain[-1]))
    print(f"two poles: gain margin {loop.gain_margin_text(figures)} dB, top of sweep {top:.2f} dB")
    assert figures.gain_margin_bound
    assert math.isnan(figures.phase_crossover_hz)
    assert figures.gain_margin == pytest.approx(top, abs=1e-9)
    assert loop.gain_margin_text(figures).startswith("> ")


DECADES = [1.0, 10.0, 100.0, 1e3, 1e4]
GOOD = shaped([40, 20, 0, -20, -40], [0, -45, -90, -90, -90])

REFUSED_LOOPS = {
    "two crossings": (DECADES, shaped([20, -5, 3, -10, -20], [0, -90, -100, -120, -130]), "rises above 0 dB again"),
    "stays above 0 dB": (DECADES, shaped([60, 50, 40, 30, 20], [0, -45, -90, -90, -90]), "stays above 0 dB"),
    "below 0 dB from the start": (DECADES, shaped([-1, -5, -20, -40, -60], [0, -45, -90, -90, -90]), "no crossover"),
    "nan in the loop": (DECADES, np.where(np.arange(5) == 2, np.nan, GOOD), "not finite"),
    "nan in the frequency": ([1.0, 10.0, math.nan, 1e3, 1e4], GOOD, "not finite"),
    "two points": (DECADES[:2], GOOD[:2], "three or more points"),
    "one point short": (DECADES, GOOD[:4], "three or more points"),
    "repeated frequency": ([1.0, 10.0, 10.0, 1e3, 1e4], GOOD, "do not rise"),
    "falling frequency": ([1.0, 10.0, 1e3, 100.0, 1e4], GOOD, "do not rise"),
    "starts at 0 Hz": ([0.0, 10.0, 100.0, 1e3, 1e4], GOOD, "do not rise"),
    "dc phase of 180 degrees": (DECADES, -GOOD, "not negative feedback"),
    "dc phase just past the span": (DECADES, shaped([40, 20, 0, -20, -40], [10.5, -45, -90, -90, -90]),
                                    "not negative feedback"),
}


@pytest.mark.parametrize("name", REFUSED_LOOPS)
def test_loop_figures_refusals(name):
    frequency, loop_gain, message = REFUSED_LOOPS[name]
    with pytest.raises(loop.LoopError, match=message) as error:
        loop.loop_figures(frequency, loop_gain)
    print(f"{name}: {error.value}")


def test_good_loop_accepted():
    figures = loop.loop_figures(DECADES, GOOD)
    print(f"five-point loop: crossover {figures.crossover_hz:g} Hz, phase margin {figures.phase_margin:g} degrees")
    assert figures.crossover_hz == pytest.approx(100.0)
    assert figures.phase_margin == pytest.approx(90.0)


def test_dc_phase_inside_span_accepted():
    figures = loop.loop_figures(DECADES, shaped([40, 20, 0, -20, -40], [9.5, -45, -90, -90, -90]))
    print(f"dc phase 9.5 degrees: crossover {figures.crossover_hz:g} Hz")
    assert figures.crossover_hz == pytest.approx(100.0)


@pytest.mark.parametrize("name, value, missed", [
    ("out_low", 0.19, True), ("out_low", 0.21, False),
    ("out_high", 0.19, True), ("out_high", 0.21, False),
    ("pair", -0.01, True), ("pair", 0.01, False),
    ("fold", -0.01, True), ("fold", 0.01, False),
    ("tail", -0.01, True), ("tail", 0.01, False),
])
def test_operating_point_margins(name, value, missed):
    found = loop.misses(HEALTHY_FIGURES, dict(HEALTHY_POINT, **{name: value}))
    print(f"{name} {value} V: {found}")
    if not missed:
        assert found == []
    elif name.startswith("out"):
        assert found == [f"output sits {value:.3f} V inside its range at {name}, less than 0.2 V"]
    else:
        assert found == [f"{name} is {-value:.3f} V out of saturation"]


# check the cell's figures and limit

def cell_loop(dc_gain, *corners):
    """Middlebrook's T of a positive loop: the negative of the gain around it."""
    return -with_poles(GRID, dc_gain, *corners)


def peaking(dc_gain, peak, centre=1e6, width=0.1):
    """A loop gain of dc_gain that rises to peak near centre and falls above 10 MHz."""
    bump = 1 + (peak / dc_gain - 1) * np.exp(-((np.log10(GRID) - math.log10(centre)) / width) ** 2)
    return -dc_gain * bump / (1 + (GRID / 3e7) ** 4) * np.exp(-1j * GRID / 1e7)


@pytest.mark.parametrize("dc_gain, missed", [(0.999, False), (1.001, True)])
def test_cell_limit_at_dc(dc_gain, missed):
    figures = loop.cell_figures(GRID, cell_loop(dc_gain, 1e5, 1e7))
    found = loop.cell_misses(figures)
    print(f"cell dc {dc_gain}: largest {figures.peak:.4f} at {figures.peak_hz:g} Hz: {found}")
    assert figures.dc_gain == pytest.approx(dc_gain)
    assert figures.peak_hz == 1.0
    assert found == ([f"loop gain reaches {dc_gain:.3f} at 1 Hz, not below 1"] if missed else [])


@pytest.mark.parametrize("peak, missed", [(0.999, False), (1.001, True)])
def test_cell_limit_at_a_peak(peak, missed):
    figures = loop.cell_figures(GRID, peaking(0.33, peak))
    found = loop.cell_misses(figures)
    print(f"cell dc 0.33 peaking to {peak}: largest {figures.peak:.4f} at {figures.peak_hz:.3g} Hz: {found}")
    assert figures.dc_gain == pytest.approx(0.33)
    assert figures.peak == pytest.approx(peak, rel=1e-3)
    assert figures.peak_hz == pytest.approx(1e6, rel=0.02)
    assert bool(found) == missed


def test_cell_fall_frequency():
    figures = loop.cell_figures(GRID, cell_loop(0.33, 2e5))
    print(f"one pole at 200 kHz: falls 3 dB by {figures.fall_hz / 1e3:.2f} kHz")
    assert figures.fall_hz == pytest.approx(2e5 * math.sqrt(10 ** 0.3 - 1), rel=1e-3)


REFUSED_CELLS = {
    "not real at dc": (GRID, 0.33 * np.exp(1j * np.radians(45)) * np.ones(len(GRID)), "not real at DC"),
    "no fall": (GRID, cell_loop(0.33, 1e9), "does not fall 3 dB"),
    "nan": (GRID, np.where(np.arange(len(GRID)) == 7, np.nan, cell_loop(0.33, 2e5)), "not finite"),
    "two points": (GRID[:2], cell_loop(0.33, 2e5)[:2], "three or more points"),
    "falling frequency": (GRID[::-1], cell_loop(0.33, 2e5), "do not rise"),
}


@pytest.mark.parametrize("name", REFUSED_CELLS)
def test_cell_figures_refusals(name):
    frequency, loop_gain, message = REFUSED_CELLS[name]
    with pytest.raises(loop.LoopError, match=message) as error:
        loop.cell_figures(frequency, loop_gain)
    print(f"{name}: {error.value}")


def test_cell_negative_feedback_named():
    figures = loop.cell_figures(GRID, -cell_loop(0.33, 2e5))
    print(f"flipped: dc {figures.dc_gain:+.3f}, {loop.feedback_sense(figures.dc_gain)}")
    assert figures.dc_gain == pytest.approx(-0.33)
    assert loop.feedback_sense(figures.dc_gain) == "negative feedback"


@pytest.mark.parametrize("n, expected", [(8, 0.3247), (1, 1.0)])
def test_hand_cell_gain(n, expected):
    print(f"N {n}: 1 / (1 + ln N) = {loop.hand_cell_gain(n):.4f}")
    assert loop.hand_cell_gain(n) == pytest.approx(expected, abs=1e-4)


# refuse bad result files

GOOD_LOOP = (CASE / "loop.data").read_text()
LOOP_HEADER = GOOD_LOOP.splitlines()[0]


def once(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not once in the good file"
    return text.replace(old, new)


BAD_LOOPS = {
    "wrong header": (once(GOOD_LOOP, "rest_im", "rest_imag"), "does not begin with the columns"),
    "no header": (GOOD_LOOP.split("\n", 1)[1], "does not begin with the columns"),
    "garbled line": (once(GOOD_LOOP, "8.518598594e-11  2.69", "8.5185#8594e-11  2.69"), "line 2 does not parse"),
    "short line": (once(GOOD_LOOP, " -7.060879662e-08", ""), "line 3 does not parse"),
    "nan": (once(GOOD_LOOP, "1.072428024e-10  2.69", "nan  2.69"), "line 4 holds a value that is not finite"),
    "no rows": (LOOP_HEADER + "\n", "holds no rows"),
}

GOOD_POINT_LINE = (CASE / "loop_a2.txt").read_text().strip()

BAD_POINTS = {
    "wrong header": (once(GOOD_POINT_LINE, "point", "pont"), "does not hold one line"),
    "garbled line": (once(GOOD_POINT_LINE, "597187", "5971.8.7"), "does not parse"),
    "short line": (GOOD_POINT_LINE.rsplit(" ", 1)[0], "does not hold one line"),
    "nan": (once(GOOD_POINT_LINE, "597187", "nan"), "not finite"),
    "second line": (GOOD_POINT_LINE + "\n" + GOOD_POINT_LINE, "does not hold one line"),
    "empty": ("", "does not hold one line"),
}

GOOD_CELL_LINE = (CASE / "loop_cell.txt").read_text().strip()

BAD_CELL_POINTS = {
    "wrong header": (once(GOOD_CELL_LINE, "point", "pont"), "does not hold one line"),
    "garbled line": (once(GOOD_CELL_LINE, "0.534223", "0.53#223"), "does not parse"),
    "short line": (GOOD_CELL_LINE.rsplit(" ", 1)[0], "does not hold one line"),
    "long line": (GOOD_CELL_LINE + " 0.1", "does not hold one line"),
    "nan": (once(GOOD_CELL_LINE, "0.534223", "nan"), "not finite"),
    "empty": ("", "does not hold one line"),
}

GOOD_SLEW_LINE = (CASE / "slew_a2.txt").read_text().strip()


def slew_line(**values):
    fields = dict(zip(slew.FIELDS, GOOD_SLEW_LINE.split()[1:]))
    fields.update({name: str(value) for name, value in values.items()})
    return "slew " + " ".join(fields[name] for name in slew.FIELDS)


BAD_SLEWS = {
    "wrong header": (once(GOOD_SLEW_LINE, "slew", "slow"), "does not hold one line"),
    "garbled line": (slew_line(bias="3.4.4E-07"), "bias does not parse"),
    "short line": (GOOD_SLEW_LINE.rsplit(" ", 1)[0], "holds 9 values"),
    "long line": (GOOD_SLEW_LINE + " 0.1", "holds 11 values"),
    "nan": (slew_line(slew="nan"), "slew is not finite"),
    "pull past the sweep": (slew_line(pull=100.5e-6), "outside the sweep"),
    "pull at 0": (slew_line(pull=0), "outside the sweep"),
    "pull before the release": (slew_line(pull=-1e-6), "outside the sweep"),
    "ends above the point": (slew_line(last=0.0105), "ends 10.5 mV"),
    "ends below the point": (slew_line(last=-0.0105), "ends -10.5 mV"),
    "zero slew": (slew_line(slew=0), "not a fall"),
    "rising line": (slew_line(slew=-0.05), "not a fall"),
}


def written(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_read_loop_accepts_good_file(tmp_path):
    frequency, loop_gain = loop.read_loop(written(tmp_path, "loop.data", GOOD_LOOP))
    print(f"good loop data: {len(frequency)} rows, T at {frequency[0]:g} Hz {abs(loop_gain[0]):.1f}")
    assert len(frequency) == 4 and np.all(np.isfinite(loop_gain))


@pytest.mark.parametrize("name", ["missing"] + list(BAD_LOOPS))
def test_read_loop_refusals(tmp_path, name):
    if name == "missing":
        path, message = tmp_path / "loop.data", "wrote no loop data"
    else:
        text, message = BAD_LOOPS[name]
        path = written(tmp_path, "loop.data", text)
    with pytest.raises(loop.LoopError, match=message) as error:
        loop.read_loop(path)
    print(f"{name}: {error.value}")


def test_read_point_accepts_good_file(tmp_path):
    point = loop.read_point(written(tmp_path, "loop.txt", GOOD_POINT_LINE + "\n"), "a2")
    print(f"good a2 point: line {point['line']} V, vbe {point['vbe']} V, dvbe {point['dvbe']} V")
    assert point["rn"] == 597187 and point["vbe"] == 0.588733 and point["dvbe"] == 0.054944


@pytest.mark.parametrize("name", ["missing"] + list(BAD_POINTS))
def test_read_point_refusals(tmp_path, name):
    if name == "missing":
        path, message = tmp_path / "loop.txt", "wrote no operating point"
    else:
        text, message = BAD_POINTS[name]
        path = written(tmp_path, "loop.txt", text + "\n")
    with pytest.raises(loop.LoopError, match=message) as error:
        loop.read_point(path, "a2")
    print(f"{name}: {error.value}")


def test_read_cell_point_accepts_good_file(tmp_path):
    point = loop.read_point(written(tmp_path, "loop.txt", GOOD_CELL_LINE + "\n"), "cell")
    print(f"good cell point: {point}")
    assert point == {"line": 2.242, "vce": 0.534223, "vbe": 0.588733, "dvbe": 0.054944}


@pytest.mark.parametrize("name", ["missing"] + list(BAD_CELL_POINTS))
def test_read_cell_point_refusals(tmp_path, name):
    if name == "missing":
        path, message = tmp_path / "loop.txt", "wrote no operating point"
    else:
        text, message = BAD_CELL_POINTS[name]
        path = written(tmp_path, "loop.txt", text + "\n")
    with pytest.raises(loop.LoopError, match=message) as error:
        loop.read_point(path, "cell")
    print(f"{name}: {error.value}")


@pytest.mark.parametrize("values", [{}, {"pull": 99.5e-6}, {"last": 0.0095}, {"last": -0.0095}], ids=str)
def test_read_slew_accepts_inside_limits(tmp_path, values):
    result = slew.read_slew(written(tmp_path, "slew.txt", slew_line(**values) + "\n"))
    print(f"slew line {values or 'as run'}: pull {result['pull'] * 1e6:.2f} us, last {result['last'] * 1e3:.2f} mV")
    assert result["slew"] == pytest.approx(0.0491507)
    assert result["least_dvbe"] == pytest.approx(0.0422312)


@pytest.mark.parametrize("name", ["missing"] + list(BAD_SLEWS))
def test_read_slew_refusals(tmp_path, name):
    if name == "missing":
        path, message = tmp_path / "slew.txt", "wrote no slew result"
    else:
        text, message = BAD_SLEWS[name]
        path = written(tmp_path, "slew.txt", text + "\n")
    with pytest.raises(slew.SlewError, match=message) as error:
        slew.read_slew(path)
    print(f"{name}: {error.value}")


# parse the corner points

def test_parse_points_accepts():
    assert loop.parse_points("tt:27,ss_hbtwcs_reswcs:-40,ff_hbtbcs_resbcs:125") == [
        ("tt", 27), ("ss_hbtwcs_reswcs", -40), ("ff_hbtbcs_resbcs", 125)]
    everything = loop.parse_points("all")
    print(f"all: {len(everything)} points")
    assert len(everything) == len(set(everything)) == len(core.CORNERS) * len(core.TEMPERATURES)


@pytest.mark.parametrize("text, message", [
    ("nokit:27", "unknown corner 'nokit'"),
    ("tt:27,nokit:27", "unknown corner 'nokit'"),
    ("tt:26", "26 C is not one of"),
    ("tt:-41", "-41 C is not one of"),
    ("tt:126", "126 C is not one of"),
    ("tt", "is not corner:celsius"),
    ("tt:", "is not corner:celsius"),
    ("tt:27:1", "is not corner:celsius"),
    ("tt:warm", "is not corner:celsius"),
    ("tt:27,", "unknown corner ''"),
    ("tt:27,tt:27", "tt:27 is given twice"),
], ids=str)
def test_parse_points_refusals(text, message):
    with pytest.raises(loop.LoopError, match=re.escape(message)) as error:
        loop.parse_points(text)
    print(f"{text!r}: {error.value}")


# rename the units

NAMED = """.subckt a2 inp inn out ibias vdd vss
XMPA[2] fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMNS ibias ibias vbn vss sg13_hv_nmos w=4u l=20u ng=2 m=1
XMPA_3 fa inp tail vdd sg13_hv_pmos w=16u l=4u ng=2 m=1
XMNFA[12]\tfa vbn vss vss sg13_hv_nmos w=4u l=20u ng=2 m=1
.ends
"""


def lines_apart(before, after):
    """Pairs of old and new line; the line count must not change."""
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return list(zip(old, new))


def test_bench_names():
    renamed = loop.bench_names(NAMED)
    print(renamed)
    pairs = lines_apart(NAMED, renamed)
    assert [new.split()[0] for old, new in pairs if old.startswith("X")] == ["XMPA_2", "XMNS_1", "XMPA_3", "XMNFA_12"]
    for old, new in pairs:
        assert old.split()[1:] == new.split()[1:]


def test_bench_names_on_netlist():
    path = NETLISTS / loop.A2_NETLIST
    assert path.is_file(), f"no {path}; run make netlists"
    text = path.read_text()
    pairs = lines_apart(text, loop.bench_names(text))
    names = [new.split()[0] for old, new in pairs if old.startswith("X")]
    print(f"a2: {len(names)} units renamed, {names[0]} to {names[-1]}")
    assert names and all(re.fullmatch(r"X[A-Z]+_[0-9]+", name) for name in names)
    assert len(set(names)) == len(names)
    for old, new in pairs:
        assert old.split()[1:] == new.split()[1:]
        if not old.startswith("X"):
            assert old == new


# read the sizing counts

COUNT_EDITS = {
    "copy without a drain": ("a2_bias 1", "bias_copy 1", "names bias_copy, which has no drain"),
    "copy named twice": (" c 2}", " mp1 2}", "names mp1 twice"),
    "missing copy": (" c 2}", "}", "ip_line has no c"),
    "zero count": ("mp2 2", "mp2 0", "mp2 is '0'"),
    "odd N M": ("n 8 m 16", "n 7 m 15", "N M of 105 does not split"),
    "odd count word": ("b 3 d 1", "b 3 d", "not pairs of copy and units"),
}


def edited_sizing(folder, old, new):
    text = SIZING.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {SIZING.name}"
    return written(folder, "sizing.tcl", text.replace(old, new))


def test_read_counts_accepts_case():
    counts = core.read_counts(SIZING)
    print(f"case sizing: N {counts.n}, M {counts.m}, Ip line {counts.ip_line}, In line {counts.in_line}")
    assert counts.ip_line == {"mp1": 2, "mp2": 2, "a2_bias": 1, "a": 2, "c": 2}
    assert counts.in_line == {"mp3": 2, "b": 3, "d": 1}
    assert counts.equaliser == {"diode": 2, "cascode": 2}


def test_read_counts_accepts_odd_n_even_product(tmp_path):
    counts = core.read_counts(edited_sizing(tmp_path, "n 8 m 16", "n 7 m 16"))
    print(f"N {counts.n}, M {counts.m} accepted")
    assert counts.n * counts.m == 112


@pytest.mark.parametrize("name", ["missing"] + list(COUNT_EDITS))
def test_read_counts_refusals(tmp_path, name):
    if name == "missing":
        path, message = tmp_path / "none.tcl", "no sizing dict"
    else:
        old, new, message = COUNT_EDITS[name]
        path = edited_sizing(tmp_path, old, new)
    with pytest.raises(core.CoreError, match=re.escape(message)) as error:
        core.read_counts(path)
    print(f"{name}: {error.value}")


# part the cascode's drain from the Ip line

def test_core_text_default_keeps_the_diode():
    counts = core.read_counts(SIZING)
    text = core.core_text(counts)
    cascodes = [line for line in text.splitlines() if line.startswith("XEQ_CASCODE_")]
    diodes = [line for line in text.splitlines() if line.startswith("XIP_MP2_")]
    print("\n".join(cascodes + diodes))
    assert text == core.core_text(counts, "ipline")
    assert len(cascodes) == 2 and all(line.split()[1:5] == ["ipline", "eqg", "q2c", "0"] for line in cascodes)
    assert len(diodes) == 2 and all(line.split()[1:3] == ["ipline", "ipline"] for line in diodes)
    assert "celld" not in text


def test_core_text_parts_the_cascode_drain():
    counts = core.read_counts(SIZING)
    before = core.core_text(counts).splitlines()
    after = core.core_text(counts, "celld").splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    for old, new in changed:
        print(f"{old}  ->  {new}")
    assert len(before) == len(after)
    assert [new.split()[0] for old, new in changed] == ["XEQ_CASCODE_1", "XEQ_CASCODE_2"]
    assert all(new.split()[1:5] == ["celld", "eqg", "q2c", "0"] for old, new in changed)


@pytest.mark.parametrize("name", ["", "Celld", "cell d", "1node", "celld\nVx"], ids=repr)
def test_core_text_refuses_odd_node(name):
    with pytest.raises(core.CoreError, match="is not a node name"):
        core.core_text(core.read_counts(SIZING), name)
    print(f"{name!r} refused")


# pick the worst point of each loop

def margin_row(corner, celsius, margin):
    return {"corner": corner, "celsius": celsius, "phase_margin_deg": f"{margin:.2f}"}


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_phase_margin(order):
    rows = [margin_row("fs_hbtbcs_reswcs", -40, 57.8), margin_row("tt", 27, 63.0), margin_row("tt", 125, 68.6)]
    if order == "worst last":
        rows = rows[::-1]
    worst = loop.worst_phase_margin(rows)
    print(f"{order}: worst {worst['phase_margin_deg']} degrees at {worst['corner']} {worst['celsius']} C")
    assert (worst["corner"], worst["celsius"]) == ("fs_hbtbcs_reswcs", -40)


def cell_row(corner, celsius, peak):
    return {"corner": corner, "celsius": celsius, "peak_gain": f"{peak:.4f}"}


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_cell(order):
    rows = [cell_row("ss_hbtwcs_reswcs", 27, 0.3265), cell_row("tt", 27, 0.3258), cell_row("ff_hbtbcs_resbcs", 125,
                                                                                            0.3228)]
    if order == "worst last":
        rows = rows[::-1]
    worst = loop.worst_cell(rows)
    print(f"{order}: largest {worst['peak_gain']} at {worst['corner']} {worst['celsius']} C")
    assert (worst["corner"], worst["celsius"]) == ("ss_hbtwcs_reswcs", 27)


# run both loops and the release on the kit

def run_bench(script, *arguments):
    command = [sys.executable, str(ROOT / "benches" / script), *map(str, arguments)]
    print(" ".join(command))
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, **KIT), capture_output=True, text=True,
                            timeout=300)
    print(result.stdout, result.stderr)
    print(f"{script} took {time.monotonic() - start:.1f} s")
    return result


def test_loop_bench_at_tt_27(tmp_path):
    result = run_bench("loop.py", "--points", "tt:27", "--run-dir", tmp_path / "loop", "--sizing", SIZING,
                       "--jobs", 2)
    assert result.returncode == 0

    # A2: margins and the hand crossover
    margins = re.findall(r"^loop: a2 tt +27 C .* phase margin +(-?[0-9.]+) degrees", result.stdout, re.MULTILINE)
    hands = re.findall(r"^loop: a2 hand crossover (.*)$", result.stdout, re.MULTILINE)
    assert len(margins) == len(hands) == 1
    assert float(margins[0]) >= 45
    assert "agrees" in hands[0]

    # the cell: DC gain against 1 / (1 + ln N), within 10 %
    gains = re.findall(r"^loop: cell tt +27 C  dc gain ([-+][0-9.]+) \(positive feedback\)  largest ([0-9.]+) ",
                       result.stdout, re.MULTILINE)
    assert len(gains) == 1
    dc_gain, peak = map(float, gains[0])
    hand = 1 / (1 + math.log(8))
    print(f"cell: dc gain {dc_gain} against {hand:.4f}, {dc_gain / hand - 1:+.2%}; largest {peak}")
    assert abs(dc_gain / hand - 1) <= 0.10
    assert peak < 1


@pytest.mark.parametrize("share", [0.45, 1.02])
def test_loop_off_the_pull_state_refused(tmp_path, monkeypatch, share):
    # the loop deck's own operating point is read back at a share of the pull's Ip
    read_point = loop.read_point

    def moved(path, name):
        point = read_point(path, name)
        return dict(point, dvbe=point["dvbe"] * share)

    monkeypatch.setattr(loop, "read_point", moved)
    with pytest.raises(state.StateError, match="zero state" if share < 0.5 else "from the pull's") as error:
        loop.run_point("cell", "tt", 27, tmp_path, NETLISTS, core.without_feed(core.read_counts(SIZING)))
    print(error.value)


def test_release_through_the_zero_state_refused(tmp_path, monkeypatch):
    # the release's least point is read back at 45 % of the pull's Ip
    read_slew = slew.read_slew

    def dipped(path):
        values = read_slew(path)
        return dict(values, least_dvbe=values["dvbe"] * 0.45)

    monkeypatch.setattr(slew, "read_slew", dipped)
    with pytest.raises(state.StateError, match="least point carries .* the zero state") as error:
        slew.run_release("tt", 27, tmp_path, NETLISTS, core.without_feed(core.read_counts(SIZING)))
    print(error.value)


def test_slew_bench_a2_at_tt_minus_40(tmp_path):
    result = run_bench("slew.py", "--points", "tt:-40", "--run-dir", tmp_path / "slew", "--sizing", SIZING,
                       "--jobs", 1)
    assert result.returncode == 0
    found = re.findall(r"^slew: a2 tt +-40 C  line ([0-9.]+) V  pulled from VDD in +([0-9.]+) us  slew +([0-9.]+) "
                       r"mV/us", result.stdout, re.MULTILINE)
    assert len(found) == 1
    line, pull, rate = map(float, found[0])
    print(f"a2 at -40 C: line {line} V, pull {pull} us, slew {rate} mV/us")
    assert 0 < pull <= slew.SWEEP_US and rate > 0
    assert re.search(r"^slew: a2 hand slew .* agrees within 40 %$", result.stdout, re.MULTILINE)


def test_loops_named_once():
    assert loop.parse_loops("a2,cell") == ["a2", "cell"]
    assert loop.parse_loops("cell") == ["cell"]
    for text, message in (("a2,a2", "names a loop twice"), ("a1", "unknown loop a1"), ("a2,nokit", "unknown loop")):
        with pytest.raises(loop.LoopError, match=message):
            loop.parse_loops(text)


# exit codes of the loop bench

A2_POINT = dict(loop.read_point(CASE / "loop_a2.txt", "a2"))
CELL_POINT = dict(loop.read_point(CASE / "loop_cell.txt", "cell"))


def fake_runs(cell_peak=0.33, failure=None):
    def run_point(name, corner, celsius, run_dir, netlists, counts):
        if failure is not None:
            raise failure
        if name == "cell":
            return CELL_POINT, loop.CellFigures(0.3258, cell_peak, 2.0, 3.4e5)
        return A2_POINT, loop.Figures(78.7, 2.15e5, 63.0, 18.1, 6e5, False)
    return run_point


@pytest.mark.parametrize("peak, code", [(0.999, 0), (1.0, 1), (1.001, 1)])
def test_loop_main_fails_on_cell_gain_of_one(monkeypatch, capsys, tmp_path, peak, code):
    monkeypatch.setattr(loop, "run_point", fake_runs(cell_peak=peak))
    monkeypatch.setattr(sys, "argv", ["loop.py", "--points", "tt:27,ss_hbtwcs_reswcs:27", "--sizing", str(SIZING),
                                      "--run-dir", str(tmp_path)])
    assert loop.main() == code
    output = capsys.readouterr().out
    print(output)
    assert ("MISS: loop gain reaches" in output) == bool(code)


@pytest.mark.parametrize("failure", [state.StateError("the pull's last point carries 0.0 % of the nominal Ip"),
                                     loop.LoopError("ngspice wrote no loop data"),
                                     core.CoreError("no A2 netlist")], ids=lambda error: type(error).__name__)
def test_loop_main_stops_on_a_run_that_cannot_finish(monkeypatch, capsys, tmp_path, failure):
    monkeypatch.setattr(loop, "run_point", fake_runs(failure=failure))
    monkeypatch.setattr(sys, "argv", ["loop.py", "--points", "tt:27", "--sizing", str(SIZING),
                                      "--run-dir", str(tmp_path)])
    assert loop.main() == 2
    error = capsys.readouterr().err
    print(error)
    assert str(failure) in error


def test_loop_main_refuses_cell_table_without_cell(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(loop, "run_point", fake_runs())
    monkeypatch.setattr(sys, "argv", ["loop.py", "--loops", "a2", "--points", "tt:27", "--sizing", str(SIZING),
                                      "--run-dir", str(tmp_path), "--cell-table", str(tmp_path / "core.csv")])
    assert loop.main() == 2
    assert "no cell loop to write" in capsys.readouterr().err
    assert not (tmp_path / "core.csv").exists()


def test_loop_main_writes_both_tables(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "run_point", fake_runs())
    monkeypatch.setattr(sys, "argv", ["loop.py", "--points", "tt:27", "--sizing", str(SIZING), "--run-dir",
                                      str(tmp_path), "--table", str(tmp_path / "a2.csv"),
                                      "--cell-table", str(tmp_path / "core.csv")])
    assert loop.main() == 0
    a2, cell = ((tmp_path / name).read_text().splitlines() for name in ("a2.csv", "core.csv"))
    print("\n".join(a2 + cell))
    assert a2[0].startswith("# written by benches/loop.py") and cell[0].startswith("# written by benches/loop.py")
    assert cell[1] == "corner,celsius,dc_gain,feedback,peak_gain,peak_hz,fall_khz,ip_line_v,dvbe_mv,q2_vce_v"
    assert cell[2].startswith("tt,27,0.3258,positive,0.3300,")


def test_slew_main_stops_on_the_zero_state(monkeypatch, capsys, tmp_path):
    def zero(*arguments):
        raise state.StateError("the release's least point carries 1.0 % of the nominal Ip")

    monkeypatch.setattr(slew, "run_release", zero)
    monkeypatch.setattr(sys, "argv", ["slew.py", "--points", "tt:-40", "--sizing", str(SIZING),
                                      "--run-dir", str(tmp_path)])
    assert slew.main() == 2
    error = capsys.readouterr().err
    print(error)
    assert "least point carries 1.0 %" in error
