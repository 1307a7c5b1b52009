#!/usr/bin/env python3
# Line regulation and PSRR of the self-biased core

import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import core_montecarlo as study  # noqa: E402
from core_montecarlo import StudyError, cell, core  # noqa: E402

RUN_DIR = study.ROOT / "build" / "core_line"
CORNER = "tt"
CELSIUS = 27
LOW_V = 3.0
HIGH_V = 3.6
NOMINAL_V = 3.3
LINE_STEP_V = 0.01
PSRR_HZ = 1e3

# stretch rows of the specification
STRETCH_LINE_MV = 2.0
STRETCH_PSRR_DB = 50.0

LINE_POINTS = round((HIGH_V - LOW_V) / LINE_STEP_V) + 1
INITIAL = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$")


def read_initial(path):
    """Node voltages that wrnodev wrote as .ic lines, refused when garbled or empty."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"ngspice wrote no node file {path}")
    voltages = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        found = INITIAL.match(line.strip())
        if not found:
            raise StudyError(f"{path}: line {number} is not '.ic v(node) = value': {line!r}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise StudyError(f"{path}: line {number} does not parse: {line!r}")
        if not math.isfinite(value):
            raise StudyError(f"{path}: line {number} holds a value that is not finite: {line!r}")
        voltages[found.group(1)] = value
    if not voltages:
        raise StudyError(f"{path} holds no node voltage")
    return voltages


def nodeset_text(voltages, where):
    lines = [f"* operating state from the pull sweep in {where}"]
    lines += [f".nodeset v({node})={value:.9g}" for node, value in voltages.items()]
    return "\n".join(lines) + "\n"


def read_line(path, nominal_ip):
    """Sweep of VDD, VREF and Ip from wrdata, every point live, from LOW_V to HIGH_V."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"ngspice wrote no line data {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if number == 1:
            if fields != ["v-sweep", "v(vref)", "ip"]:
                raise StudyError(f"{path}: the header is {line!r}, not v-sweep v(vref) ip")
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StudyError(f"{path}: line {number} does not parse: {line!r}")
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path}: line {number} is not three finite values: {line!r}")
        rows.append(values)
    if len(rows) != LINE_POINTS:
        raise StudyError(f"{path}: {len(rows)} points, not the {LINE_POINTS} of {LOW_V:g} to {HIGH_V:g} V")
    if abs(rows[0][0] - LOW_V) > 1e-6 or abs(rows[-1][0] - HIGH_V) > 1e-6:
        raise StudyError(f"{path}: the sweep runs from {rows[0][0]:g} to {rows[-1][0]:g} V, "
                         f"not {LOW_V:g} to {HIGH_V:g} V")
    for supply, _, ip in rows:
        if ip < study.LIVE_SHARE * nominal_ip:
            raise StudyError(f"{path}: Ip is {ip * 1e6:.4g} uA at {supply:g} V, below half of "
                             f"{nominal_ip * 1e6:.4g} uA, so the core left its operating state")
    return rows


