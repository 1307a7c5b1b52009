#!/usr/bin/env python3
# Core report tables from the recorded runs

import argparse
import csv
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hbtwcs_reswcs", "ff_hbtbcs_resbcs", "sf_hbtwcs_resbcs", "fs_hbtbcs_reswcs")
TEMPERATURES = ("-40", "27", "125")
DRIFT_TARGET_PPM = 40
SHORT = {corner: corner[:2] for corner in CORNERS}
MARKER = re.compile(r"<!-- table (\w+) -->\n.*?<!-- end -->\n", re.S)


class DocError(RuntimeError):
    pass


def read_rows(path):
    """Data rows of a recorded table, its comment line left out."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DocError(f"no recorded table {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 2:
        raise DocError(f"{path} holds no rows")
    return list(csv.DictReader(lines))


def corner_values(rows):
    values = {}
    for row in rows:
        try:
            values[(row["bench"], row["corner"], row["celsius"], row["figure"])] = float(row["value"])
        except (KeyError, ValueError):
            raise DocError(f"row {row} does not parse")
    return values


def get(values, *key):
    if key not in values:
        raise DocError(f"no figure {' '.join(key)} in the corner table")
    return values[key]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def corners_table(values):
    rows = []
    for corner in CORNERS:
        figure = lambda name: get(values, "sweep", corner, "", name)
        rows.append([corner, f"{figure('vref_27_v'):.4f}", f"{figure('vref_max_v'):.4f}", f"{figure('vref_min_v'):.4f}",
                     f"{figure('vref_drift_ppm'):.1f}", f"{figure('supply_max_ua'):.2f}",
                     f"{figure('iref_27_ua'):.3f}", f"{figure('iref_drift_ppm'):.1f}"])
    return table(["Corner", "VREF at 27 C (V)", "Max (V)", "Min (V)", "Box drift (ppm/C)", "Supply (uA)",
                  "IREF at 27 C (uA)", "IREF drift (ppm/C)"], rows)


def worst_line(values):
    drifts = {corner: get(values, "sweep", corner, "", "vref_drift_ppm") for corner in CORNERS}
    corner = max(drifts, key=drifts.get)
    return f"Worst box drift: {drifts[corner]:.1f} ppm/C at {corner} (make core-tables).\n"


def over_line(values):
    drifts = {corner: get(values, "sweep", corner, "", "vref_drift_ppm") for corner in CORNERS}
    over = [f"{corner} ({drift:.2f} ppm/C)" for corner, drift in drifts.items() if drift > DRIFT_TARGET_PPM]
    shares = [get(values, "sweep", corner, "", "ip_least_share") for corner in CORNERS]
    text = (f"Over the {DRIFT_TARGET_PPM} ppm/C design target: {', '.join(over)}." if over
            else f"Every corner is inside the {DRIFT_TARGET_PPM} ppm/C design target.")
    return text + f" The lowest Ip of every sweep is {min(shares):.3f} to {max(shares):.3f} of its value at 27 C.\n"


def least_line(values):
    margins = [(value, key) for key, value in values.items() if key[0] == "point" and key[3].startswith("margin_")]
    if not margins:
        raise DocError("no margins in the corner table")
    value, (_, corner, celsius, name) = min(margins)
    return f"The least margin of all is {name[7:-2]}, {value:.3f} V at {corner} and {celsius} C.\n"


def vce_table(values):
    rows = []
    for corner in CORNERS:
        point = lambda celsius, name: get(values, "point", corner, celsius, name)
        vce = [f"{min(point(t, 'vce_a_v'), point(t, 'vce_b_v')):.3f}" for t in TEMPERATURES]
        ip = " / ".join(f"{point(t, 'ip_ua'):.3f}" for t in TEMPERATURES)
        inn = " / ".join(f"{point(t, 'in_ua'):.3f}" for t in TEMPERATURES)
        rows.append([corner, *vce, ip, inn])
    return table(["Corner", "VCE of Q2 at −40 C (V)", "27 C (V)", "125 C (V)", "Ip at −40 / 27 / 125 C (uA)",
                  "In at −40 / 27 / 125 C (uA)"], rows)


def margin_table(values):
    groups = []
    for (bench, _, _, name) in values:
        match = re.fullmatch(r"margin_(.+)_v", name)
        if bench == "point" and match and match.group(1) not in groups:
            groups.append(match.group(1))
    if not groups:
        raise DocError("no margins in the corner table")
    rows = []
    for group in groups:
        cells = []
        for celsius in TEMPERATURES:
            least = min(CORNERS, key=lambda corner: get(values, "point", corner, celsius, f"margin_{group}_v"))
            cells.append(f"{get(values, 'point', least, celsius, f'margin_{group}_v'):.3f} ({SHORT[least]})")
        rows.append([group, *cells])
    return table(["Group", "−40 C (V)", "27 C (V)", "125 C (V)"], rows)


def states_table(values):
    rows = []
    for corner in CORNERS[:3]:
        zero = lambda name: get(values, "zero_state", corner, "-40", name)
        rise = lambda name: get(values, "rise", corner, "-40", name)
        rows.append([corner, f"{zero('ip_na'):.3f}", f"{zero('q1_v'):.4f}", f"{zero('ipline_v'):.3f}",
                     f"{rise('ip_na'):.1f}", f"{rise('q1_v'):.4f}", f"{rise('ipline_v'):.3f}"])
    return table(["Corner", "−40 C from the tt 27 C nodeset: Ip (nA)", "V(q1) (V)", "Ip line (V)",
                  "Rising sweep at −40 C: Ip (nA)", "V(q1) (V)", "Ip line (V)"], rows)


def loop_table(path):
    rows = []
    for row in read_rows(path):
        rows.append([row["corner"], row["celsius"], row["dc_gain"], row["peak_gain"], row["fall_khz"],
                     row["ip_line_v"], row["dvbe_mv"], row["q2_vce_v"]])
    return table(["Corner", "T (C)", "DC gain", "Largest", "Falls 3 dB by (kHz)", "Ip line (V)", "ΔVBE (mV)",
                  "VCE of Q2 (V)"], rows)


def a2_loop_rows(path):
    rows = read_rows(path)
    for row in rows:
        try:
            row["pm"], row["gm"] = float(row["phase_margin_deg"]), float(row["gain_margin_db"])
        except (KeyError, ValueError):
            raise DocError(f"row {row} of {path} does not parse")
    return rows


def a2_loop_table(rows):
    cells = []
    for row in rows:
        low, high = float(row["margin_out_low_v"]), float(row["margin_out_high_v"])
        cells.append([row["corner"], row["celsius"].replace("-", "−"), f"{float(row['dc_db']):.1f}",
                      f"{float(row['crossover_khz']):.1f}", f"{row['pm']:.1f}", f"{row['gm']:.1f}",
                      f"{float(row['line_v']):.3f}", f"{float(row['input_error_mv']):.3f}".replace("-", "−"),
                      f"{low:.2f} / {high:.2f}"])
    return table(["Corner", "T (C)", "DC gain (dB)", "Crossover (kHz)", "Phase margin (degrees)", "Gain margin (dB)",
                  "Line (V)", "Input error (mV)", "Inside range, low / high (V)"], cells)


def a2_worst_line(rows):
    worst = min(rows, key=lambda row: row["pm"])
    least_gain = min(rows, key=lambda row: row["gm"])
    return (f"Worst phase margin: {worst['pm']:.1f} degrees ({worst['corner']}, {worst['celsius']} C). "
            f"Least gain margin: {least_gain['gm']:.1f} dB ({least_gain['corner']}, {least_gain['celsius']} C).\n")


def slew_table(path):
    cells = []
    for row in read_rows(path):
        if row["celsius"] == "-40":
            cells.append([row["corner"], row["pull_us"], row["slew_mv_per_us"], row["bias_na"]])
    if not cells:
        raise DocError(f"{path} holds no release at -40 C")
    return table(["Corner", "Pull (us)", "Slew (mV/us)", "Bias copy (nA)"], cells)


def render_opamps(doc, loop, slew):
    rows = a2_loop_rows(loop)
    return fill_marks(doc, {"a2_loop": a2_loop_table(rows), "a2_worst": a2_worst_line(rows),
                            "a2_slew": slew_table(slew)})


def fill_marks(doc, tables):
    text = pathlib.Path(doc).read_text()
    found = set()

    def fill(match):
        name = match.group(1)
        if name not in tables:
            raise DocError(f"{doc} asks for a table {name} that this script does not write")
        found.add(name)
        return f"<!-- table {name} -->\n{tables[name]}<!-- end -->\n"

    text = MARKER.sub(fill, text)
    missing = sorted(set(tables) - found)
    if missing:
        raise DocError(f"{doc} has no place for the tables {', '.join(missing)}")
    return text


def montecarlo_block(path):
    """The set table and the pooled line of the generated Monte Carlo report."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DocError(f"no Monte Carlo report {path}")
    lines = path.read_text().splitlines()
    rows = [line for line in lines if line.startswith("|")]
    pooled = [line for line in lines if line.startswith("Pooled sigma:")]
    if len(rows) < 3 or len(pooled) != 1:
        raise DocError(f"{path} holds no set table or not exactly one line that begins 'Pooled sigma:'")
    return "\n".join(rows) + "\n\n" + pooled[0] + " (make core-montecarlo).\n"


