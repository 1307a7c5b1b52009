# Kit PCell npn array area

import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from ferntile.layout import layer_index, read_gds, write_gds

CHECK = ROOT / "studies" / "npn_area.py"
AREA_CASES = CASES / "npn_area"

# drawn npn13G2 PCell: Activ ring outside, ring width, pSD beyond the ring
RING_OUTER = (6.30, 6.71)
RING_WIDTH = 0.50
PSD_OVER_RING = 0.20
PSD = (RING_OUTER[0] + 2 * PSD_OVER_RING, RING_OUTER[1] + 2 * PSD_OVER_RING)
GRID = 3

STAND_IN = (30.0, 20.0)
PITCH = re.compile(r"^npn_area: pitch ([0-9.]+) x ([0-9.]+) um")
KIT_AREA = re.compile(r"^npn_area: kit PCell array ([0-9.]+) x ([0-9.]+) um = ([0-9.]+) um2$")
TILED_AREA = re.compile(r"^npn_area: tiled npn_m1 ([0-9.]+) x ([0-9.]+) um = ([0-9.]+) um2$")
RATIO = re.compile(r"ratio ([0-9.]+)\)$")


def write_cell(path, name, box):
    layout = db.Layout()
    cell = layout.create_cell(name)
    cell.shapes(layer_index(layout, "Activ")).insert(box)
    write_gds(layout, path)


@pytest.fixture(scope="module", autouse=True)
def area_cases():
    print("writing the npn area cases")
    AREA_CASES.mkdir(parents=True, exist_ok=True)
    write_cell(AREA_CASES / "stand_in.gds", "npn_m1", db.DBox(0, 0, *STAND_IN))
    write_cell(AREA_CASES / "other_cell.gds", "npn_m12", db.DBox(0, 0, *STAND_IN))
    (AREA_CASES / "garbled.gds").write_bytes(b"npn_m1 is not drawn here\n" * 8)
    (AREA_CASES / "truncated.gds").write_bytes((AREA_CASES / "stand_in.gds").read_bytes()[:120])
    (AREA_CASES / "absent.gds").unlink(missing_ok=True)


