# Reference sizing

This report is written by `make sizing` (`python -m sizing`), which runs ngspice on the kit's npn13G2, rppd and hv MOS models in its own decks, one run folder each under `build/sizing`. The core decks hold the npn units and strips of the self-biased cell, with an ideal follower in place of the VCE equaliser and an ideal 1:1 mirror in place of MP1 and MP2. A2's figures come from the drawn A2 (`make netlists`). Do not edit it by hand. Each table names the run folders that made it.

## Device runs

| HBT corner | Ip(27 C) uA | VBE1(27 C) V | VBE1 slope at Ip mV/C | VBE slope, one unit at 1 uA, mV/C | dVBE slope uV/C | (k/q) ln N uV/C |
|---|---|---|---|---|---|---|
| typ | 0.887 | 0.5887 | -1.601 | -1.424 | 193.1 | 179.2 |
| bcs | 0.888 | 0.5827 | -1.622 | -1.445 | 193.5 | 179.2 |
| wcs | 0.885 | 0.5965 | -1.574 | -1.396 | 192.5 | 179.2 |

Runs `core_HBT_RES`. Q1 is 16 units, diode-connected on the node that MP1 feeds, so that it carries Q1's collector current and every base current. Q2 is two halves of 64 units with their bases on Q1's node and their collectors held at its voltage by the follower, each unit its own instance and each half with its own emitter node at the top of a leg of 2 strips. R1' of 5 strips below the legs makes R1 = R1' + r / 2 = 6 strips. Ip is Q2's collector current, which MP2 carries. Ip R1, the PTAT voltage that the copies scale, is 0.9977 times dVBE at 27 C and 1.0060 times at 125 C (tt), because R1 carries Q2's emitter current and Q2's collector also takes its leakage to the substrate. A strip is rppd 0.5 by 20 um (10.296 kOhm at 27 C, run `rppd_typ`). Slopes are least-squares fits from -40 to 125 C.

Split core against an unsplit one (Q2 of 128 units above R1 of 6 strips), both in run `split` at tt: Ip differs by at most 3.3e-06 % from -40 to 125 C, against 0.2 % allowed (met).

| Source | dVBE slope uV/C | VBE slope mV/C |
|---|---|---|
| this run, N = 8, tt | 193.1 | -1.601 |
| thesis abstract, measured | 97.9 | -1.71 |
| thesis abstract, simulated | 126.6 | -2.06 |

The comparison is never a pass mark. As the thesis abstract found for a wrong bipolar model, a wrong VBE misplaces the zero-TC point: weights fitted to VBE of one unit at a fixed 1 uA leave 178.5 ppm/C at tt in this core, where Q1 runs at the PTAT current.

## Weights and counts

| Quantity | Value |
|---|---|
| N, M | 8, 16 |
| extrapolated bandgap (VREF with Gn = 1) | 1.0353 V |
| Gp = a (R2 + R3) / R1, solved / built | 5.5105 / 5.5000 |
| Gn = b R3 / Rn, solved / built | 0.6761 / 0.6771 |
| R1, R1', leg r, R2, R3, Rn (strips) | 6, 5, 2, 20, 13, 48 |
| a, b (units over MP1's and MP3's 2) | 2/2, 5/2 |
| c, d for IREF (units over 2) | 1/2, 1/2 |
| r = b In / a Ip at 27 C | 3.36 |
| a Ip R2 at 27 C | 0.1827 V |

Weights from the runs `core_typ_typ`, `core_bcs_typ` and `core_wcs_typ`, counts against the fault at every corner run `core_HBT_RES`. R2 is a whole multiple of 20 strips, so that the R2 +15 % fault adds exactly 15 %.

## Gate lines

| Line | 4/20 pmos units | units | -40 C pF | 27 C pF | 125 C pF |
|---|---|---|---|---|---|
| Ip line (MP2) | MP1 2, MP2 2, A2 bias 1, a 2, c 1 | 8 | 2.13 | 2.13 | 2.13 |
| In line (A2) | MP3 2, b 5, d 1 | 8 | 2.13 | 2.13 | 2.13 |

