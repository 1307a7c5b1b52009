# Dummy check tests


import pytest

from conftest import CASES, ROOT, STRUCTURES, run_script

CHECK = ROOT / "checks" / "dummies.py"


DUMMIES = CASES / "dummies"


def run_check(ext, structure):
    return run_script(CHECK, ext, "--dict", structure)


@pytest.fixture(scope="module")
def built(built_tree):
    return built_tree / "ext"


def test_two_good_rows_pass():
    result, line = run_check(DUMMIES / "two_rows_good.ext", DUMMIES / "mos_two_rows.tcl")
    assert result.returncode == 0
    assert line == "dummies two_rows_good: pass (2 rows, devices 6, 6, 2 dummy fingers (1 leaf) at each end, dummy ends on vdd)"
    assert "row y 0.000 um: 6 devices" in result.stdout
    assert "row y 5.800 um: 6 devices" in result.stdout


@pytest.mark.parametrize("case,reason", [
    ("left_dummy_missing", "row y 5.800 um: left end device at x 0.190 um is not a dummy (gate bias, diffusion vdd bias)"),
    ("right_dummy_missing", "row y 0.000 um: right end device at x 102.090 um is not a dummy (gate bias, diffusion bias vdd)"),
    ("gate_tied_apart", "row y 5.800 um: left end device at x 0.190 um is not a dummy (gate bias, diffusion vdd vdd)"),
])
def test_row_without_end_dummy_fails(case, reason):
    result, line = run_check(DUMMIES / f"{case}.ext", DUMMIES / "mos_two_rows.tcl")
    assert result.returncode == 1
    assert line == f"dummies {case}: FAIL {reason}"


def test_two_good_npn_rows_pass():
    result, line = run_check(DUMMIES / "npn_two_rows_good.ext", DUMMIES / "npn_two_rows.tcl")
    assert result.returncode == 0
    assert line == "dummies npn_two_rows_good: pass (2 rows, devices 5, 5, 1 dummy at each end, dummy ends on vss)"
    assert "row y -2.470 um: 5 devices, 1 dummy on the left, 1 dummy on the right" in result.stdout
    assert "row y 4.140 um: 5 devices, 1 dummy on the left, 1 dummy on the right" in result.stdout


# a unit is diode-connected, so its base and collector share a net too
@pytest.mark.parametrize("case,reason", [
    ("npn_last_unit", "row y -2.470 um: right end device at x 23.785 um is not a dummy "
                      "(base q2, collector q2, substrate vss)"),
    ("npn_collector_untied", "row y 4.140 um: left end device at x -1.015 um is not a dummy "
                             "(base vss, collector a_0_1594#, substrate vss)"),
])
def test_npn_row_without_end_dummy_fails(case, reason):
    result, line = run_check(DUMMIES / f"{case}.ext", DUMMIES / "npn_two_rows.tcl")
    assert result.returncode == 1
    assert line == f"dummies {case}: FAIL {reason}"


def test_good_ladder_passes():
    result, line = run_check(DUMMIES / "res_ladder_good.ext", DUMMIES / "ladder.tcl")
    assert result.returncode == 0
    assert line == "dummies res_ladder_good: pass (1 row, devices 10, 1 dummy at each end, dummy ends on vss)"
    assert "row y 0.000 um: 10 devices, 1 dummy on the left, 1 dummy on the right" in result.stdout
    assert "left end  x -0.500 um, ends vss vss (dummy)" in result.stdout


def test_good_cap_rows_pass():
    result, line = run_check(DUMMIES / "cap_two_rows_good.ext", DUMMIES / "cap_two_rows.tcl")
    assert result.returncode == 0
    assert line == "dummies cap_two_rows_good: pass (2 rows, devices 4, 4, 1 dummy at each end, dummy ends on cb)"
    assert "row y 0.000 um: 4 devices, 1 dummy on the left, 1 dummy on the right" in result.stdout
    assert "row y 9.800 um: 4 devices, 1 dummy on the left, 1 dummy on the right" in result.stdout