def render(doc, corners, loop, montecarlo):
    values = corner_values(read_rows(corners))
    tables = {"corners": corners_table(values), "worst": worst_line(values), "over": over_line(values), "vce": vce_table(values),
              "margins": margin_table(values), "least": least_line(values), "states": states_table(values), "loop": loop_table(loop),
              "montecarlo": montecarlo_block(montecarlo)}
    return fill_marks(doc, tables)


def main():
    parser = argparse.ArgumentParser(description="Fill the tables of doc/core.md and doc/opamps.md from the recorded runs.")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "core.md"))
    parser.add_argument("--corners", default=str(ROOT / "doc" / "core_corners.csv"))
    parser.add_argument("--loop", default=str(ROOT / "doc" / "core_loop.csv"))
    parser.add_argument("--montecarlo", default=str(ROOT / "doc" / "core_montecarlo.md"))
    parser.add_argument("--opamps", default=str(ROOT / "doc" / "opamps.md"))
    parser.add_argument("--opamps-loop", default=str(ROOT / "doc" / "opamps_loop.csv"))
    parser.add_argument("--opamps-slew", default=str(ROOT / "doc" / "opamps_slew.csv"))
    arguments = parser.parse_args()
    try:
        texts = {arguments.doc: render(arguments.doc, arguments.corners, arguments.loop, arguments.montecarlo),
                 arguments.opamps: render_opamps(arguments.opamps, arguments.opamps_loop, arguments.opamps_slew)}
    except DocError as error:
        print(f"core_doc: {error}")
        return 1
    for path, text in texts.items():
        pathlib.Path(path).write_text(text)
        print(f"core_doc: wrote the tables of {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
