# Areas of built structures

import math
import pathlib
import subprocess
from dataclasses import dataclass

from ferntile.layout import LayoutError, read_gds

ROOT = pathlib.Path(__file__).resolve().parent.parent


class AreaError(RuntimeError):
    pass


@dataclass
class Built:
    """One built structure: its leaves and the bounding box of its GDS, ring included."""
    name: str
    device: str
    unit: str
    leaves: int
    area_um2: float


def query(structure, key):
    result = subprocess.run(["tclsh", str(ROOT / "tiler" / "query.tcl"), str(structure), key],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise AreaError(f"cannot read {key} of {structure}: {result.stderr.strip()}")
    return result.stdout.strip()


def leaf_count(groups, rows, dummies):
    """Units of every group and a dummy set at both ends of every row."""
    return sum(groups) + 2 * dummies * rows


def built(name, root=ROOT):
    """Leaves and area of structures/NAME.tcl as built in build/gds/NAME.gds."""
    structure = pathlib.Path(root) / "structures" / f"{name}.tcl"
    if not structure.is_file():
        raise AreaError(f"no structure {structure}")
    device = query(structure, "device")
    unit = query(structure, "unit")
    counts = query(structure, "groups").split()[1::2]
    if not counts or not all(count.isdigit() for count in counts):
        raise AreaError(f"{structure}: groups are not whole counts")
    pattern = query(structure, "pattern")
    rows = int(query(structure, "rows")) if pattern == "common_centroid" else 1
    dummies = int(query(structure, "dummies"))
    try:
        _, top = read_gds(pathlib.Path(root) / "build" / "gds" / f"{name}.gds")
    except LayoutError as error:
        raise AreaError(f"{name} is not built: {error}")
    box = top.dbbox()
    if box.empty() or box.area() <= 0:
        raise AreaError(f"{name}.gds has an empty bounding box")
    return Built(name, device, unit, leaf_count([int(count) for count in counts], rows, dummies), box.area())


@dataclass
class Density:
    """Area of a structure of one unit: a fixed part for the ring and a part per leaf."""
    device: str
    unit: str
    fixed_um2: float
    leaf_um2: float
    sources: tuple

    def area(self, units, rows=1, dummies=1):
        if units < 1 or rows < 1:
            raise AreaError(f"a {self.device} structure of {units} units in {rows} rows")
        return self.fixed_um2 + self.leaf_um2 * leaf_count([units], rows, dummies)


def density(*structures):
    """The area per leaf and the fixed part from two built sizes of one unit,
    or the mean area per leaf, ring included, from one."""
    if len(structures) not in (1, 2):
        raise AreaError(f"a density needs one or two built sizes, not {len(structures)}")
    if len({(one.device, one.unit) for one in structures}) != 1:
        raise AreaError("the structures of one density must share their device and unit: "
                        + ", ".join(f"{one.name} ({one.device} {one.unit})" for one in structures))
    if len(structures) == 1:
        (one,) = structures
        return Density(one.device, one.unit, 0.0, one.area_um2 / one.leaves, (one.name,))
    small, large = sorted(structures, key=lambda one: one.leaves)
    if small.leaves == large.leaves:
        raise AreaError(f"{small.name} and {large.name} both hold {small.leaves} leaves")
    leaf = (large.area_um2 - small.area_um2) / (large.leaves - small.leaves)
    fixed = small.area_um2 - leaf * small.leaves
    if leaf <= 0 or fixed < 0 or not math.isfinite(leaf):
        raise AreaError(f"{small.name} and {large.name} give {leaf:.1f} um2 a leaf and {fixed:.1f} um2 fixed")
    return Density(small.device, small.unit, fixed, leaf, (small.name, large.name))