# a strip in a series chain has its two ends on two nets, a unit plate its
# top and bottom
@pytest.mark.parametrize("case,structure,reason", [
    ("res_last_unit", "ladder.tcl", "row y 0.000 um: right end device at x 15.500 um is not a dummy (ends a_2300_4000# ra2)"),
    ("cap_dummy_missing", "cap_two_rows.tcl", "row y 9.800 um: left end device at x 9.800 um is not a dummy (top ca, bottom cb)"),
])
def test_passive_row_without_end_dummy_fails(case, structure, reason):
    result, line = run_check(DUMMIES / f"{case}.ext", DUMMIES / structure)
    assert result.returncode == 1
    assert line == f"dummies {case}: FAIL {reason}"


@pytest.mark.parametrize("case,reason", [
    ("no_devices", "has no device lines"),
    ("cap_three_terminals", "line 14: device has 3 terminals, not top and bottom plate"),
    ("garbled_device", "line 11: terminals are not net, length, attributes"),
    ("missing", "no extraction"),
])
def test_extraction_that_cannot_be_checked_fails(case, reason):
    result, line = run_check(DUMMIES / f"{case}.ext", DUMMIES / "cap_two_rows.tcl")
    assert result.returncode == 2
    assert line.startswith(f"dummies {case}: FAIL")
    assert reason in line


@pytest.mark.parametrize("name", STRUCTURES)
def test_built_structure_passes(built, name):
    result, line = run_check(built / f"{name}_flat.ext", ROOT / "structures" / f"{name}.tcl")
    assert result.returncode == 0
    assert line.startswith(f"dummies {name}: pass (")


@pytest.mark.parametrize("name,devices,ends,net", [
    ("pmos_mirror", 2 * (1 + 2 + 2 + 1), "2 dummy fingers (1 leaf)", "vdd"),
    ("nmos_mirror", 2 * (1 + 2 + 4 + 1), "2 dummy fingers (1 leaf)", "vss"),
    ("nmos_mirror_d2", 2 * (2 + 2 + 4 + 2), "4 dummy fingers (2 leaves)", "vss"),
    ("pmos_pair", 2 * (1 + 2 + 2 + 1), "2 dummy fingers (1 leaf)", "tail"),
])
def test_finger_count_and_end_net(built, name, devices, ends, net):
    # two fingers per unit and per dummy, dummies on the rail or the tail
    result, line = run_check(built / f"{name}_flat.ext", ROOT / "structures" / f"{name}.tcl")
    assert result.returncode == 0
    assert line == f"dummies {name}: pass (1 row, devices {devices}, {ends} at each end, dummy ends on {net})"


@pytest.mark.parametrize("name,rows,devices", [
    ("npn_m1", 3, 1 + 3 + 1),
    ("npn_m12", 9, 1 + 12 + 1),
])
def test_npn_rows_and_end_net(built, name, rows, devices):
    # one device per unit and per dummy, dummies tied to the ring
    result, line = run_check(built / f"{name}_flat.ext", ROOT / "structures" / f"{name}.tcl")
    assert result.returncode == 0
    counts = ", ".join([str(devices)] * rows)
    assert line == f"dummies {name}: pass ({rows} rows, devices {counts}, 1 dummy at each end, dummy ends on vss)"


@pytest.mark.parametrize("name,rows,devices", [
    ("rppd_1to1", 1, 1 + 8 + 1),
    ("rppd_1to4", 1, 1 + 10 + 1),
    ("rhigh_1to1", 1, 1 + 8 + 1),
])
def test_ladder_rows_and_end_net(built, name, rows, devices):
    # one device per strip, dummies tied to the ring
    result, line = run_check(built / f"{name}_flat.ext", ROOT / "structures" / f"{name}.tcl")
    assert result.returncode == 0
    assert line == f"dummies {name}: pass ({rows} row, devices {devices}, 1 dummy at each end, dummy ends on vss)"