One unit's gate capacitance is 0.266 pF at -40 C, 0.266 pF at 27 C, 0.266 pF at 125 C, from an AC run of a 4/20 line copy at Ip / 2 (runs `montecarlo/gate_T`). MP2's diode drives the Ip line, and A2's output drives the In line, whose capacitance is the dominant pole of A2's loop. The VCE equaliser is 2 diode and 2 cascode units of nmos 4/20, in series with the branches of MP1 and MP2.

## Corners

| Corner | VREF 27 C V | VREF max V | VREF min V | drift ppm/C | IREF 27 C uA | IREF drift ppm/C |
|---|---|---|---|---|---|---|
| tt | 0.7000 | 0.7015 | 0.6977 | 32.8 | 1.039 | 193.9 |
| ss_hbtwcs_reswcs | 0.7028 | 0.7052 | 0.7008 | 38.1 | 0.950 | 186.9 |
| ff_hbtbcs_resbcs | 0.6983 | 0.6995 | 0.6958 | 32.6 | 1.150 | 198.6 |
| sf_hbtwcs_resbcs | 0.7064 | 0.7090 | 0.7052 | 32.2 | 1.163 | 170.7 |
| fs_hbtbcs_reswcs | 0.6947 | 0.6968 | 0.6913 | 47.4 | 0.939 | 214.8 |

From the core runs `core_HBT_RES` with the built weights. Limits: VREF 0.675 to 0.725 V, drift 50 ppm/C (design target 40), IREF drift 200 ppm/C (stretch). MOS corners do not enter these first-order figures.

## Supply current

| Corner | -40 C uA | 27 C uA | 125 C uA |
|---|---|---|---|
| tt | 8.90 | 8.94 | 9.00 |
| ss_hbtwcs_reswcs | 8.13 | 8.17 | 8.23 |
| ff_hbtbcs_resbcs | 9.86 | 9.90 | 9.95 |
| sf_hbtwcs_resbcs | 9.94 | 10.01 | 10.08 |
| fs_hbtbcs_reswcs | 8.06 | 8.09 | 8.13 |

From the core runs `core_HBT_RES`: MP1 and MP2 at Ip each, In through MP3, a Ip + b In into VREF, c Ip + d In as IREF, A2 with its bias copy and 0.01 uA of start-up leakage. The VCE equaliser draws nothing of its own, because it sits in series with MP1 and MP2. The drawn A2 draws 1.574 uA with its bias copy at sf_hbtwcs_resbcs and 125 C (run `montecarlo/a2_sf_hbtwcs_resbcs_125`), 1.201 times Ip there, and it is taken as that share of Ip at every corner and temperature, because every current in it is a copy of Ip. Worst 10.08 uA (sf_hbtwcs_resbcs at 125 C) against the design target of 16 uA and the limit of 25 uA.

## R2 +15 % fault

| Corner | VREF max V | faulted VREF max V | vref_max row (0.725 V) |
|---|---|---|---|
| tt | 0.7015 | 0.7389 | caught |
| ss_hbtwcs_reswcs | 0.7052 | 0.7425 | caught |
| ff_hbtbcs_resbcs | 0.6995 | 0.7364 | caught |
| sf_hbtwcs_resbcs | 0.7090 | 0.7461 | caught |
| fs_hbtbcs_reswcs | 0.6968 | 0.7327 | caught |

From the core runs `core_HBT_RES`, with R2 raised by 15 %. r = b In / a Ip is 3.36 and a Ip R2 is 0.1827 V at 27 C and tt; the worst supply current is 10.08 uA (sf_hbtwcs_resbcs at 125 C).

## Mismatch

| T | npn Q1 | npn Q2 | core mirror | output mirrors | resistor ratios | A2 offset | total mV |
|---|---|---|---|---|---|---|---|
| -40 C | 3.26 | 1.03 | 0.50 | 1.43 | 1.23 | 1.18 | 4.11 |
| 27 C | 4.20 | 1.33 | 0.49 | 1.24 | 1.26 | 1.23 | 4.93 |
| 125 C | 5.57 | 1.76 | 0.46 | 1.04 | 1.38 | 1.24 | 6.23 |

sigma(VREF), worst temperature: 6.232 mV at 125 C, against the design target of 6.8 mV and the limit of 8 mV. Each simulated term is a 40-seed sigma, which spreads about 11 % from run to run of other seeds.

