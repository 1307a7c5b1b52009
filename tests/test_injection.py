# Injection bench against the budget's closed forms

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import cell  # noqa: E402
import core  # noqa: E402
import corners  # noqa: E402
import injection  # noqa: E402
from sizing import budgets  # noqa: E402

CASE = CASES / "injection"
SCRIPT = ROOT / "benches" / "injection.py"
RECORDED = ROOT / "doc" / "injection.csv"
KIT = {"PDK": "ihp-sg13g2", "PDK_ROOT": "/opt/pdk", "OMP_NUM_THREADS": "1"}

# the tt point at 27 C of one bench run, for tables made up here
POINT = {"ip_ua": 0.888108481, "in_ua": 1.19110897, "delta_vbe_mv": 54.9439828, "vbe_q1_mv": 588.732788,
         "nf": 1.018, "strip_kohm": 10.2964031}


@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    for name, value in KIT.items():
        monkeypatch.setenv(name, value)


@pytest.fixture(scope="module")
def counts():
    return core.without_feed(core.read_counts())


@pytest.fixture(scope="module")
def core_stamp(counts):
    return corners.stamp(core.core_text(counts), corners.bench_netlist(cell.A2_NETLIST.read_text()))


def made_up_rows(counts, temperatures=core.TEMPERATURES, factors=None, skip=()):
    """A table whose bench figures are the closed forms times a factor each."""
    rows = []
    for celsius in temperatures:
        values = dict(POINT, celsius=celsius)
        forms = budgets.injection_gains(injection.budget_point(values, counts))
        for name in injection.NAMES:
            if (celsius, name) in skip:
                continue
            closed, unit = forms[name]
            bench = closed * (factors or {}).get(name, 1.0)
            rows.append({"corner": "tt", "celsius": str(celsius), "injection": name, "unit": unit,
                         "bench": repr(bench), "slope_plus": repr(bench), "slope_minus": repr(bench),
                         "closed_form": repr(closed), "difference_pct": "0",
                         **{field: repr(POINT[field]) for field in injection.POINT_FIELDS}})
    return rows


def case_table(tmp_path, name, core_stamp):
    """A case table with the current core's stamp in its first line."""
    path = tmp_path / name
    path.write_text((CASE / name).read_text().replace("STAMP", core_stamp))
    return path


# recorded run against the closed forms

@pytest.mark.parametrize("celsius", core.TEMPERATURES)
def test_recorded_gains_agree(celsius, counts, core_stamp):
    rows = [row for row in injection.read_table(RECORDED, core_stamp) if int(row["celsius"]) == celsius]
    injection.print_rows(rows)
    misses = injection.judge(rows, counts, (celsius,))
    print(misses)
    assert not misses


def test_recorded_table_holds_every_temperature(counts, core_stamp):
    assert injection.judge(injection.read_table(RECORDED, core_stamp), counts, core.TEMPERATURES) == []


