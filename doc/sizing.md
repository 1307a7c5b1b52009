# Reference sizing

This report is written by `make sizing` (`python -m sizing`), which runs ngspice on the kit's npn13G2, rppd and hv MOS models in its own decks, one run folder each under `build/sizing`, with ideal amplifiers, mirrors and bias sources where the op-amps are not yet designed. Do not edit it by hand. Each table names the run folders that made it.

## Device runs

| HBT corner | Ip(27 C) uA | VBE1(27 C) V | VBE1 slope at Ip mV/C | VBE slope, one unit at 1 uA, mV/C | dVBE slope uV/C | (k/q) ln N uV/C |
|---|---|---|---|---|---|---|
| typ | 0.891 | 0.5889 | -1.600 | -1.424 | 194.2 | 179.2 |
| bcs | 0.891 | 0.5828 | -1.621 | -1.445 | 194.2 | 179.2 |
| wcs | 0.891 | 0.5968 | -1.572 | -1.396 | 194.2 | 179.2 |

Runs `core_HBT_RES`. Q1 is 16 units and Q2 two halves of 64 units, each unit its own instance and each half with its own collector node at the foot of a leg of 2 strips. R1' of 5 strips above the legs makes R1 = R1' + r / 2 = 6 strips. A strip is rppd 0.5 by 20 um (10.296 kOhm at 27 C, run `rppd_typ`). Slopes are least-squares fits from -40 to 125 C.

Split core against an unsplit one (Q2 of 128 units under R1 of 6 strips), both in run `split` at tt: Ip differs by at most 2.2e-06 % from -40 to 125 C, against 0.2 % allowed (met).

| Source | dVBE slope uV/C | VBE slope mV/C |
|---|---|---|
| this run, N = 8, tt | 194.2 | -1.600 |
| thesis abstract, measured | 97.9 | -1.71 |
| thesis abstract, simulated | 126.6 | -2.06 |

The comparison is never a pass mark. As the thesis abstract found for a wrong bipolar model, a wrong VBE misplaces the zero-TC point: weights fitted to VBE of one unit at a fixed 1 uA leave 178.5 ppm/C at tt in this core, where Q1 runs at the PTAT current.

## Weights and counts

| Quantity | Value |
|---|---|
| N, M | 8, 16 |
| extrapolated bandgap (VREF with Gn = 1) | 1.0395 V |
| Gp = a (R2 + R3) / R1, solved / built | 5.5127 / 5.5000 |
| Gn = b R3 / Rn, solved / built | 0.6734 / 0.6724 |
| R1, R1', leg r, R2, R3, Rn (strips) | 6, 5, 2, 20, 13, 29 |
| a, b (units over MP1's and MP3's 2) | 2/2, 3/2 |
| c, d for IREF (units over 2) | 2/2, 1/2 |
| r = b In / a Ip at 27 C | 3.32 |
| a Ip R2 at 27 C | 0.1835 V |

Weights from the runs `core_typ_typ`, `core_bcs_typ` and `core_wcs_typ`, counts against the fault at every corner run `core_HBT_RES`. R2 is a whole multiple of 20 strips, so that the R2 +15 % fault adds exactly 15 %.

## Gate lines

| Line | 4/20 pmos units | units | -40 C pF | 27 C pF | 125 C pF |
|---|---|---|---|---|---|
| Ip line (A1) | MP1 2, MP2 2, A1 tail 2, bias copy 1, a 2, c 2 | 11 | 2.93 | 2.92 | 2.93 |
| In line (A2) | MP3 2, b 3, d 1 | 6 | 1.60 | 1.60 | 1.60 |

One unit's gate capacitance is 0.266 pF at -40 C, 0.266 pF at 27 C, 0.266 pF at 125 C, from an AC run of a 4/20 line copy at Ip / 2 (runs `montecarlo/gate_T`). The line's own capacitance is the dominant pole of each op-amp loop; the op-amps' output nodes add to it.

## Corners