| Term | Source | Figure at 125 C |
|---|---|---|
| npn Q1, Q2 | VT (Gp + Gn + Gn VT / dVBE) x 10 % / sqrt(M), and VT (Gp + Gn VT / dVBE) x 10 % / sqrt(N M), with dVBE and VBE from the run `core_typ_typ` | 5.57 and 1.76 mV |
| core mirror | 40-seed Monte Carlo of the Ip line (run `montecarlo/ip_line_125`), MP1 against MP2, entering as Q1's area does | 0.207 % |
| output mirrors | the same runs, the a copy against MP2 and the b copy against MP3 (run `montecarlo/in_line_125`), times a Ip (R2 + R3) and b In R3 | 0.195 % and 0.231 % |
| resistor ratios | 40-seed Monte Carlo of two strip leaves (run `montecarlo/strip_125`), each chain of n strips taken as sigma / sqrt(n) | 0.627 % per strip |
| A2 offset | 40-seed Monte Carlo of the drawn A2 (`build/netlist/a2.spice`), 2 pair and 3 folding units a side, with its load, bias branch and every current source, fed Ip / 2 = 0.594 uA at 125 C (run `montecarlo/a2_125`), times Gn | 1.826 mV at the input |

A2's offset is that of the whole drawn op-amp, its bias branch fed by an ideal current of Ip / 2 at each temperature, as its bias copy on the Ip line feeds it, and its output held at the line's level. The runs at 27 and -40 C are `montecarlo/a2_T`. The VCE equaliser adds no term, because its mismatch moves only Q2's VCE.

## Area

| Part | um2 |
|---|---|
| npn array, 144 units in 12 rows | 6287 |
| ratio resistors, 90 strips in one ladder | 4029 |
| gate lines, 16 pmos 4/20 units in 2 rows | 5547 |
| A2 pmos 16/4: pair of 2 units a side, tail and tail diode, 6 units in 2 rows | 1597 |
| nmos 4/20: A2's 16 units, the VCE equaliser's 4 and 3 start-up units, 23 units in 2 rows | 7298 |
| A2 pmos 4/20 load, 2 units in 1 row | 1861 |
| routing | 6655 |
| total | 33275 |

| Kind | Built structures | fixed um2 | um2 a leaf |
|---|---|---|---|
| npn | npn_m1, npn_m12 | 49.5 | 37.13 |
| rppd | rppd_narrow_1to1, rppd_narrow_1to4 | 172.9 | 41.91 |
| pmos | pmos_mirror, pmos_mirror_cc | 939.9 | 230.37 |
| nmos | nmos_mirror, nmos_mirror_cc | 808.9 | 240.34 |
| pair | pmos_pair | 0.0 | 159.75 |
| cap | cmim_2x2, cmim_4x4 | 301.8 | 121.01 |

Each part is a structure of fixed + leaves x area a leaf, with a dummy at both ends of every row, from the bounding boxes of the built GDS files in `build/gds` (ring included). Two built sizes give the fixed part and the part a leaf; the pair has one built size, so its area a leaf is the mean, ring included. A2's units are counted from the drawn A2 (`build/netlist/a2.spice`). The VCE equaliser's units share one nmos structure with A2's, and the 3 start-up units are planned until the start-up circuit is drawn. No capacitor is counted beyond the gate lines. Routing is taken as 25 % of the structures. Target 25000 um2, limit 30000 um2, stretch row 18000 um2.

## Budgets

| Budget | Estimate | Design target | Limit | Verdict |
|---|---|---|---|---|
| supply current, worst corner and temperature | 10.08 uA (sf_hbtwcs_resbcs at 125 C) | 16 uA | 25 uA | meets the target |
| sigma(VREF), worst temperature | 6.232 mV (125 C) | 6.8 mV | 8 mV | meets the target |
| box drift, worst corner | 47.4 ppm/C (fs_hbtbcs_reswcs) | 40 ppm/C | 50 ppm/C | misses the target |
| area | 33275 um2 | 25000 um2 | 30000 um2 | misses the limit |
| IREF drift, worst corner (stretch row) | 214.8 ppm/C (fs_hbtbcs_reswcs) | 200 ppm/C | none | misses the stretch row |
| R2 +15 % fault | caught at every corner | caught | caught | meets |

Each estimate is taken from the section above it. These are first-order figures from the sizing decks, with an ideal follower, mirror and bias; the reference's own benches on the extracted layout decide the rows.