def test_recorded_check_exits_zero():
    result = subprocess.run([sys.executable, str(SCRIPT), "--check", str(RECORDED)], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == injection.PASS


def test_live_run_at_27(tmp_path, counts, core_stamp):
    table = tmp_path / "injection.csv"
    result = subprocess.run([sys.executable, str(SCRIPT), "--temperatures", "27", "--run-dir", str(tmp_path / "run"),
                             "--table", str(table), "--jobs", "1"], cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    print(result.stdout, result.stderr)
    assert result.returncode == injection.PASS
    rows = injection.read_table(table, core_stamp)
    assert injection.judge(rows, counts, (27,)) == []
    assert {row["injection"] for row in rows} == set(injection.NAMES)


# limits of the judgement

def test_made_up_table_passes(counts):
    assert injection.judge(made_up_rows(counts), counts, core.TEMPERATURES) == []


@pytest.mark.parametrize("factor, misses", [(1.03, 1), (1 / 1.03, 1), (1.0199, 0), (1 / 1.0199, 0), (-1.0, 1)])
def test_one_gain_off(factor, misses, counts):
    found = injection.judge(made_up_rows(counts, factors={"r1_shared": factor}), counts, core.TEMPERATURES)
    print(found)
    assert len(found) == misses * len(core.TEMPERATURES)
    assert all("r1_shared" in text for text in found)


@pytest.mark.parametrize("factor", [1.03, 1 / 1.03, -1.0])
def test_budget_gain_off(factor, counts):
    def off(point):
        forms = budgets.injection_gains(point)
        return dict(forms, mp2=(forms["mp2"][0] * factor, forms["mp2"][1]))

    found = injection.judge(made_up_rows(counts), counts, core.TEMPERATURES, closed_forms=off)
    print(found)
    assert len(found) == len(core.TEMPERATURES)
    assert all(text.startswith("mp2 ") for text in found)


def test_missing_temperature_fails(counts):
    found = injection.judge(made_up_rows(counts, temperatures=(-40, 27)), counts, core.TEMPERATURES)
    print(found)
    assert found == [f"125 C: no bench figure for {', '.join(injection.NAMES)}"]


def test_missing_injection_fails(counts):
    found = injection.judge(made_up_rows(counts, skip={(125, "leg_b")}), counts, core.TEMPERATURES)
    assert found == ["125 C: no bench figure for leg_b"]


def test_temperature_not_asked_for_fails(counts):
    found = injection.judge(made_up_rows(counts), counts, (27,))
    assert found == ["the table holds -40, 125 C, not asked for"]


def test_unit_must_match(counts):
    rows = made_up_rows(counts, temperatures=(27,))
    rows[0]["unit"] = "nA"
    found = injection.judge(rows, counts, (27,))
    assert len(found) == 1 and "per nA" in found[0]


@pytest.mark.parametrize("plus, minus, agree", [
    (1.0, 1.0099, True), (1.0099, 1.0, True), (1.0, 1.0101, False), (1.0101, 1.0, False),
    (-1.0, -1.0099, True), (-1.0, -1.0101, False), (1.0, -1.0, False), (0.0, 0.0, False)])
def test_slopes_linear(plus, minus, agree):
    assert injection.linear(plus, minus) is agree


def test_bent_slopes_fail(counts):
    rows = made_up_rows(counts, temperatures=(27,))
    rows[0]["slope_plus"] = repr(float(rows[0]["slope_minus"]) * 1.02)
    found = injection.judge(rows, counts, (27,))
    assert len(found) == 1 and "slopes" in found[0]


def test_zero_closed_form_refused():
    with pytest.raises(injection.BenchError):
        injection.difference(1.0, 0.0)


# recorded tables that cannot be judged

@pytest.mark.parametrize("name", ["garbled.csv", "short_row.csv", "not_finite.csv", "columns.csv", "no_stamp.csv",
                                  "no_rows.csv", "empty.csv", "negative_ip.csv", "unknown.csv", "twice.csv",
                                  "corner.csv"])
def test_table_refused(name, tmp_path, counts, core_stamp):
    path = case_table(tmp_path, name, core_stamp)
    with pytest.raises((injection.BenchError, budgets.BudgetError)):
        injection.judge(injection.read_table(path, core_stamp), counts, (27,))


def test_missing_table_refused(tmp_path, core_stamp):
    with pytest.raises(injection.BenchError):
        injection.read_table(tmp_path / "none.csv", core_stamp)


def test_table_of_another_core_refused():
    with pytest.raises(injection.BenchError, match="not from this core"):
        injection.read_table(RECORDED, "0" * 12)


@pytest.mark.parametrize("name", ["garbled.csv", "empty.csv", "none.csv"])
def test_script_cannot_check(name, tmp_path, core_stamp):
    path = case_table(tmp_path, name, core_stamp) if (CASE / name).exists() else tmp_path / name
    result = subprocess.run([sys.executable, str(SCRIPT), "--check", str(path)], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == injection.UNCHECKABLE
    assert "cannot check" in result.stdout


def test_script_fails_on_a_gain_off(tmp_path, counts, core_stamp):
    path = tmp_path / "off.csv"
    injection.write_table(path, made_up_rows(counts, factors={"copy_b": 1.03}), "tests", core_stamp)
    result = subprocess.run([sys.executable, str(SCRIPT), "--check", str(path)], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == injection.FAIL
    assert "copy_b at 27 C" in result.stdout


@pytest.mark.parametrize("text", ["27,27", "26", "hot", ""])
def test_temperatures_refused(text):
    with pytest.raises(injection.BenchError):
        injection.parse_temperatures(text)


# kit model

def test_emission_from_the_kit():
    nf, tnf, tnom = injection.read_emission()
    print(nf, tnf, tnom)
    assert 1 <= nf <= injection.LARGEST_NF and tnom == 27


def test_emission_of_the_named_device_only():
    emission = injection.read_emission(CASE / "hbt_order.lib")
    assert emission == (1.02, 0.0001, 27.0)
    assert injection.emission_at(emission, 127) == pytest.approx(1.02 * 1.01)
    assert injection.emission_at(emission, 27) == 1.02


@pytest.mark.parametrize("name", ["hbt_nf_twice.lib", "hbt_no_nf.lib", "hbt_word.lib", "hbt_no_device.lib",
                                  "no_such_file.lib"])
def test_emission_refused(name):
    with pytest.raises(injection.BenchError):
        injection.read_emission(CASE / name)


def test_emission_out_of_range_refused():
    with pytest.raises(injection.BenchError):
        injection.emission_at(injection.read_emission(CASE / "hbt_low_nf.lib"), 27)


# decks

def test_injected_core_moves_one_strip_per_chain(counts):
    plain = core.core_text(counts).splitlines()
    moved = injection.injected_core(counts).splitlines()
    changed = [(before, after) for before, after in zip(plain, moved) if before != after]
    assert len(plain) == len(moved) and len(changed) == len(injection.CHAINS)
    for prefix, top, _ in injection.CHAINS.values():
        assert any(after.startswith(f"X{prefix}_1 {prefix.lower()}_in ") for _, after in changed)


def test_head_moves_a2_onto_its_offset_node():
    lines = injection.head("test")
    assert injection.A2_OFFSET_LINE in lines and injection.A2_LINE not in lines
    for item in injection.INJECTIONS:
        assert item.line in lines and item.line.endswith(" 0")


def test_head_refuses_a_head_without_a2(monkeypatch):
    monkeypatch.setattr(cell, "head", lambda title: [f"* {title}"])
    with pytest.raises(injection.BenchError):
        injection.head("test")


def test_steps():
    point = injection.Point(27, 1e-6, 1e-6, 0.05, 0.6, 1e4, 1.018, 0.7,
                            {name: 2e-6 for name in injection.BRANCHES})
    steps = {item.name: injection.step(item, point) for item in injection.INJECTIONS}
    assert steps["mp1"] == pytest.approx(2e-9) and steps["copy_b"] == pytest.approx(2e-9)
    assert steps["q2c"] == 1e-9 and steps["a2_offset"] == 1e-3 and steps["r2"] == 1e-3


def test_slopes_from_three_points():
    item = injection.INJECTIONS[injection.NAMES.index("r2")]
    found = injection.gain(item, 0.7, 0.7 + 2e-6, 0.7 - 1e-6)
    assert found.bench == pytest.approx(15e-3) and found.plus == pytest.approx(20e-3)
    assert found.minus == pytest.approx(10e-3)


# closed forms

def test_closed_forms_by_hand(counts):
    point = injection.budget_point(dict(POINT, celsius=27), counts)
    forms = budgets.injection_gains(point)
    values = budgets.injection_point(point)
    assert values["gp"] == pytest.approx(5.5) and values["gn"] == pytest.approx(2.5 * 13 / 48)
    ratio = values["vt"] / values["delta_vbe"]
    assert forms["mp2"][0] == pytest.approx(-(1 + ratio) * budgets.ip_gain(values) * 10)
    assert forms["q2c"][0] == pytest.approx(forms["mp2"][0] * 100 / (point["ip"] * 1e9))
    assert forms["a2_offset"] == (pytest.approx(values["gn"]), "mV")

    # R1' and both legs make up R1, so together they move Ip as R1 does
    r1_total = forms["r1_shared"][0] + forms["leg_a"][0] + forms["leg_b"][0]
    assert r1_total == pytest.approx(-budgets.ip_gain(values) * 10)

    # every strip up by the same share moves VREF only through VBE of Q1
    strips = r1_total + forms["r2"][0] + forms["r3"][0] + forms["rn"][0]
    assert strips == pytest.approx(-values["gn"] * values["vt"] * 10)


@pytest.mark.parametrize("change", [{"ip": 0.0}, {"nf": -1.0}, {"delta_vbe": float("nan")}, {"strip_ohm": "10k"}])
def test_closed_forms_refuse_bad_input(change, counts):
    point = dict(injection.budget_point(dict(POINT, celsius=27), counts), **change)
    with pytest.raises(budgets.BudgetError):
        budgets.injection_gains(point)


def test_closed_forms_refuse_a_missing_input(counts):
    point = injection.budget_point(dict(POINT, celsius=27), counts)
    del point["nf"]
    with pytest.raises(budgets.BudgetError, match="no nf"):
        budgets.injection_gains(point)


def test_recorded_emission_is_the_kit_model(core_stamp):
    emission = injection.read_emission()
    for row in injection.read_table(RECORDED, core_stamp):
        assert float(row["nf"]) == pytest.approx(injection.emission_at(emission, int(row["celsius"])), rel=1e-8)


# the budget's own gain of Q1's current against the bench's MP1 injection

@pytest.mark.parametrize("celsius", core.TEMPERATURES)
def test_budget_q1_gain_agrees_with_the_bench(celsius, counts, core_stamp):
    row = next(row for row in injection.read_table(RECORDED, core_stamp)
               if int(row["celsius"]) == celsius and row["injection"] == "mp1")
    values = {field: float(row[field]) for field in injection.POINT_FIELDS}
    point = budgets.injection_point(injection.budget_point(dict(values, celsius=celsius), counts))
    gain = budgets.q1_current_gain(point["gp"], point["gn"], point["delta_vbe"], point["vt"]) * budgets.PER_PERCENT
    bench = float(row["bench"])
    print(f"{celsius} C: budget {gain:.4f} mV/% against the bench's {bench:.4f}")
    assert gain == pytest.approx(bench, rel=0.02)
