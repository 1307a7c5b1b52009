import pathlib
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))

from sizing import design  # noqa: E402
from sizing.boxmethod import SweepError, drift_ppm  # noqa: E402
from sizing.devices import Resistor, core_run, slope_mv_per_c, sweep_lines, temperature_grid  # noqa: E402


# box method sweeps

BENCH = [float(temperature) for temperature in range(-40, 126)]


def bowl(temperatures):
    """0.7 V at 27 C, falling by 0.2 uV/C2 either side."""
    return [0.7 - 2e-7 * (temperature - 27) ** 2 for temperature in temperatures]


def bench_with(drop=(), add=(), replace=None):
    temperatures = [temperature for temperature in BENCH if temperature not in drop] + list(add)
    if replace:
        temperatures = [replace.get(temperature, temperature) for temperature in temperatures]
    return temperatures, bowl(temperatures)


def with_value(temperature, value):
    values = bowl(BENCH)
    values[BENCH.index(temperature)] = value
    return BENCH, values


def with_temperature(index, temperature):
    temperatures = list(BENCH)
    temperatures[index] = temperature
    return temperatures, bowl(BENCH)


def garbled(index, entry):
    values = bowl(BENCH)
    values[index] = entry
    return BENCH, values


def test_box_method_against_hand_value():
    # max 0.7 V at 27 C, min at 125 C: 0.7 - 2e-7 x 98^2 = 0.7 - 1.9208e-3
    # (1.9208e-3) / (0.7 x 165) x 1e6 = 1.9208e-3 / 115.5 x 1e6 = 16.6303 ppm/C
    drift = drift_ppm(*bench_with())
    print(f"bowl over the bench grid: {drift:.4f} ppm/C")
    assert len(BENCH) == 166
    assert drift == pytest.approx(16.6303, abs=1e-4)


# each rule just past its limit, then its accepted neighbour
RULES = {
    "165 points": (bench_with(drop=[50.0]), bench_with(), "165 points, fewer than the 166"),
    "ends at 124 C": (bench_with(drop=[125.0], add=[26.5]), bench_with(), "does not reach 125 C"),
    "ends 2e-6 C short of 125 C": (bench_with(replace={125.0: 125 - 2e-6}),
                                   bench_with(replace={125.0: 125 - 0.5e-6}), "does not reach 125 C"),
    "starts at -39 C": (bench_with(drop=[-40.0], add=[26.5]), bench_with(), "does not reach -40 C"),
    "point at 126 C": (bench_with(add=[126.0]), bench_with(), "point at 126 C, outside -40 C to 125 C"),
    "point at -41 C": (bench_with(add=[-41.0]), bench_with(), "point at -41 C, outside"),
    "point 2e-6 C past 125 C": (bench_with(replace={125.0: 125 + 2e-6}),
                                bench_with(replace={125.0: 125 + 0.5e-6}), "point at 125.000002 C, outside"),
    "60 C repeated": (bench_with(add=[60.0]), bench_with(), "repeats 60 C"),
    "60 C repeated within 1e-6 C": (bench_with(add=[60 + 0.5e-6]), bench_with(add=[60 + 2e-6]), "repeats 60 C"),
    "27 C repeated": (bench_with(add=[27.0]), bench_with(), "repeats 27 C"),
    "27 C missing": (bench_with(drop=[27.0], add=[26.5]), bench_with(), "0 points at 27 C, not exactly one"),
    "27 C off by 2e-6 C": (bench_with(replace={27.0: 27 + 2e-6}), bench_with(replace={27.0: 27 + 0.5e-6}),
                           "0 points at 27 C"),
    "values one shorter": ((BENCH, bowl(BENCH)[:-1]), bench_with(), "166 temperatures and 165 values"),
    "values one longer": ((BENCH, bowl(BENCH) + [0.7]), bench_with(), "166 temperatures and 167 values"),
    "empty": (([], []), bench_with(), "sweep is empty"),
    "NaN value": (with_value(90.0, math.nan), bench_with(), "value 130 is nan, not a finite number"),
    "inf value": (with_value(-40.0, math.inf), bench_with(), "value 0 is inf, not a finite number"),
    "-inf value": (with_value(125.0, -math.inf), bench_with(), "value 165 is -inf, not a finite number"),
    "NaN temperature": (with_temperature(10, math.nan), bench_with(), "temperature 10 is nan"),
    "inf temperature": (with_temperature(165, math.inf), bench_with(), "temperature 165 is inf"),
    "None value": (garbled(5, None), bench_with(), "garbled sweep: values entry 5 is None"),
    "word value": (garbled(5, "high"), garbled(5, "0.7"), "garbled sweep: values entry 5 is 'high'"),
    "nested value": (garbled(5, [0.7]), garbled(5, np.float64(0.7)), r"garbled sweep: values entry 5 is \[0.7\]"),
    "bool value": (garbled(5, True), garbled(5, 1), "garbled sweep: values entry 5 is True"),
    "complex value": (garbled(5, 0.7 + 0j), garbled(5, 0.7), "garbled sweep: values entry 5"),
    "word temperature": ((["cold"] + BENCH[1:], bowl(BENCH)), bench_with(), "temperatures entry 0 is 'cold'"),
    "2-D values": ((np.array(BENCH), np.array(bowl(BENCH)).reshape(-1, 1)), bench_with(), "2-D array"),
    "values as one string": ((BENCH, "0.7"), bench_with(), "values are a str"),
    "zero at 27 C": (with_value(27.0, 0.0), with_value(27.0, 1e-9), "value at 27 C is zero"),
}


