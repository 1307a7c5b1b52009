# Leakage study cases, written as recorded tables into tests/cases/leakage

import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "studies"))
import leakage  # noqa: E402

OUTPUT = pathlib.Path(__file__).resolve().parent / "leakage"
CORNERS = list(leakage.core.CORNERS)
HOT = leakage.HOT_C

# drawn core at 125 C: a line rise of 10 + 0.5 (10 - 2) = 14 nA, times 400 kOhm, is 5.6 mV
LEAK_Q2_NA = 10.0
LEAK_Q1_NA = 2.0
VT_MV = 30.0
DVBE_MV = 60.0
A_R23_KOHM = 400.0
STEP_MV = 5.6
UNITS = 128
UNIT_PA = LEAK_Q2_NA / UNITS * 1e3


def base_rows():
    """Attempt 0, the drawn core, and attempt 1, a feed that meets both limits."""
    rows = [leakage.row(0, "", None, "q2_units", UNITS), leakage.row(0, "", None, "q1_units", 16),
            leakage.row(0, "", None, "npn_leaf_um2", 37.13), leakage.row(0, "", None, "pmos_leaf_um2", 230.37),
            leakage.row(0, "", None, "rppd_leaf_um2", 41.91),
            leakage.row(0, "tt", HOT, "step_per_na_mv", STEP_MV / 14)]

    # counts and costs
    for number, feed, area, sigma in ((0, (0, 0, 0, 0), 0, 0), (1, (16, 1, 8, 1), 2898, 0.13)):
        rows += [leakage.row(number, "", None, f"feed_{name}", value) for name, value in zip(leakage.FEED_KEYS, feed)]
        rows += [leakage.row(number, "", None, f"{key}_strips", value)
                 for key, value in zip(leakage.STRIP_KEYS, (20, 13, 48))]
        rows += [leakage.row(number, "", None, "area_um2", area), leakage.row(number, "", None, "sigma_mv", sigma)]

    # each corner
    for corner in CORNERS:
        rows += [leakage.row(0, corner, HOT, "hot_q2_leak_na", LEAK_Q2_NA),
                 leakage.row(0, corner, HOT, "hot_q1_leak_na", LEAK_Q1_NA),
                 leakage.row(0, corner, HOT, "vt_mv", VT_MV), leakage.row(0, corner, HOT, "dvbe_mv", DVBE_MV),
                 leakage.row(0, corner, HOT, "a_r23_kohm", A_R23_KOHM)]
        for celsius in leakage.TABLE_C:
            scale = 1.0 if celsius == HOT else 0.01
            if celsius != HOT:
                rows.append(leakage.row(0, corner, celsius, "q2_leak_na", LEAK_Q2_NA * scale))
            rows += [leakage.row(0, corner, celsius, "q1_leak_na", LEAK_Q1_NA * scale),
                     leakage.row(0, corner, celsius, "unit_leak_pa", UNIT_PA * scale),
                     leakage.row(0, corner, celsius, "unit_bias_v", 0.6),
                     leakage.row(0, corner, celsius, "unit_emitter_na", 8.0)]
        for number, step, drift, feed in ((0, STEP_MV, 35.0, (0, 0)), (1, -0.2, 30.0, (11.2, 1.4))):
            rows += [leakage.row(number, corner, HOT, "vref_on_v", 0.7 + step / 2e3),
                     leakage.row(number, corner, HOT, "vref_off_v", 0.7 - step / 2e3),
                     leakage.row(number, corner, HOT, "step_mv", step),
                     leakage.row(number, corner, HOT, "supply_ua", 9.0),
                     leakage.row(number, corner, HOT, "feed_q2c_na", feed[0]),
                     leakage.row(number, corner, HOT, "feed_q1_na", feed[1]),
                     leakage.row(number, corner, HOT, "q2_leak_na", LEAK_Q2_NA),
                     leakage.row(number, corner, None, "drift_ppm", drift),
                     leakage.row(number, corner, None, "sweep_apart_mv", 0.001)]
            rows += [leakage.row(number, corner, celsius, "vref_v", 0.7) for celsius in leakage.TABLE_C]
            rows += [leakage.row(number, corner, None, f"{kind}_misses", 0) for kind in leakage.MISS_KINDS]
    return rows


def change(rows, attempt, corner, celsius, name, value):
    """The rows with one figure set to value, which is written as given."""
    key = (str(attempt), corner, "" if celsius is None else str(celsius), name)
    found = 0
    for entry in rows:
        if (str(entry["attempt"]), entry["corner"], str(entry["celsius"]), entry["figure"]) == key:
            entry["value"] = value if isinstance(value, str) else f"{value:.6g}"
            found += 1
    assert found == 1, key
    return rows


def write(name, rows):
    path = OUTPUT / f"{name}.csv"
    with open(path, "w", newline="") as handle:
        handle.write("# written by tests/cases/make_leakage_cases.py; core 000000000000; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=leakage.TABLE_FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path}")


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    write("recorded", base_rows())

    # hand comparisons just inside and just past 20 %
    write("units_inside", change(base_rows(), 0, "ss_hbtwcs_reswcs", HOT, "unit_leak_pa", UNIT_PA / 1.19))
    write("units_past", change(base_rows(), 0, "ss_hbtwcs_reswcs", HOT, "unit_leak_pa", UNIT_PA / 1.21))
    write("units_past_low", change(base_rows(), 0, "ff_hbtbcs_resbcs", HOT, "unit_leak_pa", UNIT_PA / 0.79))
    write("step_inside", change(base_rows(), 0, "fs_hbtbcs_reswcs", HOT, "step_mv", STEP_MV * 0.81))
    write("step_past", change(base_rows(), 0, "fs_hbtbcs_reswcs", HOT, "step_mv", STEP_MV * 1.21))

    # limits of the attempts, on and just past
    write("move_on_limit", change(base_rows(), 1, "sf_hbtwcs_resbcs", HOT, "step_mv", -1.0))
    write("move_past_limit", change(base_rows(), 1, "sf_hbtwcs_resbcs", HOT, "step_mv", -1.001))
    write("drift_on_limit", change(base_rows(), 1, "ff_hbtbcs_resbcs", None, "drift_ppm", 40.0))
    write("drift_past_limit", change(base_rows(), 1, "ff_hbtbcs_resbcs", None, "drift_ppm", 40.01))
    write("cells_miss", change(base_rows(), 1, "tt", None, "cells_misses", 1))

    # the worst corner first and last in the table's order
    rows = change(base_rows(), 1, "tt", None, "drift_ppm", 39.0)
    write("worst_first", change(rows, 1, "tt", HOT, "step_mv", -0.9))
    rows = change(base_rows(), 1, "fs_hbtbcs_reswcs", None, "drift_ppm", 39.0)
    write("worst_last", change(rows, 1, "fs_hbtbcs_reswcs", HOT, "step_mv", -0.9))

    # missing and garbled
    write("missing_corner", [entry for entry in base_rows()
                             if not (entry["attempt"] == 1 and entry["corner"] == "sf_hbtwcs_resbcs")])
    write("garbled", change(base_rows(), 1, "tt", HOT, "step_mv", "-0.2x"))
    write("not_finite", change(base_rows(), 1, "tt", None, "drift_ppm", "nan"))
    write("drawn_only", [entry for entry in base_rows() if entry["attempt"] == 0])


if __name__ == "__main__":
    main()
