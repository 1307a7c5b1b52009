# Kit LU.b and wide-metal rules

import importlib.util
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "checks"))
import kit_rules  # noqa: E402

CHECK = ROOT / "checks" / "kit_rules.py"
GENERATOR = ROOT / "tests" / "cases" / "kit_rules" / "make_cases.py"

# load the generator under its own name, as other case folders may hold a make_cases.py too
spec = importlib.util.spec_from_file_location("kit_rule_cases", GENERATOR)
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)
KIT_CASES = ROOT / "tests" / "cases" / "kit_rules"
KIT_RULES_JSON = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
                  / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json")

LU_MARGIN = re.compile(r"LU\.b worst margin (-?[0-9.]+) um")
LU_FAIL = re.compile(r"LU\.b worst distance ([0-9.]+) um near \(([-0-9.]+), ([-0-9.]+)\), margin (-?[0-9.]+) um")
WIDE_MARGIN = re.compile(r"wide metal worst margin (-?[0-9.]+) um on (\w+)\)$")
WIDE_FAIL = re.compile(r"(\w+) ([A-Za-z0-9.]+): (\d+) places? below ([0-9.]+) um, worst spacing ([0-9.]+) um"
                       r" near \(([-0-9.]+), ([-0-9.]+)\), margin (-?[0-9.]+) um")
NO_NPLUS = "LU.b: no N+ area outside NWell"
NO_WIDE = "wide metal: no wide line with a neighbour over a long enough run"


