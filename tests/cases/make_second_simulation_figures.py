# Second simulation case figures, from the sizing's own core deck

import math
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from second_simulation import read_counts  # noqa: E402
from sizing import budgets  # noqa: E402
from sizing.devices import Resistor, core_run, resistor_run  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "second_simulation"
TEMPERATURES = (-40, 27, 125)


def main():
    counts = read_counts(CASE / "sizing.tcl")
    strip = Resistor(float(counts.unit_w), float(counts.unit_l))
    r1 = counts.r1_shared + counts.leg // 2
    weight = {name: counts.weight(name) for name in counts.weights}

    # run the strip and the core at tt
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        print(f"running the strip and the core in {folder}")
        strip = resistor_run(strip, "typ", folder / "rppd")
        core = core_run(counts.n, counts.m, strip, r1, counts.leg, "typ", "typ", folder / "core")

    # work out each figure as the sizing does
    ohms = strip.ohms
    gain_p = weight["a"] * (counts.r2 + counts.r3) / r1
    gain_n = weight["b"] * counts.r3 / counts.rn
    vref = gain_p * core.ptat + gain_n * core.vbe
    inn = core.vbe / (counts.rn * ohms)
    iref = weight["c"] * core.ip + weight["d"] * inn
    rows = []
    for celsius in TEMPERATURES:
        name = f"m{-celsius}" if celsius < 0 else str(celsius)
        rows.append((f"vref_{name}", np.interp(celsius, core.temperatures, vref), "V"))
        for label, current in (("ip", core.ip), ("in", inn), ("iref", iref)):
            rows.append((f"{label}_{name}", np.interp(celsius, core.temperatures, current) * 1e6, "uA"))

    # take the npn terms from the budget at 125 C, the other inputs left at zero
    point = {"gp": gain_p, "gn": gain_n, "celsius": 125, "n": counts.n, "m": counts.m,
             "delta_vbe": core.at("delta_vbe", 125), "a2_mv": 0.0, "core_mirror_pct": 0.0, "a_copy_pct": 0.0,
             "b_copy_pct": 0.0, "copy_p": 0.0, "copy_n": 0.0, "strip_pct": 0.0,
             "strips": {"r1": r1, "r2": counts.r2, "r3": counts.r3, "rn": counts.rn}, "share_p": 0.0, "share_n": 0.0}
    terms = budgets.mismatch_terms(point)
    rows.append(("npn_q1_125", terms["npn Q1"], "mV"))
    rows.append(("npn_q2_125", terms["npn Q2"], "mV"))
    rows.append(("npn_125", math.hypot(terms["npn Q1"], terms["npn Q2"]), "mV"))

    # write the figures
    path = CASE / "figures.csv"
    path.write_text("# Figures of the trial sizing in sizing.tcl at tt, written by "
                    "tests/cases/make_second_simulation_figures.py\nname,value,unit\n"
                    + "".join(f"{name},{value:.9g},{unit}\n" for name, value, unit in rows))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