@pytest.mark.parametrize("refused,accepted,message", RULES.values(), ids=RULES.keys())
def test_sweep_rule_refuses_just_past_its_limit(refused, accepted, message):
    with pytest.raises(SweepError, match=message) as caught:
        drift_ppm(*refused)
    print(f"refused: {caught.value}")
    drift = drift_ppm(*accepted)
    print(f"neighbour accepted: {drift:.4f} ppm/C")
    assert math.isfinite(drift)


def test_sweep_error_is_a_value_error():
    assert issubclass(SweepError, ValueError)


def test_lists_tuples_and_arrays_agree():
    temperatures, values = bench_with()
    expected = drift_ppm(temperatures, values)
    kinds = {"tuple": tuple, "float array": np.array, "object array": lambda column: np.array(column, dtype=object)}
    for name, kind in kinds.items():
        print(f"as {name}")
        assert drift_ppm(kind(temperatures), kind(values)) == pytest.approx(expected, rel=1e-12)

    # float32 holds 0.7 V to about 0.03 uV, so compare to 1e-4
    print("as float32 array, integer temperatures")
    single = drift_ppm(np.arange(-40, 126), np.array(values, dtype=np.float32))
    assert single == pytest.approx(expected, rel=1e-4)


def test_bool_array_is_refused():
    with pytest.raises(SweepError, match="garbled sweep: values entry 0 is"):
        drift_ppm(np.array(BENCH), np.ones(166, dtype=bool))


# extremes at the ends of the sweep in every order

def unequal(greatest_at, least_at):
    temperatures = list(BENCH)
    values = [0.7 + 0.5e-3 * math.sin(temperature / 7) for temperature in temperatures]
    values[temperatures.index(greatest_at)] = 0.702
    values[temperatures.index(least_at)] = 0.695
    values[temperatures.index(27.0)] = 0.700
    return temperatures, values


def orders(temperatures, values, first, last):
    """Ascending, descending and shuffled, with first and last at the ends."""
    pairs = sorted(zip(temperatures, values))
    ends = [pair for pair in pairs if pair[0] in (first, last)]
    middle = [pair for pair in pairs if pair[0] not in (first, last)]
    np.random.default_rng(165).shuffle(middle)
    shuffled = [pair for pair in ends if pair[0] == first] + middle + [pair for pair in ends if pair[0] == last]
    return {"ascending": pairs, "descending": pairs[::-1], "shuffled": shuffled}


