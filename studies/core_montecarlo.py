#!/usr/bin/env python3
# Whole-core Monte Carlo against the core with A1

import argparse
import csv
import math
import os
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cell  # noqa: E402
import core  # noqa: E402

A1_NETLIST = ROOT / "studies" / "core_a1.inc"
RUN_DIR = ROOT / "build" / "core_montecarlo"
CSV = ROOT / "doc" / "core_montecarlo.csv"
DOC = ROOT / "doc" / "core_montecarlo.md"

CORNER = "tt"
SET_SIZE = 40
POOLED_CELSIUS = 125

# every set of the new core as (temperature, first seed); the core with A1 runs the 125 C sets
NEW_SETS = ((125, 1), (125, 41), (125, 81), (-40, 1), (27, 1))
A1_SETS = tuple(entry for entry in NEW_SETS if entry[0] == POOLED_CELSIUS)
MOST_JOBS = 2

# points of cell.PULL_SWEEP, from the full pull down to zero
SWEEP_POINTS = round(cell.PULL_UA / cell.PULL_STEP_UA) + 1

# a sample below this share of the nominal Ip sits in the zero state
LIVE_SHARE = 0.5

# The run without mismatch sets the zero-state threshold, so it must itself
# be live. Its VREF must lie this close to the 0.70 V target.
TARGET_VREF_V = 0.70
NOMINAL_VREF_SPAN_V = 0.10

# Ip moves by about a third from 27 to 125 C, so a set whose samples lost
# their .temp reads far outside this share of the nominal Ip.
IP_MEAN_SPAN = 0.05

# Every sample's work is bounded by counts. itl1 bounds the Newton iterations
# of the first point and itl2 those of each later point and of each gmin or
# source step, and the dynamic stepping gives up when its step factor reaches
# its floor. The transient operating point, which once ran for minutes on a
# sample whose source stepping failed, is switched off by a zero step. The
# fixed ladders (gminsteps or srcsteps above 1) failed every sample of this
# core, so the dynamic stepping stays.
ITL1 = 100
ITL2 = 50
OPTIONS = f".options itl1={ITL1} itl2={ITL2}"
NO_TRANSIENT_OP = "optran 1 1 1 0 10u 0"

RESULT = "samples.result"
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
ABORTED = re.compile(r"simulation\(s\) aborted")
ERROR_LINE = re.compile(r"^\s*error", re.IGNORECASE)
# errors that a sample without an operating point leaves behind
FAILED_SAMPLE_ERRORS = re.compile(r"^\s*Error: (RHS \".*\" invalid|The operating point could not be simulated|"
                                  r"incomplete or empty netlist)")

# the core with A1 as sized at commit 8776ae9; Q2's halves are diodes under the legs
A1_COUNTS = core.Counts(n=8, m=16, r1_shared=5, leg=2, r2=20, r3=13, rn=29, strip=("0.5", "20"),
                        ip_line={"mp1": 2, "mp2": 2, "a1_bias": 1, "a2_bias": 1, "a": 2, "c": 2},
                        in_line={"mp3": 2, "b": 3, "d": 1}, equaliser={}, equaliser_unit=())
A1_IP_LINE_DRAINS = {"mp1": "q1", "mp2": "top", "a": "vref", "c": "iref", "a1_bias": "a1bias", "a2_bias": "a2bias"}


class StudyError(RuntimeError):
    pass


@dataclass
class Sample:
    seed: int
    points: int
    vref: float
    ip: float


@dataclass
class SampleSet:
    """The samples of one run and the Ip of the same core without mismatch."""
    core: str
    corner: str
    celsius: int
    seeds: list
    nominal_ip: float
    samples: list

    def reached(self, sample):
        return sample.points == SWEEP_POINTS

    @property
    def failed(self):
        return [sample.seed for sample in self.samples if not self.reached(sample)]

    @property
    def zero_state(self):
        return [sample.seed for sample in self.samples
                if self.reached(sample) and sample.ip < LIVE_SHARE * self.nominal_ip]

    @property
    def live(self):
        return [sample for sample in self.samples
                if self.reached(sample) and sample.ip >= LIVE_SHARE * self.nominal_ip]

    @property
    def sigma_mv(self):
        live = self.live
        if len(live) < 2:
            raise StudyError(f"{self.name}: {len(live)} live samples, and a sigma needs two or more")
        return statistics.stdev(sample.vref for sample in live) * 1e3

    @property
    def mean_v(self):
        live = self.live
        if not live:
            raise StudyError(f"{self.name}: no live sample")
        return statistics.fmean(sample.vref for sample in live)

    @property
    def name(self):
        return f"{self.core}, {self.corner}, {self.celsius} C, seeds {seed_span(self.seeds)}"