@pytest.mark.parametrize("name,rows,devices", [
    ("cmim_2x2", 2, 1 + 2 + 1),
    ("cmim_4x4", 4, 1 + 4 + 1),
])
def test_cap_rows_and_end_net(built, name, rows, devices):
    # one device per plate, dummy tops tied to the bottom plate
    result, line = run_check(built / f"{name}_flat.ext", ROOT / "structures" / f"{name}.tcl")
    assert result.returncode == 0
    counts = ", ".join([str(devices)] * rows)
    assert line == f"dummies {name}: pass ({rows} rows, devices {counts}, 1 dummy at each end, dummy ends on cb)"


# two dummies a row end, on the extraction of the built nmos_mirror_d2
# (tests/cases/make_dummy_cases.py writes the faulted copies)
def test_two_dummies_pass():
    result, line = run_check(DUMMIES / "two_dummies_good.ext", DUMMIES / "two_dummies.tcl")
    assert result.returncode == 0
    assert line == ("dummies two_dummies_good: pass (1 row, devices 20, 4 dummy fingers (2 leaves) at each end, "
                    "dummy ends on vss)")


ASKED = "the dict asks 4 dummy fingers (2 leaves)"


@pytest.mark.parametrize("case,reason", [
    ("two_dummies_left_short", f"row y 0.000 um: left end has 2 dummy fingers (1 leaf), {ASKED}"),
    ("two_dummies_right_short", f"row y 0.000 um: right end has 2 dummy fingers (1 leaf), {ASKED}"),
    ("two_dummies_left_extra", f"row y 0.000 um: left end has 6 dummy fingers (3 leaves), {ASKED}"),
    ("two_dummies_one_finger", f"row y 0.000 um: left end has 3 dummy fingers (1.5 leaves), {ASKED}"),
    ("two_dummies_unit_finger", "row y 0.000 um: 11 fingers (5.5 units) between the end dummies, "
                                "the dict asks 12 fingers (6 units)"),
])
def test_dummy_count_off_the_dict_fails(case, reason):
    result, line = run_check(DUMMIES / f"{case}.ext", DUMMIES / "two_dummies.tcl")
    assert result.returncode == 1
    assert line == f"dummies {case}: FAIL {reason}"


def test_more_dummies_than_the_dict_asks_fails():
    result, line = run_check(DUMMIES / "two_dummies_good.ext", DUMMIES / "one_dummy.tcl")
    assert result.returncode == 1
    assert line == ("dummies two_dummies_good: FAIL "
                    "row y 0.000 um: left end has 4 dummy fingers (2 leaves), the dict asks 2 dummy fingers (1 leaf); "
                    "row y 0.000 um: right end has 4 dummy fingers (2 leaves), the dict asks 2 dummy fingers (1 leaf)")


def test_rows_off_the_dict_fail():
    result, line = run_check(DUMMIES / "two_rows_good.ext", DUMMIES / "two_dummies.tcl")
    assert result.returncode == 1
    assert "2 rows extracted, the dict asks 1" in line


@pytest.mark.parametrize("structure,reason", [
    ("two_dummies_no_count.tcl", 'query: key "dummies" not known in dictionary'),
    ("two_dummies_garbled.tcl", "is 'two', not a whole number of 1 or more"),
    ("two_dummies_zero.tcl", "is '0', not a whole number of 1 or more"),
    ("no_such_dict.tcl", "no structure dict"),
])
def test_dict_that_cannot_be_read_fails(structure, reason):
    result, line = run_check(DUMMIES / "two_dummies_good.ext", DUMMIES / structure)
    assert result.returncode == 2
    assert line.startswith("dummies two_dummies_good: FAIL")
    assert reason in line


def test_missing_extraction_with_two_dummies_fails():
    result, line = run_check(DUMMIES / "no_such_extraction.ext", DUMMIES / "two_dummies.tcl")
    assert result.returncode == 2
    assert "no extraction" in line
