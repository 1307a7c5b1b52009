# ferntile

ferntile is a library of hand-drawn IHP SG13G2 3.3 V leaf cells and a Magic Tcl tiler that places them into matched structures: ABBA, interdigitated and common-centroid MOS rows, 1:N npn arrays, resistor ladders and capacitor arrays, each with dummies and a guard ring. The structures are the parts of one current-mode reference: VREF = 0.70 V and a temperature-compensated IREF from a 3.3 V supply, signed off after extraction over corners and mismatch. The reference itself, the charge-pump doubler and its level monitor are not built yet, and `signoff/pending` names everything that is still open.

## Leaf cells

Each leaf in `leaf/` holds one unit device and nothing that a neighbour could share. A MOS unit is two gate fingers around one drain, with a source column on each side. The source columns are painted whole on the cell's left and right edges, so that the next unit on the pitch lands on exactly the same shapes and the two share one diffusion. The leaves were painted with box and paint commands by `leaf/draw.tcl`, and the `.mag` files are the committed source. No kit device generator is used.

| Leaf | Device | Unit W/L (um) | Fingers | Pitch (um) | Use |
|---|---|---|---|---|---|
| `hvpmos_w4_l20` | sg13_hv_pmos | 4 / 20 | 2 × 2 / 20 | 40.76 | mirrors near 1 uA |
| `hvnmos_w4_l20` | sg13_hv_nmos | 4 / 20 | 2 × 2 / 20 | 40.76 | mirrors near 1 uA |
| `hvpmos_w16_l4` | sg13_hv_pmos | 16 / 4 | 2 × 8 / 4 | 8.76 | input pairs |

The unit W is the width of both fingers together, as the kit's `w` with `ng=2`. The pitch is 2 L + 0.76 um (2 L + 2 Cnt.a + 4 Cnt.f). Every pitch and every kit rule that the leaf scripts and the tiler use is named once in `tiler/rules.tcl`, after the kit's rule. Every leaf has a dummy form (`_dummy`) whose gate, drain and sources are tied together on Metal1. A dummy sits on the diffusion that it shares with its neighbour, so it takes that net: the rail at the end of a mirror, the tail node at the end of a differential pair. It is off, and sign-off drops it as a shorted dummy.

The units were sized with `benches/unit_vgs.sp`, which runs each unit diode-connected at 1 uA with the kit's tt models. `make unit-vgs` gave these values (ngspice-45):

| Unit | −40 C | 27 C | 125 C |
|---|---|---|---|
| pmos 4 / 20, VSG (V) | 1.256 | 1.264 | 1.260 |
| nmos 4 / 20, VGS (V) | 0.948 | 0.921 | 0.879 |
| pmos 16 / 4, VSG (V) | 0.824 | 0.762 | 0.648 |

The long units run well above threshold, as a mirror at 1 uA should. The wide pair unit runs near weak inversion, where its gm per current is highest.

### npn13G2 unit

The npn leaf (`npn13g2_nx1`, and its dummy form) places the kit's own npn13G2 cell, one device with Nx = 1 and its own base, emitter and collector contacts. The kit's KLayout deck refuses the npn13G2 that Magic's generator writes (`make magic-npn-drc`, run outside CI, found 11 violations of seven rules: NBL.a, NBL.e, NBL.f, nSDB.c, nSDB.e, CntB.g and CntB.h1), so this leaf is the one exception to hand drawing: the kit cell is read at build time from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds` after `gds readonly true`, which keeps its layers, and the leaf draws around it. Nothing from the kit is copied into the repository. The leaf's own shapes are the contacts and Metal1 on the kit cell's 0.5 um p+ substrate ring and a Metal2 tie from the emitter to that ring on both sides. The dummy also ties collector and base to the ring. `leaf/draw_npn.tcl` painted both leaves.

The units sit on a 5.8 by 6.21 um pitch, so that neighbours share one 0.5 um substrate ring and the rings merge into one mesh on VSS. No collector is shared.

### Resistor strips and capacitor plates

| Leaf | Device | Unit | Pitch (um) |
|---|---|---|---|
| `rppd_w1_l20` | rppd | one strip, w = 1 um, l = 20 um, bar 0 | 2.0 |
| `rppd_w0p5_l20` | rppd | one strip, w = 0.5 um, l = 20 um, bar 0 | 1.5 |
| `rhigh_w1_l10` | rhigh | one strip, w = 1 um, l = 10 um, bar 0 | 2.0 |
| `cmim_w8_l8` | cap_cmim | one 8 by 8 um plate | 9.8 in x and y |

A strip has a poly head with a contact row at each end. Magic reads a dot in a cell name as the start of a file extension, so a leaf name writes the decimal point of a size as `p` (`rppd_w0p5_l20` is w = 0.5 um). Its dummy form joins both heads with Metal1 over the strip, so that it fits in the same footprint. A plate sits on a Metal5 bottom plate that reaches 0.6 um (MIM.c) beyond it, and its top plate is contacted up to TopMetal1. The tiler paints one Metal5 sheet under the whole array and its tie columns, so that every bottom plate is one net. The 9.8 um pitch keeps the 1.64 um TopMetal1 space between top plates. `leaf/draw_passive.tcl` painted these leaves.

Magic writes rppd and rhigh without the EXTBlock layer (111/0), and rhigh also without nSD (7/0), so the tiler mends every GDS it writes with `tiler/mend_gds.py` before sign-off reads it.

## Structures

A structure is one Tcl dict in `structures/`:

```tcl
dict create device sg13_hv_pmos unit {w 4 l 20} \
    groups {A 2 B 2} pattern ABBA dummies 1 \
    nets {A {d bias g bias s vdd} B {d out g bias s vdd}} ring vdd
```

| Key | Meaning |
|---|---|
| `device` | `sg13_hv_pmos`, `sg13_hv_nmos`, `npn13G2`, `rppd`, `rhigh` or `cap_cmim` |
| `unit` | unit W and L in um; a leaf must exist for it |
| `groups` | unit count of each group |
| `pattern` | `ABBA` (two even groups, mirrored halves), `interdigitated` (each group spread evenly, symmetric about the row centre; at most one odd group, which takes the middle) or `common_centroid` (several rows, each interdigitated, with the two groups swapped on every other row where they have as many units) |
| `rows` | row count, for `common_centroid` only (2 or more; every group count a multiple of it) |
| `dummies` | dummies at each end of every row |
| `nets` | drain, gate and source net of each group; all groups of a row share one source net, and each group has its own drain net |
| `ring` | net of the guard ring, which is also the body of every device |

