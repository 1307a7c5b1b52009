# Layouts and the kit's layers

import os
import pathlib
import tempfile

import klayout.db as db

# kit layers by their sg13g2.lyp names, a drawing layer without its .drawing suffix
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "IND": (27, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "MIM": (36, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "TEXT": (63, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "TopMetal2": (134, 0),
}
LAYER_NAMES = {number: name for name, number in LAYERS.items()}

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def layer_number(name):
    if name not in LAYERS:
        raise KeyError(f"no layer {name} in the layer table")
    return LAYERS[name]


def layer_text(layer):
    """Kit name and GDS number of a layer given by name or by (layer, datatype)."""
    if isinstance(layer, str):
        number = layer_number(layer)
        return f"{layer} {number[0]}/{number[1]}"
    name = LAYER_NAMES.get(tuple(layer))
    numbers = f"{layer[0]}/{layer[1]}"
    return f"{name} {numbers}" if name else numbers


def read_gds(path):
    """Layout of a GDS file and its one top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS file {path}")
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {str(error).splitlines()[0]}")

    # refuse an empty file and one that holds several designs
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path} has {len(tops)} top cells ({names}), not one")
    return layout, tops[0]


def write_gds(layout, path):
    """Write a layout as GDS without time stamps, so that equal layouts give equal files."""
    path = pathlib.Path(path)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    if layout.meta_info_value("libname"):
        options.gds2_libname = layout.meta_info_value("libname")

    # write beside the file, then replace it, so that a failed write leaves it whole
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(handle)
    try:
        layout.write(temporary, options)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def layer_index(layout, name):
    """Index of a kit layer in a layout, added if the layout lacks it."""
    return layout.layer(*layer_number(name))


def region(layout, cell, name, flat=True):
    """Merged shapes of one layer, of the cell and every cell below it, or of the cell alone."""
    index = layout.find_layer(*layer_number(name))
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if flat else cell.shapes(index)
    return db.Region(shapes).merged()


def texts(layout, cell, name, flat=True):
    """Text labels of one layer, of the cell and every cell below it, or of the cell alone."""
    index = layout.find_layer(*layer_number(name))
    if index is None:
        return db.Texts()
    shapes = cell.begin_shapes_rec(index) if flat else cell.shapes(index)
    return db.Texts(shapes)