| Corner | VREF 27 C V | VREF max V | VREF min V | drift ppm/C | IREF 27 C uA | IREF drift ppm/C |
|---|---|---|---|---|---|---|
| tt | 0.6987 | 0.6988 | 0.6975 | 11.0 | 1.877 | 90.1 |
| ss_hbtwcs_reswcs | 0.7024 | 0.7034 | 0.7014 | 17.9 | 1.717 | 105.9 |
| ff_hbtbcs_resbcs | 0.6965 | 0.6968 | 0.6946 | 19.5 | 2.076 | 80.6 |
| sf_hbtwcs_resbcs | 0.7059 | 0.7078 | 0.7041 | 32.6 | 2.102 | 120.9 |
| fs_hbtbcs_reswcs | 0.6929 | 0.6941 | 0.6901 | 34.8 | 1.695 | 65.2 |

From the core runs `core_HBT_RES` with the built weights. Limits: VREF 0.675 to 0.725 V, drift 50 ppm/C (design target 40), IREF drift 200 ppm/C (stretch). MOS corners do not enter these first-order figures.

## Supply current

| Corner | -40 C uA | 27 C uA | 125 C uA |
|---|---|---|---|
| tt | 12.35 | 12.79 | 13.35 |
| ss_hbtwcs_reswcs | 11.28 | 11.69 | 12.22 |
| ff_hbtbcs_resbcs | 13.67 | 14.15 | 14.76 |
| sf_hbtwcs_resbcs | 13.79 | 14.31 | 14.97 |
| fs_hbtbcs_reswcs | 11.18 | 11.56 | 12.05 |

From the core runs `core_HBT_RES`: core 2 Ip, In through MP3, a Ip + b In into VREF, c Ip + d In as IREF, the op-amps and their bias as planned until they are designed (A1 tail 1, A1 cascode branches 1, A2 tail 0.1, A2 cascode branches 0.1, bias copy 0.5, bias branches 1, in units of Ip) and 0.01 uA of start-up leakage. Worst 14.97 uA (sf_hbtwcs_resbcs at 125 C) against the design target of 16 uA and the limit of 25 uA.

## R2 +15 % fault

| Corner | VREF max V | faulted VREF max V | vref_max row (0.725 V) |
|---|---|---|---|
| tt | 0.6988 | 0.7356 | caught |
| ss_hbtwcs_reswcs | 0.7034 | 0.7407 | caught |
| ff_hbtbcs_resbcs | 0.6968 | 0.7323 | caught |
| sf_hbtwcs_resbcs | 0.7078 | 0.7451 | caught |
| fs_hbtbcs_reswcs | 0.6941 | 0.7279 | caught |

From the core runs `core_HBT_RES`, with R2 raised by 15 %. r = b In / a Ip is 3.32 and a Ip R2 is 0.1835 V at 27 C and tt; the worst supply current is 14.97 uA (sf_hbtwcs_resbcs at 125 C).

## Mismatch

| T | npn Q1 | npn Q2 | A1 offset | core mirror | output mirrors | resistor ratios | A2 offset | total mV |
|---|---|---|---|---|---|---|---|---|
| -40 C | 3.26 | 1.03 | 2.85 | 0.50 | 1.32 | 1.27 | 0.85 | 4.92 |
| 27 C | 4.20 | 1.33 | 2.86 | 0.49 | 1.16 | 1.29 | 0.88 | 5.62 |
| 125 C | 5.56 | 1.76 | 2.84 | 0.46 | 1.00 | 1.39 | 0.87 | 6.78 |

sigma(VREF), worst temperature: 6.782 mV at 125 C, against the design target of 6.8 mV and the limit of 8 mV. Each simulated term is a 40-seed sigma, which spreads about 11 % from run to run of other seeds.

