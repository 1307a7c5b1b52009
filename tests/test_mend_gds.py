# GDS mending of rppd and rhigh

import os
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from ferntile.layout import LAYERS, read_gds, region, write_gds

MEND = ROOT / "tiler" / "mend_gds.py"
GENERATOR = CASES / "mend" / "make_strips.tcl"
RCFILE = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
COUNTED = ("PolyRes", "SalBlock", "pSD", "EXTBlock", "nSD")

# strips of make_strips.tcl: unit w and l in um, three units on a 2 um pitch
STRIPS = {"rppd": (1.0, 20.0), "rhigh": (1.0, 10.0)}
UNITS = 3
PITCH = 2.0
HEAD = 0.43

# kit's rppd and rhigh cells
POLY_MARGIN = 0.18
BODY_MARGIN = 0.20
EXTBLOCK_WIDTH = 0.31
EXTBLOCK_SPACE = 0.31

ADDED = re.compile(r"^mend_gds: added (EXTBlock 111/0|nSD 7/0): (\d+) shapes?$")


@pytest.fixture(scope="module")
def strips(tmp_path_factory):
    # Write the strips outside the repository: Magic stamps every GDS with
    # the time of writing, so a copy in the tree would change on every run.
    folder = tmp_path_factory.mktemp("mend_strips")
    print(f"writing the Magic strips into {folder}")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), str(GENERATOR)],
        cwd=folder, env=dict(os.environ, FERNTILE_MEND_CASES=str(folder)),
        stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
    )
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
    for name in ("rppd_strip", "rhigh_strip", "poly_strip", "rppd_pair"):
        assert f"make_strips: wrote {name}.gds" in result.stdout
    return folder


def strip_copy(strips, tmp_path, name, suffix="strip"):
    path = tmp_path / f"{name}_{suffix}.gds"
    shutil.copy(strips / f"{name}_{suffix}.gds", path)
    return path