def read_psrr(path, nominal_ip):
    """VREF and Ip of the operating point, Ip of the AC run's operating point
    and the gain from VDD to VREF, every Ip live."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"ngspice wrote no result {path}")
    lines = path.read_text().splitlines()
    if len(lines) != 1:
        raise StudyError(f"{path}: {len(lines)} lines, not one")
    fields = lines[0].split()
    try:
        level, ip_op, ip_ac, gain = (float(field) for field in fields)
    except ValueError:
        raise StudyError(f"{path}: not VREF, two Ip and a gain: {lines[0]!r}")
    if not all(math.isfinite(value) for value in (level, ip_op, ip_ac, gain)) or not gain > 0:
        raise StudyError(f"{path}: a value is out of range: {lines[0]!r}")
    for name, ip in (("operating point", ip_op), ("AC run", ip_ac)):
        if ip < study.LIVE_SHARE * nominal_ip:
            raise StudyError(f"{path}: the {name} has Ip {ip * 1e6:.4g} uA, below half of "
                             f"{nominal_ip * 1e6:.4g} uA, so it missed the operating state")
    return level, ip_op, ip_ac, gain


def control(lines):
    return [study.OPTIONS, ".control", "set num_threads=1", study.NO_TRANSIENT_OP, *lines, ".endc", ".end"]


def finish(folder, log, code, celsius):
    study.check_exit(code, [], folder)
    study.screen_log(log, folder, celsius, [])


def pull(folder, counts, supply):
    """The pull sweep at one supply; its last point and the node voltages there."""
    cell.write_folder(folder, counts, CORNER, CELSIUS)
    head = cell.head(f"self-biased cell, pull sweep, {CORNER}, {CELSIUS} C, {supply:g} V", supply)
    body = ["set seed = 0", "destroy all", *study.sample_lines(counts.ip_line["mp2"]), "wrnodev pull.ic"]
    (folder / "pull.ic").unlink(missing_ok=True)
    log, code = study.run_ngspice(folder, "pull", "\n".join(head + control(body)) + "\n")
    finish(folder, log, code, CELSIUS)
    sample = study.read_samples(folder, [0])[0]
    return sample, read_initial(folder / "pull.ic")


def currents(counts):
    return [f"@n.xip_mp2_{index}.nsg13_hv_pmos[ids]" for index in range(1, counts.ip_line["mp2"] + 1)]


def line(folder, counts, voltages, nominal_ip):
    """VREF over the supply sweep from a nodeset taken at LOW_V."""
    cell.write_folder(folder, counts, CORNER, CELSIUS)
    (folder / "start.nodeset").write_text(nodeset_text(voltages, f"{LOW_V:g} V"))
    (folder / "line.data").unlink(missing_ok=True)
    head = cell.head(f"self-biased cell, line, {CORNER}, {CELSIUS} C", LOW_V) + [".include start.nodeset"]
    body = [
        f"save all {' '.join(currents(counts))}",
        f"dc vdd {LOW_V:g} {HIGH_V:g} {LINE_STEP_V:g}",
        f"let ip = {' + '.join(currents(counts))}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "wrdata line.data v(vref) ip",
    ]
    log, code = study.run_ngspice(folder, "line", "\n".join(head + control(body)) + "\n")
    finish(folder, log, code, CELSIUS)
    return read_line(folder / "line.data", nominal_ip)


def psrr(folder, counts, voltages, nominal_ip):
    """The gain from VDD to VREF at PSRR_HZ, from a nodeset taken at NOMINAL_V."""
    cell.write_folder(folder, counts, CORNER, CELSIUS)
    (folder / "start.nodeset").write_text(nodeset_text(voltages, f"{NOMINAL_V:g} V"))
    (folder / "psrr.result").unlink(missing_ok=True)
    head = cell.head(f"self-biased cell, PSRR, {CORNER}, {CELSIUS} C", NOMINAL_V) + [".include start.nodeset"]
    body = [
        "op",
        "let level = v(vref)",
        f"let ipop = {' + '.join(currents(counts))}",
        "alter @vdd[acmag] = 1",
        f"ac lin 1 {PSRR_HZ:g} {PSRR_HZ:g}",
        # read Ip from the instances, which hold the AC run's own operating point
        f"let ipac = {' + '.join(currents(counts))}",
        "let gain = mag(v(vref))",
        "let level = op1.level",
        "let ipop = op1.ipop",
        'echo "$&level $&ipop $&ipac $&gain" >> psrr.result',
    ]
    log, code = study.run_ngspice(folder, "psrr", "\n".join(head + control(body)) + "\n")
    finish(folder, log, code, CELSIUS)
    return read_psrr(folder / "psrr.result", nominal_ip)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description="Line regulation and PSRR of the self-biased core at tt and 27 C.")
    parser.add_argument("--run-dir", type=pathlib.Path, default=RUN_DIR, help="one subfolder per ngspice run")
    arguments = parser.parse_args()
    run_dir = arguments.run_dir
    try:
        counts = core.without_feed(core.read_counts())

        # take the operating state at both supplies
        starts = {}
        for supply in (LOW_V, NOMINAL_V):
            sample, voltages = pull(run_dir / f"pull_{supply:g}v", counts, supply)
            study.check_nominal(sample, f"pull sweep at {supply:g} V")
            starts[supply] = (sample, voltages)
            print(f"core_line: pull sweep at {supply:.1f} V, {CORNER}, {CELSIUS} C: VREF {sample.vref:.6f} V, "
                  f"Ip {sample.ip * 1e6:.4f} uA")
        nominal_ip = starts[NOMINAL_V][0].ip
        if starts[LOW_V][0].ip < study.LIVE_SHARE * nominal_ip:
            raise StudyError(f"the pull sweep at {LOW_V:g} V ends below half of Ip at {NOMINAL_V:g} V")

        # sweep the supply
        rows = line(run_dir / "line", counts, starts[LOW_V][1], nominal_ip)
        change_mv = (rows[-1][1] - rows[0][1]) * 1e3
        slope = change_mv / (HIGH_V - LOW_V)
        least_ip = min(row[2] for row in rows)
        print(f"core_line: line, {CORNER}, {CELSIUS} C, {LOW_V:.1f} to {HIGH_V:.1f} V in {LINE_STEP_V:g} V steps: "
              f"VREF {rows[0][1]:.6f} to {rows[-1][1]:.6f} V, {change_mv:+.3f} mV, {slope:+.3f} mV/V; "
              f"least Ip {least_ip * 1e6:.4f} uA")

        # PSRR at 1 kHz
        level, ip_op, ip_ac, gain = psrr(run_dir / "psrr", counts, starts[NOMINAL_V][1], nominal_ip)
        psrr_db = -20 * math.log10(gain)
        print(f"core_line: PSRR at {PSRR_HZ / 1e3:g} kHz, {CORNER}, {CELSIUS} C, {NOMINAL_V:.1f} V: {psrr_db:.1f} dB "
              f"(gain {gain:.4g}); operating point VREF {level:.6f} V, Ip {ip_op * 1e6:.4f} uA, "
              f"AC run's Ip {ip_ac * 1e6:.4f} uA")

        print(f"core_line: stretch rows: {STRETCH_LINE_MV:g} mV from {LOW_V:.1f} to {HIGH_V:.1f} V "
              f"({'met' if abs(change_mv) <= STRETCH_LINE_MV else 'missed'} at {abs(change_mv):.3f} mV), "
              f"{STRETCH_PSRR_DB:g} dB ({'met' if psrr_db >= STRETCH_PSRR_DB else 'missed'} at {psrr_db:.1f} dB)")
    except (StudyError, core.CoreError) as error:
        print(f"core_line: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
