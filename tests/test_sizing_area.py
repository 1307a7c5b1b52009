import shutil

import pytest

from conftest import ROOT
from sizing import area
from sizing.area import AreaError, Built


def one(name, leaves, um2, device="rppd", unit="w 0.5 l 20"):
    return Built(name, device, unit, leaves, um2)


# densities from built sizes

def test_two_sizes_give_fixed_and_leaf_area():
    # 10 leaves 592 um2 and 22 leaves 1095 um2: 503 / 12 = 41.917 a leaf, 592 - 419.17 = 172.83 fixed
    for order in ((one("small", 10, 592.0), one("large", 22, 1095.0)),
                  (one("large", 22, 1095.0), one("small", 10, 592.0))):
        density = area.density(*order)
        print(f"{[built.name for built in order]}: fixed {density.fixed_um2:.2f}, leaf {density.leaf_um2:.3f}")
        assert density.leaf_um2 == pytest.approx(41.9167, abs=1e-3)
        assert density.fixed_um2 == pytest.approx(172.83, abs=1e-2)
        assert density.sources == ("small", "large")

    # 100 strips in one row with its two dummies
    assert density.area(100) == pytest.approx(172.83 + 41.9167 * 102, abs=0.2)


def test_one_size_gives_the_mean():
    density = area.density(one("pair", 6, 958.48, "sg13_hv_pmos", "w 16 l 4"))
    assert density.fixed_um2 == 0
    assert density.leaf_um2 == pytest.approx(159.747, abs=1e-3)
    assert density.area(8) == pytest.approx(159.747 * 10, abs=1e-2)


def test_rows_add_their_dummies():
    density = area.density(one("a", 6, 600.0), one("b", 12, 1200.0))
    assert density.area(16, rows=2) == pytest.approx(100.0 * 20)
    assert density.area(16, rows=4) == pytest.approx(100.0 * 24)


@pytest.mark.parametrize("structures,message", [
    ((one("a", 6, 600.0), one("b", 12, 1200.0, device="rhigh")), "share their device and unit"),
    ((one("a", 6, 600.0), one("b", 12, 1200.0, unit="w 1 l 20")), "share their device and unit"),
    ((one("a", 6, 600.0), one("b", 6, 700.0)), "both hold 6 leaves"),
    ((one("a", 6, 900.0), one("b", 12, 800.0)), "a leaf"),
    ((one("a", 6, 100.0), one("b", 12, 1200.0)), "fixed"),
    ((), "one or two built sizes"),
    ((one("a", 6, 600.0), one("b", 12, 1200.0), one("c", 18, 1800.0)), "one or two built sizes"),
])
def test_density_refuses_what_it_cannot_fit(structures, message):
    with pytest.raises(AreaError, match=message):
        area.density(*structures)


def test_structure_of_no_units_is_refused():
    density = area.density(one("a", 6, 600.0), one("b", 12, 1200.0))
    with pytest.raises(AreaError, match="0 units"):
        density.area(0)


# built structures

def test_built_structure_is_read_from_its_gds():
    built = area.built("rppd_narrow_1to1")
    print(f"{built.name}: {built.leaves} leaves, {built.area_um2:.2f} um2")
    assert built.leaves == 10
    assert built.area_um2 == pytest.approx(21.19 * 27.94, abs=0.5)


def test_npn_rows_count_their_dummies():
    # 12 + 96 units in 9 rows with a dummy at each end of every row
    assert area.built("npn_m12").leaves == 108 + 18


def copy_tree(tmp_path, name):
    (tmp_path / "structures").mkdir()
    (tmp_path / "build" / "gds").mkdir(parents=True)
    shutil.copy(ROOT / "structures" / f"{name}.tcl", tmp_path / "structures")
    return tmp_path


def test_missing_gds_is_refused(tmp_path):
    root = copy_tree(tmp_path, "rppd_narrow_1to1")
    with pytest.raises(AreaError, match="rppd_narrow_1to1 is not built"):
        area.built("rppd_narrow_1to1", root)


def test_garbled_gds_is_refused(tmp_path):
    root = copy_tree(tmp_path, "rppd_narrow_1to1")
    (root / "build" / "gds" / "rppd_narrow_1to1.gds").write_bytes(b"not a stream")
    with pytest.raises(AreaError, match="not a GDSII stream"):
        area.built("rppd_narrow_1to1", root)


def test_missing_structure_is_refused(tmp_path):
    with pytest.raises(AreaError, match="no structure"):
        area.built("nokit_ladder", tmp_path)
