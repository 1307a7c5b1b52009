# Pitch check tests

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

CHECK = ROOT / "checks" / "pitch.py"
PITCH_CASES = CASES / "pitch"
STRUCTURES = sorted(path.stem for path in (ROOT / "structures").glob("*.tcl"))


def run_check(mag, gds):
    result = subprocess.run([sys.executable, str(CHECK), str(mag), str(gds)], capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result, result.stdout.strip().splitlines()[-1]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pitch_gds")
    result = subprocess.run([sys.executable, str(PITCH_CASES / "make_gds.py"), str(folder)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return folder


@pytest.fixture(scope="module")
def built():
    result = subprocess.run(["make", "structures"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return ROOT / "build"


@pytest.mark.parametrize("case,layout,facts", [
    ("good_row", "good_row", "1 row, pitch 40.76 um, leaves 3"),
    ("two_rows", "two_rows", "2 rows, pitch 40.76 um, leaves 3, 3"),
    ("good_row_magscale", "good_row", "1 row, pitch 40.76 um, leaves 3"),
])
def test_good_rows_pass(gds, case, layout, facts):
    result, line = run_check(PITCH_CASES / f"{case}.mag", gds / f"{layout}.gds")
    assert result.returncode == 0
    assert line == f"pitch {case}: pass ({facts})"


@pytest.mark.parametrize("case,reason", [
    ("shifted_leaf", "row y 0.000 um: 1 of 3 leaves off the pitch 40.76 um, first hvpmos_w4_l20_1 at x 40.770 um"),
    ("gap", "row y 0.000 um: 1 of 3 leaves off the pitch 40.76 um, first hvpmos_w4_l20_dummy_2 at x 122.280 um, "
            "expected 81.520 um"),
    ("mixed_units", "row y 0.000 um mixes unit sizes hvpmos_w16_l4, hvpmos_w4_l20"),
    ("overlapping_rows", "rows y 0.000 and 2.000 um overlap"),
])
def test_misplaced_leaves_fail(gds, case, reason):
    result, line = run_check(PITCH_CASES / f"{case}.mag", gds / "good_row.gds")
    assert result.returncode == 1
    assert line.startswith(f"pitch {case}: FAIL {reason}")


def test_split_diffusion_fails(gds):
    result, line = run_check(PITCH_CASES / "good_row.mag", gds / "split_row.gds")
    assert result.returncode == 1
    assert line == "pitch good_row: FAIL row y 0.000 um has 2 diffusion strips, not one"


def test_row_without_diffusion_fails(gds):
    result, line = run_check(PITCH_CASES / "two_rows.mag", gds / "good_row.gds")
    assert result.returncode == 1
    assert line == "pitch two_rows: FAIL row y 5.800 um has 0 diffusion strips, not one"


@pytest.mark.parametrize("case,layout,facts", [
    ("npn_row", "npn_row", "1 row, pitch 5.80 um, leaves 5"),
    ("npn_two_rows", "npn_two_rows", "2 rows, pitch 5.80 um, row step 6.21 um, leaves 5, 5"),
])
def test_good_npn_rows_pass(gds, case, layout, facts):
    result, line = run_check(PITCH_CASES / f"{case}.mag", gds / f"{layout}.gds")
    assert result.returncode == 0
    assert line == f"pitch {case}: pass ({facts})"
    assert "1 polygon of p+ ring diffusion" in result.stdout


@pytest.mark.parametrize("case,layout,reason", [
    ("npn_shifted", "npn_row", "row y 0.000 um: 1 of 5 leaves off the pitch 5.80 um, first npn13g2_nx1_1 "
                               "at x 11.610 um, expected 11.600 um (10.0 nm off"),
    ("npn_gap", "npn_gap", "row y 0.000 um: 2 of 4 leaves off the pitch 5.80 um, first npn13g2_nx1_1 "
                           "at x 17.400 um, expected 11.600 um"),
    ("npn_rows_apart", "npn_two_rows", "rows y 0.000 and 6.220 um sit 6.220 um apart, expected 6.210 um"),
])
def test_misplaced_npn_leaves_fail(gds, case, layout, reason):
    result, line = run_check(PITCH_CASES / f"{case}.mag", gds / f"{layout}.gds")
    assert result.returncode == 1
    assert line.startswith(f"pitch {case}: FAIL {reason}")


def test_npn_gap_splits_the_ring_diffusion(gds):
    result, line = run_check(PITCH_CASES / "npn_gap.mag", gds / "npn_gap.gds")
    assert result.returncode == 1
    assert line.endswith("; p+ ring diffusion is 2 polygons, not one")


@pytest.mark.parametrize("case,layout,reason", [
    ("npn_row", "npn_split", "p+ ring diffusion is 5 polygons, not one"),
    ("npn_two_rows", "npn_row", "p+ ring diffusion has 5 holes, expected one per leaf, 10"),
])
def test_npn_ring_diffusion_not_one_mesh_fails(gds, case, layout, reason):
    result, line = run_check(PITCH_CASES / f"{case}.mag", gds / f"{layout}.gds")
    assert result.returncode == 1
    assert line == f"pitch {case}: FAIL {reason}"


@pytest.mark.parametrize("case,reason", [
    ("missing", "no layout"),
    ("garbled_transform", "line 12: expected 6 integers"),
    ("truncated", "has no '<< end >>' line"),
    ("mixed_kinds", "the layout mixes MOS and npn leaves"),
])
def test_layout_that_cannot_be_checked_fails(gds, case, reason):
    result, line = run_check(PITCH_CASES / f"{case}.mag", gds / "good_row.gds")
    assert result.returncode == 2
    assert line.startswith(f"pitch {case}: FAIL")
    assert reason in line


def test_missing_gds_fails(gds):
    result, line = run_check(PITCH_CASES / "good_row.mag", gds / "missing.gds")
    assert result.returncode == 2
    assert line.startswith("pitch good_row: FAIL no GDS")


@pytest.mark.parametrize("name", STRUCTURES)
def test_built_structure_passes(built, name):
    result, line = run_check(built / "mag" / f"{name}.mag", built / "gds" / f"{name}.gds")
    assert result.returncode == 0
    assert line.startswith(f"pitch {name}: pass (")


# pitch 2 l + 0.76 um; the strip is six pitches plus half a 0.38 um source
# column at each end: 6 * 40.76 + 0.38 = 244.94 and 6 * 8.76 + 0.38 = 52.94
@pytest.mark.parametrize("name,pitch,width", [
    ("pmos_mirror", "40.76", "244.940"),
    ("pmos_pair", "8.76", "52.940"),
])
def test_pitch_and_diffusion_width(built, name, pitch, width):
    result, line = run_check(built / "mag" / f"{name}.mag", built / "gds" / f"{name}.gds")
    assert result.returncode == 0
    assert line == f"pitch {name}: pass (1 row, pitch {pitch} um, leaves 6)"
    assert f"width {width} um, expected {width} um" in result.stdout


# 0.1 um of ring overlap makes the mesh n pitches plus 0.1 um each way
@pytest.mark.parametrize("name,rows,leaves,extent", [
    ("npn_m1", 3, 5, "x -3.150 .. 26.350 um, y -3.130 .. 16.000 um, 15 holes for 15 leaves"),
    ("npn_m12", 9, 14, "x -3.150 .. 78.550 um, y -3.130 .. 53.260 um, 126 holes for 126 leaves"),
])
def test_npn_pitch_and_ring_mesh(built, name, rows, leaves, extent):
    result, line = run_check(built / "mag" / f"{name}.mag", built / "gds" / f"{name}.gds")
    assert result.returncode == 0
    counts = ", ".join([str(leaves)] * rows)
    assert line == f"pitch {name}: pass ({rows} rows, pitch 5.80 um, row step 6.21 um, leaves {counts})"
    assert f"p+ ring diffusion {extent}" in result.stdout