An npn structure names its terminals `c`, `b` and `e` instead of `d`, `g` and `s`, and its unit is `{nx 1}`. Both npn arrays are diode-connected (collector and base of Q1 on `q1`, of Q2 on `q2`, every emitter on `vss`). Such an array can serve as the core's Q1 but not as its Q2, whose emitters sit on the legs above R1', because the npn leaf ties every emitter to the substrate ring. A resistor group names its two ends `a` and `b`, and its strips run in series in x order, joined top and bottom in turn by Metal2 tracks. A capacitor group names its `top` plate and the shared `bottom` plate. The groups of an npn or capacitor array fill a grid of `rows` rows, and the smaller group takes point-symmetric pairs of cells spread over the grid (an odd count also takes the centre cell). Every unit is its own instance in the layout and its own device line in the netlist.

The accepted sizes are the table in `tiler/accepted.tcl`. The tiler refuses any dict outside it, or with a unit that has no leaf, with an error that names the structure file, the key and the accepted values.

### What the tiler refuses

A structure file is data. It is read in a safe Tcl interpreter that offers only `dict create`, `list`, `set` and `concat`, with a limit of 100 commands, so a file that loops, defines a procedure or opens a file is refused at once instead of hanging the build. A loop with an empty body (`while 1 {}`) runs no command that the limit could count, which is why the loop commands are removed and not merely limited. These rules apply:

