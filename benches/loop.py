#!/usr/bin/env python3
# Loop gain of A2 and of the self-biased cell at the corners

import argparse
import csv
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core  # noqa: E402
import state  # noqa: E402

ROOT = core.ROOT
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
A2_NETLIST = "a2.spice"
LOOPS = ("a2", "cell")
DECKS = {"a2": "loop_a2.sp", "cell": "loop_cell.sp"}

# The far side of each break is a node of its own, which starts at the pulled
# voltage of the node that it was parted from.
BREAKS = {"a2": {"a2out": "inline"}, "cell": {"celld": "ipline"}}
CASCODE_DRAINS = {"a2": "ipline", "cell": "celld"}

# A2's loop
LEAST_PHASE_MARGIN = 45.0
LEAST_GAIN_MARGIN = 10.0

# The hand value of the crossover must agree within this share at tt and 27 C.
HAND_TOLERANCE = 0.30

# The phase at the lowest frequency must lie this close to 0 degrees, or the
# loop is positive feedback or its sense is swapped.
DC_PHASE_SPAN = 10.0

# vds - vdsat of the output cascode and load, of the pair, folding sources and tail
MARGINS = ("out_low", "out_high", "pair", "fold", "tail")
TRAILER = MARGINS + ("vbe",)

# The output must sit this far inside its range, and every other group in saturation.
LEAST_OUTPUT_MARGIN = 0.2
LEAST_MARGIN = 0.0

POINT_FIELDS = {
    "a2": ("in", "rn", "gm_line", "gm_pair", "c_mp3", "c_b", "c_d", "line", "error_mv") + TRAILER + ("dvbe",),
    "cell": ("line", "vce", "vbe", "dvbe"),
}

# The cell's loop is positive feedback, so its gain must stay below 1 at
# every frequency, and at tt and 27 C near 1 / (1 + ln N).
CELL_LIMIT = 1.0
CELL_HAND_TOLERANCE = 0.10
FALL_DB = 3.0


class LoopError(RuntimeError):
    pass


@dataclass
class Figures:
    dc_db: float
    crossover_hz: float
    phase_margin: float
    gain_margin: float
    phase_crossover_hz: float
    # True where the phase never reaches -180 degrees in the sweep, so that
    # gain_margin is the least loop attenuation at its top, a lower bound
    gain_margin_bound: bool


def crossing(frequency, values, level):
    """Log frequency at the first crossing of level, interpolated, or None."""
    above = values >= level
    for index in range(1, len(values)):
        if above[index] != above[index - 1]:
            low, high = values[index - 1], values[index]
            share = (level - low) / (high - low)
            logs = np.log10(frequency[index - 1:index + 1])
            return float(10 ** (logs[0] + share * (logs[1] - logs[0]))), index
    return None, None


def at(frequency, values, point):
    return float(np.interp(np.log10(point), np.log10(frequency), values))


