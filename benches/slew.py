#!/usr/bin/env python3
# In line pulled from VDD by A2

import argparse
import math
import pathlib
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core  # noqa: E402
import loop  # noqa: E402
import state  # noqa: E402

DECK = "slew_a2.sp"
FIELDS = ("final", "bias", "c_mp3", "c_b", "c_d", "pull", "slew", "last", "dvbe", "least_dvbe")
SWEEP_US = 100.0

# A2 alone must bring the In line down within this time, or the start-up
# circuit pulls the In line as well.
IN_LINE_LIMIT_US = 30.0

# The hand slew takes the line's capacitance at its operating point. Above
# it, units near cut-off carry less, so the simulated rate runs faster; this
# share still tells a factor of 2.
HAND_TOLERANCE = 0.40

# The line must end this close to its operating point.
SETTLED_V = 0.01


class SlewError(RuntimeError):
    pass


def read_slew(path):
    """Final line voltage, A2's bias copy current, the In line's gate
    capacitances, pull time in s, slew in V/us, the line's last offset and the
    cell's dVBE at the operating point and least over the pull."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SlewError(f"ngspice wrote no slew result {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or lines[0].split()[:1] != ["slew"]:
        raise SlewError(f"{path} does not hold one line 'slew' and its values")
    fields = lines[0].split()[1:]
    if len(fields) != len(FIELDS):
        raise SlewError(f"{path} holds {len(fields)} values, not {len(FIELDS)}: {lines[0]!r}")
    values = {}
    for name, text in zip(FIELDS, fields):
        try:
            values[name] = float(text)
        except ValueError:
            raise SlewError(f"{path}: {name} does not parse: {text!r}")
        if not math.isfinite(values[name]):
            raise SlewError(f"{path}: {name} is not finite")
    if abs(values["last"]) > SETTLED_V:
        raise SlewError(f"{path}: the line ends {values['last'] * 1e3:.1f} mV from its operating point")
    if not 0 < values["pull"] * 1e6 <= SWEEP_US:
        raise SlewError(f"{path}: a pull time of {values['pull'] * 1e6:g} us lies outside the sweep")
    if values["slew"] <= 0:
        raise SlewError(f"{path}: a slew rate of {values['slew']:g} V/us is not a fall")
    return values


def run_release(corner, celsius, run_dir, netlists, counts):
    """Pull the Ip line in one run, then release the In line from that state in a second."""
    folder = pathlib.Path(run_dir) / f"a2_{corner}_{celsius}"
    if folder.exists():
        shutil.rmtree(folder)
    pull = loop.pulled(folder / "pull", counts, corner, celsius, netlists)
    release = loop.prepare(folder / "release", DECK, counts, corner, celsius, netlists, state.nodeset_text(pull))
    try:
        loop.simulate(release, DECK)
    except loop.LoopError as error:
        # a measurement that found no crossing leaves its vector out, and so
        # the echo fails; that is a line that never arrived
        raise SlewError(str(error))
    values = read_slew(release / "slew.txt")
    state.check_same(values["dvbe"], pull, "the release's operating point")
    state.check_live(values["least_dvbe"], pull.nominal, "the release's least point")
    return values


def hand_slew(values, counts, netlists):
    """Tail current over the In line's gate capacitance, in V/us: the tail is
    the bias copy's current times the drawn tail ratio."""
    tail = values["bias"] * loop.tail_ratio(pathlib.Path(netlists) / loop.A2_NETLIST, "a2")
    return tail / loop.line_capacitance(values, counts) * 1e-6, tail


def main():
    parser = argparse.ArgumentParser(description="The In line released from VDD and pulled by A2")
    parser.add_argument("--points", default="all", help="corner:celsius,... or all; -40 C is the case that counts")
    parser.add_argument("--run-dir", default=str(core.ROOT / "build" / "slew"))
    parser.add_argument("--netlists", default=str(loop.NETLISTS))
    parser.add_argument("--sizing", default=str(core.SIZING))
    parser.add_argument("--table", help="write every figure to this CSV file")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    arguments = parser.parse_args()

    try:
        points = loop.parse_points(arguments.points)
        counts = core.without_feed(core.read_counts(arguments.sizing))
        if arguments.jobs < 1:
            raise SlewError(f"--jobs {arguments.jobs} is not 1 or more")
    except (SlewError, loop.LoopError, core.CoreError) as error:
        print(f"slew: {error}", file=sys.stderr)
        return 2

    print(f"slew: {len(points)} releases on {arguments.jobs} workers, each from an Ip line pull at its own corner and "
          f"temperature")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {point: pool.submit(run_release, *point, arguments.run_dir, arguments.netlists, counts)
                   for point in points}
    rows = []
    slow = False
    failed = False
    for (corner, celsius), future in futures.items():
        try:
            values = future.result()
        except (SlewError, loop.LoopError, core.CoreError, state.StateError) as error:
            print(f"slew: a2 {corner} {celsius} C: {error}", file=sys.stderr)
            return 2
        pull_us = values["pull"] * 1e6
        late = pull_us > IN_LINE_LIMIT_US
        slow |= late
        print(f"slew: a2 {corner:18s} {celsius:4d} C  line {values['final']:.3f} V  pulled from VDD in "
              f"{pull_us:5.1f} us  slew {values['slew'] * 1e3:6.1f} mV/us  bias copy {values['bias'] * 1e9:.0f} nA  "
              f"least dVBE {values['least_dvbe'] * 1e3:.2f} mV" + (f"  LATE: over {IN_LINE_LIMIT_US:g} us" if late else ""))
        if corner == "tt" and celsius == -40:
            hand, tail = hand_slew(values, counts, arguments.netlists)
            share = values["slew"] / hand - 1
            verdict = "agrees" if abs(share) <= HAND_TOLERANCE else "DIFFERS"
            failed |= abs(share) > HAND_TOLERANCE
            print(f"slew: a2 hand slew {tail * 1e9:.0f} nA tail / {loop.line_capacitance(values, counts) * 1e12:.2f} "
                  f"pF = {hand * 1e3:.1f} mV/us against {values['slew'] * 1e3:.1f} mV/us simulated, "
                  f"{share * 100:+.1f} %, {verdict} within {HAND_TOLERANCE * 100:.0f} %")
        rows.append({"corner": corner, "celsius": celsius, "line_v": f"{values['final']:.4f}",
                     "pull_us": f"{pull_us:.2f}", "slew_mv_per_us": f"{values['slew'] * 1e3:.1f}",
                     "bias_na": f"{values['bias'] * 1e9:.1f}",
                     "least_dvbe_mv": f"{values['least_dvbe'] * 1e3:.3f}"})
    if arguments.table:
        loop.write_table(arguments.table, rows, "benches/slew.py", arguments.points)
    print("slew: " + (f"A2 takes more than {IN_LINE_LIMIT_US:g} us somewhere, so the start-up must pull the In line"
                      if slow else f"A2 pulls the In line within {IN_LINE_LIMIT_US:g} us everywhere"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