| Term | Source | Figure at 125 C |
|---|---|---|
| npn Q1, Q2 | VT (Gp + Gn + Gn VT / dVBE) x 10 % / sqrt(M), and VT (Gp + Gn VT / dVBE) x 10 % / sqrt(N M), with dVBE and VBE from the run `core_typ_typ` | 5.56 and 1.76 mV |
| A1 offset | 40-seed Monte Carlo of the folded-cascode input stage with its folding sources and cascoded pmos mirror load, 4 pair units (16/4) and 8 folding units (nmos 4/20) a side, 1.184 uA tail, Ip at 125 C (run `montecarlo/a1_p4_k8_125`), times Gp | 0.516 mV at the input |
| core mirror | 40-seed Monte Carlo of the Ip line (run `montecarlo/ip_line_125`), MP1 against MP2, entering as Q1's area does | 0.207 % |
| output mirrors | the same runs, the a copy against MP2 and the b copy against MP3 (run `montecarlo/in_line_125`), times a Ip (R2 + R3) and b In R3 | 0.195 % and 0.208 % |
| resistor ratios | 40-seed Monte Carlo of two strip leaves (run `montecarlo/strip_125`), each chain of n strips taken as sigma / sqrt(n) | 0.627 % per strip |
| A2 offset | 40-seed Monte Carlo of A2's input stage, 2 pair units and 2 folding units a side, 0.118 uA tail, Ip / 10 at 125 C (run `montecarlo/a2_125`), times Gn | 1.301 mV at the input |

The op-amp offsets are those of input stages biased by ideal sources; the op-amp design replaces them with the offsets of the finished op-amps. The load term is in each: A1's offset counts its nmos folding sources and its pmos mirror load, and A2's the same at a tenth of the current. Each op-amp runs at its planned tail current at each temperature.

## A1 against M

| A1 pair / folding units a side | M | A1 offset mV | A1 term mV | sigma(VREF) 125 C mV | area um2 |
|---|---|---|---|---|---|
| 2 / 1 | 12 | 1.041 | 5.73 | 9.06 | 33762 |
| 2 / 1 | 16 | 1.041 | 5.73 | 8.41 | 35619 |
| 2 / 1 | 20 | 1.041 | 5.73 | 8.00 | 37383 |
| 2 / 1 | 24 | 1.041 | 5.73 | 7.71 | 39146 |
| 2 / 2 | 12 | 1.033 | 5.68 | 9.03 | 34363 |
| 2 / 2 | 16 | 1.033 | 5.68 | 8.38 | 36220 |
| 2 / 2 | 20 | 1.033 | 5.68 | 7.96 | 37983 |
| 2 / 2 | 24 | 1.033 | 5.68 | 7.67 | 39747 |
| 4 / 2 | 12 | 0.882 | 4.85 | 8.53 | 35162 |
| 4 / 2 | 16 | 0.882 | 4.85 | 7.84 | 37019 |
| 4 / 2 | 20 | 0.882 | 4.85 | 7.39 | 38782 |
| 4 / 2 | 24 | 0.882 | 4.85 | 7.08 | 40546 |
| 4 / 4 | 12 | 0.641 | 3.52 | 7.85 | 36364 |
| 4 / 4 | 16 | 0.641 | 3.52 | 7.10 | 38220 |
| 4 / 4 | 20 | 0.641 | 3.52 | 6.60 | 39984 |
| 4 / 4 | 24 | 0.641 | 3.52 | 6.25 | 41748 |
| 8 / 4 | 12 | 0.546 | 3.00 | 7.64 | 37961 |
| 8 / 4 | 16 | 0.546 | 3.00 | 6.85 | 39818 |
| 8 / 4 | 20 | 0.546 | 3.00 | 6.34 | 41581 |
| 8 / 4 | 24 | 0.546 | 3.00 | 5.97 | 43345 |
| 4 / 8 | 12 | 0.516 | 2.84 | 7.57 | 38767 |
| 4 / 8 | 16 | 0.516 | 2.84 | 6.78 | 40624 |
| 4 / 8 | 20 | 0.516 | 2.84 | 6.26 | 42387 |
| 4 / 8 | 24 | 0.516 | 2.84 | 5.89 | 44151 |
| 8 / 8 | 12 | 0.566 | 3.11 | 7.68 | 40365 |
| 8 / 8 | 16 | 0.566 | 3.11 | 6.90 | 42221 |
| 8 / 8 | 20 | 0.566 | 3.11 | 6.39 | 43985 |
| 8 / 8 | 24 | 0.566 | 3.11 | 6.02 | 45748 |

