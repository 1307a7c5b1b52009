# Dummy check tests


import pytest

from conftest import CASES, ROOT, STRUCTURES, run_script

CHECK = ROOT / "checks" / "dummies.py"


def run_check(ext):
    return run_script(CHECK, ext)


@pytest.fixture(scope="module")
def built(built_tree):
    return built_tree / "ext"


def test_two_good_rows_pass():
    result, line = run_check(CASES / "dummies" / "two_rows_good.ext")
    assert result.returncode == 0
    assert line == "dummies two_rows_good: pass (2 rows, devices 6, 6, dummy ends on vdd)"
    assert "row y 0.000 um: 6 devices" in result.stdout
    assert "row y 5.800 um: 6 devices" in result.stdout


@pytest.mark.parametrize("case,reason", [
    ("left_dummy_missing", "row y 5.800 um: left end device at x 0.190 um is not a dummy (gate bias, diffusion vdd bias)"),
    ("right_dummy_missing", "row y 0.000 um: right end device at x 102.090 um is not a dummy (gate bias, diffusion bias vdd)"),
    ("gate_tied_apart", "row y 5.800 um: left end device at x 0.190 um is not a dummy (gate bias, diffusion vdd vdd)"),
])
def test_row_without_end_dummy_fails(case, reason):
    result, line = run_check(CASES / "dummies" / f"{case}.ext")
    assert result.returncode == 1
    assert line == f"dummies {case}: FAIL {reason}"


def test_two_good_npn_rows_pass():
    result, line = run_check(CASES / "dummies" / "npn_two_rows_good.ext")
    assert result.returncode == 0
    assert line == "dummies npn_two_rows_good: pass (2 rows, devices 5, 5, dummy ends on vss)"
    assert "row y -2.470 um: 5 devices, end dummies 1 left, 1 right" in result.stdout
    assert "row y 4.140 um: 5 devices, end dummies 1 left, 1 right" in result.stdout


# a unit is diode-connected, so its base and collector share a net too
@pytest.mark.parametrize("case,reason", [
    ("npn_last_unit", "row y -2.470 um: right end device at x 23.785 um is not a dummy "
                      "(base q2, collector q2, substrate vss)"),
    ("npn_collector_untied", "row y 4.140 um: left end device at x -1.015 um is not a dummy "
                             "(base vss, collector a_0_1594#, substrate vss)"),
])
def test_npn_row_without_end_dummy_fails(case, reason):
    result, line = run_check(CASES / "dummies" / f"{case}.ext")
    assert result.returncode == 1
    assert line == f"dummies {case}: FAIL {reason}"


def test_good_ladder_passes():
    result, line = run_check(CASES / "dummies" / "res_ladder_good.ext")
    assert result.returncode == 0
    assert line == "dummies res_ladder_good: pass (1 row, devices 10, dummy ends on vss)"
    assert "row y 0.000 um: 10 devices, end dummies 1 left, 1 right" in result.stdout
    assert "left end  x -0.500 um, ends vss vss (dummy)" in result.stdout


def test_good_cap_rows_pass():
    result, line = run_check(CASES / "dummies" / "cap_two_rows_good.ext")
    assert result.returncode == 0
    assert line == "dummies cap_two_rows_good: pass (2 rows, devices 4, 4, dummy ends on cb)"
    assert "row y 0.000 um: 4 devices, end dummies 1 left, 1 right" in result.stdout
    assert "row y 9.800 um: 4 devices, end dummies 1 left, 1 right" in result.stdout


# a strip in a series chain has its two ends on two nets, a unit plate its
# top and bottom
@pytest.mark.parametrize("case,reason", [
    ("res_last_unit", "row y 0.000 um: right end device at x 15.500 um is not a dummy (ends a_2300_4000# ra2)"),
    ("cap_dummy_missing", "row y 9.800 um: left end device at x 9.800 um is not a dummy (top ca, bottom cb)"),
])
def test_passive_row_without_end_dummy_fails(case, reason):
    result, line = run_check(CASES / "dummies" / f"{case}.ext")
    assert result.returncode == 1
    assert line == f"dummies {case}: FAIL {reason}"


@pytest.mark.parametrize("case,reason", [
    ("no_devices", "has no device lines"),
    ("cap_three_terminals", "line 14: device has 3 terminals, not top and bottom plate"),
    ("garbled_device", "line 11: terminals are not net, length, attributes"),
    ("missing", "no extraction"),
])
def test_extraction_that_cannot_be_checked_fails(case, reason):
    result, line = run_check(CASES / "dummies" / f"{case}.ext")
    assert result.returncode == 2
    assert line.startswith(f"dummies {case}: FAIL")
    assert reason in line


@pytest.mark.parametrize("name", STRUCTURES)
def test_built_structure_passes(built, name):
    result, line = run_check(built / f"{name}_flat.ext")
    assert result.returncode == 0
    assert line.startswith(f"dummies {name}: pass (")


@pytest.mark.parametrize("name,devices,net", [
    ("pmos_mirror", 2 * (1 + 2 + 2 + 1), "vdd"),
    ("nmos_mirror", 2 * (1 + 2 + 4 + 1), "vss"),
    ("pmos_pair", 2 * (1 + 2 + 2 + 1), "tail"),
])
def test_finger_count_and_end_net(built, name, devices, net):
    # two fingers per unit and per dummy, dummies on the rail or the tail
    result, line = run_check(built / f"{name}_flat.ext")
    assert result.returncode == 0
    assert line == f"dummies {name}: pass (1 row, devices {devices}, dummy ends on {net})"


@pytest.mark.parametrize("name,rows,devices", [
    ("npn_m1", 3, 1 + 3 + 1),
    ("npn_m12", 9, 1 + 12 + 1),
])
def test_npn_rows_and_end_net(built, name, rows, devices):
    # one device per unit and per dummy, dummies tied to the ring
    result, line = run_check(built / f"{name}_flat.ext")
    assert result.returncode == 0
    counts = ", ".join([str(devices)] * rows)
    assert line == f"dummies {name}: pass ({rows} rows, devices {counts}, dummy ends on vss)"


@pytest.mark.parametrize("name,rows,devices", [
    ("rppd_1to1", 1, 1 + 8 + 1),
    ("rppd_1to4", 1, 1 + 10 + 1),
    ("rhigh_1to1", 1, 1 + 8 + 1),
])
def test_ladder_rows_and_end_net(built, name, rows, devices):
    # one device per strip, dummies tied to the ring
    result, line = run_check(built / f"{name}_flat.ext")
    assert result.returncode == 0
    assert line == f"dummies {name}: pass ({rows} row, devices {devices}, dummy ends on vss)"


@pytest.mark.parametrize("name,rows,devices", [
    ("cmim_2x2", 2, 1 + 2 + 1),
    ("cmim_4x4", 4, 1 + 4 + 1),
])
def test_cap_rows_and_end_net(built, name, rows, devices):
    # one device per plate, dummy tops tied to the bottom plate
    result, line = run_check(built / f"{name}_flat.ext")
    assert result.returncode == 0
    counts = ", ".join([str(devices)] * rows)
    assert line == f"dummies {name}: pass ({rows} rows, devices {counts}, dummy ends on cb)"
