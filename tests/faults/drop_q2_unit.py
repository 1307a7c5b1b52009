# Deliberate test bug: deletes one Q2 unit from the built npn_m12 layout.
# The netlist keeps all 96 Q2 units, so LVS must fail. Used only by the
# n_array_unit fault of signoff/ferntile.toml.

import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from ferntile.layout import read_gds  # noqa: E402

path = sys.argv[1]
layout, top = read_gds(path)

# row 0, column 1 of npn_m12 holds a Q2 unit on the 5.8 um pitch
target = db.DPoint(5.8, 0.0)
found = [
    instance for instance in top.each_inst()
    if instance.cell.name == "npn13g2_nx1" and (db.DPoint() + instance.dcplx_trans.disp).distance(target) < 0.001
]
if len(found) != 1:
    sys.exit(f"drop_q2_unit: expected one npn13g2_nx1 at {target} in {path}, found {len(found)}")
found[0].delete()
layout.write(path)
print(f"drop_q2_unit: deleted the Q2 unit at {target} from {path}")