def seed_span(seeds):
    return f"{seeds[0]}-{seeds[-1]}" if len(seeds) > 1 else str(seeds[0])


def pooled_sigma(sets):
    """Pooled sigma in mV: the sets' variances weighted by their degrees of freedom."""
    if not sets:
        raise StudyError("no set to pool")
    degrees = [len(entry.live) - 1 for entry in sets]
    total = sum(degrees)
    if total < 1:
        raise StudyError("the sets hold too few live samples to pool")
    return math.sqrt(sum(degree * entry.sigma_mv ** 2 for degree, entry in zip(degrees, sets)) / total)


def parse_samples(lines, seeds, where):
    """Exactly one line 'seed points vref ip' per seed, in seed order."""
    seeds = list(seeds)
    samples = []
    for index, line in enumerate(lines):
        if index >= len(seeds):
            raise StudyError(f"{where}: line {index + 1} is extra, after the {len(seeds)} seeds run: {line!r}")
        fields = line.split()
        if len(fields) != 4:
            raise StudyError(f"{where}: line {index + 1} holds {len(fields)} fields, not seed, points, "
                             f"VREF and Ip: {line!r}")
        try:
            seed, points = int(fields[0]), int(fields[1])
            vref, ip = float(fields[2]), float(fields[3])
        except ValueError:
            raise StudyError(f"{where}: line {index + 1} does not parse: {line!r}")
        if seed != seeds[index]:
            raise StudyError(f"{where}: line {index + 1} is seed {seed}, where seed {seeds[index]} was due")
        if not (math.isfinite(vref) and math.isfinite(ip)) or points < 0:
            raise StudyError(f"{where}: line {index + 1} holds a value out of range: {line!r}")
        samples.append(Sample(seed, points, vref, ip))
    if len(samples) != len(seeds):
        raise StudyError(f"{where}: {len(samples)} lines for the {len(seeds)} seeds run")
    return samples


def read_samples(folder, seeds):
    path = pathlib.Path(folder) / RESULT
    if not path.is_file():
        raise StudyError(f"{folder}: ngspice wrote no result file {RESULT}")
    return parse_samples(path.read_text().splitlines(), seeds, path)


def screen_log(log, folder, celsius, failed):
    """Refuse a log at another temperature, with an error that no failed
    sample explains, or with a different count of aborted sweeps."""
    temperatures = [float(value) for value in TEMPERATURE.findall(log)]
    if not temperatures:
        raise StudyError(f"{folder}: the log names no analysis temperature")
    wrong = sorted({value for value in temperatures if abs(value - celsius) > 1e-6})
    if wrong:
        raise StudyError(f"{folder}: an analysis ran at {wrong[0]:g} C, not {celsius} C")
    aborted = len(ABORTED.findall(log))
    if aborted != len(failed):
        raise StudyError(f"{folder}: the log aborts {aborted} sweeps, and {len(failed)} samples read as failed")
    for line in log.splitlines():
        if ERROR_LINE.match(line) and not (failed and FAILED_SAMPLE_ERRORS.match(line)):
            raise StudyError(f"{folder}: ngspice reported {line.strip()!r}")


def check_nominal(entry, where):
    """The run without mismatch must be live."""
    if entry.points != SWEEP_POINTS:
        raise StudyError(f"{where}: the run without mismatch reached no operating point")
    if abs(entry.vref - TARGET_VREF_V) > NOMINAL_VREF_SPAN_V or not entry.ip > 0:
        raise StudyError(f"{where}: the run without mismatch reads VREF {entry.vref:.4f} V and Ip "
                         f"{entry.ip * 1e6:.4g} uA, not a live core")


def check_set(entry, where):
    """Refuse a set whose samples did not vary or whose Ip belongs to another temperature."""
    live = entry.live
    if len(live) >= 2 and entry.sigma_mv == 0:
        raise StudyError(f"{where}: every live sample reads the same VREF, so the mismatch did not vary")
    if live:
        mean_ip = statistics.fmean(sample.ip for sample in live)
        if abs(mean_ip / entry.nominal_ip - 1) > IP_MEAN_SPAN:
            raise StudyError(f"{where}: the samples' mean Ip {mean_ip * 1e6:.4g} uA lies more than "
                             f"{IP_MEAN_SPAN:.0%} from {entry.nominal_ip * 1e6:.4g} uA without mismatch")


