import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, run_tiler

DICTS = CASES / "dicts"

# case, the key or file that the message must name, and the accepted values it lists
REFUSALS = [
    # keys
    ("refuse_unknown_key", "key colour is not a structure key", "accepted keys: device, unit, groups"),
    ("refuse_key_case", "key Ring is not a structure key", "accepted keys: device, unit, groups"),
    ("refuse_repeated_key", "key ring is given twice", ""),
    ("refuse_repeated_key_list", "key dummies is given twice", ""),
    ("refuse_repeated_group", "key groups: group A is given twice", ""),
    ("refuse_repeated_terminal", "key nets: terminal d of group A is given twice", ""),
    ("refuse_repeated_unit_key", "key unit: key w is given twice", ""),
    ("refuse_repeated_net_group", "key nets: group B is given twice", ""),
    ("refuse_missing_dummies", "key dummies is missing", "accepted keys: device, unit"),
    ("refuse_missing_ring", "key ring is missing", "accepted keys: device, unit"),
    ("refuse_missing_rows", "key rows is missing", "accepted values: 2 or more"),
    ("refuse_rows_under_abba", "key rows is not accepted under ABBA", "accepted values: no rows key"),
    ("refuse_not_a_dict", "is not a structure dict", "missing close-brace"),
    ("refuse_odd_list", "is not a structure dict", ""),
    # a dict that never finishes, or that reaches outside its file
    ("refuse_endless_loop", "is not a structure dict", 'invalid command name "while"'),
    ("refuse_endless_recursion", "is not a structure dict", 'invalid command name "proc"'),
    ("refuse_file_command", "is not a structure dict", 'invalid command name "file"'),
    ("refuse_dict_for", "is not a structure dict", "dict for is not allowed"),
    ("refuse_command_limit", "is not a structure dict", "runs more than 100 commands"),
    # nets and groups
    ("refuse_nets_unknown_group", "key nets: group C is not in groups", "accepted values: A, B"),
    ("refuse_group_without_nets", "key nets: group B has no nets", "accepted values: {d NET g NET s NET}"),
    ("refuse_unknown_terminal", "key nets: b is not a terminal of sg13_hv_pmos", "accepted values: d, g, s"),
    ("refuse_missing_terminal", "key nets: group A has no g net", "accepted values: {d NET g NET s NET}"),
    ("refuse_npn_mos_terminals", "key nets: d is not a terminal of npn13G2", "accepted values: c, b, e"),
    ("refuse_net_dash", 'key nets: group B has d net "out-1"', "accepted values: a lower-case letter"),
    ("refuse_net_upper", 'key nets: group B has d net "Out"', "accepted values: a lower-case letter"),
    ("refuse_net_digit_first", 'key nets: group B has d net "1out"', "accepted values: a lower-case letter"),
    ("refuse_net_list", 'key nets: group B has d net "out put"', "accepted values: a lower-case letter"),
    ("refuse_ring_name", 'key ring: "vdd vss" is not a net name', "accepted values: a lower-case letter"),
    ("refuse_group_lower", "key groups: a is not a group name", "accepted values: an upper-case letter"),
    ("refuse_shared_drain", "key nets: each group needs its own d net", "given out, out"),
    ("refuse_two_sources", "key nets: groups share source diffusion", "given vdd, vdd2"),
    ("refuse_drain_on_source", "key nets: group A has d and s on one net", "tail"),
    ("refuse_resistor_shorted", "key nets: group A has a and b on one net", "ra1"),
    ("refuse_ladder_inner_name", "key nets: group A has net a_2", "inner node"),
    ("refuse_ladder_same_ends", "key nets: two groups join the same nets", "ra1, ra2"),
    ("refuse_npn_emitter_off_ring", "key nets: group Q2 has emitter net ve", "accepted values: e vss"),
    ("refuse_cap_two_bottoms", "key nets: groups share one bottom plate", "given cb, cd"),
    ("refuse_cap_shorted", "key nets: group A has top and bottom on one net", "cb"),
    # spelling of counts, units and names
    ("refuse_not_accepted", "key groups: A 6 B 6 is not accepted", "accepted values: A 2 B 2, A 4 B 4"),
    ("refuse_count_plus_one", "key groups: A 2 B 5 is not accepted", "accepted values: A 2 B 4, A 4 B 8"),
    ("refuse_count_zero", "key groups: group A has count 0", "accepted values: 1 or more"),
    ("refuse_count_negative", "key groups: group A has count -2", "accepted values: 1 or more"),
    ("refuse_count_fraction", "key groups: group A has count 2.5", "accepted values: 1 or more"),
    ("refuse_count_decimal_point", "key groups: group A has count 2.0", "accepted values: 1 or more"),
    ("refuse_count_hex", "key groups: group A has count 0x2", "accepted values: 1 or more"),
    ("refuse_count_leading_zero", "key groups: group A has count 02", "accepted values: 1 or more"),
    ("refuse_count_huge", "key groups: A 2 B 40000000000000000000 is not accepted", "accepted values: A 2 B 4"),
    ("refuse_odd_abba", "key groups", "odd count 3 under ABBA"),
    ("refuse_no_leaf", "key unit", "has no leaf for sg13_hv_pmos; accepted values: w 16 l 4, w 4 l 20"),
    ("refuse_unit_spelled", "key unit: w 4.0 l 20 has no leaf", "accepted values: w 16 l 4, w 4 l 20"),
    ("refuse_unit_extra_key", "key unit: w 4 l 20 ng 2 is not a unit", "accepted keys: w, l"),
    ("refuse_unit_case", "key unit: W 4 l 20 is not a unit", "accepted keys: w, l"),
    ("refuse_unknown_device", "key device",
     "accepted values: cap_cmim, npn13G2, rhigh, rppd, sg13_hv_nmos, sg13_hv_pmos"),
    ("refuse_device_case", "key device: SG13_HV_PMOS is not accepted", "accepted values: cap_cmim"),
    ("refuse_unknown_pattern", "key pattern", "accepted values: ABBA, interdigitated"),
    ("refuse_pattern_case", "key pattern: abba is not accepted", "accepted values: ABBA, interdigitated"),
    ("refuse_rows_plus_one", "key rows: 4 is not accepted here", "accepted values: 3"),
    ("refuse_dummies_plus_one", "key dummies: 2 is not accepted here", "accepted values: 1"),
    ("refuse_negative_dummies", "key dummies", "accepted values: 0 or more"),
    ("refuse_dummies_spelled", "key dummies: 1.0 is not a count", "accepted values: 0 or more"),
    # ring
    ("refuse_ring_on_drain", "key ring: out is the d net of group B", "cannot be a d or g net"),
    ("refuse_ring_on_gate", "key ring: inp is the g net of group A", "cannot be a d or g net"),
    ("refuse_ring_on_collector", "key ring: vss is the c net of group Q2", "cannot be a c or b net"),
    ("refuse_ring_on_base", "key ring: vss is the b net of group Q2", "cannot be a c or b net"),
    ("refuse_substrate_ring_off_vss", "key ring: gnd is not accepted", "accepted values: vss"),
    ("refuse_well_ring_on_vss", "key ring: a pmos well ring cannot be on vss", ""),
]