def run_mend(path):
    print(f"mending {path.name}")
    result = subprocess.run([sys.executable, str(MEND), str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    added = {}
    for line in result.stdout.splitlines():
        match = ADDED.match(line)
        if match:
            added[match.group(1).split()[0]] = int(match.group(2))
    return result, added


def read(path):
    layout, _ = read_gds(path)
    return layout


def count(layout, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return 0
    return sum(cell.shapes(index).size() for cell in layout.each_cell())


def shapes_by_cell(layout, skip=()):
    skipped = {LAYERS[name] for name in skip}
    listed = {}
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layer = (info.layer, info.datatype)
            if layer in skipped:
                continue
            listed[(cell.name, layer)] = sorted(str(shape) for shape in cell.shapes(index).each())
    return {key: value for key, value in listed.items() if value}


def database_units(layout, value):
    return round(value / layout.dbu)


def assert_kit_rules(layout, top):
    # EXTB.a, EXTB.b and the 0.18 um enclosure of Rppd.d and Rhi.e
    extblock = region(layout, top, "EXTBlock")
    poly = (region(layout, top, "GatPoly") + region(layout, top, "PolyRes")).merged()
    resistor_poly = poly.interacting(region(layout, top, "PolyRes"))
    assert extblock.width_check(database_units(layout, EXTBLOCK_WIDTH)).is_empty()
    assert extblock.space_check(database_units(layout, EXTBLOCK_SPACE)).is_empty()
    assert (resistor_poly.sized(database_units(layout, POLY_MARGIN)) - extblock).is_empty()


def rename_cell(path, old, new):
    layout = read(path)
    layout.cell(old).name = new
    write_gds(layout, path)


def box(layout, left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(layout.dbu))


def kit_extblock(layout, w, l):
    # cover the poly by 0.18 um and the body by 0.2 um beside it
    half = w / 2
    around_poly = box(layout, -half - POLY_MARGIN, -HEAD - POLY_MARGIN, half + POLY_MARGIN, l + HEAD + POLY_MARGIN)
    beside_body = box(layout, -half - BODY_MARGIN, 0, half + BODY_MARGIN, l)
    return (around_poly + beside_body).merged()


def kit_nsd(layout, w, l):
    half = w / 2
    return box(layout, -half - POLY_MARGIN, -HEAD - POLY_MARGIN, half + POLY_MARGIN, l + HEAD + POLY_MARGIN)


@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_strip_before_and_after(strips, tmp_path, kind):
    w, l = STRIPS[kind]
    unit_name = f"{kind}_w{w:g}_l{l:g}"
    path = strip_copy(strips, tmp_path, kind)

    # count Magic's layers: the body on PolyRes under SalBlock and pSD, no EXTBlock or nSD
    before = read(path)
    print(f"{kind} strip before:", {name: count(before, name) for name in COUNTED})
    assert count(before, "PolyRes") == 1
    assert count(before, "SalBlock") == 1
    assert count(before, "pSD") == 1
    assert count(before, "EXTBlock") == 0
    assert count(before, "nSD") == 0

    result, added = run_mend(path)
    assert result.returncode == 0, result.stderr
    expected_nsd = 1 if kind == "rhigh" else 0
    assert added == {"EXTBlock": 1, "nSD": expected_nsd}
    assert f"mend_gds: cell {unit_name}: 1 {kind} body; EXTBlock +1, nSD +{expected_nsd}" in result.stdout

    # check one shape per layer in the unit cell and none in the top cell
    after = read(path)
    print(f"{kind} strip after:", {name: count(after, name) for name in COUNTED})
    assert count(after, "EXTBlock") == 1
    assert count(after, "nSD") == expected_nsd
    unit = after.cell(unit_name)
    top = after.cell(f"{kind}_strip")
    assert region(after, unit, "EXTBlock", flat=False).count() == 1
    assert region(after, top, "EXTBlock", flat=False).is_empty()

    # compare the extent with the kit's cell
    assert (region(after, unit, "EXTBlock", flat=False) ^ kit_extblock(after, w, l)).is_empty()
    if kind == "rhigh":
        assert (region(after, unit, "nSD", flat=False) ^ kit_nsd(after, w, l)).is_empty()
        assert (region(after, unit, "nSD", flat=False) ^ region(after, unit, "pSD", flat=False)).is_empty()
    else:
        assert region(after, unit, "nSD", flat=False).is_empty()

    # check every unit of the flattened strip
    assert region(after, top, "PolyRes").count() == UNITS
    flat_extblock = region(after, top, "EXTBlock")
    assert flat_extblock.count() == UNITS
    for index in range(UNITS):
        placed = kit_extblock(after, w, l).moved(database_units(after, index * PITCH), 0)
        assert (placed - flat_extblock).is_empty()

    # check the kit's EXTBlock rules and that nothing else changed
    assert_kit_rules(after, top)
    assert shapes_by_cell(after, skip=("EXTBlock", "nSD")) == shapes_by_cell(before, skip=("EXTBlock", "nSD"))


def test_close_bodies_share_one_extblock(strips, tmp_path):
    path = strip_copy(strips, tmp_path, "rppd", "pair")
    before = read(path)
    assert count(before, "PolyRes") == 2
    assert count(before, "EXTBlock") == 0

    # join the two kit shapes over the 0.08 um gap they would leave
    result, added = run_mend(path)
    assert result.returncode == 0, result.stderr
    assert added == {"EXTBlock": 1, "nSD": 0}
    assert re.search(r"^mend_gds: cell rppd_\w+: 2 rppd bodies; EXTBlock \+1, nSD \+0$", result.stdout, re.M)

    after = read(path)
    top = after.cell("rppd_pair")
    assert region(after, top, "EXTBlock", flat=False).is_empty()
    assert region(after, top, "EXTBlock").count() == 1
    assert_kit_rules(after, top)
    assert shapes_by_cell(after, skip=("EXTBlock",)) == shapes_by_cell(before, skip=("EXTBlock",))

    second, added = run_mend(path)
    assert second.returncode == 0, second.stderr
    assert added == {"EXTBlock": 0, "nSD": 0}


@pytest.mark.parametrize("kind", ["rppd", "rhigh"])
def test_second_run_adds_nothing(strips, tmp_path, kind):
    path = strip_copy(strips, tmp_path, kind)
    first, _ = run_mend(path)
    assert first.returncode == 0, first.stderr
    mended = path.read_bytes()

    second, added = run_mend(path)
    assert second.returncode == 0, second.stderr
    assert added == {"EXTBlock": 0, "nSD": 0}
    assert "already has its EXTBlock and nSD, left unchanged" in second.stdout
    assert path.read_bytes() == mended


def test_no_resistor_left_unchanged(strips, tmp_path):
    path = strip_copy(strips, tmp_path, "poly")
    original = path.read_bytes()
    before = read(path)
    assert count(before, "GatPoly") > 0 and count(before, "PolyRes") == 0

    result, added = run_mend(path)
    assert result.returncode == 0, result.stderr
    assert added == {"EXTBlock": 0, "nSD": 0}
    assert "no rppd or rhigh body, left unchanged" in result.stdout
    assert path.read_bytes() == original
    assert shapes_by_cell(read(path)) == shapes_by_cell(before)


def test_unnamed_resistor_cell_fails(strips, tmp_path):
    path = strip_copy(strips, tmp_path, "rhigh")
    rename_cell(path, "rhigh_w1_l10", "unit")
    original = path.read_bytes()

    # refuse a body whose kind neither the name nor the layers tell
    result, _ = run_mend(path)
    assert result.returncode != 0
    assert "FAIL cell unit holds a resistor body under SalBlock" in result.stderr
    assert path.read_bytes() == original


def test_unnamed_cell_drawn_whole_is_kept(strips, tmp_path):
    path = strip_copy(strips, tmp_path, "rhigh")
    first, _ = run_mend(path)
    assert first.returncode == 0, first.stderr
    rename_cell(path, "rhigh_w1_l10", "unit")
    original = path.read_bytes()

    # keep an rhigh drawn whole, as the kit's cell is, under a name of no kind
    result, added = run_mend(path)
    assert result.returncode == 0, result.stderr
    assert added == {"EXTBlock": 0, "nSD": 0}
    assert "mend_gds: cell unit: 1 rhigh body; EXTBlock +0, nSD +0" in result.stdout
    assert path.read_bytes() == original


def test_missing_gds_fails(tmp_path):
    path = tmp_path / "absent.gds"
    result, _ = run_mend(path)
    assert result.returncode != 0
    assert f"FAIL no GDS file {path}" in result.stderr
    assert not path.exists()


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"rppd_strip is not drawn here\n" * 8)
    original = path.read_bytes()
    result, _ = run_mend(path)
    assert result.returncode != 0
    assert "is not a GDSII stream" in result.stderr
    assert path.read_bytes() == original


def test_truncated_gds_fails(strips, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes((strips / "rppd_strip.gds").read_bytes()[:300])
    original = path.read_bytes()
    result, _ = run_mend(path)
    assert result.returncode != 0
    assert f"FAIL cannot read {path}" in result.stderr
    assert path.read_bytes() == original
