# Layout reading and layer table

import os
import pathlib
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

from ferntile.layout import (LAYERS, LayoutError, layer_index, layer_text, read_gds, region, texts,
                             write_gds)

LYP = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
       / "sg13g2.lyp")


def kit_layers():
    """Layer names and GDS numbers of the kit's layer properties file."""
    print(f"reading {LYP}")
    numbers = {}
    for properties in ElementTree.parse(LYP).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name] = (int(layer), int(datatype))
    return numbers


def kit_name(name):
    return name if "." in name else f"{name}.drawing"


def write_layout(path, tops=("unit_pair",)):
    """Two overlapping Metal1 boxes in a child placed twice, a label in each top."""
    layout = db.Layout()
    layout.dbu = 0.001
    child = layout.create_cell("unit")
    metal1 = layer_index(layout, "Metal1")
    child.shapes(metal1).insert(db.Box(0, 0, 1000, 400))
    child.shapes(metal1).insert(db.Box(600, 0, 1400, 400))
    child.shapes(layer_index(layout, "Metal1.text")).insert(db.Text("inner", db.Trans(db.Vector(200, 200))))
    for name in tops:
        top = layout.create_cell(name)
        for x in (0, 5000):
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, 0))))
        top.shapes(layer_index(layout, "Activ")).insert(db.Box(-500, -500, 7000, 1000))
        top.shapes(layer_index(layout, "Metal1.text")).insert(db.Text("vss", db.Trans(db.Vector(-400, 0))))
    write_gds(layout, path)
    print(f"wrote {path} with top cells {', '.join(tops)}")
    return path


# reading

def test_good_file_gives_its_top_cell(tmp_path):
    layout, top = read_gds(write_layout(tmp_path / "good.gds"))
    assert top.name == "unit_pair"
    assert layout.dbu == pytest.approx(0.001)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(LayoutError, match=f"^no GDS file {path}$"):
        read_gds(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"unit_pair is not drawn here\n" * 8)
    with pytest.raises(LayoutError, match="is not a GDSII stream$"):
        read_gds(path)


def test_truncated_file_fails(tmp_path):
    whole = write_layout(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(LayoutError, match=f"^cannot read {path}: "):
        read_gds(path)


def test_two_top_cells_fail(tmp_path):
    path = write_layout(tmp_path / "two_tops.gds", tops=("first", "second"))
    with pytest.raises(LayoutError, match=r"has 2 top cells \(first, second\), not one$"):
        read_gds(path)


def test_file_without_cells_fails(tmp_path):
    path = tmp_path / "empty.gds"
    write_gds(db.Layout(), path)
    with pytest.raises(LayoutError, match="holds no cell$"):
        read_gds(path)


# layer table

@pytest.mark.parametrize("name", ["Activ", "GatPoly", "Cont", "nSD", "Metal1", "Metal1.text", "pSD", "NWell",
                                  "EXTBlock", "PolyRes"])
def test_layer_numbers_match_the_kit(name):
    assert LAYERS[name] == kit_layers()[kit_name(name)]


def test_every_layer_of_the_table_is_the_kit_layer():
    kit = kit_layers()
    wrong = {name: (number, kit.get(kit_name(name))) for name, number in LAYERS.items()
             if kit.get(kit_name(name)) != number}
    print(f"{len(LAYERS)} layers checked against {LYP.name}")
    assert not wrong


def test_layer_text():
    layer, datatype = LAYERS["Metal1.text"]
    assert layer_text("Metal1.text") == f"Metal1.text {layer}/{datatype}"
    assert layer_text((layer, datatype)) == f"Metal1.text {layer}/{datatype}"
    assert layer_text((250, 3)) == "250/3"


def test_unknown_layer_name_fails():
    with pytest.raises(KeyError, match="no layer Metal9 in the layer table"):
        layer_text("Metal9")


# regions and texts

def test_region_merges_the_layer_of_every_cell_below(tmp_path):
    layout, top = read_gds(write_layout(tmp_path / "good.gds"))
    metal1 = region(layout, top, "Metal1")
    assert metal1.count() == 2
    assert metal1.area() == 2 * 1400 * 400
    assert region(layout, top, "Metal1", flat=False).is_empty()
    assert region(layout, layout.cell("unit"), "Metal1", flat=False).count() == 1


def test_region_of_an_absent_layer_is_empty(tmp_path):
    layout, top = read_gds(write_layout(tmp_path / "good.gds"))
    assert region(layout, top, "PolyRes").is_empty()
    assert texts(layout, top, "Metal2").is_empty()


def test_texts_of_the_cell_and_below(tmp_path):
    layout, top = read_gds(write_layout(tmp_path / "good.gds"))
    flat = sorted((text.string, text.position().x) for text in texts(layout, top, "Metal1.text").each())
    assert flat == [("inner", 200), ("inner", 5200), ("vss", -400)]
    assert [text.string for text in texts(layout, top, "Metal1.text", flat=False).each()] == ["vss"]


def test_written_file_is_the_same_every_time(tmp_path):
    first = write_layout(tmp_path / "first.gds").read_bytes()
    assert write_layout(tmp_path / "second.gds").read_bytes() == first