# the two cores

def a1_core_text(counts=A1_COUNTS):
    """The core with A1 of commit 8776ae9: A1 holds the top of R1 at VBE of Q1."""
    half = counts.n * counts.m // 2
    lines = [f"* reference core with A1, N {counts.n}, M {counts.m}, written by studies/core_montecarlo.py"]

    # npn units, Q2's halves diode-connected
    lines += core.units("Q1", counts.m, "q1 q1 0 0", core.NPN_UNIT)
    lines += core.units("Q2A", half, "q2a q2a 0 0", core.NPN_UNIT)
    lines += core.units("Q2B", half, "q2b q2b 0 0", core.NPN_UNIT)

    # R1' above the legs
    lines += core.strips("R1S", "top", "middle", counts.r1_shared, counts.strip)
    lines += core.strips("LEGA", "middle", "q2a", counts.leg, counts.strip)
    lines += core.strips("LEGB", "middle", "q2b", counts.leg, counts.strip)
    lines += core.strips("R2", "vref", "mid", counts.r2, counts.strip)
    lines += core.strips("R3", "mid", "0", counts.r3, counts.strip)
    lines += core.strips("RN", "rntop", "0", counts.rn, counts.strip)

    # gate-line copies
    for name, count in counts.ip_line.items():
        lines += core.units(f"IP_{name.upper()}", count, f"{A1_IP_LINE_DRAINS[name]} ipline vdd vdd", core.LINE_UNIT)
    for name, count in counts.in_line.items():
        lines += core.units(f"IN_{name.upper()}", count, f"{core.IN_LINE_DRAINS[name]} inline vdd vdd",
                            core.LINE_UNIT)
    return "\n".join(lines) + "\n"


def write_a1_folder(folder, corner, celsius, mismatch):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core.inc").write_text(a1_core_text())
    (folder / "corner.inc").write_text(core.corner_text(corner, celsius, mismatch))
    for source in (A1_NETLIST, cell.A2_NETLIST):
        if not source.is_file():
            raise StudyError(f"no netlist {source}; run make netlists")
    shutil.copy(A1_NETLIST, folder / "a1.spice")
    shutil.copy(cell.A2_NETLIST, folder / "a2.spice")
    shutil.copy(cell.SPICEINIT, folder / ".spiceinit")
    return folder


def a1_head(title):
    return [
        f"* {title}",
        ".include corner.inc",
        ".include core.inc",
        ".include a1.spice",
        ".include a2.spice",
        "Vdd vdd 0 3.3",
        "Viref iref 0 1",
        "Cvref vref 0 1p",
        "* A1 holds the top of R1 at VBE of Q1 and drives the Ip line",
        "XA1 top q1 ipline a1bias vdd 0 a1",
        "XA2 rntop q1 inline a2bias vdd 0 a2",
        "Ipull ipline 0 0",
    ]


@dataclass
class Core:
    name: str
    label: str
    mp2_units: int

    def write(self, folder, counts, corner, celsius, mismatch):
        if self.name == "a1":
            return write_a1_folder(folder, corner, celsius, mismatch)
        return cell.write_folder(folder, counts, corner, celsius, mismatch=mismatch)

    def head(self, title):
        return a1_head(title) if self.name == "a1" else cell.head(title)


def cores(counts):
    return {"new": Core("new", "self-biased cell", counts.ip_line["mp2"]),
            "a1": Core("a1", "core with A1", A1_COUNTS.ip_line["mp2"])}


# decks

def sample_lines(mp2_units):
    """One pull sweep and its last point as 'seed points vref ip'. The values
    are set to 0 in the constant plot first, so a sweep that fails still
    writes its line."""
    currents = [f"@n.xip_mp2_{index}.nsg13_hv_pmos[ids]" for index in range(1, mp2_units + 1)]
    return [
        f"save all {' '.join(currents)}",
        "let points = 0",
        "let level = 0",
        "let ip = 0",
        cell.PULL_SWEEP,
        "let points = length(v(vref))",
        "let level = v(vref)[points - 1]",
        "let ip = " + " + ".join(f"{current}[points - 1]" for current in currents),
        f'echo "$seed $&points $&level $&ip" >> {RESULT}',
    ]


