# Build comparison

import shutil

import klayout.db as db
import pytest

from conftest import ROOT, run_script
from ferntile.layout import layer_index, read_gds, write_gds

SCRIPT = ROOT / "scripts" / "compare_builds.py"
NAME = "rppd_1to1"
OUTPUTS = {"gds": ".gds", "spice": ".spice", "reports": ".centroid"}


def copy_build(source, build):
    for folder, suffix in OUTPUTS.items():
        (build / folder).mkdir(parents=True)
        shutil.copy(source / folder / f"{NAME}{suffix}", build / folder)
    return build


@pytest.fixture
def builds(built_tree, tmp_path):
    print(f"copying {NAME} from {built_tree}")
    return copy_build(built_tree, tmp_path / "before"), copy_build(built_tree, tmp_path / "after")


def compare(before, after):
    result, last = run_script(SCRIPT, before, after)
    return result.returncode, result.stdout, last, result.stderr


def edit_layout(path, change):
    layout, top = read_gds(path)
    change(layout, top)
    write_gds(layout, path)


def first_shape(layout, wanted):
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if wanted(shape):
                    return shape
    raise AssertionError("no such shape in the layout")


def test_identical_builds_are_the_same(builds):
    status, output, last, _ = compare(*builds)
    assert status == 0, output
    assert f"compare {NAME}: same" in output
    assert last == "compare: 1 of 1 structures the same"


def test_moved_shape_differs(builds):
    def move(layout, top):
        shape = first_shape(layout, lambda shape: not shape.is_text()
                            and shape.layer == layer_index(layout, "Metal1"))
        shape.transform(db.Trans(db.Vector(100000, 0)))

    edit_layout(builds[1] / "gds" / f"{NAME}.gds", move)
    status, output, last, _ = compare(*builds)
    assert status == 1, output
    assert f"compare {NAME}: DIFFERENT" in output
    assert "gds: layer Metal1 8/0: XOR of " in output
    assert last == "compare: 0 of 1 structures the same"


def test_renamed_label_differs(builds):
    def rename(layout, top):
        first_shape(layout, lambda shape: shape.is_text()).text_string = "renamed"

    edit_layout(builds[1] / "gds" / f"{NAME}.gds", rename)
    status, output, _, _ = compare(*builds)
    assert status == 1, output
    assert f"compare {NAME}: DIFFERENT" in output
    assert "labels differ" in output
    assert "XOR" not in output


def test_changed_netlist_line_differs(builds):
    netlist = builds[1] / "spice" / f"{NAME}.spice"
    text = netlist.read_text()
    assert "XA_1 ra1 a_1 vss rppd w=1u l=20u" in text
    netlist.write_text(text.replace("XA_1 ra1 a_1 vss rppd w=1u l=20u", "XA_1 ra1 a_1 vss rppd w=1u l=21u"))
    status, output, _, _ = compare(*builds)
    assert status == 1, output
    assert f"compare {NAME}: DIFFERENT" in output
    assert f"spice: {NAME}.spice differs" in output


@pytest.mark.parametrize("folder", sorted(OUTPUTS))
def test_missing_file_differs(builds, folder):
    missing = builds[1] / folder / f"{NAME}{OUTPUTS[folder]}"
    missing.unlink()
    status, output, _, _ = compare(*builds)
    assert status == 1, output
    assert f"compare {NAME}: DIFFERENT" in output
    assert f"{folder}: {missing} is missing" in output


def test_empty_before_fails(builds, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    status, output, _, errors = compare(empty, builds[1])
    assert status != 0, output
    assert f"compare: no GDS under {empty / 'gds'}" in errors
