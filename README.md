# ferntile

ferntile is a library of hand-drawn IHP SG13G2 3.3 V leaf cells and a Magic Tcl tiler that places them into matched structures (ABBA and interdigitated rows, with dummies and a guard ring). The structures are the parts of one current-mode reference: VREF = 0.70 V and a temperature-compensated IREF from a 3.3 V supply, signed off after extraction over corners and mismatch. The reference itself, the charge-pump doubler and its level monitor are not built yet, and `signoff/pending` names everything that is still open.

## Leaf cells

Each leaf in `leaf/` holds one unit device and nothing that a neighbour could share. A MOS unit is two gate fingers around one drain, with a source column on each side. The source columns are painted whole on the cell's left and right edges, so that the next unit on the pitch lands on exactly the same shapes and the two share one diffusion. The leaves were painted with box and paint commands by `leaf/draw.tcl`, and the `.mag` files are the committed source. No kit device generator is used.

| Leaf | Device | Unit W/L (um) | Fingers | Pitch (um) | Use |
|---|---|---|---|---|---|
| `hvpmos_w4_l20` | sg13_hv_pmos | 4 / 20 | 2 × 2 / 20 | 40.76 | mirrors near 1 uA |
| `hvnmos_w4_l20` | sg13_hv_nmos | 4 / 20 | 2 × 2 / 20 | 40.76 | mirrors near 1 uA |
| `hvpmos_w16_l4` | sg13_hv_pmos | 16 / 4 | 2 × 8 / 4 | 8.76 | input pairs |

The unit W is the width of both fingers together, as the kit's `w` with `ng=2`. The pitch is 2 L + 0.76 um. Every leaf has a dummy form (`_dummy`) whose gate, drain and sources are tied together on Metal1. A dummy sits on the diffusion that it shares with its neighbour, so it takes that net: the rail at the end of a mirror, the tail node at the end of a differential pair. It is off, and sign-off drops it as a shorted dummy.

The units were sized with `benches/unit_vgs.sp`, which runs each unit diode-connected at 1 uA with the kit's tt models. `make unit-vgs` gave these values (ngspice-45):

| Unit | −40 C | 27 C | 125 C |
|---|---|---|---|
| pmos 4 / 20, VSG (V) | 1.256 | 1.264 | 1.260 |
| nmos 4 / 20, VGS (V) | 0.948 | 0.921 | 0.879 |
| pmos 16 / 4, VSG (V) | 0.824 | 0.762 | 0.648 |

The long units run well above threshold, as a mirror at 1 uA should. The wide pair unit runs near weak inversion, where its gm per current is highest.

## Structures

A structure is one Tcl dict in `structures/`:

```tcl
dict create device sg13_hv_pmos unit {w 4 l 20} \
    groups {A 2 B 2} pattern ABBA dummies 1 \
    nets {A {d bias g bias s vdd} B {d out g bias s vdd}} ring vdd
```

| Key | Meaning |
|---|---|
| `device` | `sg13_hv_pmos` or `sg13_hv_nmos` |
| `unit` | unit W and L in um; a leaf must exist for it |
| `groups` | unit count of each group |
| `pattern` | `ABBA` (two even groups, mirrored halves), `interdigitated` (each group spread evenly, symmetric about the row centre; at most one odd group, which takes the middle) or `common_centroid` (several rows, each interdigitated, with the two groups swapped on every other row where they have as many units) |
| `rows` | row count, for `common_centroid` only (2 or more; every group count a multiple of it) |
| `dummies` | dummies at each end of every row |
| `nets` | drain, gate and source net of each group; all groups of a row share one source net, and each group has its own drain net |
| `ring` | net of the guard ring, which is also the body of every device |

The accepted sizes are the table in `tiler/accepted.tcl`. The tiler refuses any dict outside it, or with a unit that has no leaf, with an error that names the key and the accepted values, and it writes nothing for a refused dict.