@pytest.fixture(scope="module", autouse=True)
def kit_rule_cases():
    print("writing the kit rule cases")
    result = subprocess.run([sys.executable, str(GENERATOR)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr


def run_check(gds, cell):
    result = subprocess.run([sys.executable, str(CHECK), str(gds), "--cell", cell],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout, result.stderr)
    lines = result.stdout.strip().splitlines()
    return result.returncode, lines[-1] if lines else "", result.stdout


def run_case(case, cell=None):
    return run_check(KIT_CASES / f"{case}.gds", cell or case)


# LU.b

@pytest.mark.parametrize("case, margin", [
    ("lu_inside", 0.100),
    ("lu_between_inside", 0.100),
    ("lu_only_nplus_counts", 15.000),
])
def test_nplus_within_reach_of_a_tie_passes(case, margin):
    status, last, _ = run_case(case)
    assert status == 0, last
    assert last.startswith(f"kit_rules {case}: pass (")
    assert float(LU_MARGIN.search(last).group(1)) == pytest.approx(margin, abs=0.0005)


@pytest.mark.parametrize("case, x", [
    ("lu_past", 21.100),
    ("lu_between_past", 21.100),
])
def test_nplus_out_of_reach_fails(case, x):
    status, last, _ = run_case(case)
    assert status == 1, last
    assert last.startswith(f"kit_rules {case}: FAIL ")
    distance, at_x, _, margin = LU_FAIL.search(last).groups()
    assert float(distance) == pytest.approx(20.100, abs=0.0005)
    assert float(margin) == pytest.approx(-0.100, abs=0.0005)
    assert float(at_x) == pytest.approx(x, abs=0.0005)


def test_margin_of_drawn_nplus_matches_hand_value():
    # measure from the tie's upper right corner to the far corner of the N+ box
    reach_x = (cases.HAND_NPLUS.right - cases.TIE.right) / 1000
    reach_y = (cases.HAND_NPLUS.top - cases.TIE.top) / 1000
    expected = 20.0 - math.hypot(reach_x, reach_y)
    assert expected == pytest.approx(5.578, abs=0.0005)

    status, last, _ = run_case("lu_hand")
    assert status == 0, last
    assert float(LU_MARGIN.search(last).group(1)) == pytest.approx(expected, abs=0.0005)


@pytest.mark.parametrize("case", ["lu_farther_first", "lu_farther_second"])
def test_farther_of_two_nplus_areas_is_reported(case):
    status, last, output = run_case(case)
    assert status == 0, last
    assert float(LU_MARGIN.search(last).group(1)) == pytest.approx(4.000, abs=0.0005)
    assert "lies 16.000 um from a tie" in output


def test_nplus_inside_nwell_is_not_measured():
    status, last, output = run_case("lu_nplus_in_nwell")
    assert status == 0, last
    assert f"({NO_NPLUS}; " in last
    assert "farthest N+ point" not in output


def test_tie_without_contact_is_no_tie():
    status, last, _ = run_case("lu_tie_without_contact")
    assert status == 1, last
    assert "LU.b: 1 N+ area outside NWell and no substrate tie" in last


# wide-metal spacing

@pytest.mark.parametrize("case, layer, margin", [
    ("m2_wide_inside", "Metal2", 0.010),
    ("m2_wide_inside_second", "Metal2", 0.010),
    ("m1_wide_inside", "Metal1", 0.010),
    ("m1_ten_inside", "Metal1", 0.010),
    ("m1_ten_narrow_past", "Metal1", 0.370),
    ("m5_ten_inside", "Metal5", 0.010),
    ("tm2_inside", "TopMetal2", 0.100),
])
def test_spacing_inside_the_rule_passes(case, layer, margin):
    status, last, _ = run_case(case)
    assert status == 0, last
    found_margin, found_layer = WIDE_MARGIN.search(last).groups()
    assert found_layer == layer
    assert float(found_margin) == pytest.approx(margin, abs=0.0005)


@pytest.mark.parametrize("case, layer, rule, spacing, margin", [
    ("m2_wide_past", "Metal2", "M2.e", 0.230, -0.010),
    ("m2_wide_past_second", "Metal2", "M2.e", 0.230, -0.010),
    ("m2_run_past", "Metal2", "M2.e", 0.230, -0.010),
    ("m2_both_wide_past", "Metal2", "M2.e", 0.230, -0.010),
    ("m2_notch_past", "Metal2", "M2.e", 0.230, -0.010),
    ("m1_wide_past", "Metal1", "M1.e", 0.210, -0.010),
    ("m1_wide_past_second", "Metal1", "M1.e", 0.210, -0.010),
    ("m1_ten_past", "Metal1", "M1.f", 0.590, -0.010),
    ("m5_ten_past", "Metal5", "M5.f", 0.590, -0.010),
    ("tm2_past", "TopMetal2", "TM2.bR", 4.900, -0.100),
    ("tm2_past_second", "TopMetal2", "TM2.bR", 4.900, -0.100),
])
def test_spacing_past_the_rule_fails(case, layer, rule, spacing, margin):
    status, last, _ = run_case(case)
    assert status == 1, last
    assert last.startswith(f"kit_rules {case}: FAIL ")
    found = WIDE_FAIL.search(last)
    assert found, last
    assert found.group(1, 2, 3) == (layer, rule, "1")
    assert float(found.group(5)) == pytest.approx(spacing, abs=0.0005)
    assert float(found.group(8)) == pytest.approx(margin, abs=0.0005)


@pytest.mark.parametrize("case, reason", [
    ("m2_narrow_inside", "Metal2 M2.e (0.24 um beside a line wider than 0.39 um over a run above 1 um):"
                         " no line wider than 0.39 um"),
    ("m2_narrow_past", "Metal2 M2.e (0.24 um beside a line wider than 0.39 um over a run above 1 um):"
                       " no line wider than 0.39 um"),
    ("m2_run_at_limit", "Metal2 M2.e (0.24 um beside a line wider than 0.39 um over a run above 1 um):"
                        " no neighbour beside a line wider than 0.39 um over a run above 1 um"),
    ("m1_narrow_past", "Metal1 M1.e (0.22 um beside a line wider than 0.3 um over a run above 1 um):"
                       " no line wider than 0.3 um"),
    ("tm2_narrow_past", "TopMetal2 TM2.bR (5.00 um beside a line wider than 5 um over a run above 50 um):"
                        " no line wider than 5 um"),
    ("tm2_past_under_ind", "TopMetal2 TM2.bR (5.00 um beside a line wider than 5 um over a run above 50 um):"
                           " no line wider than 5 um"),
])
def test_rule_that_does_not_apply_passes_without_a_margin(case, reason):
    status, last, output = run_case(case)
    assert status == 0, last
    assert reason in output
    assert last == f"kit_rules {case}: pass ({NO_NPLUS}; {NO_WIDE})"


@pytest.mark.parametrize("case", ["m2_two_nearer_first", "m2_two_nearer_second"])
def test_nearer_of_two_neighbours_is_reported(case):
    status, last, _ = run_case(case)
    assert status == 0, last
    margin, layer = WIDE_MARGIN.search(last).groups()
    assert (float(margin), layer) == (pytest.approx(0.020, abs=0.0005), "Metal2")


@pytest.mark.parametrize("case, x", [
    ("m2_two_past_nearer_first", 0.400),
    ("m2_two_past_nearer_second", 0.000),
])
def test_nearer_of_two_violations_is_reported(case, x):
    status, last, _ = run_case(case)
    assert status == 1, last
    found = WIDE_FAIL.search(last)
    assert found.group(1, 2, 3) == ("Metal2", "M2.e", "2")
    assert float(found.group(5)) == pytest.approx(0.220, abs=0.0005)
    assert float(found.group(6)) == pytest.approx(x, abs=0.0005)
    assert float(found.group(8)) == pytest.approx(-0.020, abs=0.0005)


@pytest.mark.parametrize("case, layer", [
    ("layers_metal2_worst", "Metal2"),
    ("layers_metal3_worst", "Metal3"),
])
def test_worst_layer_is_reported(case, layer):
    status, last, output = run_case(case)
    assert status == 0, last
    margin, found_layer = WIDE_MARGIN.search(last).groups()
    assert (float(margin), found_layer) == (pytest.approx(0.020, abs=0.0005), layer)
    other = "Metal3" if layer == "Metal2" else "Metal2"
    assert f"{other}: worst wide-metal margin 0.030 um (" in output


def test_nothing_to_measure_passes_and_says_so():
    status, last, _ = run_case("nothing_to_measure")
    assert status == 0, last
    assert last == f"kit_rules nothing_to_measure: pass ({NO_NPLUS}; {NO_WIDE})"


# inputs that cannot be checked

@pytest.mark.parametrize("case, cell, reason", [
    ("absent", "absent", "no GDS file"),
    ("garbled", "garbled", "is not a GDSII stream"),
    ("truncated", "lu_inside", "cannot read"),
    ("empty_cell", "empty_cell", "has no shapes"),
    ("lu_inside", "nmos_mirror", "no cell nmos_mirror"),
])
def test_uncheckable_input_fails(case, cell, reason):
    if case == "absent":
        assert not (KIT_CASES / "absent.gds").exists()
    status, last, _ = run_case(case, cell=cell)
    assert status == 2, last
    assert last.startswith(f"kit_rules {cell}: FAIL ")
    assert reason in last


# rule values and the case files

def test_rule_values_match_the_kit():
    print(f"reading {KIT_RULES_JSON}")
    kit = json.loads(KIT_RULES_JSON.read_text())["drc_rules"]
    assert kit_rules.LU_B_DISTANCE == kit["LU_b"]
    for rule in kit_rules.WIDE_RULES:
        if rule.name == "TM2.bR":
            key = "TM2_bR"
        else:
            key = ("M1_" if rule.name.startswith("M1.") else "Mn_") + rule.name[-1]
        assert (rule.space, rule.width, rule.run) == (kit[key], kit[f"{key}_w"], kit[f"{key}_cr"]), rule.name


def test_case_generator_is_deterministic(tmp_path):
    for run in ("first", "second"):
        result = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path / run)],
                                cwd=ROOT, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stderr
    first = sorted(path.name for path in (tmp_path / "first").iterdir())
    assert first == sorted(path.name for path in (tmp_path / "second").iterdir())
    for name in first:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes(), name


# built structures

def test_built_structures_pass():
    print("making the structures")
    result = subprocess.run(["make", "structures"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout + result.stderr

    names = sorted(structure.stem for structure in (ROOT / "structures").glob("*.tcl"))
    assert names
    verdicts = {}
    for name in names:
        status, last, _ = run_check(ROOT / "build" / "gds" / f"{name}.gds", name)
        verdicts[name] = (status, last)

    # report both worst margins of every structure
    for name, (status, last) in verdicts.items():
        lu = LU_MARGIN.search(last)
        wide = WIDE_MARGIN.search(last)
        lu_text = f"LU.b margin {lu.group(1)} um" if lu else "LU.b no N+ outside NWell"
        wide_text = f"wide metal margin {wide.group(1)} um on {wide.group(2)}" if wide else "wide metal nothing to measure"
        print(f"{name}: exit {status}, {lu_text}, {wide_text}")
    failed = {name: last for name, (status, last) in verdicts.items() if status != 0}
    assert not failed, failed