def run_check(tmp_path, tiled, *options):
    out = tmp_path / "npn_pcell_m1.gds"
    result = subprocess.run(
        [sys.executable, str(CHECK), "--tiled", str(tiled), "--out", str(out), *options],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    print(result.stdout, result.stderr)
    lines = result.stdout.strip().splitlines()
    return result.returncode, lines, out


def find(pattern, lines):
    matches = [pattern.search(line) for line in lines]
    matches = [match for match in matches if match]
    assert len(matches) == 1, lines
    return [float(group) for group in matches[0].groups()]


def test_shared_ring_pitch_and_area_by_hand(tmp_path):
    status, lines, _ = run_check(tmp_path, AREA_CASES / "stand_in.gds")
    assert status == 0, lines

    # share every ring: pitch is the ring outside less one ring width
    pitch_x = RING_OUTER[0] - RING_WIDTH
    pitch_y = RING_OUTER[1] - RING_WIDTH
    assert (pitch_x, pitch_y) == pytest.approx((5.80, 6.21))
    assert find(PITCH, lines) == pytest.approx([pitch_x, pitch_y])

    # add one ring width and the pSD on both sides of the outer rings
    width = GRID * pitch_x + RING_WIDTH + 2 * PSD_OVER_RING
    height = GRID * pitch_y + RING_WIDTH + 2 * PSD_OVER_RING
    assert (width, height) == pytest.approx((18.30, 19.53))
    assert width * height == pytest.approx(357.399, abs=0.001)
    assert find(KIT_AREA, lines) == pytest.approx([width, height, width * height], abs=0.001)


@pytest.mark.parametrize("pitch_x, pitch_y, area", [
    (5.80, 6.21, 357.399),
    (6.00, 6.40, 372.317),
    (6.20, 6.61, 388.303),
])
def test_area_at_a_given_pitch_by_hand(tmp_path, pitch_x, pitch_y, area):
    status, lines, _ = run_check(tmp_path, AREA_CASES / "stand_in.gds", "--pitch", str(pitch_x), str(pitch_y))
    assert status == 0, lines

    # two pitches to the last unit, then that unit's own pSD
    width = (GRID - 1) * pitch_x + PSD[0]
    height = (GRID - 1) * pitch_y + PSD[1]
    assert width * height == pytest.approx(area, abs=0.001)
    assert find(KIT_AREA, lines) == pytest.approx([width, height, area], abs=0.001)


def test_written_array_holds_nine_units_on_the_pitch(tmp_path):
    status, lines, out = run_check(tmp_path, AREA_CASES / "stand_in.gds")
    assert status == 0, lines
    pitch_x, pitch_y = find(PITCH, lines)

    print(f"reading {out}")
    layout, top = read_gds(out)
    assert top.name == "npn_pcell_m1"
    origins = sorted((round(instance.dcplx_trans.disp.x, 3), round(instance.dcplx_trans.disp.y, 3))
                     for instance in top.each_inst())
    assert [layout.cell(instance.cell_index).name for instance in top.each_inst()] == ["npn13G2"] * 9
    expected = sorted((round(column * pitch_x, 3), round(row * pitch_y, 3))
                      for column in range(GRID) for row in range(GRID))
    assert origins == expected
    box = top.dbbox()
    assert box.width() * box.height() == pytest.approx(find(KIT_AREA, lines)[2], abs=0.001)


def test_wiring_joins_two_nets_and_the_ring(tmp_path):
    status, lines, _ = run_check(tmp_path, AREA_CASES / "stand_in.gds")
    assert status == 0, lines
    assert "npn_area: wiring: Q1 c and b on q1, 8 Q2 c and b on q2, 9 emitters on the vss ring" in lines


def test_ratio_against_the_tiled_area(tmp_path):
    status, lines, _ = run_check(tmp_path, AREA_CASES / "stand_in.gds")
    assert status == 0, lines
    kit = find(KIT_AREA, lines)[2]
    assert find(TILED_AREA, lines) == pytest.approx([STAND_IN[0], STAND_IN[1], STAND_IN[0] * STAND_IN[1]])
    assert lines[-1].startswith("npn_area npn_m1: pass (")
    assert find(RATIO, lines[-1:])[0] == pytest.approx(STAND_IN[0] * STAND_IN[1] / kit, abs=0.0005)


@pytest.mark.parametrize("case, reason", [
    ("absent", "no GDS file"),
    ("garbled", "is not a GDSII stream"),
    ("truncated", "cannot read"),
    ("other_cell", "no cell npn_m1"),
])
def test_unreadable_tiled_gds_fails(tmp_path, case, reason):
    if case == "absent":
        assert not (AREA_CASES / "absent.gds").exists()
    status, lines, _ = run_check(tmp_path, AREA_CASES / f"{case}.gds")
    assert status == 2, lines
    assert lines[-1].startswith("npn_area npn_m1: FAIL ")
    assert reason in lines[-1]

    # report the kit array alone, never a tiled area of zero
    assert find(KIT_AREA, lines)[2] == pytest.approx(357.399, abs=0.001)
    assert not any(TILED_AREA.search(line) or "ratio" in line for line in lines)


def test_pitch_inside_the_neighbour_ring_fails(tmp_path):
    status, lines, _ = run_check(tmp_path, AREA_CASES / "stand_in.gds", "--pitch", "5.75", "6.16")
    assert status == 1, lines
    assert "neighbouring pSD over 9 of 9 TRANS" in lines[-1]
    assert not any(KIT_AREA.search(line) for line in lines)


def test_pitch_with_rings_apart_fails(tmp_path):
    status, lines, _ = run_check(tmp_path, AREA_CASES / "stand_in.gds", "--pitch", "6.40", "6.61")
    assert status == 2, lines
    assert "leaves the neighbouring rings apart" in lines[-1]