| Structure | Device | Unit | Groups | Pattern | Row |
|---|---|---|---|---|---|
| `pmos_mirror` | pmos | 4 / 20 | A 2, B 2 | ABBA | D A B B A D |
| `nmos_mirror` | nmos | 4 / 20 | A 2, B 4 | interdigitated | D B A B B A B D |
| `pmos_pair` | pmos | 16 / 4 | A 2, B 2 | ABBA | D A B B A D, dummies on the tail |
| `pmos_mirror_cc` | pmos | 4 / 20 | A 4, B 4 | common_centroid, 2 rows | D A B B A D over D B A A B D |
| `nmos_mirror_cc` | nmos | 4 / 20 | A 4, B 8 | common_centroid, 2 rows | D B A B B A B D, twice |

For each structure the tiler writes these files under `build/`:

| Output | Contents |
|---|---|
| `mag/NAME.mag`, `gds/NAME.gds` | leaves on their pitch, Metal1 columns from every terminal, one Metal2 track per net above (drains) and below (gates, source) each row, one Metal3 strap per net right of the rows, the guard ring, and a port label on metal for every net |
| `spice/NAME.spice` | one subcircuit, one device line per unit and per dummy |
| `reports/NAME.centroid` | each group's centroid in um, from Magic's extraction of the flattened built layout |

Pmos structures get an n+ well ring in one NWell, and nmos structures a p+ substrate ring. The ring is continuous diffusion under continuous Metal1 with contacts along its whole length. Where the ring net is also a group net (the rail of a mirror), its strap is tied down to the ring.

## Own checks

`make checks` runs four checks of the project's own on every accepted structure. Each prints its progress and one result line per structure, and each fails when its input is missing or cannot be read.

| Check | Reads | Passes when |
|---|---|---|
| `checks/centroid.py` | the centroid report | every pair of group centroids lies within 5 nm (the larger of the x and y offsets) |
| `checks/dummies.py` | Magic's extraction of the flattened layout | the first and last device of every row are dummies (gate and both diffusions on one net) |
| `checks/ring.py` | the GDS | one closed diffusion loop under one closed Metal1 loop encloses every device, with no contact gap over 0.43 um along it, with the right implant and well, and with a Metal1 label of the ring net |
| `checks/pitch.py` | the built `.mag` and the GDS | in every row the leaves sit on consecutive multiples of the pitch, and the row's diffusion is one strip of n × pitch + 0.38 um |

The contact gap limit of the ring check sits between the widest gap that Magic leaves where two contact tiles meet (0.35 um) and the gap of one missing contact (0.52 um).

Two faults in `signoff/ferntile.toml` show that the checks can fail. `tests/faults/ring_segment.patch` makes the ring builder leave out one side of every ring, which the ring check must catch. `tests/faults/off_centroid.patch` swaps one A unit of `pmos_mirror` with the B unit beside it in the layout only, which the centroid check must catch while LVS still matches. The design review table, with the test or run that covers each finding, is in `doc/design_review.rst`.

## Building and testing

On a fresh machine you need only two commands:

```sh
make        # every structure, netlist and centroid report under build/
make test   # the unit tests, the own checks, then the whole sign-off
```

Both set up what they need, including a Python virtual environment in `build/venv` from `requirements.txt`. `make` logs the wall time of each stage in `build/stage_times.txt`. `.ci/run` installs the Debian packages that the build uses and then runs `make test`.

These tools are expected on the machine:

| Tool | Use |
|---|---|
| magic | leaf cells, tiler, extraction |
| klayout | DRC through sign-off |
| netgen | LVS through sign-off |
| ngspice | benches (with `PDK=ihp-sg13g2`) |
| xschem | the reference's schematic |
| openvaf | the Verilog-A view |
| signoff | the project's sign-off |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |

## Sign-off

The project's sign-off is the machine's `signoff` command. `make test` runs `signoff run signoff/ferntile.toml` on what the build has just made, after printing `signoff/pending`. `signoff/ferntile.limits.toml` is an exact copy of the locked specification, and `signoff/ferntile.toml` includes it and lists every accepted structure as a cell. Only a run whose last line is SIGNOFF PASS is signed off. While the reference is not built, the verdict is SIGNOFF OPEN, with only the rows of `signoff/pending` open.

Every ngspice run must set `PDK=ihp-sg13g2`, because the machine's default kit is another one.
