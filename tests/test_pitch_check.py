# Pitch check tests

import subprocess
import sys

import pytest

from conftest import CASES, ROOT, STRUCTURES, run_script

CHECK = ROOT / "checks" / "pitch.py"
PITCH_CASES = CASES / "pitch"


def run_check(mag, gds):
    return run_script(CHECK, mag, gds)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pitch_gds")
    result = subprocess.run([sys.executable, str(PITCH_CASES / "make_gds.py"), str(folder)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return folder


@pytest.fixture(scope="module")
def built(built_tree):
    return built_tree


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


def test_good_ladder_passes(gds):
    result, line = run_check(PITCH_CASES / "res_ladder.mag", gds / "res_ladder.gds")
    assert result.returncode == 0
    assert line == "pitch res_ladder: pass (1 row, pitch 2.00 um, strip space 1.00 um, leaves 6)"
    assert "strips share no diffusion; checking the space between strip bodies instead" in result.stdout
    assert "bodies x -0.500 .. 10.500 um, spaces 1.000 .. 1.000 um, expected 1.000 um" in result.stdout


@pytest.mark.parametrize("case,layout,reason", [
    ("res_shifted", "res_shifted", "row y 0.000 um: 1 of 6 leaves off the pitch 2.00 um, first rppd_w1_l20_2 "
                                   "at x 4.010 um, expected 4.000 um (10.0 nm off"),
    ("res_missing", "res_missing", "row y 0.000 um: 2 of 5 leaves off the pitch 2.00 um, first rppd_w1_l20_4 "
                                   "at x 8.000 um, expected 6.000 um"),
    ("res_two_rows", "res_ladder", "resistor strips lie in 2 rows, not one"),
])
def test_misplaced_strips_fail(gds, case, layout, reason):
    result, line = run_check(PITCH_CASES / f"{case}.mag", gds / f"{layout}.gds")
    assert result.returncode == 1
    assert line.startswith(f"pitch {case}: FAIL {reason}")


@pytest.mark.parametrize("case,layout,reason", [
    ("res_shifted", "res_shifted", "; row y 0.000 um: 2 of 5 strip spaces off 1.000 um, first between "
                                   "x 2.500 and 3.510 um, 1.010 um (10.0 nm off)"),
    ("res_missing", "res_missing", "; row y 0.000 um: 1 of 4 strip spaces off 1.000 um, first between "
                                   "x 4.500 and 7.500 um, 3.000 um (2000.0 nm off)"),
])
def test_strip_spaces_follow_the_placement(gds, case, layout, reason):
    result, line = run_check(PITCH_CASES / f"{case}.mag", gds / f"{layout}.gds")
    assert result.returncode == 1
    assert line.endswith(reason)


# the bodies are read from the GDS alone, so they catch a strip that the
# layout's uses place on the pitch
@pytest.mark.parametrize("layout,reason", [
    ("res_shifted", "row y 0.000 um: 2 of 5 strip spaces off 1.000 um, first between x 2.500 and 3.510 um, "
                    "1.010 um (10.0 nm off)"),
    ("res_missing", "row y 0.000 um has 5 strip bodies, expected one per leaf, 6"),
])
def test_strip_bodies_off_a_good_placement_fail(gds, layout, reason):
    result, line = run_check(PITCH_CASES / "res_ladder.mag", gds / f"{layout}.gds")
    assert result.returncode == 1
    assert line == f"pitch res_ladder: FAIL {reason}"


def test_good_cap_array_passes(gds):
    result, line = run_check(PITCH_CASES / "cap_array.mag", gds / "cap_array.gds")
    assert result.returncode == 0
    assert line == "pitch cap_array: pass (2 rows, pitch 9.80 um, row step 9.80 um, leaves 4, 4)"
    assert "8 MIM plates, 1 Metal5 polygon under them" in result.stdout
    assert "under 8 of 8 MIM plates" in result.stdout


def test_plate_off_the_metal5_sheet_fails(gds):
    result, line = run_check(PITCH_CASES / "cap_array.mag", gds / "cap_split.gds")
    assert result.returncode == 1
    assert line == ("pitch cap_array: FAIL Metal5 under the MIM plates is 2 polygons, not one; "
                    "1 of 8 plates off the shared sheet, first at x 19.600 y 9.800 um")


def test_cap_rows_apart_fail(gds):
    result, line = run_check(PITCH_CASES / "cap_rows_apart.mag", gds / "cap_array.gds")
    assert result.returncode == 1
    assert line == "pitch cap_rows_apart: FAIL rows y 0.000 and 9.810 um sit 9.810 um apart, expected 9.800 um"


# strips on w + 1.0 um, plates on side + 1.8 um both ways
@pytest.mark.parametrize("name,facts,extent", [
    ("rppd_1to1", "1 row, pitch 2.00 um, strip space 1.00 um, leaves 10", "bodies x -0.500 .. 18.500 um"),
    ("rppd_1to4", "1 row, pitch 2.00 um, strip space 1.00 um, leaves 12", "bodies x -0.500 .. 22.500 um"),
    ("rhigh_1to1", "1 row, pitch 2.00 um, strip space 1.00 um, leaves 10", "bodies x -0.500 .. 18.500 um"),
    ("cmim_2x2", "2 rows, pitch 9.80 um, row step 9.80 um, leaves 4, 4", "under 8 of 8 MIM plates"),
    ("cmim_4x4", "4 rows, pitch 9.80 um, row step 9.80 um, leaves 6, 6, 6, 6", "under 24 of 24 MIM plates"),
])
def test_passive_pitch(built, name, facts, extent):
    result, line = run_check(built / "mag" / f"{name}.mag", built / "gds" / f"{name}.gds")
    assert result.returncode == 0
    assert line == f"pitch {name}: pass ({facts})"
    assert extent in result.stdout