def deck(head, mp2_units, seeds=None):
    """A deck of one sample without mismatch, or of one sample a seed."""
    lines = [*head, OPTIONS, ".control", "set num_threads=1", NO_TRANSIENT_OP]
    body = sample_lines(mp2_units)
    if seeds is None:
        lines += ["set seed = 0", "destroy all", *body]
    else:
        lines += [f"foreach seed {' '.join(str(seed) for seed in seeds)}", "  setseed $seed", "  mc_source",
                  "  destroy all", *[f"  {line}" for line in body], "end"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_ngspice(folder, name, text):
    """Run one deck in its own folder, one thread, and return its log."""
    folder = pathlib.Path(folder)
    (folder / RESULT).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise StudyError(f"cannot start ngspice: {error}")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    return log, result.returncode


def check_exit(code, failed, folder):
    """ngspice exits 1 after a failed analysis, so 1 passes only where a sample failed."""
    if code != 0 and not (code == 1 and failed):
        raise StudyError(f"{folder}: ngspice exited {code}; see its log")


def run_set(folder, core_entry, counts, corner, celsius, seeds):
    """One run folder: the samples of the seeds, or the sample without mismatch where seeds is None."""
    mismatch = seeds is not None
    core_entry.write(folder, counts, corner, celsius, mismatch)
    title = f"{core_entry.label}, {corner}, {celsius} C, " + (f"seeds {seed_span(seeds)}" if mismatch else
                                                             "without mismatch")
    log, code = run_ngspice(folder, "samples", deck(core_entry.head(title), core_entry.mp2_units, seeds))
    samples = read_samples(folder, seeds if mismatch else [0])
    failed = [sample.seed for sample in samples if sample.points != SWEEP_POINTS]
    check_exit(code, failed, folder)
    screen_log(log, folder, celsius, failed)
    return samples


# report

def table_rows(sets):
    rows = []
    for entry in sets:
        rows.append({
            "core": entry.core,
            "corner": entry.corner,
            "celsius": entry.celsius,
            "seeds": seed_span(entry.seeds),
            "live": len(entry.live),
            "sigma_mv": f"{entry.sigma_mv:.3f}",
            "mean_v": f"{entry.mean_v:.5f}",
            "nominal_ip_ua": f"{entry.nominal_ip * 1e6:.4f}",
            "zero_state": " ".join(str(seed) for seed in entry.zero_state),
            "failed": " ".join(str(seed) for seed in entry.failed),
        })
    return rows


def write_csv(path, rows):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# written by studies/core_montecarlo.py (make core-montecarlo); do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def pooled_line(sets):
    seeds = sorted(seed for entry in sets for seed in entry.seeds)
    live = sum(len(entry.live) for entry in sets)
    sizes = " and ".join(str(size) for size in sorted({len(entry.seeds) for entry in sets}, reverse=True))
    return (f"Pooled sigma: {pooled_sigma(sets):.2f} mV at {POOLED_CELSIUS} C and {CORNER}, seeds "
            f"{seeds[0]}-{seeds[-1]}, {live} live samples in {len(sets)} sets of {sizes} seeds")


def write_doc(path, rows, new_hot, a1_hot):
    lines = [
        "# Whole-core Monte Carlo",
        "",
        "This file is generated by studies/core_montecarlo.py. Run `make core-montecarlo` to repeat the run, and "
        "do not edit the file by hand.",
        "",
        "The self-biased cell with its VCE equaliser is simulated at the sizing's counts, with the drawn A2 and with "
        "the kit's mismatch libraries on every device. Each sample reaches its operating state by the pull on the Ip "
        "line, which is stepped from 1 uA to zero inside one DC analysis, and its VREF is taken at the sweep's last "
        "point. A sample whose Ip at that point is below half of Ip without mismatch is counted in the zero state, "
        "and a sample whose sweep stops early has no operating point. Both kinds are named by seed in the table and "
        "left out of sigma. The work of one sample is bounded by ngspice's iteration counts "
        f"(itl1 {ITL1}, itl2 {ITL2}) and by its own gmin and source stepping, and the transient operating point is "
        "switched off.",
        "",
        "The core with A1, as sized at commit 8776ae9 and with A1's reference netlist, runs the same seeds at 125 C "
        "in the same recorded run. You should read it as a comparison only, because it is not part of the design.",
        "",
        "| Core | Corner | Temperature (C) | Seeds | Live samples | Sigma (mV) | Mean VREF (V) | Ip without "
        "mismatch (uA) | Zero state | No operating point |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    labels = {"new": "self-biased cell", "a1": "core with A1"}
    for row in rows:
        lines.append(f"| {labels[row['core']]} | {row['corner']} | {row['celsius']} | {row['seeds']} | "
                     f"{row['live']} | {row['sigma_mv']} | {row['mean_v']} | {row['nominal_ip_ua']} | "
                     f"{row['zero_state'] or 'none'} | {row['failed'] or 'none'} |")
    lines += [
        "",
        pooled_line(new_hot),
        "",
        f"The core with A1 pools to {pooled_sigma(a1_hot):.2f} mV over the same seeds. A pooled sigma is the root "
        "of the sets' variances weighted by their degrees of freedom.",
        "",
    ]
    pathlib.Path(path).write_text("\n".join(lines))


def check_jobs(jobs):
    if not 1 <= jobs <= MOST_JOBS:
        raise StudyError(f"--jobs {jobs}: run 1 to {MOST_JOBS} ngspice processes at a time")
    return jobs


def study(run_dir, jobs, csv_path, doc_path):
    check_jobs(jobs)
    counts = core.read_counts()
    entries = cores(counts)
    run_dir = pathlib.Path(run_dir)
    plan = [("new", celsius, first) for celsius, first in NEW_SETS] + [("a1", celsius, first)
                                                                      for celsius, first in A1_SETS]
    nominal_points = sorted({(name, celsius) for name, celsius, _ in plan})

    # run every folder, two at a time
    print(f"core_montecarlo: {len(nominal_points) + len(plan)} ngspice runs in {run_dir}, {jobs} at a time")
    with ThreadPoolExecutor(jobs) as pool:
        nominal_runs = {key: pool.submit(run_set, run_dir / f"{key[0]}_{key[1]}c_nominal", entries[key[0]], counts,
                                         CORNER, key[1], None)
                        for key in nominal_points}
        set_runs = []
        for name, celsius, first in plan:
            seeds = list(range(first, first + SET_SIZE))
            folder = run_dir / f"{name}_{celsius}c_seeds_{seed_span(seeds)}"
            set_runs.append((name, celsius, seeds, folder,
                             pool.submit(run_set, folder, entries[name], counts, CORNER, celsius, seeds)))

        nominal_ip = {}
        for key, future in nominal_runs.items():
            nominal = future.result()[0]
            check_nominal(nominal, f"{key[0]} core at {key[1]} C")
            nominal_ip[key] = nominal.ip
            print(f"core_montecarlo: {entries[key[0]].label} without mismatch at {key[1]} C: "
                  f"VREF {nominal.vref:.5f} V, Ip {nominal.ip * 1e6:.4f} uA")

        sets = []
        for name, celsius, seeds, folder, future in set_runs:
            entry = SampleSet(name, CORNER, celsius, seeds, nominal_ip[(name, celsius)], future.result())
            check_set(entry, folder)
            sets.append(entry)
            print(f"core_montecarlo: {entries[name].label}, {celsius} C, seeds {seed_span(seeds)}: "
                  f"sigma {entry.sigma_mv:.3f} mV, mean {entry.mean_v:.5f} V, {len(entry.live)} live, "
                  f"zero state {entry.zero_state or 'none'}, no operating point {entry.failed or 'none'}")

    # pool the hot sets and write the tables
    new_hot = [entry for entry in sets if entry.core == "new" and entry.celsius == POOLED_CELSIUS]
    a1_hot = [entry for entry in sets if entry.core == "a1"]
    print(f"core_montecarlo: {pooled_line(new_hot)}")
    print(f"core_montecarlo: the core with A1 pools to {pooled_sigma(a1_hot):.2f} mV over the same seeds")
    rows = table_rows(sets)
    write_csv(csv_path, rows)
    write_doc(doc_path, rows, new_hot, a1_hot)
    print(f"core_montecarlo: wrote {csv_path} and {doc_path}")
    return sets


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Whole-core Monte Carlo of the self-biased cell and the core "
                                                 "with A1.")
    parser.add_argument("--run-dir", type=pathlib.Path, default=RUN_DIR, help="one subfolder per ngspice run")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"ngspice runs at a time, at most {MOST_JOBS}")
    parser.add_argument("--csv", type=pathlib.Path, default=CSV, help="table of every set")
    parser.add_argument("--doc", type=pathlib.Path, default=DOC, help="generated report")
    arguments = parser.parse_args()
    try:
        study(arguments.run_dir, arguments.jobs, arguments.csv, arguments.doc)
    except (StudyError, core.CoreError) as error:
        print(f"core_montecarlo: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
