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

| T | npn Q1 | npn Q2 | core mirror and a copy | b copy | resistor ratios | A2 offset | budget mV | whole core mV | sigma(VREF) mV |
|---|---|---|---|---|---|---|---|---|---|
| -40 C | 3.29 | 1.04 | 1.08 | 1.06 | 1.35 | 1.39 | 4.24 | 3.82 | 4.24 |
| 27 C | 4.28 | 1.36 | 1.10 | 0.86 | 1.39 | 1.45 | 5.11 | 4.65 | 5.11 |
| 125 C | 5.76 | 1.82 | 1.11 | 0.60 | 1.52 | 1.46 | 6.52 | 6.25 | 6.52 |

Each term is in mV at VREF, and the budget adds them in quadrature. sigma(VREF) is the budget where it explains the whole-core Monte Carlo, and the whole-core figure where it does not (section "Against the whole core"). The worst is 6.522 mV at 125 C, against the design target of 6.8 mV and the limit of 8 mV.

### Seed sets

| Figure | T | seeds 1-40 | seeds 41-80 | seeds 81-120 | seeds 121-160 | pooled |
|---|---|---|---|---|---|---|
| A2 offset at the input, mV | -40 C | 1.741 | 1.624 | 2.455 | 2.288 | 2.057 |
| core mirror, MP1 against MP2, % | -40 C | 0.382 | 0.341 | 0.349 | 0.354 | 0.357 |
| a copy against MP2, % | -40 C | 0.342 | 0.350 | 0.350 | 0.340 | 0.346 |
| core mirror and a copy at VREF, mV | -40 C | 1.061 | 1.090 | 1.102 | 1.084 | 1.084 |
| b copy against MP3, % | -40 C | 0.253 | 0.200 | 0.229 | 0.222 | 0.227 |
| rppd strip, % | -40 C | 0.625 | 0.806 | 0.616 | 0.686 | 0.688 |
| A2 offset at the input, mV | 27 C | 1.815 | 1.685 | 2.560 | 2.395 | 2.146 |
| core mirror, MP1 against MP2, % | 27 C | 0.290 | 0.267 | 0.273 | 0.280 | 0.278 |
| a copy against MP2, % | 27 C | 0.264 | 0.274 | 0.274 | 0.267 | 0.270 |
| core mirror and a copy at VREF, mV | 27 C | 1.047 | 1.110 | 1.116 | 1.111 | 1.096 |
| b copy against MP3, % | 27 C | 0.239 | 0.189 | 0.216 | 0.211 | 0.215 |
| rppd strip, % | 27 C | 0.626 | 0.807 | 0.617 | 0.687 | 0.688 |
| A2 offset at the input, mV | 125 C | 1.822 | 1.674 | 2.569 | 2.408 | 2.152 |
| core mirror, MP1 against MP2, % | 125 C | 0.207 | 0.200 | 0.206 | 0.215 | 0.207 |
| a copy against MP2, % | 125 C | 0.195 | 0.206 | 0.205 | 0.202 | 0.202 |
| core mirror and a copy at VREF, mV | 125 C | 1.021 | 1.140 | 1.132 | 1.148 | 1.111 |
| b copy against MP3, % | 125 C | 0.231 | 0.183 | 0.210 | 0.205 | 0.208 |
| rppd strip, % | 125 C | 0.627 | 0.808 | 0.618 | 0.688 | 0.689 |

Every simulated figure is a sigma over seeds 1 to 160, run as 4 disjoint sets of 40 (runs `montecarlo/NAME_T/seeds_S`). The pooled figure, the root of the sets' variances weighted by their degrees of freedom, enters the budget. A 40-seed sigma spreads by about 11 % and the pooled one by about 5.7 %.

The core mirror and the a copy are combined seed by seed, because both errors are taken against the one MP2 of each sample. Each seed's VREF error, VT (Gp + Gn + Gn VT / dVBE) times the core mirror error plus a Ip (R2 + R3) times the a copy error, is formed first, and the sigma of those sums is the term. At 125 C the two errors correlate at +0.40, and the term is 1.111 mV where the two in quadrature give 0.957 mV. Every other term has devices of its own and is added in quadrature.

### A2 at its operating point

| T | In line, loop V | A2 output, bench V | VBE of Q1, loop V | A2 inputs, bench V | A2 bias uA | A2 offset mV |
|---|---|---|---|---|---|---|
| -40 C | 2.1289 | 2.1289 | 0.6929 | 0.6929 | 0.344 | 2.057 |
| 27 C | 2.1767 | 2.1767 | 0.5887 | 0.5887 | 0.444 | 2.146 |
| 125 C | 2.3003 | 2.3003 | 0.4291 | 0.4291 | 0.594 | 2.152 |