| Rule | Refused |
|---|---|
| file name | anything but `NAME.tcl` with NAME of lower-case letters, digits and underscores, and the name of a leaf cell; `make` stops on any other file in `structures/` and names it |
| keys | an unknown key, a key given twice (at any level: structure, `unit`, `groups`, `nets` and each group's terminals), a missing key, `rows` outside `common_centroid` |
| spelling | a device, pattern, unit, count, `rows` or `dummies` spelled otherwise than in the accepted table (`4.0` for `4`, `02`, `0x2`, `abba`, `W`), and a zero, negative, fractional or oversized count |
| groups and nets | a group without nets, nets for a group that does not exist, a terminal that the device does not have or a missing one, a name that is not plain (groups `A`, `Q1`; nets `bias`, `q1`, `vss`) |
| connections | two groups on one drain, collector, `a` end or top plate, two source nets in one MOS row, two bottom nets on one capacitor sheet, a device with both ends on one net, an npn emitter off the ring (the leaf ties it there), a ladder net named like an inner node (`a_2`), two resistor groups between the same two nets |
| ring | a MOS drain or gate or an npn collector or base on the ring, because the ring is the body of every device; a substrate ring (nmos, npn, resistor, capacitor) on any net but `vss`; a pmos well ring on `vss` |

Resistor ends and capacitor plates may sit on the ring net, because R3 and Rn end on VSS. A refused dict writes nothing and removes nothing: `tiler/tile.sh` checks the dict with `tiler/check.tcl` before Magic starts, and it builds every accepted dict in a folder of its own and moves the outputs into `build/` only when the whole build has succeeded, so a failed or refused build leaves the last good one byte for byte. Every accepted dict must build and pass every own check. `tests/test_tiler_refusals.py` holds one case for each rule, just past its limit, with the accepted neighbours in `tests/cases/dicts/`.

| Structure | Device | Unit | Groups | Pattern | Row |
|---|---|---|---|---|---|
| `pmos_mirror` | pmos | 4 / 20 | A 2, B 2 | ABBA | D A B B A D |
| `nmos_mirror` | nmos | 4 / 20 | A 2, B 4 | interdigitated | D B A B B A B D |
| `nmos_mirror_d2` | nmos | 4 / 20 | A 2, B 4 | interdigitated | D D B A B B A B D D, two dummies at each end |
| `pmos_pair` | pmos | 16 / 4 | A 2, B 2 | ABBA | D A B B A D, dummies on the tail |
| `pmos_mirror_cc` | pmos | 4 / 20 | A 4, B 4 | common_centroid, 2 rows | D A B B A D over D B A A B D |
| `nmos_mirror_cc` | nmos | 4 / 20 | A 4, B 8 | common_centroid, 2 rows | D B A B B A B D, twice |
| `npn_m1` | npn13G2 | Nx = 1 | Q1 1, Q2 8 | common_centroid, 3 rows | Q1 in the centre cell of a 3 by 3 grid |
| `npn_m12` | npn13G2 | Nx = 1 | Q1 12, Q2 96 | common_centroid, 9 rows | Q1 in six point-symmetric pairs on a 9 by 12 grid |
| `rppd_1to1` | rppd | 1 / 20 | A 4, B 4 | interdigitated | D A B A B B A B A D, each group in series |
| `rppd_1to4` | rppd | 1 / 20 | A 2, B 8 | interdigitated | D B B A B B B B A B B D, each group in series |
| `rppd_narrow_1to1` | rppd | 0.5 / 20 | A 4, B 4 | interdigitated | as `rppd_1to1`, on a 1.5 um pitch |
| `rppd_narrow_1to4` | rppd | 0.5 / 20 | A 4, B 16 | interdigitated | one row of 22 strips on a 1.5 um pitch, each group in series |
| `rhigh_1to1` | rhigh | 1 / 10 | A 4, B 4 | interdigitated | as `rppd_1to1` |
| `cmim_2x2` | cap_cmim | 8 × 8 | A 2, B 2 | common_centroid, 2 rows | D B A D over D A B D |
| `cmim_4x4` | cap_cmim | 8 × 8 | A 8, B 8 | common_centroid, 4 rows | point-symmetric on a 4 by 4 grid, one dummy at each row end |

For each structure the tiler writes these files under `build/`:

| Output | Contents |
|---|---|
| `mag/NAME.mag`, `gds/NAME.gds` | leaves on their pitch, Metal1 columns from every terminal, Metal2 tracks above and below each row (TopMetal2 over capacitor rows), one strap per net right of the rows, the guard ring, and a port label on metal for every net |
| `spice/NAME.spice` | one subcircuit, one device line per unit and per dummy |
| `reports/NAME.centroid` | each group's centroid in um, from Magic's extraction of the flattened built layout |

Pmos structures get an n+ well ring in one NWell, and nmos, resistor and capacitor structures a p+ substrate ring. An npn array needs no ring of its own, because the merged substrate rings of its units form one mesh around it. The ring is continuous diffusion under continuous Metal1 with contacts along its whole length. Where the ring net is also a group net (the rail of a mirror), its strap is tied down to the ring.

## Own checks

`make checks` runs five checks of the project's own on every accepted structure. Each prints its progress and one result line per structure, and each fails when its input is missing or cannot be read.

| Check | Reads | Passes when |
|---|---|---|
| `checks/centroid.py` | the centroid report | every pair of group centroids lies within 5 nm (the larger of the x and y offsets) |
| `checks/dummies.py` | Magic's extraction of the flattened layout and the structure's dict | every row ends at both sides in exactly as many dummies as the dict's `dummies` asks, each a whole leaf (a MOS dummy leaf extracts as two fingers), the rows and the units between the dummies are as many as the dict gives, and no dummy stands inside a row. A dummy has its gate and both diffusions on one net; an npn dummy has base and collector on the ring net, because Magic leaves the npn13G2 emitter unconnected |
| `checks/ring.py` | the GDS | one closed diffusion loop under one closed Metal1 loop encloses every device, with no contact gap over 0.43 um along it, with the right implant and well, and with a Metal1 label of the ring net; for an npn array, the merged ring mesh has one hole per unit |
| `checks/pitch.py` | the built `.mag` and the GDS | in every row the leaves sit on consecutive multiples of the pitch, and the row's diffusion is one strip of n × pitch + 0.38 um; npn rows sit on 5.8 um, 6.21 um apart, and their ring diffusion is one merged polygon |
| `checks/kit_rules.py` | the GDS | two of the kit's rules, with the worst margin of each: LU.b (every part of an N+ area outside NWell within 20 um of a contacted substrate tie) and wide-metal spacing (Metal1 0.22 um beside a line wider than 0.3 um over a run above 1 um, Metal2 to Metal5 0.24 um beside a line wider than 0.39 um, 0.6 um where width and run both pass 10 um, TopMetal2 5 um beside a line wider than 5 um over a run above 50 um) |

For resistor ladders the ring check takes the PolyRes bodies as the devices and the pitch check measures the space between neighbouring bodies, because strips share no diffusion. For capacitor arrays it takes the MIM plates, and the pitch check requires one merged Metal5 bottom plate under all of them.

The kit rules script measures N+ areas and substrate ties as the kit's deck derives them, but it finds the farthest point of every N+ area, where the deck only flags an area that lies wholly out of reach, and it measures wide-metal spacing between any two parts of the metal, including notches between two wide arms of one shape. `make checks` gave these worst margins on the built structures (`make checks`, this machine):

| Structure | LU.b margin | Wide-metal margin |
|---|---|---|
| nmos_mirror, nmos_mirror_d2 | 16.650 um | 0.510 um (Metal1) |
| nmos_mirror_cc | 15.550 um | 0.510 um (Metal1) |
| npn_m1, npn_m12 | 17.900 um | 0.475 um (Metal2) |
| pmos_mirror, pmos_mirror_cc, pmos_pair | no N+ outside NWell | 1.130 um (Metal1) |
| rppd_1to1, rppd_1to4, rhigh_1to1 | no N+ outside NWell | 0.820 um (Metal1) |
| rppd_narrow_1to1, rppd_narrow_1to4 | no N+ outside NWell | 0.570 um (Metal1) |
| cmim_2x2 | no N+ outside NWell | 20.720 um (Metal1) |
| cmim_4x4 | no N+ outside NWell | 40.320 um (Metal1) |

The contact gap limit of the ring check sits between the widest gap that Magic leaves where two contact tiles meet (0.35 um) and the gap of one missing contact (0.52 um).

Five faults in `signoff/ferntile.toml` show that the checks can fail. `tests/faults/ring_segment.patch` makes the ring builder leave out one side of every ring, which the ring check must catch. `tests/faults/off_centroid.patch` swaps one A unit of `pmos_mirror` with the B unit beside it in the layout only, which the centroid check must catch while LVS still matches. `tests/faults/dummy_short.patch` leaves out the outer left dummy of every row of `nmos_mirror_d2` in the layout only, so that the left end holds one dummy where the dict asks two, which the dummies check must catch (sign-off's LVS drops shorted dummies, so it cannot). The `rppd_spacing` fault patches the ladder tiler so that rppd strips stand 0.1 um apart, below the kit's GatPoly space of 0.18 um, which the kit's DRC must catch. The `n_array_unit` fault deletes one Q2 unit from the built `npn_m12` layout in a build step (`tests/faults/drop_q2_unit.py`) while the netlist keeps all 96, which LVS must catch. Sign-off's LVS merges parallel npn13G2 units into one device with an emitter count and compares the counts (95 against 96 here), and it accepts other sizes within 1 %, which is why Q2 stays below 100 units. The design review table, with the test or run that covers each finding, is in `doc/design_review.rst`.

## npn mismatch

Every npn13G2 instance draws one emitter-area factor with a sigma of 10 % from the kit's mismatch model, whatever its Nx. A group of M separate units therefore averages to 10 % / sqrt(M), and the VBE difference of Q1 and Q2 at equal current per unit has a sigma of VT × 0.1 × sqrt(1/M + 1/(N M)). `make montecarlo` extracts both arrays with `signoff extract`, runs `checks/montecarlo.py` on each extracted netlist (40 fixed seeds, tt, 27 C, 1 uA per unit), and compares the simulated sigma with that hand value. The check fails outside a factor of 1.5, which catches a layout whose units share one factor.

| Array | Simulated sigma | Hand value | Ratio |
|---|---|---|---|
| `npn_m1` (M = 1, N = 8) | 3.140 mV | 2.743 mV | 1.14 |
| `npn_m12` (M = 12, N = 8) | 0.666 mV | 0.792 mV | 0.84 |

These figures are from `make montecarlo` on this machine (ngspice-45, kit 0.3.0). With 40 samples the estimate of a sigma itself spreads by about 11 %, and the random draws follow the order of the instances in the netlist, so a layout change that reorders the extracted netlist moves both figures within that spread.

### Area against the kit's PCells

`studies/npn_area.py` builds the same 1:8 pair (M = 1) from the kit's SG13_dev npn13G2 PCells, one device per instance with its own ring, wired like the tiled array (ring contacts and Metal1, emitters to the ring on Metal2, collectors and bases on Metal2 tracks, Metal3 straps over the ring columns). It places them at the tightest pitch where neighbours still share one whole ring, 5.8 by 6.21 um. Below that, each neighbour's pSD cuts into the next TRANS marker and the kit's deck stops checking those transistors, so a tighter pitch that passes the deck is not a legal one. `make npn-area` prints both bounding boxes and their ratio in one run:

| Array | Cells | Bounding box | Area |
|---|---|---|---|
| kit PCells, 3 by 3 | 9 | 18.30 × 19.53 um | 357.4 um² |
| `npn_m1`, tiled | 9 units and 6 dummies | 31.05 × 19.53 um | 606.4 um² |

The tiled array is 1.70 times larger. Its six dummies (one at each end of the three rows) add two columns, and its Metal3 straps stand 1.35 um outside the cells. Cell for cell the two pitches are equal. The kit-PCell area is compared in `tests/test_npn_area.py` with the hand value (2 × pitch x + 6.70 um) × (2 × pitch y + 7.11 um), which follows from the 0.5 um ring and the pSD that reaches 0.2 um beyond it. The kit's DRC found no violation on the wired kit-PCell array at this pitch (`studies/npn_area.py --drc`, run once outside CI).

## Sizing

The reference is sized by the Python package in `sizing/` (`make sizing`). Its core is the self-biased cell. Q1 (M units) is diode-connected on node `q1`, and Q2's two halves of N M / 2 units have their bases on `q1`, their collectors on `q2c` and each half's emitters on its own leg of two strips above the shared R1' = R1 − 1 strip to ground. MP1 and MP2 on the Ip line force equal currents into both sides, and an nmos VCE equaliser holds `q2c` near VBE of Q1 (a diode between MP1 and Q1, and a cascode above Q2 gated by it). In the sizing's decks the equaliser is an ideal follower that holds `q2c` at the voltage of `q1` through a 0 V source that senses Ip, and MP1 and MP2 are an ideal 1:1 mirror that feeds Ip into `q1`. Node `q1` therefore carries Q1's collector current and every base current, as MP1 does in the cell, and Ip is Q2's collector current, which MP2 carries. R1 carries Q2's emitter current, so the PTAT voltage that the copies of Ip scale is Ip R1, which the decks take as ΔVBE × Ip / IE. It lies 0.23 % below ΔVBE at 27 C and 0.60 % above it at 125 C, where Q2's collector also takes its leakage to the substrate. Every unit is its own instance.

The package runs ngspice operating points from −40 to 125 C in 1 C steps at tt, both HBT corners and every resistor corner of the specification. Each sweep starts at 27 C from a `.nodeset` and goes outward, and a run whose Ip falls below 10 nA anywhere has fallen into the cell's zero-current state and stops the sizing. Every ratio resistor is the rppd strip of 0.5 by 20 um (`rppd_w0p5_l20`), and every MOS unit is one that has a leaf. The sizing chooses the PTAT and CTAT weights that make the worst box drift over tt and both HBT corners least, sets the level to 0.700 V, finds whole strip counts and mirror weights that meet those weights, give r = b In / a Ip between 3 and 4 and catch the R2 +15 % fault at every corner, and picks the IREF weights. It then runs a Monte Carlo of every mismatch term over seeds 1 to 160 in four sets of 40 (`sizing/montecarlo.py`, below), with the drawn A2 (`build/netlist/a2.spice`) at the operating point of its loop bench for its offset and supply, combines the terms that share one sample seed by seed, compares the budget with the whole-core Monte Carlo of `doc/core_montecarlo.csv`, estimates the area from the built structures in `build/gds` (`sizing/area.py`, so `make sizing` builds them first), and prints every budget. The equaliser is two diode and two cascode units of nmos 4/20. It is counted in the area, and it draws no supply current of its own, because it sits in series with MP1 and MP2. Its results are `doc/sizing.md`, `sizing/ferntile_sizing.tcl`, the Tcl dict that `benches/core.py` and the reference's structures read, and `sizing/ferntile_figures.csv`, the figures that the second simulation checks. All three are generated and committed, and `make test` runs the sizing again (`make sizing-check`) and fails if any differs. `build/venv/bin/python -m sizing --jobs 2` took 72 s of wall time on this machine (`--jobs` sets the ngspice runs at a time, each on one thread).

That run gave these counts and budgets. The report "Reference sizing" holds every table behind them.

| Figure | Value |
|---|---|
| N, M | 8, 16 |
| R1, R1', leg, R2, R3, Rn (strips) | 6, 5, 2, 20, 13, 48 |
| a, b, c, d (units over 2) | 2, 5, 1, 1 |
| Gp, Gn (built) | 5.500, 0.6771 |
| Ip at −40, 27 and 125 C (tt) | 0.688, 0.887 and 1.187 uA |
| VREF at 27 C (tt) | 0.7000 V |
| worst box drift | 47.4 ppm/C (fs_hbtbcs_reswcs), against a design target of 40 and a limit of 50 |
| worst supply current | 10.08 uA (sf_hbtwcs_resbcs at 125 C) |
| sigma(VREF) | 4.24, 5.11 and 6.52 mV at −40, 27 and 125 C, every simulated term over seeds 1 to 160 |
| area | 33275 um² |

At every corner VREF falls to its least between 95 and 101 C and climbs again up to 125 C, because Ip R1 grows faster than ΔVBE there as Q2's leakage to the substrate flows through MP2 into every copy of Ip.

The box method (`sizing/boxmethod.py`) is the drift of the specification: (Vmax − Vmin) / (V27 × 165 C) × 10^6. It refuses a sweep that does not reach both −40 and 125 C, runs past either, lacks exactly one point at 27 C, repeats a temperature, has fewer than the 166 points of a 1 C step, gives other than one finite number for each temperature or has zero at 27 C. The order of the points does not change the result.

### Second simulation

`make second-simulation` simulates the committed counts in `sizing/ferntile_sizing.tcl` with decks that share no code with the sizing, and compares the result with the sizing's figures in `sizing/ferntile_figures.csv`. `benches/second_simulation.py` reads the dict through `benches/sizing_dict.tcl`, which runs it in a Tcl sandbox that allows exactly one `dict create` and nothing else. It writes every npn unit, every strip and the four mirror weights into `reference_parts.inc` in the run folder (`build/second_simulation`), where two hand-written decks include it. `benches/reference_ideal.sp` holds the self-biased cell in ideal form with Rn, R2 and R3, and it prints VREF, Ip, In, IREF, VBE(Q1) and ΔVBE at −40, 27 and 125 C (tt). `benches/reference_ideal_mc.sp` is the same circuit with `hbt_typ_mismatch` at 125 C, and it prints VREF and Ip for seeds 1 to 40. Both decks run at once, on one thread each, and together they took 4.3 s of wall time.

| Comparison | Against | Tolerance |
|---|---|---|
| `vref_m40`, `vref_27`, `vref_125` | simulated VREF | 0.5 mV |
| `ip_*`, `in_*`, `iref_*` at each temperature | simulated current | 0.5 % |
| `npn_q1_125`, `npn_q2_125`, `npn_125` | hand value of each npn term and their sum in quadrature | 5 % |
| sigma of the 40 simulated VREF values | hand value of `npn_125` | 25 % |

The hand value of the npn terms is VT (Gp + Gn + Gn VT / ΔVBE) × 10 % / sqrt(M) for Q1 and VT (Gp + Gn VT / ΔVBE) × 10 % / sqrt(N M) for Q2 at 125 C, with Gp and Gn taken from the counts and ΔVBE from the deck. The script prints one table row for each comparison and a last line that names every failing figure and the worst one. It exits 0 when every comparison passes and 1 when any fails. It exits 2 when it cannot check, for example on a dict or figures file that is missing or garbled, a figure that is missing, repeated or not finite, an ngspice error, a missing result line, a core that stayed at zero current or a Monte Carlo whose mean Ip shows that it did not run at 125 C. You can compare another figures file with an earlier run without running ngspice again by giving `--simulated RUN_DIR`. The results in that folder are refused unless they were made from the same counts.

On the committed sizing every figure agrees to the printed 0.001 mV and 0.01 %, and the 40 seeds read 5.23 mV against the hand value of 5.84 mV (−10.5 %), in `build/venv/bin/python benches/second_simulation.py --run-dir build/second_simulation`.

The decks model MP1 as a behavioural source that copies Ip into `q1` but never sinks current, as a pmos mirror cannot. A copy that could sink let the cell settle with `q1` at −0.42 V, fed through the collector-substrate diodes. The zero-current state is a solution as well, so the source adds a start-up term of 1 uA at zero current, whose tanh reaches 1 exactly in double precision above 0.3 uA and leaves nothing of it in the live state. `reference_ideal.sp` takes an operating point at 27 C and sweeps out to 125 C and to −40 C from there, each point starting from the last. The Monte Carlo deck reaches 125 C by a sweep from 27 C in two steps, because an operating point at 125 C needs gmin stepping for every seed and takes about six times longer. The sizing's own decks write the mirror as a current-controlled voltage on a node of its own that drives a transconductance into Q1's node, so that their `.nodeset` can start the cell, and the sizing stops on any sweep point whose Ip is below 10 nA.

`tests/test_second_simulation.py` plants the faults `tests/faults/sizing_q2_n_minus_1.patch` and `tests/faults/sizing_npn_over_m.patch` in a copy of the tree, runs the faulted sizing there, and requires the second simulation to fail on a named comparison (`ip_27` and `npn_q1_125`). The case figures in `tests/cases/second_simulation` are written by `tests/cases/make_second_simulation_figures.py` from the sizing's own core deck.

### Monte Carlo of the units and the op-amp input stage

`sizing/montecarlo.py` holds the runs that give the mismatch and load figures of the sizing. Each function writes its own deck into the folder that you pass, runs ngspice once and reads back one result line per seed (`.temp` in the deck). A run takes `seeds` seeds from `first_seed`, 40 from seed 1 unless you give others, and `setseed` starts every seed afresh, so seed 45 draws the same mismatch in a run of seeds 41 to 80 as in one of 1 to 160. The sizing runs every term as four disjoint sets of 40 (`seed_sets()`, seeds 1 to 160), one run folder each, and pools them. A missing, short, long or garbled result file, a seed other than the one due, a value that is not finite and a failed operating point all raise `SimulationError` with the folder named. You can call the functions from several threads at once, each with its own folder.

| Function | Returns |
|---|---|
| `input_stage_offset(pair_units, fold_units, tail_ua, celsius, folder)` | a `Spread` of the input-referred offset in mV and a `StagePoint` (gm of each side, supply current, open-loop gain and the least vds − vdsat of each device group, all without mismatch) |
| `strip_mismatch(w, l, celsius, folder)` | a `Spread` of one rppd strip's mismatch in %, from two strips with their common shift removed |
| `mirror_mismatch(reference_units, copies, unit_current_ua, celsius, folder)` | a `Spread` in % for each copy, against its own current without mismatch |
| `gate_capacitance(celsius, unit_current_ua, folder)` | the gate capacitance in pF of a pmos 4/20 unit biased as a line copy |
| `unit_point(device, unit_current_ua, celsius, folder)` | VGS, gm/I and vdsat of one diode-connected 4/20 unit |
| `plate_capacitance(folder)` | the capacitance in pF of one 8 by 8 um cap_cmim plate at 27 C |
| `opamp_offset(netlist, amplifier, bias_ua, celsius, folder)` | a `Spread` of the input offset of op-amp `a2` in mV and an `OpampPoint` from a run without mismatch |

The input stage is the first stage of a folded cascode with a pmos pair of 16/4 units (bulk on VDD), nmos 4/20 folding sources and cascodes and a low-voltage cascoded pmos 4/20 load. Its bias comes from replicas on ideal sources, and an ideal loop holds the output at VDD less the VSG of a line unit at 1 uA with the inputs at VBE (0.76, 0.60 and 0.52 V at −40, 27 and 125 C). A copy without mismatch runs in the same deck and gives the operating point. A run that finds no operating point for some seed is run once more with the tail node started one VSG (0.75 V) above the inputs, which one seed of a stage of 4 pair and 8 folding units at 0.48 uA and −40 C needs; a start on every run made seeds of other stages fail. `build/venv/bin/python -m sizing.montecarlo --jobs 2` prints every figure at 125 C (`--jobs` sets the ngspice runs at a time, 3 unless given):

| Run (125 C, tt, 40 seeds) | Sigma | Mean |
|---|---|---|
| offset, 2 pair and 1 fold units a side, 1 uA tail | 1.056 mV | +0.062 mV |
| offset, 4 and 2, 1 uA | 0.899 mV | −0.091 mV |
| offset, 8 and 4, 1 uA | 0.561 mV | −0.055 mV |
| offset, 2 and 1, 0.1 uA | 1.476 mV | +0.118 mV |
| rppd strip, 0.5 by 10 um | 0.883 % | |
| rppd strip, 0.5 by 20 um | 0.627 % | |
| pmos mirror, copy of 1, 2 and 4 units against 2 reference units at 1 uA each | 0.178, 0.202 and 0.139 % | |

The stage draws 2.00 uA from VDD at a 1 uA tail (the tail and both load sides), and the ideal bias branches are not counted. The gate capacitance of a line unit at 1 uA is 0.273, 0.272 and 0.270 pF at −40, 27 and 125 C. `tests/test_sizing_montecarlo.py` compares every kind of figure with a hand value and checks that every device of the stage stays saturated at every MOS corner. Note that the random draws follow the order of the instances in the deck, so a reordered deck moves a 40-seed sigma within its spread of about 11 %.

#### Finished op-amps

`opamp_offset` runs the finished op-amp subcircuit `.subckt a2 inp inn out ibias vdd vss` from the netlist file that you give it, and it refuses any other name. The reference netlist is `benches/opamps_reference.inc`, and the xschem netlist `build/netlist/a2.spice` can be given in its place. An ideal current of `bias_ua` is pushed into `ibias`, `inn` sits at the common mode `vcm`, and an ideal loop drives `inp` until `out` sits at `output_v`. Where you give neither, the common mode is VBE of an npn near 1 uA (0.76, 0.60 and 0.52 V at −40, 27 and 125 C) and the output target is the gate voltage of a pmos 4/20 diode fed `bias_ua`, the level of an Ip line copy. The bias, the target and the loop sit on a rail of their own. The Monte Carlo run uses `mos_{corner}_mismatch`, and a second run with `mos_{corner}` gives the operating point:

| `OpampPoint` field | Meaning |
|---|---|
| `output_v`, `offset_mv` | output voltage and systematic input offset |
| `gm_pair_us`, `gm_fold_us`, `gm_load_us` | gm summed over side a's pair units (MPA), side a's folding sources (MNFA) and the load diode (MPLA) |
| `supply_ua` | current into the op-amp's `vdd` pin plus `bias_ua`, because the bias copy is drawn from the same supply |
| `gain` | open-loop gain from `inp` to `out` at 1 Hz, which must be positive |
| `margins_v` | least vds − vdsat of the pair (MPA, MPB), folding sources (MNFA, MNFB), cascodes (MNCA, MNCB) and load (MPLA, MPLB) |

The sizing gives A2 the operating point of A2's own loop bench (`benches/loop.py` with `benches/loop_a2.sp`) on the kit-device core: the In line's level as `output_v` and VBE of Q1 as `vcm`, at tt and each temperature. `check_operating_point` refuses a bench whose output or common mode lies more than 10 mV from the loop's (`SAME_POINT_V`). At 125 C the loop puts the In line at 2.3003 V and VBE of Q1 at 0.4291 V, where the bench without them holds the output at 2.2108 V and the inputs at 0.52 V, and `tests/test_opamp_offset.py` runs both benches against the loop.

The device groups are found by the prefix of each instance name, so the netlist must hold every group above, each unit as its own instance of `sg13_hv_pmos` or `sg13_hv_nmos`. The ports may come in any order. ngspice cannot address the operating point of an instance whose name holds brackets (`XMPA[2]`), so the copy of the netlist in the run folder has every such name rewritten with an underscore (`XMPA_2`), which changes no connection. The loop drives `inp` through a tanh that keeps it within 1 V of the common mode. A linear loop let one `a2` seed at 125 C settle with `inp` near 60 V.

At 125 C (the default) and at `--celsius 27`, `python -m sizing.montecarlo` also reports A2, with a bias of 0.594 and 0.444 uA, which is Ip / 2 of the sizing. `--opamp-netlist` names another netlist. These figures are at 125 C and tt (40 seeds, the run above):

| Op-amp | Sigma | Hand value | Mean | Supply | Supply by hand |
|---|---|---|---|---|---|
| `a2` | 1.824 mV | 2.140 mV | +0.232 mV | 1.427 uA | 1.426 uA (1.2 Ip) |

A 40-seed sigma spreads by about 11 %. The sizing's own figure for A2, at the loop's operating point over seeds 1 to 160 in four sets, is 2.152 mV at 125 C, with 1.822, 1.674, 2.569 and 2.408 mV in the sets (report "Reference sizing", section "Seed sets").

The hand value is sqrt(2) times the sum in quadrature of sigma(VT) of one side's pair, (gm_fold / gm_pair) times that of its folding sources and (gm_load / gm_pair) times that of one load unit, with sigma(VT) taken as 4.5 mV um (pmos) and 7 mV um (nmos) over sqrt(W L) of the side. `tests/test_opamp_offset.py` accepts a sigma within 30 % of it, and a supply current at tt and 27 C within 10 % of the branch sum (1.2 Ip, with Ip twice the bias).

### Injection bench

`benches/injection.py` (`make injection`) measures how far each single error moves VREF in the kit-device core at the sizing's counts, with the drawn A2, at tt and −40, 27 and 125 C. At each temperature the Ip line is pulled to the operating state in one run, and a second run takes an `op` at rest and one `op` for each injection with each sign, every one of them from a `.nodeset` of the pull's last point. Every error source sits in the deck at rest (0 A, 0 V or a gain of 0), and `alter` sets one at a time:

| Error | Injected as | Step |
|---|---|---|
| MP1, MP2, the a and b copies | an ideal current from VDD beside the device into its drain, a share of that device's current at the point | ±0.1 % |
| current at `q2c` and on the Ip line | an ideal current into the node | ±1 nA |
| A2's offset | a voltage source between `q1` and A2's inverting input | ±1 mV |
| R1', each leg, R2, R3, Rn | a VCVS in series at the top of the strip chain that gives the gain times the chain's own voltage, so the chain reads (1 + gain) R | ±0.1 % |

MP2 is the Ip line's diode, so its error and a current on the Ip line are the same node injected in different units. The bench prints the central slope in mV per %, per nA or per mV and the slope of each sign alone, and it fails when the two slopes differ by more than 1 % of their mean or when the central slope differs from its closed form by more than 2 %. The equaliser's mismatch moves only Q2's VCE and is left out.

The closed forms are the functions at the end of `sizing/budgets.py` (`injection_gains`), each with its one-line derivation. They take the point's Ip (MP1's current), In (MP3's current), ΔVBE, VBE of Q1, one strip's value (the voltage across Rn over In and the strip count of Rn), the counts, and VT taken as NF kT / q. NF is the npn13G2's forward emission coefficient at the temperature by VBIC's rule NF (1 + TNF (T − TNOM)), which the bench reads from the kit's HBT model file (1.018 at 27 C, 1.0078 at −40 C and 1.0330 at 125 C). Wherever Ip moves, dVREF is ΔVBE (Gp + Gn VT / ΔVBE) per unit share of Ip, because VBE of Q1 and so In move with it. MP1 moves ΔVBE by VT per unit share. MP2, and a current into `q2c` or onto the Ip line, move the line directly as well as through ΔVBE, so their gain is (1 + VT / ΔVBE) times the direct term alone, 1.479, 1.479 and 1.477 at −40, 27 and 125 C. A2's offset gives Gn, a and b give their own shares of VREF, and R1' and the legs move R1 by their shares R1' / R1 and leg / (4 R1).

`make injection` took 9.1 s of wall time on this machine and wrote `doc/injection.csv`. Each cell is bench / closed form:

| Injection | mV per | −40 C | 27 C | 125 C |
|---|---|---|---|---|
| MP1 (current beside it into `eqg`) | % | 1.325 / 1.316 | 1.725 / 1.710 | 2.323 / 2.318 |
| MP2 (current beside it into `ipline`) | % | −3.646 / −3.637 | −4.743 / −4.727 | −6.438 / −6.434 |
| current into `q2c` | nA | −0.5295 / −0.5278 | −0.5344 / −0.5323 | −0.5416 / −0.5412 |
| current into `ipline` | nA | −0.5296 / −0.5278 | −0.5345 / −0.5323 | −0.5421 / −0.5412 |
| A2's offset (source between `q1` and A2's `inn`) | mV | 0.6771 / 0.6771 | 0.6770 / 0.6771 | 0.6768 / 0.6771 |
| a copy (current beside it into `vref`) | % | 2.322 / 2.321 | 3.019 / 3.018 | 4.116 / 4.116 |
| b copy (current beside it into `mid`) | % | 4.689 / 4.691 | 3.984 / 3.986 | 2.904 / 2.905 |
| R1' | % | −2.050 / −2.048 | −2.666 / −2.663 | −3.586 / −3.630 |
| leg under half a | % | −0.2050 / −0.2048 | −0.2666 / −0.2663 | −0.3586 / −0.3630 |
| leg under half b | % | −0.2051 / −0.2048 | −0.2666 / −0.2663 | −0.3586 / −0.3630 |
| R2 | % | 1.408 / 1.407 | 1.830 / 1.829 | 2.495 / 2.495 |
| R3 | % | 5.604 / 5.606 | 5.173 / 5.175 | 4.525 / 4.527 |
| Rn | % | −4.689 / −4.691 | −3.984 / −3.986 | −2.903 / −2.905 |

Every gain agrees with its closed form within 1.22 %, and the two slopes of every injection within 0.4 %. The closed forms leave out the base currents and Q2's collector leakage to the substrate, which flows through MP2 but not through R1. The largest gaps are the R1' and leg gains at 125 C (1.22 % below) and MP1's gain at 27 C (0.90 % above). `tests/test_injection.py` judges the recorded table at each temperature, runs the bench live at 27 C, and checks that a closed form 3 % off, a gain of the wrong sign, a missing temperature or injection and a garbled or missing table each fail.

## Op-amp schematics

A2 is drawn in xschem as `xschem/a2.sch` with the kit's `sg13_hv_nmos` and `sg13_hv_pmos` symbols, and `xschem/a2.sym` places it in other schematics (pins `inp inn out ibias vdd vss`). `make netlists` writes it as a subcircuit to `build/netlist/a2.spice`, and `xschem/xschemrc` finds the kit's symbols under `$PDK_ROOT/ihp-sg13g2`, whatever `PDK` says. You can open the schematic with `xschem --rcfile xschem/xschemrc xschem/a2.sch`. Every unit is its own instance, because the kit's mismatch model draws one sample per instance, so a group is one vector instance such as `MNFA[3:1]`, which the netlist writes as `XMNFA[3]` down to `XMNFA[1]`. `tests/test_opamp_schematics.py` compares the netlist unit by unit with the device table of the design and runs it at one operating point in ngspice.

## Op-amp benches

The benches run on the self-biased core of kit devices at the sizing's counts, which `benches/core.py` writes from `sizing/ferntile_sizing.tcl`. Because the cell keeps a stable zero state below about 60 C, every bench first pulls the Ip line with 1 uA and steps the pull to zero inside one DC analysis, in a run of its own at the same corner and temperature (`benches/state.py`). The node voltages at that sweep's last point become a `.nodeset` of the bench's own run. Both runs must carry between half and twice the nominal Ip. Because Ip and its nominal value VT ln N / R1 share R1, the ratio is read as dVBE over VT ln N. The bench's own operating point must also repeat the pull's Ip within 1 %.

`benches/loop_a2.sp` breaks A2's loop between its output and the In line, and `benches/loop_cell.sp` breaks the cell's loop between the equaliser cascode's drain and MP2's diode on the Ip line. Each uses Middlebrook's double injection. `benches/loop.py` prints A2's DC loop gain, crossover, phase and gain margins, the line's level, the input error and how far the output sits inside its range. For the cell it prints the DC loop gain with its sign, the largest magnitude from 0.01 Hz to 100 MHz and where it lies, and the frequency where the magnitude has fallen 3 dB. `benches/slew_a2.sp` releases the In line from VDD, and `benches/slew.py` prints the time to the operating point and the slew rate. Each run has its own folder under `build/loop` or `build/slew` and one ngspice thread, and at most two runs go at a time.

```
make loop            # A2's loop and the cell's loop at tt 27 C and at each loop's worst point
make slew            # the In line at tt and ss_hbtwcs_reswcs, -40 C
make opamp-tables    # every corner at -40, 27 and 125 C, into doc/opamps_*.csv and doc/core_loop.csv
```

`make loop` fails on a phase margin of A2 below 45 degrees, a gain margin below 10 dB, an output less than 0.2 V inside its range, a group out of saturation or a crossover more than 30 % from gm1 β / (2π C_line). It also fails on a cell loop gain of 1 or more at any frequency, or a DC gain at tt and 27 C more than 10 % from 1 / (1 + ln N). `make slew` fails where a slew rate lies more than 40 % from the tail current over the line's capacitance. Both exit 2 when a bench cannot run or reach its operating state. `doc/opamps.md` gives the design and the full tables.

## Core benches

`benches/corners.py` runs the whole core (the self-biased cell that `benches/core.py` writes from the sizing dict, with the drawn A2) at a corner. It pulls the Ip line to the operating state at every temperature from −40 to 125 C in 1 C steps, each pull its own DC analysis, and prints VREF at 27 C, its maximum and minimum, the box drift, the largest supply current and IREF with its drift. At −40, 27 and 125 C it prints Q2's VCE and base-collector voltage, Ip, In and the least vds − vdsat of every device group of the core and of A2, each from a pull of its own.

```
make core          # tt and the corner of highest drift in doc/core_corners.csv
make core-tables   # every corner and the zero-state runs, into doc/core_corners.csv; outside CI
```

`make core` fails on a swept Ip below half of its 27 C value, a sweep that does not hold exactly −40 to 125 C in 1 C steps, a VCE of Q2 outside 0.2 V to the `vce_max` that it reads from the kit's npn13G2 model, and a MOS device out of saturation. It also fails when it cannot check, for example on a failed ngspice run, a raw file that does not parse or a table written from another core. After any change of the sizing dict or of A2, run `make core-tables` again.

Two studies run outside CI on the same core:

```
make core-montecarlo   # whole core with kit mismatch: 3 sets of 40 seeds at 125 C, one at -40 and 27 C, beside the core with A1
make core-line         # VREF from 3.0 to 3.6 V and PSRR at 1 kHz, tt and 27 C
make leakage           # Q2's collector leakage and the feeds that close its path, into doc/core_leakage.md
```

`studies/core_montecarlo.py` writes `doc/core_montecarlo.md` and `doc/core_montecarlo.csv`, and `studies/leakage.py` writes `doc/core_leakage.md` and `doc/core_leakage.csv`. The leakage feed that the study tries (unused npn collectors leaking into a pmos 4/20 diode whose copies feed Q2's collector and Q1's node) is read from the sizing dict's optional `feed` and `feed_unit` keys, and the design's dict holds none yet. Benches that take their operating point from a nodeset run the core without a feed, because gmin stepping through the feed's nanoampere copies ends in another state. A sample left in the zero state or with no operating point is named by its seed and counted, never dropped. After any of these runs, `scripts/core_doc.py` fills the tables of `doc/core.md` and `doc/opamps.md` from the recorded files. `doc/core.md` gives the cell, its states and every table.

## Folders

| Folder | Contents |
|---|---|
| `leaf/` | the leaf cells (`.mag`, the committed source) and the scripts that painted them |
| `tiler/` | the Magic Tcl tiler: the kit rules and pitches (`rules.tcl`), dict checks, accepted-size table, ring builder, netlister, centroid report and the GDS mending step |
| `structures/` | one dict per structure |
| `ferntile/` | `layout.py`, the one GDS reader and layer table of the project, with the geometry helpers that the checks share |
| `checks/` | every own check that gates CI: centroid, dummies, ring, pitch, kit rules and the npn Monte Carlo |
| `studies/` | studies that print or record figures for this guide: the npn area against the kit's PCells, the whole-core Monte Carlo beside the core with A1, line and PSRR, and Q2's collector leakage with its attempts |
| `sizing/` | the sizing package, the box method and the reader of the specification's limits |
| `benches/` | ngspice decks, the second simulation of the sizing, the core and its deck head, the corner, loop, slew and injection benches, and the pull that brings the core to its operating state |
| `scripts/` | the stage timer, the Magic npn probe, `compare_builds.py`, which compares the netlists, centroid reports and GDS of two builds, and `core_doc.py`, which fills the tables of the core and op-amp reports from the recorded runs |
| `signoff/` | the sign-off configuration, the copy of the specification and the pending list |
| `tests/` | the pytest tests, their own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the sizing report, the core report, the op-amp report and the recorded tables and study pages that they take their figures from |
| `xschem/` | the op-amp schematics and symbols, and the xschem setup that finds the kit's symbols |

Code that needs a limit of the specification reads it from `signoff/ferntile.limits.toml` through `sizing/limits.py`, never from a number typed again.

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