# accepted neighbours, each of which must build and pass every own check
ACCEPTED = sorted(path.stem for path in DICTS.glob("accept_*.tcl")) + ["2pmos_mirror"]

NAMES = ["Pmos_mirror.tcl", "pmos-mirror.tcl", "pmos mirror.tcl", "pmos_mirror.TCL", "pmos_mirror.tcl.orig",
         ".tcl", "pmos.mirror.tcl"]


def snapshot(folder):
    """Every file under a folder with its bytes and modification time."""
    if not folder.exists():
        return {}
    return {str(path.relative_to(folder)): (path.read_bytes(), path.stat().st_mtime_ns)
            for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture(scope="session")
def good_build(tmp_path_factory):
    """A good build of pmos_mirror, which every refusal must leave as it is."""
    build = tmp_path_factory.mktemp("good") / "build"
    result = run_tiler(ROOT / "structures" / "pmos_mirror.tcl", build)
    assert result.returncode == 0, result.stderr
    return build


def test_every_refusal_case_is_listed():
    listed = {case for case, _, _ in REFUSALS}
    assert listed == {path.stem for path in DICTS.glob("refuse_*.tcl")}


@pytest.mark.parametrize("case,key,values", REFUSALS, ids=[case for case, _, _ in REFUSALS])
def test_refused_dict_leaves_the_last_build(case, key, values, good_build, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(good_build, build)
    before = snapshot(build)
    structure = tmp_path / "pmos_mirror.tcl"
    shutil.copy(DICTS / f"{case}.tcl", structure)

    result = run_tiler(structure, build)
    print(result.stderr)
    assert result.returncode == 2
    assert str(structure) in result.stderr
    assert key in result.stderr
    assert values in result.stderr
    assert "accepted values:" in result.stderr or "accepted keys:" in result.stderr
    assert snapshot(build) == before


@pytest.mark.parametrize("case,key,values", REFUSALS[:3], ids=[case for case, _, _ in REFUSALS[:3]])
def test_refused_dict_writes_nothing(case, key, values, build):
    result = run_tiler(DICTS / f"{case}.tcl", build)
    assert result.returncode == 2
    assert not build.exists()


def test_missing_file_is_refused(build):
    result = run_tiler(DICTS / "no_such_structure.tcl", build)
    assert result.returncode == 2
    assert "no structure file" in result.stderr
    assert not build.exists()


@pytest.mark.parametrize("name", NAMES)
def test_odd_file_name_is_refused(name, good_build, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(good_build, build)
    before = snapshot(build)
    structure = tmp_path / name
    shutil.copy(ROOT / "structures" / "pmos_mirror.tcl", structure)
    result = run_tiler(structure, build)
    print(result.stderr)
    assert result.returncode == 2
    assert str(structure) in result.stderr
    assert "lower-case letters, digits and underscores" in result.stderr
    assert snapshot(build) == before


def test_leaf_name_is_refused(tmp_path):
    structure = tmp_path / "hvpmos_w4_l20.tcl"
    shutil.copy(ROOT / "structures" / "pmos_mirror.tcl", structure)
    result = run_tiler(structure, tmp_path / "build")
    assert result.returncode == 2
    assert "has the name of the leaf cell hvpmos_w4_l20" in result.stderr
    assert not (tmp_path / "build").exists()


def test_failed_build_leaves_the_last_build(good_build, tmp_path):
    # Magic cannot start without the kit, so an accepted dict fails to build
    build = tmp_path / "build"
    shutil.copytree(good_build, build)
    before = snapshot(build)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run(["bash", str(ROOT / "tiler" / "tile.sh"), str(ROOT / "structures" / "pmos_mirror.tcl"),
                             str(build)], cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert "pmos_mirror failed" in result.stderr
    assert snapshot(build) == before


def ring_kind(device):
    return {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos", "npn13G2": "npn",
            "rppd": "res", "rhigh": "res", "cap_cmim": "cap"}[device]


def query(structure, key):
    result = subprocess.run(["tclsh", str(ROOT / "tiler" / "query.tcl"), str(structure), key],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


@pytest.mark.parametrize("case", ACCEPTED)
def test_accepted_dict_builds_and_passes_every_check(case, build):
    structure = DICTS / f"{case}.tcl"
    print(f"building {case}")
    result = run_tiler(structure, build)
    assert result.returncode == 0, result.stderr
    kind = ring_kind(query(structure, "device"))
    checks = [
        ["centroid.py", build / "reports" / f"{case}.centroid"],
        ["dummies.py", build / "ext" / f"{case}_flat.ext", "--dict", structure],
        ["ring.py", build / "gds" / f"{case}.gds", "--cell", case, "--net", query(structure, "ring"), "--kind", kind],
        ["pitch.py", build / "mag" / f"{case}.mag", build / "gds" / f"{case}.gds"],
        ["kit_rules.py", build / "gds" / f"{case}.gds", "--cell", case],
    ]
    failed = []
    for script, *arguments in checks:
        check = subprocess.run([sys.executable, str(ROOT / "checks" / script), *map(str, arguments)], cwd=ROOT,
                               capture_output=True, text=True, timeout=300)
        print(check.stdout, check.stderr)
        if check.returncode != 0:
            failed.append(script)
    assert failed == []


# make, on a copy of the parts of the tree that tiling needs
@pytest.fixture
def tree(tmp_path):
    copy = tmp_path / "tree"
    for folder in ("tiler", "leaf", "scripts", "ferntile"):
        shutil.copytree(ROOT / folder, copy / folder)
    (copy / "structures").mkdir()
    shutil.copy(ROOT / "structures" / "pmos_mirror.tcl", copy / "structures")
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copy(ROOT / "requirements.txt", copy)
    (copy / "build" / "venv").mkdir(parents=True)
    (copy / "build" / "venv" / "done").touch()
    return copy


def make(tree, *goals):
    env = dict(os.environ, PDK="ihp-sg13g2", FERNTILE_PYTHON=sys.executable)
    result = subprocess.run(["make", *goals], cwd=tree, env=env, capture_output=True, text=True, timeout=600)
    print(result.stdout, result.stderr)
    return result


@pytest.mark.parametrize("name", ["pmos mirror.tcl", "Pmos_mirror.tcl", "notes.txt", ".hidden.tcl",
                                  "pmos_mirror.tcl.orig", "folder.tcl/"])
def test_make_stops_on_an_odd_file(name, tree):
    if name.endswith("/"):
        (tree / "structures" / name).mkdir()
    else:
        shutil.copy(tree / "structures" / "pmos_mirror.tcl", tree / "structures" / name)
    result = make(tree, "structures")
    assert result.returncode != 0
    assert f'"{name.rstrip("/")}"' in result.stderr
    assert not (tree / "build" / "gds").exists()


def test_make_fails_on_a_refused_dict_and_keeps_the_last_build(tree):
    assert make(tree, "structures").returncode == 0
    before = snapshot(tree / "build")
    shutil.copy(DICTS / "refuse_count_plus_one.tcl", tree / "structures" / "pmos_mirror.tcl")
    result = make(tree, "structures")
    assert result.returncode != 0
    assert "structures/pmos_mirror.tcl: key groups: A 2 B 5 is not accepted" in result.stderr
    assert "accepted values: A 2 B 4, A 4 B 8" in result.stderr
    assert snapshot(tree / "build") == before
