# Guard ring check

import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_ring_cases as cases  # noqa: E402

CHECK = ROOT / "checks" / "ring.py"
RING_CASES = ROOT / "tests" / "cases" / "ring"
BUILT = ("pmos_mirror", "nmos_mirror", "pmos_pair")
KINDS = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos", "npn13G2": "npn",
         "rppd": "res", "rhigh": "res", "cap_cmim": "cap"}
PASS_FACTS = re.compile(r"(\d+) contacts, worst contact gap ([0-9.]+) um of ([0-9.]+)\)$")
FAIL_GAP = re.compile(r"worst gap ([0-9.]+) um")


@pytest.fixture(scope="module", autouse=True)
def ring_cases():
    print("writing the ring cases")
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_ring_cases.py")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr


def run_check(gds, cell, net, kind):
    result = subprocess.run(
        [sys.executable, str(CHECK), str(gds), "--cell", cell, "--net", net, "--kind", kind],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    print(result.stdout, result.stderr)
    lines = result.stdout.strip().splitlines()
    return result.returncode, lines[-1] if lines else ""


def run_case(case, net="vdd", kind="pmos", cell=None):
    return run_check(RING_CASES / f"{case}.gds", cell or case, net, kind)


@pytest.mark.parametrize("case, net, kind", [
    ("pmos_regular", "vdd", "pmos"),
    ("nmos_regular", "vss", "nmos"),
    ("gap_at_limit", "vdd", "pmos"),
])
def test_good_ring_passes(case, net, kind):
    status, last = run_case(case, net, kind)
    assert status == 0, last
    assert last.startswith(f"ring {case}: pass (")


def test_gap_at_limit_reports_the_limit():
    status, last = run_case("gap_at_limit")
    assert status == 0, last
    _, gap, allowed = PASS_FACTS.search(last).groups()
    assert float(gap) == pytest.approx(0.43, abs=0.0005)
    assert float(gap) == pytest.approx(float(allowed), abs=0.0005)


@pytest.mark.parametrize("case, reason", [
    ("gap_over_limit", "contacts open, worst gap 0.431 um"),
    ("missing_contact", "contacts open, worst gap 0.520 um"),
    ("activ_open", "no closed Activ loop"),
    ("metal_open", "Metal1 open over the ring diffusion"),
    ("device_outside", "3 of 6 devices outside the ring diffusion"),
    ("no_label", "no label on the Metal1 loop, expected vdd"),
    ("wrong_net", "Metal1 loop labelled vss, expected vdd"),
])
def test_broken_ring_fails(case, reason):
    status, last = run_case(case)
    assert status == 1, last
    assert last.startswith(f"ring {case}: FAIL ")
    assert reason in last


@pytest.mark.parametrize("case, net, kind, reason", [
    ("pmos_regular", "vdd", "nmos", "ring diffusion is not p+"),
    ("nmos_regular", "vss", "pmos", "ring diffusion is not n+"),
])
def test_ring_of_the_other_kind_fails(case, net, kind, reason):
    status, last = run_case(case, net, kind)
    assert status == 1, last
    assert reason in last


@pytest.mark.parametrize("case, cell, reason", [
    ("no_ring_layers", "no_ring_layers", "has no shapes on Activ 1/0, Cont 6/0, Metal1 8/0"),
    ("garbled", "pmos_regular", "cannot read"),
    ("absent", "absent", "no GDS file"),
    ("pmos_regular", "pmos_mirror", "no cell pmos_mirror"),
])
def test_uncheckable_input_fails(case, cell, reason):
    if case == "absent":
        assert not (RING_CASES / "absent.gds").exists()
    status, last = run_case(case, cell=cell)
    assert status == 2, last
    assert last.startswith(f"ring {cell}: FAIL ")
    assert reason in last


@pytest.mark.parametrize("case", ["gaps_small_first", "gaps_large_first"])
def test_worst_gap_either_order_on_a_passing_ring(case):
    status, last = run_case(case)
    assert status == 0, last
    assert float(PASS_FACTS.search(last).group(2)) == pytest.approx(0.400, abs=0.0005)


@pytest.mark.parametrize("case", ["open_small_first", "open_large_first"])
def test_worst_gap_either_order_on_a_failing_ring(case):
    status, last = run_case(case)
    assert status == 1, last
    assert float(FAIL_GAP.search(last).group(1)) == pytest.approx(0.860, abs=0.0005)


def test_contact_count_and_gap_against_drawn_pitch():
    # count a contact on each corner, then whole pitches along each side
    pitch = cases.PITCH / 1000
    width = (cases.RIGHT - cases.LEFT) / 1000
    height = (cases.TOP - cases.BOTTOM) / 1000
    along_width = round(width / pitch) + 1
    between_corners = round(height / pitch) - 1
    expected_count = 2 * along_width + 2 * between_corners
    expected_gap = pitch - cases.CONTACT / 1000
    assert (along_width, between_corners, expected_count) == (26, 12, 76)

    status, last = run_case("pmos_regular")
    assert status == 0, last
    count, gap, _ = PASS_FACTS.search(last).groups()
    assert int(count) == expected_count
    assert float(gap) == pytest.approx(expected_gap, abs=0.0005)


def test_good_npn_mesh_passes():
    # count nine corners, then 16 contacts along each unit's width and 17
    # along its height, on three lines each way, a shared side once
    status, last = run_case("npn_mesh", "vss", "npn")
    assert status == 0, last
    assert last.startswith("ring npn_mesh: pass (vss, p+ outside NWell, ")
    count, gap, _ = PASS_FACTS.search(last).groups()
    assert int(count) == 3 * 3 + 3 * 2 * 16 + 3 * 2 * 17
    assert float(gap) == pytest.approx(0.270, abs=0.0005)


@pytest.mark.parametrize("case, reason", [
    ("npn_inner_open", "2 devices share 1 hole of the ring diffusion"),
    ("npn_contact_missing", "contacts open, worst gap 0.520 um near (-1.200, -2.880)"),
    ("npn_device_outside", "1 of 5 devices outside the ring diffusion"),
    ("npn_no_label", "no label on the Metal1 mesh, expected vss"),
    ("npn_metal_open", "Metal1 open over the ring diffusion near (2.900, 0.350)"),
    ("npn_nwell_touching", "NWell touches the ring diffusion"),
    ("npn_inner_contact_missing", "contacts open, worst gap 0.520 um near (2.900, -0.500)"),
])
def test_broken_npn_mesh_fails(case, reason):
    status, last = run_case(case, "vss", "npn")
    assert status == 1, last
    assert last.startswith(f"ring {case}: FAIL ")
    assert reason in last


@pytest.mark.parametrize("case, kind, reason", [
    ("npn_mesh", "nmos", "has no shapes on GatPoly 5/0"),
    ("nmos_regular", "npn", "has no shapes on TRANS 26/0"),
])
def test_ring_checked_as_the_other_device_cannot_be_checked(case, kind, reason):
    status, last = run_case(case, "vss", kind)
    assert status == 2, last
    assert reason in last


@pytest.mark.parametrize("case, kind", [
    ("res_strips", "res"),
    ("res_strips_mended", "res"),
    ("cap_plates", "cap"),
])
def test_good_passive_ring_passes(case, kind):
    # four strips or three plates inside the same ring as the MOS cases
    status, last = run_case(case, "vss", kind)
    assert status == 0, last
    assert last.startswith(f"ring {case}: pass (vss, p+ clear of nSD, outside NWell, ")
    count, gap, _ = PASS_FACTS.search(last).groups()
    assert int(count) == 76
    assert float(gap) == pytest.approx(0.180, abs=0.0005)


@pytest.mark.parametrize("case, kind, reason", [
    ("res_gap", "res", "contacts open, worst gap 0.520 um"),
    ("res_strip_outside", "res", "1 of 5 devices outside the ring diffusion, first near (9.000, 1.000)"),
    ("cap_plate_outside", "cap", "1 of 4 devices outside the ring diffusion, first near (9.800, 0.800)"),
    ("res_ring_nsd", "res", "ring diffusion is not p+, nSD over it"),
    ("cap_ring_in_nwell", "cap", "ring diffusion lies in NWell"),
])
def test_broken_passive_ring_fails(case, kind, reason):
    status, last = run_case(case, "vss", kind)
    assert status == 1, last
    assert last.startswith(f"ring {case}: FAIL ")
    assert reason in last


@pytest.mark.parametrize("case, kind, reason", [
    ("res_strips", "cap", "has no shapes on MIM 36/0"),
    ("cap_plates", "res", "has no shapes on PolyRes 128/0"),
    ("nmos_regular", "res", "has no shapes on PolyRes 128/0"),
])
def test_passive_ring_checked_as_the_other_device_cannot_be_checked(case, kind, reason):
    status, last = run_case(case, "vss", kind)
    assert status == 2, last
    assert reason in last


def query(structure, key):
    result = subprocess.run(["tclsh", str(ROOT / "tiler" / "query.tcl"), str(structure), key],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def test_built_structures_pass():
    print("making the structures")
    result = subprocess.run(["make", "structures"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout + result.stderr

    # check every structure, the first three at least
    structures = sorted((ROOT / "structures").glob("*.tcl"))
    names = [structure.stem for structure in structures]
    assert set(BUILT) <= set(names)
    verdicts = {}
    for structure in structures:
        kind = KINDS[query(structure, "device")]
        net = query(structure, "ring")
        gds = ROOT / "build" / "gds" / f"{structure.stem}.gds"
        verdicts[structure.stem] = run_check(gds, structure.stem, net, kind)
    failed = {name: last for name, (status, last) in verdicts.items() if status != 0}
    assert not failed, failed


@pytest.fixture(scope="module")
def built(built_tree):
    return built_tree / "gds"


# one body per strip and one plate per cap, dummies included
@pytest.mark.parametrize("name, kind, devices", [
    ("rppd_1to1", "res", "10 resistor bodies, PolyRes"),
    ("rppd_1to4", "res", "12 resistor bodies, PolyRes"),
    ("rhigh_1to1", "res", "10 resistor bodies, PolyRes"),
    ("cmim_2x2", "cap", "8 MIM plates"),
    ("cmim_4x4", "cap", "24 MIM plates"),
])
def test_built_passive_ring_holds_every_device(built, name, kind, devices):
    gds = built / f"{name}.gds"
    result = subprocess.run(
        [sys.executable, str(CHECK), str(gds), "--cell", name, "--net", "vss", "--kind", kind],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stdout
    assert f"ring: {devices}\n" in result.stdout
    assert f"ring {name}: pass (vss, p+ clear of nSD, outside NWell, " in result.stdout
