# Centroid check tests


import pytest

from conftest import CASES, ROOT, STRUCTURES, run_script

CHECK = ROOT / "checks" / "centroid.py"


def run_check(report):
    return run_script(CHECK, report)


@pytest.fixture(scope="module")
def built(built_tree):
    return built_tree / "reports"


def test_offset_of_one_grid_step_passes():
    result, line = run_check(CASES / "centroid" / "offset_5nm.centroid")
    assert result.returncode == 0
    assert line == "centroid offset_5nm: pass (2 groups, worst offset 5.0 nm between A and B)"


def test_offset_of_two_grid_steps_fails():
    result, line = run_check(CASES / "centroid" / "offset_10nm.centroid")
    assert result.returncode == 1
    assert line.startswith("centroid offset_10nm: FAIL groups A and B are 10.0 nm apart")


@pytest.mark.parametrize("case,pair,offset", [
    ("three_worst_first", "A and B", "12.0 nm"),
    ("three_worst_second", "A and C", "11.0 nm"),
    ("three_worst_last", "B and C", "13.0 nm"),
])
def test_worst_pair_of_three_groups(case, pair, offset):
    result, line = run_check(CASES / "centroid" / f"{case}.centroid")
    assert result.returncode == 1
    assert line.startswith(f"centroid {case}: FAIL groups {pair} are {offset} apart")


@pytest.mark.parametrize("case,reason", [
    ("missing", "no centroid report"),
    ("empty", "is empty"),
    ("unparsed_line", "line 3 does not parse"),
    ("one_group", "has only group A"),
])
def test_report_that_cannot_be_checked_fails(case, reason):
    result, line = run_check(CASES / "centroid" / f"{case}.centroid")
    assert result.returncode == 2
    assert line.startswith(f"centroid {case}: FAIL")
    assert reason in line


@pytest.mark.parametrize("name", STRUCTURES)
def test_built_structure_passes(built, name):
    result, line = run_check(built / f"{name}.centroid")
    assert result.returncode == 0
    assert line.startswith(f"centroid {name}: pass (")


def test_pmos_mirror_group_a_sits_three_pitches_in(built):
    # D A B B A D: group A at slots 1.5 and 4.5 of a 40.76 um pitch, its
    # fingers 2 um high from y 0
    pitch = 2 * 20 + 0.76
    result, _ = run_check(built / "pmos_mirror.centroid")
    assert result.returncode == 0
    progress = [line.split() for line in result.stdout.splitlines() if line.strip().startswith("group A:")]
    assert len(progress) == 1
    x, y = float(progress[0][6]), float(progress[0][8])
    assert x == pytest.approx(3 * pitch, abs=0.005)
    assert x == pytest.approx(122.28, abs=0.005)
    assert y == pytest.approx(1.0, abs=0.005)