@pytest.mark.parametrize("greatest_at,least_at", [(-40.0, 125.0), (125.0, -40.0)])
def test_order_does_not_change_the_drift(greatest_at, least_at):
    # (0.702 - 0.695) / (0.700 x 165) x 1e6 = 60.606 ppm/C
    temperatures, values = unequal(greatest_at, least_at)
    for name, pairs in orders(temperatures, values, greatest_at, least_at).items():
        ordered_temperatures, ordered_values = zip(*pairs)
        assert {ordered_values[0], ordered_values[-1]} == {0.702, 0.695}
        drift = drift_ppm(list(ordered_temperatures), list(ordered_values))
        print(f"{name}, greatest at {greatest_at:g} C: {drift:.4f} ppm/C")
        assert drift == pytest.approx(0.007 / (0.700 * 165) * 1e6, rel=1e-12)


# the sizing's own sweeps

def test_sizing_sweeps_are_the_bench_grid():
    grid = temperature_grid()
    print(f"grid of {len(grid)} points from {grid[0]:g} to {grid[-1]:g} C")
    assert list(grid) == BENCH
    assert drift_ppm(grid, np.full(len(grid), 0.7)) == 0.0
    lines = sweep_lines(["v(a)"], "probe")
    assert [line for line in lines if line.startswith("dc temp")] == [
        "dc temp 27 27 1", "dc temp 26 -40 -1", "dc temp 28 125 1"]


# worst drift over cores, in both orders

class FakeCore:
    def __init__(self, slope):
        self.temperatures = np.array(BENCH)
        self.vbe = 0.6 + slope * (self.temperatures - 27)
        self.ptat = np.zeros(len(BENCH))


def test_worst_drift_is_the_larger_either_way():
    flat, steep = FakeCore(-1e-5), FakeCore(-1e-4)
    expected = drift_ppm(steep.temperatures, steep.vbe)
    # 1e-4 x 165 / (0.6 x 165) x 1e6
    assert expected == pytest.approx(166.667, abs=1e-3)
    assert design.worst_drift([flat, steep], 0.0) == pytest.approx(expected)
    assert design.worst_drift([steep, flat], 0.0) == pytest.approx(expected)


# first-order drift over the HBT corners

def test_first_order_drift_near_31_ppm():
    drifts = design.first_order_drift([(-40, 0.757), (42.5, 0.643), (125, 0.522)], 194e-6, (1.26, 0.74))
    print("first-order drift tt, bcs, wcs:", [round(value, 1) for value in drifts])
    assert max(drifts) == pytest.approx(31, abs=1.5)
    assert drifts[0] < max(drifts)


# VBE slope with Q1 at the PTAT current and at a fixed 1 uA

def test_vbe_slope_tells_the_bias_modes_apart(tmp_path):
    unit = Resistor(0.5, 20)
    core = core_run(8, 1, unit, 6, 2, "typ", "typ", tmp_path)
    ptat = slope_mv_per_c(core.temperatures, core.vbe)
    fixed = slope_mv_per_c(core.temperatures, core.vbe_fixed)
    print(f"Ip(27 C) {core.at('ip', 27) * 1e6:.3f} uA, VBE slope at Ip {ptat:.3f}, at 1 uA {fixed:.3f} mV/C")
    assert core.at("ip", 27) == pytest.approx(0.9e-6, rel=0.06)
    assert ptat == pytest.approx(-1.34, abs=0.03)
    assert fixed == pytest.approx(-1.42, abs=0.03)


# solver refusals

def test_vref_above_the_bandgap_is_refused():
    core = FakeCore(-1.4e-3)
    core.ptat = 0.0535 * (core.temperatures + 273.15) / 300.15
    core.at = lambda name, temperature: float(np.interp(temperature, core.temperatures, getattr(core, name)))
    with pytest.raises(design.SizingError, match="not below the extrapolated bandgap"):
        design.solve_weights([core], 1.3, core)