Each row takes the 40-seed A1 offset at 125 C and the other terms of this sizing. Rows at another M keep this sizing's counts and weights and scale only the npn terms and the npn array, so they show the direction of the trade; a sizing run at that M (`python -m sizing --m M`) chooses every count again. M is 16; A1 of 4 pair and 8 folding units a side is the smallest at this M that meets the target.

## Area

| Part | um2 |
|---|---|
| npn array, 144 units in 12 rows | 6287 |
| ratio resistors, 71 strips in one ladder | 3232 |
| gate lines, 17 pmos 4/20 units in 2 rows | 5778 |
| A1 input pair, 4 pmos 16/4 units a side | 1597 |
| A2 input pair, 2 pmos 16/4 units a side | 958 |
| nmos 4/20: A1 folding sources 8 a side and 14 others, 2 rows | 8981 |
| pmos 4/20: op-amp loads and bias, 11 units in 2 rows | 4395 |
| In-line cap_cmim, 4 plates in 2 rows | 1270 |
| routing | 8125 |
| total | 40624 |

| Kind | Built structures | fixed um2 | um2 a leaf |
|---|---|---|---|
| npn | npn_m1, npn_m12 | 49.5 | 37.13 |
| rppd | rppd_narrow_1to1, rppd_narrow_1to4 | 172.9 | 41.91 |
| pmos | pmos_mirror, pmos_mirror_cc | 939.9 | 230.37 |
| nmos | nmos_mirror, nmos_mirror_cc | 808.9 | 240.34 |
| pair | pmos_pair | 0.0 | 159.75 |
| cap | cmim_2x2, cmim_4x4 | 301.8 | 121.01 |

Each part is a structure of fixed + leaves x area a leaf, with a dummy at both ends of every row, from the bounding boxes of the built GDS files in `build/gds` (ring included). Two built sizes give the fixed part and the part a leaf; the pair has one built size, so its area a leaf is the mean, ring included. The op-amp and bias units besides the pairs and A1's folding sources are planned counts until the op-amps are designed (nmos: A1 cascodes 2, A2 cascodes 2, A2 folding sources 4, bias chain 3, start-up 3; pmos: A1 load 4, A2 load 4, bias chain 3). The In line gets 0.30 pF of cap_cmim, enough to reach the 1.9 pF line of the loop study at its coldest and at most 1.0 pF; a plate is 97.3 fF (run `montecarlo/plate`). Routing is taken as 25 % of the structures. Target 25000 um2, limit 30000 um2, stretch row 18000 um2.

## Budgets

| Budget | Estimate | Design target | Limit | Verdict |
|---|---|---|---|---|
| supply current, worst corner and temperature | 14.97 uA (sf_hbtwcs_resbcs at 125 C) | 16 uA | 25 uA | meets the target |
| sigma(VREF), worst temperature | 6.782 mV (125 C) | 6.8 mV | 8 mV | meets the target |
| box drift, worst corner | 34.8 ppm/C (fs_hbtbcs_reswcs) | 40 ppm/C | 50 ppm/C | meets the target |
| area | 40624 um2 | 25000 um2 | 30000 um2 | misses the limit |
| IREF drift, worst corner (stretch row) | 120.9 ppm/C (sf_hbtwcs_resbcs) | 200 ppm/C | none | meets the stretch row |
| R2 +15 % fault | caught at every corner | caught | caught | meets |

Each estimate is taken from the section above it. These are first-order figures from the sizing decks, with ideal amplifiers and bias; the reference's own benches on the extracted layout decide the rows.