A2's offset bench holds its output at the In line's level and its inputs at VBE of Q1, both from the operating point of A2's loop bench (`benches/loop.py` with `benches/loop_a2.sp`) on the kit-device core at this sizing's counts and tt, each from its own Ip line pull (runs `loop/a2_tt_T`). Its bias is Ip / 2 of the run `core_typ_typ`, as the bias copy on the Ip line feeds it, and every unit of the drawn A2 (`build/netlist/a2.spice`, 2 pair and 3 folding units a side) is in the bench. The sizing stops where the bench's output or inputs lie more than 10 mV from the loop's. The supply run at sf_hbtwcs_resbcs and 125 C sits at the loop's point there (run `loop/a2_sf_hbtwcs_resbcs_125`).

### Against the whole core

| T | budget mV | whole core mV | whole-core seeds | live samples | spread mV | budget - whole core mV | verdict |
|---|---|---|---|---|---|---|---|
| -40 C | 4.24 | 3.82 | 1-40 | 40 | 0.43 | +0.42 | explains |
| 27 C | 5.11 | 4.65 | 1-40 | 40 | 0.53 | +0.46 | explains |
| 125 C | 6.52 | 6.25 | 1-40, 41-80, 81-120 | 120 | 0.41 | +0.27 | explains |

The whole-core Monte Carlo (`make core-montecarlo`, table `doc/core_montecarlo.csv`) simulates the self-biased cell with the drawn A2 and the kit's mismatch on every device, at the committed counts and tt. Where it has several sets, its figure is pooled as above. Its spread is the standard error of a sigma, sigma / sqrt(2 k) for k degrees of freedom, and the budget explains the whole core where the two differ by no more than that spread.

At -40 C and 27 C the whole core holds seeds 1-40 only, whose set at 125 C reads 5.2 % below the pooled figure there. The same seeds draw the same mismatch at every temperature, so the figures at -40 C and 27 C share that set's draw.

| Term | Source |
|---|---|
| npn Q1, Q2 | VT (Gp + Gn + Gn VT / dVBE) x 10 % / sqrt(M), and VT (Gp + Gn VT / dVBE) x 10 % / sqrt(N M), with dVBE and VBE from the run `core_typ_typ` |
| core mirror and a copy | Monte Carlo of the Ip line (runs `montecarlo/ip_line_T`), MP1 and the a copy against MP2, the first entering as Q1's area does and the second times a Ip (R2 + R3) |
| b copy | Monte Carlo of the In line (runs `montecarlo/in_line_T`), the b copy against MP3, times b In R3 |
| resistor ratios | Monte Carlo of two strip leaves (runs `montecarlo/strip_T`), each chain of n strips taken as sigma / sqrt(n) |
| A2 offset | Monte Carlo of the drawn A2 with its load, bias branch and every current source (runs `montecarlo/a2_T`), times Gn |

The VCE equaliser adds no term, because its mismatch moves only Q2's VCE.

## M

| M | units a Q2 half | npn Q1 125 C mV | npn Q2 125 C mV | sigma(VREF) -40 C mV | sigma(VREF) 27 C mV | sigma(VREF) 125 C mV | area um2 |
|---|---|---|---|---|---|---|---|
| 12 | 48 | 6.65 | 2.11 | 4.69 | 5.73 | 7.40 | 31419 |
| 14 | 56 | 6.16 | 1.95 | 4.44 | 5.39 | 6.91 | 32347 |
| 16 | 64 | 5.76 | 1.82 | 4.24 | 5.11 | 6.52 | 33275 |
| 18 | 72 | 5.43 | 1.72 | 4.08 | 4.89 | 6.20 | 34111 |
| 20 | 80 | 5.15 | 1.63 | 3.95 | 4.70 | 5.94 | 35039 |
| 22 | 88 | 4.91 | 1.56 | 3.84 | 4.54 | 5.71 | 35967 |
| 24 | 96 | 4.70 | 1.49 | 3.74 | 4.41 | 5.51 | 36802 |

Rows at another M keep this sizing's counts, weights and every other term, and change only the npn terms and the npn array, so they show the direction of the trade. Where sigma(VREF) is the whole-core figure, the row puts its own npn terms in place of the budget's within it. A sizing run at that M (`python -m sizing --m M`) chooses every count again. M is 16, and each Q2 half must stay under 100 units. The least M whose sigma(VREF) meets the design target of 6.8 mV at every temperature is 16 (6.52 mV at 125 C, 33275 um2), 4.1 % under the target. That margin lies inside the whole-core figure's own spread of 6.5 % at 125 C.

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
| sigma(VREF), worst temperature | 6.522 mV (125 C) | 6.8 mV | 8 mV | meets the target |
| box drift, worst corner | 47.4 ppm/C (fs_hbtbcs_reswcs) | 40 ppm/C | 50 ppm/C | misses the target |
| area | 33275 um2 | 25000 um2 | 30000 um2 | misses the limit |
| IREF drift, worst corner (stretch row) | 214.8 ppm/C (fs_hbtbcs_reswcs) | 200 ppm/C | none | misses the stretch row |
| R2 +15 % fault | caught at every corner | caught | caught | meets |

Each estimate is taken from the section above it. These are first-order figures from the sizing decks, with an ideal follower, mirror and bias; the reference's own benches on the extracted layout decide the rows.