def test_n_below_two_is_refused(tmp_path):
    with pytest.raises(ValueError, match="N of 2 or more"):
        core_run(1, 2, Resistor(0.5, 20), 5, 2, "typ", "typ", tmp_path)
    result = subprocess.run([sys.executable, "-m", "sizing", "--n", "1", "--run-dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "N must be 2 or more" in result.stderr


# split core: Q2 in two halves under R1' and a leg each

def test_split_core_holds_every_unit_on_its_own_line():
    from sizing.devices import core_lines

    lines = core_lines(8, 16, Resistor(0.5, 20), 6, 2)
    counts = {prefix: sum(1 for line in lines if line.startswith(prefix))
              for prefix in ("XQ1_", "XQ2A_", "XQ2B_", "XR1S_", "XLEGA_", "XLEGB_")}
    print(counts)
    assert counts == {"XQ1_": 16, "XQ2A_": 64, "XQ2B_": 64, "XR1S_": 5, "XLEGA_": 2, "XLEGB_": 2}
    assert not any(" m=" in line.lower() for line in lines)
    assert all(line.endswith("Nx=1") for line in lines if line.startswith("XQ"))

    # Q1 diode-connected, Q2's bases on Q1 and its emitters on their own legs
    def terminals(prefix):
        return {tuple(line.split()[1:5]) for line in lines if line.startswith(prefix)}

    assert terminals("XQ1_") == {("a", "a", "0", "0")}
    assert terminals("XQ2A_") == {("q2c", "a", "q2ea", "0")}
    assert terminals("XQ2B_") == {("q2c", "a", "q2eb", "0")}

    # follow each strip chain from end to end
    def ends(prefix):
        chain = [line.split() for line in lines if line.startswith(prefix)]
        assert all(chain[index][2] == chain[index + 1][1] for index in range(len(chain) - 1))
        return chain[0][1], chain[-1][2]

    assert ends("XLEGA_") == ("q2ea", "mid")
    assert ends("XLEGB_") == ("q2eb", "mid")
    assert ends("XR1S_") == ("r1top", "0")

    # the follower holds q2c at a through Vip, and the mirror feeds Ip into a
    assert "Efollow hold 0 a 0 1" in lines
    assert "Vip hold q2c 0" in lines
    assert "Vie mid r1top 0" in lines
    assert "Hsense mirror 0 Vip 1e6" in lines
    assert "Gmirror 0 a mirror 0 1e-6" in lines


@pytest.mark.parametrize("n,m,r1,leg,message", [
    (7, 1, 6, 2, "cannot be split into two equal halves"),
    (8, 16, 6, 3, "even number of strips"),
    (8, 16, 6, 0, "even number of strips"),
    (8, 16, 1, 2, "leaves no shared R1'"),
    (8, 0, 6, 2, "M of 1 or more"),
])
def test_split_core_refuses_what_it_cannot_build(n, m, r1, leg, message):
    from sizing.devices import core_lines

    with pytest.raises(ValueError, match=message):
        core_lines(n, m, Resistor(0.5, 20), r1, leg)


def test_ptat_is_ip_times_r1(tmp_path):
    from sizing.devices import resistor_run

    # R1 of 6 strips from a strip run at the same corner, against dVBE x Ip / IE from the core
    strip = resistor_run(Resistor(0.5, 20), "typ", tmp_path / "strip")
    core = core_run(8, 2, strip, 6, 2, "typ", "typ", tmp_path / "core")
    hand = core.ip * 6 * strip.ohms
    for temperature in (-40, 27, 125):
        index = list(core.temperatures).index(temperature)
        print(f"{temperature} C: ptat {core.ptat[index] * 1e3:.4f} mV, Ip R1 {hand[index] * 1e3:.4f} mV, "
              f"dVBE {core.delta_vbe[index] * 1e3:.4f} mV")
    assert np.max(np.abs(core.ptat / hand - 1)) < 1e-4

    # Ip is Q2's collector current, a little below its emitter current in R1 at 27 C
    assert 0.99 < core.at("ptat", 27) / core.at("delta_vbe", 27) < 1.0


def test_split_core_gives_the_ip_of_an_unsplit_one(tmp_path):
    from sizing.devices import split_run

    temperatures, split, unsplit = split_run(8, 2, Resistor(0.5, 20), 6, 2, tmp_path)
    difference = np.max(np.abs(split / unsplit - 1))
    print(f"Ip at 27 C {split[list(temperatures).index(27)] * 1e6:.4f} uA, largest difference {difference:.2e}")
    assert difference < 0.002
    assert 0.8e-6 < split[list(temperatures).index(27)] < 1.0e-6


# one cap_cmim plate and the supply sum against hand values

def test_plate_capacitance_against_hand_value(tmp_path):
    from sizing.montecarlo import plate_capacitance

    # 1.5 fF/um2 over 8 x 8 um and 40 aF/um over the 32 um edge: 96 + 1.28 = 97.28 fF
    farad = plate_capacitance(tmp_path) * 1e-12
    print(f"plate {farad * 1e15:.3f} fF")
    assert farad == pytest.approx(97.28e-15, rel=0.02)


def test_supply_current_against_hand_value():
    choice = design.Choice(6, 2, 20, 13, 29, 2, 3, 2, 1)
    # copies of Ip: MP1 and MP2 2, a 1, c 1 and A2 with its bias copy 1.2; of In: MP3 1, b 1.5, d 0.5
    expected = (2 + 1 + 1 + 1.2) * 0.9e-6 + (1 + 1.5 + 0.5) * 2.0e-6 + 0.01e-6
    assert design.supply_current(choice, 0.9e-6, 2.0e-6, 1.2) == pytest.approx(expected, rel=1e-12)

    # A2's share is left out only where it is the same for every choice
    without = (2 + 1 + 1) * 0.9e-6 + (1 + 1.5 + 0.5) * 2.0e-6 + 0.01e-6
    assert design.supply_current(choice, 0.9e-6, 2.0e-6) == pytest.approx(without, rel=1e-12)


# ngspice results that cannot be read

def test_missing_or_garbled_raw_file_fails(tmp_path):
    from sizing.ngspice import SimulationError, read_sweep

    with pytest.raises(SimulationError, match="no raw file"):
        read_sweep(tmp_path / "none.raw", "temp-sweep", ["v(a)"])
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nthis is not a raw file\n")
    with pytest.raises(SimulationError, match="has no trace temp-sweep"):
        read_sweep(garbled, "temp-sweep", ["v(a)"])


def test_failed_ngspice_run_fails(tmp_path):
    from sizing.ngspice import SimulationError, run

    with pytest.raises(SimulationError, match="ngspice failed"):
        run("* a deck with an unknown model\nX1 a 0 nokit_device\n.op\n.end\n", tmp_path, "broken")


# the drawn A2 as the sizing reads it

DRAWN_A2 = pathlib.Path(__file__).parent / "cases" / "montecarlo_sizing" / "opamp_xschem.spice"


def test_drawn_a2_counts_and_units():
    from sizing.__main__ import read_drawn

    drawn = read_drawn("a2", DRAWN_A2)
    print(f"drawn a2: {drawn.groups}")
    assert (drawn.pair, drawn.fold) == (2, 3)
    # MNS 2, MNB 5, MNT 1, MNFA and MNFB 3 each, MNCA and MNCB; MPD, MPT, MPA and MPB 2 each; MPLA and MPLB
    assert drawn.units() == {"nmos 4/20": 16, "pmos 16/4": 6, "pmos 4/20": 2}


def test_drawn_op_amp_refusals(tmp_path):
    from sizing.__main__ import read_a2, read_drawn

    text = DRAWN_A2.read_text()
    mixed = tmp_path / "mixed.spice"
    mixed.write_text(text.replace("XMNB_1 vbn vbn vss vss sg13_hv_nmos w=4u l=20u",
                                  "XMNB_1 vbn vbn vss vss sg13_hv_nmos w=4u l=10u", 1))
    with pytest.raises(design.SizingError, match="mixes unit sizes"):
        read_drawn("a2", mixed)
    resistor = tmp_path / "resistor.spice"
    resistor.write_text(text.replace(".ends", "XR1 vbn vss vss rppd w=0.5e-6 l=20e-6\n.ends", 1))
    with pytest.raises(design.SizingError, match="not a unit of the kit's hv MOS"):
        read_drawn("a2", resistor)
    with pytest.raises(design.SizingError, match="run make netlists"):
        read_a2(tmp_path / "none")


# M, Q2's halves and the whole-core table, refused before any run

@pytest.mark.parametrize("arguments,message", [
    (["--m", "26"], "M must be one of 12, 14, 16, 18, 20, 22, 24, not 26"),
    (["--m", "15"], "M must be one of"),
    (["--n", "10", "--m", "20"], "N M / 2 = 100 units in each Q2 half, more than 99"),
    (["--whole-core", "tests/cases/whole_core/missing.csv"], "cannot read the whole-core table"),
    (["--whole-core", "tests/cases/whole_core/no_27.csv"], "no set of the self-biased cell at tt and 27 C"),
    (["--whole-core", "tests/cases/whole_core/word_sigma.csv"], "does not parse"),
])
def test_sizing_refuses_before_running(tmp_path, arguments, message):
    result = subprocess.run([sys.executable, "-m", "sizing", "--run-dir", str(tmp_path / "run"), *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "run").exists()


# errors of the copies against MP2 and MP3

def test_copy_errors_by_hand():
    from sizing.__main__ import copy_errors
    from sizing.montecarlo import Spread

    # MP2 1 % strong makes MP1 1 / 1.01 of it; the a copy 1 % strong as well matches MP2
    ip_line = {"MP2": Spread("MP2", 125.0, "%", [1.0, 0.0, -1.0]), "a": Spread("a", 125.0, "%", [1.0, 2.0, 0.0])}
    in_line = {"b": Spread("b", 125.0, "%", [0.5, -0.5, 0.0])}
    core, output, copy_b = copy_errors([ip_line, ip_line], [in_line, in_line])
    print(core, output, copy_b)
    assert len(core) == len(output) == len(copy_b) == 2
    assert core[1] == pytest.approx([(1 / 1.01 - 1) * 100, 0.0, (1 / 0.99 - 1) * 100])
    assert output[0] == pytest.approx([0.0, 2.0, (1 / 0.99 - 1) * 100])
    assert copy_b[0] == [0.5, -0.5, 0.0]


# the whole-core table against this sizing's counts

def test_whole_core_table_of_other_counts_is_named(monkeypatch):
    from types import SimpleNamespace

    import sizing.__main__ as sizing_main
    from sizing import budgets

    whole = budgets.read_whole_core(pathlib.Path(__file__).parent / "cases" / "whole_core" / "good.csv",
                                    (-40, 27, 125))
    ips = {-40: 0.6886e-6, 27: 0.8874e-6, 125: 1.1876e-6}
    study = SimpleNamespace(typical=SimpleNamespace(at=lambda name, temperature: ips[temperature]))
    committed = sizing_main.COMMITTED_TCL.read_text()
    monkeypatch.setattr(sizing_main, "tcl_dict", lambda study: committed)
    assert sizing_main.whole_core_misfits(study, whole) == []

    # another dict, and an Ip 2.1 % away at 27 C
    monkeypatch.setattr(sizing_main, "tcl_dict", lambda study: committed.replace("m 16", "m 20"))
    ips[27] = 0.8874e-6 * 1.021
    misfits = sizing_main.whole_core_misfits(study, whole)
    print(misfits)
    assert len(misfits) == 2
    assert "differs from sizing/ferntile_sizing.tcl" in misfits[0]
    assert "at 27 C is 0.8874 uA, more than 2% from" in misfits[1]


@pytest.mark.parametrize("compared,verdict", [(True, "meets the target"),
                                              (False, "not judged, the whole core is not compared")])
def test_sigma_is_judged_only_against_a_compared_whole_core(compared, verdict):
    from types import SimpleNamespace

    import sizing.__main__ as sizing_main

    report = sizing_main.Report()
    worst = sizing_main.Worst(("tt at 125 C", 9.0), ("tt", 30.0), ("tt", 150.0), True)
    limits = SimpleNamespace(idd=25, mismatch=8, drift=50, area=30000, iref_drift=200)
    sizing_main.report_budgets(report, worst, ("125 C", 6.3, compared), 20000.0, limits)
    row = next(line for line in report.lines if line.startswith("| sigma(VREF)"))
    print(row)
    assert row.endswith(f"| {verdict} |")