def checked(frequency, loop):
    """Frequencies and loop gain as arrays, refused unless every value is
    finite and the frequencies rise from above 0 Hz."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 3 or len(loop) != len(frequency):
        raise LoopError("the loop gain needs three or more points, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("the loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("the frequencies do not rise from above 0 Hz")
    return frequency, loop


def loop_figures(frequency, loop):
    """DC gain, crossover, phase margin and gain margin of a loop gain T(f)
    that is positive at DC for negative feedback."""
    frequency, loop = checked(frequency, loop)
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > DC_PHASE_SPAN:
        raise LoopError(f"the phase at {frequency[0]:g} Hz is {phase[0]:.1f} degrees, not near 0, so the loop "
                        "is not negative feedback at DC")
    if magnitude[0] <= 0:
        raise LoopError(f"the loop gain at {frequency[0]:g} Hz is {magnitude[0]:.1f} dB, so there is no crossover")

    crossover, index = crossing(frequency, magnitude, 0.0)
    if crossover is None:
        raise LoopError(f"the loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    if np.any(magnitude[index:] > 0):
        raise LoopError("the loop gain rises above 0 dB again after its crossover")
    phase_margin = 180 + at(frequency, phase, crossover)

    phase_crossover, _ = crossing(frequency, phase, -180.0)
    if phase_crossover is None:
        gain_margin, bound = -float(magnitude[-1]), True
        phase_crossover = math.nan
    else:
        gain_margin, bound = -at(frequency, magnitude, phase_crossover), False
    return Figures(float(magnitude[0]), crossover, phase_margin, gain_margin, phase_crossover, bound)


@dataclass
class CellFigures:
    # around the loop with its own sign, positive for positive feedback
    dc_gain: float
    peak: float
    peak_hz: float
    fall_hz: float


def cell_figures(frequency, loop):
    """DC gain, largest magnitude and where it lies, and the frequency where
    the magnitude falls 3 dB below its DC value, of the cell's loop. loop is
    Middlebrook's T, positive for negative feedback, so the gain around the
    loop is -T."""
    frequency, gain = checked(frequency, -np.asarray(loop, dtype=complex))
    phase = abs(math.degrees(np.angle(gain[0])))
    if min(phase, 180 - phase) > DC_PHASE_SPAN:
        raise LoopError(f"the loop gain at {frequency[0]:g} Hz has a phase of {phase:.1f} degrees, not real at DC")
    magnitude = np.abs(gain)
    dc_gain = float(math.copysign(magnitude[0], gain[0].real))
    peak = int(np.argmax(magnitude))
    fall, _ = crossing(frequency, magnitude, magnitude[0] * 10 ** (-FALL_DB / 20))
    if fall is None:
        raise LoopError(f"the loop gain does not fall {FALL_DB:g} dB below its DC value by {frequency[-1]:g} Hz")
    return CellFigures(dc_gain, float(magnitude[peak]), float(frequency[peak]), fall)


def cell_misses(figures):
    if figures.peak >= CELL_LIMIT:
        return [f"loop gain reaches {figures.peak:.3f} at {figures.peak_hz:.3g} Hz, not below {CELL_LIMIT:g}"]
    return []


def hand_cell_gain(n):
    """1 / (1 + ln N): Q2's gm degenerated by R1 over Q1's, both at Ip."""
    return 1 / (1 + math.log(n))


def feedback_sense(gain):
    return "positive feedback" if gain > 0 else "negative feedback"


def double_injection(out_voltage, line_voltage, probe_current, rest=None):
    """Loop gain from Middlebrook's two injections at a break between the
    op-amp output and the line: the output and line voltages with the voltage
    source driven, and the current through that source (line to output) with
    the current source driving 1 A into the line. T = (Tv Ti - 1) / (Tv + Ti + 2).
    rest is 1 minus the probe current; at low frequency nearly all of the 1 A
    runs into the op-amp's output, so the deck computes rest in double
    precision rather than leave it to the difference of two printed numbers."""
    probe_current = np.asarray(probe_current)
    rest = 1 - probe_current if rest is None else np.asarray(rest)
    voltage_gain = -np.asarray(out_voltage) / np.asarray(line_voltage)
    current_gain = probe_current / rest
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


COLUMNS = ["frequency", "out_re", "out_im", "line_re", "line_im", "probe_re", "probe_im", "rest_re", "rest_im"]


def read_loop(path):
    """Frequency and complex loop gain from the deck's wrdata columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopError(f"ngspice wrote no loop data {path}")
    rows = path.read_text().splitlines()
    if not rows or rows[0].split() != COLUMNS:
        raise LoopError(f"{path} does not begin with the columns {' '.join(COLUMNS)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            values.append([float(field) for field in fields])
        except ValueError:
            raise LoopError(f"{path}: line {number} does not parse: {row!r}")
        if not all(math.isfinite(value) for value in values[-1]):
            raise LoopError(f"{path}: line {number} holds a value that is not finite: {row!r}")
    values = np.array(values)
    if len(values) == 0:
        raise LoopError(f"{path} holds no rows")
    loop = double_injection(values[:, 1] + 1j * values[:, 2], values[:, 3] + 1j * values[:, 4],
                            values[:, 5] + 1j * values[:, 6], values[:, 7] + 1j * values[:, 8])
    return values[:, 0], loop


def read_point(path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopError(f"ngspice wrote no operating point {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    names = POINT_FIELDS[name]
    if len(lines) != 1 or lines[0].split()[0] != "point" or len(lines[0].split()) != len(names) + 1:
        raise LoopError(f"{path} does not hold one line 'point' and {len(names)} values")
    try:
        values = [float(text) for text in lines[0].split()[1:]]
    except ValueError:
        raise LoopError(f"{path}: the operating point does not parse: {lines[0]!r}")
    if not all(math.isfinite(value) for value in values):
        raise LoopError(f"{path}: the operating point holds a value that is not finite")
    return dict(zip(names, values))


def hand_crossover(point, counts, pair_units):
    """gm1 beta / (2 pi C_line) from the operating point, in Hz: beta is one
    MP3 unit's gm times Rn."""
    beta = abs(point["gm_line"]) * point["rn"]
    capacitance = line_capacitance(point, counts)
    gm1 = pair_units * abs(point["gm_pair"])
    return gm1 * beta / (2 * math.pi * capacitance), gm1, beta, capacitance


def line_capacitance(point, counts):
    """Gate capacitance of the In line at the operating point, in F."""
    return sum(count * point[f"c_{name}"] for name, count in counts.in_line.items())


def group_counts(netlist, amplifier):
    """Units of each group of the op-amp's subcircuit, by instance prefix."""
    text = bench_names(pathlib.Path(netlist).read_text()).lower()
    start = text.find(f".subckt {amplifier} ")
    if start < 0:
        raise LoopError(f"{netlist} holds no subcircuit {amplifier}")
    end = text.find(".ends", start)
    if end < 0:
        raise LoopError(f"{netlist}: subcircuit {amplifier} has no .ends")
    counts = {}
    for line in text[start:end].splitlines():
        found = re.match(r"x([a-z]+)_[0-9]+\s", line)
        if found:
            counts[found.group(1)] = counts.get(found.group(1), 0) + 1
    return counts


def tail_ratio(netlist, amplifier):
    """Tail current over bias current: the folding diode MNB, the tail copy MNT,
    the tail diode MPD and the tail MPT."""
    counts = group_counts(netlist, amplifier)
    missing = [name for name in ("mnb", "mnt", "mpd", "mpt") if name not in counts]
    if missing:
        raise LoopError(f"{netlist}: subcircuit {amplifier} has no {', '.join(missing)}")
    return counts["mnt"] / counts["mnb"] * counts["mpt"] / counts["mpd"]


def pair_units(netlist, amplifier):
    """Input units on side a of the op-amp's subcircuit."""
    count = group_counts(netlist, amplifier).get("mpa", 0)
    if count == 0:
        raise LoopError(f"{netlist}: subcircuit {amplifier} has no input units XMPA")
    return count


def bench_names(text):
    """The op-amp netlist with every unit named GROUP_k: xschem writes a vector
    instance as XMPA[2] and a single one as XMNS, and the decks read units by
    name. No connection changes."""
    def rename(match):
        return f"{match.group(1)}_{match.group(2) or '1'}{match.group(3)}"
    return re.sub(r"^(X[A-Za-z]+)(?:\[([0-9]+)\])?(\s)", rename, text, flags=re.MULTILINE)


def prepare(folder, deck, counts, corner, celsius, netlists, nodeset, cascode_drain="ipline"):
    """A fresh run folder with the deck, A2, the core, the corner and the nodeset."""
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(BENCHES / deck, folder / deck)
    source = pathlib.Path(netlists) / A2_NETLIST
    if not source.is_file():
        raise LoopError(f"no op-amp netlist {source}; run make netlists")
    (folder / source.name).write_text(bench_names(source.read_text()))
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise LoopError(f"no kit .spiceinit {kit}")
    shutil.copy(kit, folder / ".spiceinit")
    (folder / "core.inc").write_text(core.core_text(counts, cascode_drain))
    (folder / "corner.inc").write_text(core.corner_text(corner, celsius))
    (folder / "nodeset.inc").write_text(nodeset)
    return folder


def pulled(folder, counts, corner, celsius, netlists):
    """The Ip line pull in its own run folder; the state at its last point."""
    source = pathlib.Path(netlists) / A2_NETLIST
    if not source.is_file():
        raise LoopError(f"no op-amp netlist {source}; run make netlists")
    return state.reach(folder, counts, corner, celsius, source, simulate)


def complaints(log):
    """Lines of an ngspice log that name a failure."""
    found = []
    for line in log.splitlines():
        lower = line.lower().strip()
        if lower.startswith("error") or "not available" in lower or "aborted" in lower or "failed" in lower:
            found.append(line.strip())
    return found


def simulate(folder, deck):
    """Run one deck with one thread; refuse a failed run."""
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (pathlib.Path(folder) / f"{pathlib.Path(deck).stem}.log").write_text(log)
    found = complaints(log)
    if result.returncode != 0 or found:
        raise LoopError(f"{folder}: ngspice failed: {(found or ['exit ' + str(result.returncode)])[0]}")


def run_point(name, corner, celsius, run_dir, netlists, counts):
    """Pull the Ip line in one run, then take the loop from that state in a second."""
    folder = pathlib.Path(run_dir) / f"{name}_{corner}_{celsius}"
    if folder.exists():
        shutil.rmtree(folder)
    pull = pulled(folder / "pull", counts, corner, celsius, netlists)
    deck = DECKS[name]
    loop_folder = prepare(folder / "loop", deck, counts, corner, celsius, netlists,
                          state.nodeset_text(pull, BREAKS[name]), CASCODE_DRAINS[name])
    simulate(loop_folder, deck)
    point = read_point(loop_folder / "loop.txt", name)
    state.check_same(point["dvbe"], pull, f"the {name} loop's operating point")
    frequency, loop = read_loop(loop_folder / "loop.data")
    figures = cell_figures(frequency, loop) if name == "cell" else loop_figures(frequency, loop)
    return point, figures


def parse_loops(text):
    """Loop names, each once, because each run folder is named by its loop."""
    loops = text.split(",")
    unknown = [name for name in loops if name not in LOOPS]
    if unknown:
        raise LoopError(f"unknown loop {', '.join(unknown)}")
    if len(set(loops)) != len(loops):
        raise LoopError(f"{text!r} names a loop twice")
    return loops


def parse_points(text):
    """corner:celsius pairs, or 'all' for every corner at -40, 27 and 125 C."""
    if text == "all":
        return [(corner, celsius) for corner in core.CORNERS for celsius in core.TEMPERATURES]
    points = []
    for item in text.split(","):
        corner, _, celsius = item.partition(":")
        if corner not in core.CORNERS:
            raise LoopError(f"unknown corner {corner!r} in {text!r}")
        try:
            celsius = int(celsius)
        except ValueError:
            raise LoopError(f"{item!r} is not corner:celsius")
        if celsius not in core.TEMPERATURES:
            raise LoopError(f"{celsius} C is not one of {core.TEMPERATURES}")

        # refuse a repeat, whose two runs would share one folder
        if (corner, celsius) in points:
            raise LoopError(f"{corner}:{celsius} is given twice in {text!r}")
        points.append((corner, celsius))
    return points


def write_table(path, rows, generator, points):
    """Rows as CSV under a line that names what wrote them."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by {generator} --points {points} (make opamp-tables); do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def misses(figures, point):
    found = []
    if figures.phase_margin < LEAST_PHASE_MARGIN:
        found.append(f"phase margin {figures.phase_margin:.1f} degrees is below {LEAST_PHASE_MARGIN:g}")
    if figures.gain_margin < LEAST_GAIN_MARGIN:
        found.append(f"gain margin {figures.gain_margin:.1f} dB is below {LEAST_GAIN_MARGIN:g}")
    for name in ("out_low", "out_high"):
        if point[name] < LEAST_OUTPUT_MARGIN:
            found.append(f"output sits {point[name]:.3f} V inside its range at {name}, less than {LEAST_OUTPUT_MARGIN:g} V")
    for name in ("pair", "fold", "tail"):
        if point[name] < LEAST_MARGIN:
            found.append(f"{name} is {-point[name]:.3f} V out of saturation")
    return found


def worst_phase_margin(rows):
    """The row with the least phase margin."""
    return min(rows, key=lambda row: float(row["phase_margin_deg"]))


def worst_cell(rows):
    """The row with the largest loop gain at any frequency."""
    return max(rows, key=lambda row: float(row["peak_gain"]))


def gain_margin_text(figures):
    return f"> {figures.gain_margin:.1f}" if figures.gain_margin_bound else f"{figures.gain_margin:.1f}"


def a2_row(corner, celsius, figures, point):
    return {"corner": corner, "celsius": celsius, "dc_db": f"{figures.dc_db:.2f}",
            "crossover_khz": f"{figures.crossover_hz / 1e3:.2f}", "phase_margin_deg": f"{figures.phase_margin:.2f}",
            "gain_margin_db": f"{figures.gain_margin:.2f}",
            "gain_margin_bound": "yes" if figures.gain_margin_bound else "no",
            "line_v": f"{point['line']:.4f}", "input_error_mv": f"{point['error_mv']:.4f}",
            **{f"margin_{name}_v": f"{point[name]:.3f}" for name in MARGINS}}


def cell_row(corner, celsius, figures, point):
    return {"corner": corner, "celsius": celsius, "dc_gain": f"{figures.dc_gain:.4f}",
            "feedback": feedback_sense(figures.dc_gain).split()[0], "peak_gain": f"{figures.peak:.4f}",
            "peak_hz": f"{figures.peak_hz:.4g}", "fall_khz": f"{figures.fall_hz / 1e3:.2f}",
            "ip_line_v": f"{point['line']:.4f}", "dvbe_mv": f"{point['dvbe'] * 1e3:.3f}",
            "q2_vce_v": f"{point['vce']:.4f}"}


def report_a2(corner, celsius, figures, point, counts, pair_count):
    """Print one point of A2's loop; True on a miss."""
    found = misses(figures, point)
    print(f"loop: a2 {corner:18s} {celsius:4d} C  dc {figures.dc_db:5.1f} dB  crossover "
          f"{figures.crossover_hz / 1e3:7.1f} kHz  phase margin {figures.phase_margin:5.1f} degrees  gain margin "
          f"{gain_margin_text(figures)} dB  line {point['line']:.3f} V  input error {point['error_mv']:.3f} mV  "
          f"range {point['out_low']:.2f} / {point['out_high']:.2f} V"
          + ("  MISS: " + "; ".join(found) if found else ""))
    failed = bool(found)

    # crossover against the hand value at tt and 27 C
    if corner == "tt" and celsius == 27:
        hand, gm1, beta, capacitance = hand_crossover(point, counts, pair_count)
        share = figures.crossover_hz / hand - 1
        verdict = "agrees" if abs(share) <= HAND_TOLERANCE else "DIFFERS"
        failed |= abs(share) > HAND_TOLERANCE
        print(f"loop: a2 hand crossover gm1 {gm1 * 1e6:.2f} uS x beta {beta:.3f} / "
              f"(2 pi {capacitance * 1e12:.2f} pF) = {hand / 1e3:.1f} kHz against {figures.crossover_hz / 1e3:.1f}"
              f" kHz simulated, {share * 100:+.1f} %, {verdict} within {HAND_TOLERANCE * 100:.0f} %")
    return failed


def report_cell(corner, celsius, figures, point, counts):
    """Print one point of the cell's loop; True on a miss."""
    found = cell_misses(figures)
    print(f"loop: cell {corner:18s} {celsius:4d} C  dc gain {figures.dc_gain:+.4f} ({feedback_sense(figures.dc_gain)})"
          f"  largest {figures.peak:.4f} at {figures.peak_hz:.3g} Hz  falls {FALL_DB:g} dB by "
          f"{figures.fall_hz / 1e3:.1f} kHz  Ip line {point['line']:.3f} V  dVBE {point['dvbe'] * 1e3:.2f} mV  "
          f"Q2 VCE {point['vce']:.3f} V" + ("  MISS: " + "; ".join(found) if found else ""))
    failed = bool(found)

    # DC gain against 1 / (1 + ln N) at tt and 27 C
    if corner == "tt" and celsius == 27:
        hand = hand_cell_gain(counts.n)
        share = figures.dc_gain / hand - 1
        verdict = "agrees" if abs(share) <= CELL_HAND_TOLERANCE else "DIFFERS"
        failed |= abs(share) > CELL_HAND_TOLERANCE
        print(f"loop: cell hand dc gain 1 / (1 + ln {counts.n}) = {hand:.4f} against {figures.dc_gain:+.4f} "
              f"simulated, {share * 100:+.1f} %, {verdict} within {CELL_HAND_TOLERANCE * 100:.0f} %")
    return failed


def main():
    parser = argparse.ArgumentParser(description="Loop gain of A2 and of the self-biased cell on the core")
    parser.add_argument("--loops", default=",".join(LOOPS))
    parser.add_argument("--points", default="all", help="corner:celsius,... or all")
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "loop"))
    parser.add_argument("--netlists", default=str(NETLISTS))
    parser.add_argument("--sizing", default=str(core.SIZING))
    parser.add_argument("--table", help="write A2's figures to this CSV file")
    parser.add_argument("--cell-table", help="write the cell's figures to this CSV file")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    arguments = parser.parse_args()

    try:
        loops = parse_loops(arguments.loops)
        points = parse_points(arguments.points)
        counts = core.without_feed(core.read_counts(arguments.sizing))
        pair_count = pair_units(pathlib.Path(arguments.netlists) / A2_NETLIST, "a2") if "a2" in loops else None
        if arguments.jobs < 1:
            raise LoopError(f"--jobs {arguments.jobs} is not 1 or more")
    except (LoopError, core.CoreError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2

    # run every point, each from its own pull
    jobs = [(name, corner, celsius) for name in loops for corner, celsius in points]
    print(f"loop: {len(jobs)} loops on {arguments.jobs} workers, each from an Ip line pull at its own corner and "
          f"temperature")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job: pool.submit(run_point, *job, arguments.run_dir, arguments.netlists, counts) for job in jobs}
    rows = {name: [] for name in loops}
    failed = False
    for (name, corner, celsius), future in futures.items():
        try:
            point, figures = future.result()
        except (LoopError, core.CoreError, state.StateError) as error:
            print(f"loop: {name} {corner} {celsius} C: {error}", file=sys.stderr)
            return 2
        if name == "a2":
            failed |= report_a2(corner, celsius, figures, point, counts, pair_count)
            rows[name].append(a2_row(corner, celsius, figures, point))
        else:
            failed |= report_cell(corner, celsius, figures, point, counts)
            rows[name].append(cell_row(corner, celsius, figures, point))

    for option, name in ((arguments.table, "a2"), (arguments.cell_table, "cell")):
        if option:
            if name not in loops:
                print(f"loop: no {name} loop to write to {option}", file=sys.stderr)
                return 2
            write_table(option, rows[name], "benches/loop.py", arguments.points)

    # worst of each loop
    if "a2" in loops:
        worst = worst_phase_margin(rows["a2"])
        print(f"loop: a2 worst phase margin {float(worst['phase_margin_deg']):.1f} degrees at "
              f"{worst['corner']} {worst['celsius']} C")
    if "cell" in loops:
        worst = worst_cell(rows["cell"])
        print(f"loop: cell largest loop gain {float(worst['peak_gain']):.4f} at {worst['corner']} "
              f"{worst['celsius']} C")
    print("loop: " + ("MISS" if failed else "every loop meets its limits"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
