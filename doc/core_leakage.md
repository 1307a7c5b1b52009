# Q2's collector leakage in the core

Q2's collector-to-substrate junction leaks from `q2c`. MP2 supplies that current, so every copy on the Ip line carries it, and the line's current rises by Ileak2 + (VT / ΔVBE) (Ileak2 − Ileak1). VREF rises by that times a (R2 + R3), where a is the a copy's units over MP2's. A leakage feed closes the path. Unused npn13G2 units with the collector on `feed` and base and emitter on ground leak into a pmos 4/20 diode, and its copies supply the leakage into `q2c` (and `q1`) from outside the core mirror, so MP2 carries only Q2's collector current.

This page and `doc/core_leakage.csv` are written by `studies/leakage.py` (`make leakage`) from one run on core b34e321e5c54, with kit devices for the whole core, the drawn A2 and a 3.3 V supply. Do not edit them by hand.

## Leakage

The leakage is the current out of the substrate pins, read through 0 V sources in the study's own copy of the drawn core (attempt 0, no feed) over its temperature sweep. The lone unit is one npn13G2 in a run of its own, with its collector and base at V(q1) of that sweep and its emitter fed Q2's emitter current per unit, at the same corner and temperature. The last column is ngspice's gmin of 1 pS times that V(q1). Where the lone unit's current is close to it, the junction's own leakage is below what the simulator resolves.

| Corner | T (C) | One unit (pA) | Q2 in the core (nA) | Q2 a unit (pA) | Q1 in the core (nA) | gmin × V(q1) (pA) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.693 | 0.08874 | 0.693 | 0.01109 | 0.693 |
| tt | 27 | 0.591 | 0.07567 | 0.591 | 0.009452 | 0.589 |
| tt | 85 | 2.2 | 0.2817 | 2.2 | 0.0352 | 0.495 |
| tt | 125 | 85.2 | 10.9 | 85.2 | 1.363 | 0.429 |
| ss_hbtwcs_reswcs | -40 | 0.697 | 0.08926 | 0.697 | 0.01115 | 0.697 |
| ss_hbtwcs_reswcs | 27 | 0.596 | 0.07634 | 0.596 | 0.009537 | 0.594 |
| ss_hbtwcs_reswcs | 85 | 2.21 | 0.2825 | 2.21 | 0.03531 | 0.501 |
| ss_hbtwcs_reswcs | 125 | 85.2 | 10.9 | 85.2 | 1.363 | 0.436 |
| ff_hbtbcs_resbcs | -40 | 0.69 | 0.08842 | 0.691 | 0.01105 | 0.690 |
| ff_hbtbcs_resbcs | 27 | 0.587 | 0.07526 | 0.588 | 0.009399 | 0.585 |
| ff_hbtbcs_resbcs | 85 | 2.2 | 0.2812 | 2.2 | 0.03514 | 0.491 |
| ff_hbtbcs_resbcs | 125 | 85.2 | 10.9 | 85.2 | 1.363 | 0.425 |
| sf_hbtwcs_resbcs | -40 | 0.701 | 0.08978 | 0.701 | 0.01122 | 0.701 |
| sf_hbtwcs_resbcs | 27 | 0.601 | 0.07702 | 0.602 | 0.009621 | 0.599 |
| sf_hbtwcs_resbcs | 85 | 2.21 | 0.2833 | 2.21 | 0.03541 | 0.508 |
| sf_hbtwcs_resbcs | 125 | 85.2 | 10.9 | 85.2 | 1.363 | 0.443 |
| fs_hbtbcs_reswcs | -40 | 0.686 | 0.0879 | 0.687 | 0.01098 | 0.686 |
| fs_hbtbcs_reswcs | 27 | 0.582 | 0.07458 | 0.583 | 0.009315 | 0.580 |
| fs_hbtbcs_reswcs | 85 | 2.19 | 0.2804 | 2.19 | 0.03504 | 0.485 |
| fs_hbtbcs_reswcs | 125 | 85.2 | 10.9 | 85.2 | 1.363 | 0.418 |

## Hand comparisons

Both comparisons take the drawn core's pull to 125 C, with VT = kT/q and ΔVBE the voltage on Q2's emitters. Q2's leakage is held against 128 times that of the lone unit, and the VREF step against (Ileak2 + (VT / ΔVBE) (Ileak2 − Ileak1)) a (R2 + R3), with R2 and R3 each read as its voltage over its current. Each must agree within 20 %.

| Corner | Q2 in the core (nA) | 128 units (nA) | Ratio | VT / ΔVBE | a (R2 + R3) (kΩ) | VREF step (mV) | By hand (mV) | Ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 10.902 | 10.902 | 1.000 | 0.4617 | 346.2 | +5.654 | +5.300 | 1.067 |
| ss_hbtwcs_reswcs | 10.903 | 10.903 | 1.000 | 0.4624 | 380.4 | +6.221 | +5.826 | 1.068 |
| ff_hbtbcs_resbcs | 10.902 | 10.902 | 1.000 | 0.4613 | 312.0 | +5.092 | +4.775 | 1.066 |
| sf_hbtwcs_resbcs | 10.904 | 10.904 | 1.000 | 0.4627 | 312.0 | +5.105 | +4.780 | 1.068 |
| fs_hbtbcs_reswcs | 10.901 | 10.901 | 1.000 | 0.4610 | 380.4 | +6.205 | +5.820 | 1.066 |

Every comparison is within 20 %.

## Attempts

Each attempt changes the feed in the core's counts. The step is VREF at 125 C with the leakage junctions less VREF with every npn's substrate tied to its collector, the feed cells included, each from a pull of its own.

| Attempt | Change | npn units | pmos 4/20 units | Strips | Area (um2) | sigma of the feed (mV) |
|---|---|---|---|---|---|---|
| 0 | no feed | 0 | 0 | +0 | 0 | 0.000 |
| 1 | 16 cells into a pmos diode of 1, copied 8 into q2c alone | 16 | 9 | +0 | 2667 | 0.144 |
| 2 | 16 cells into a pmos diode of 1, copied 8 into q2c and 1 into q1 | 16 | 10 | +0 | 2898 | 0.138 |
| 3 | 14 cells into a pmos diode of 1, copied 8 into q2c and 1 into q1 | 14 | 10 | +0 | 2823 | 0.135 |

The area counts the added leaves only, at 37.13 um2 an npn leaf, 230.37 um2 a pmos 4/20 leaf and 41.91 um2 a strip, from the built structures that the sizing takes its areas from. Rings, dummies and routing are not counted. The sigma comes from a 40-seed Monte Carlo of the feed alone at tt and 125 C with the kit's mismatch libraries, its copies' drains held at the drawn core's V(q2c) and V(q1). Each seed's currents into q2c (F2) and q1 (F1) are taken as a rise of the Ip line, (VT / ΔVBE) F1 − (1 + VT / ΔVBE) F2, times the drawn core's VREF step per nA of that rise (0.3694 mV/nA at tt and 125 C).

The box drift and the supply come from the corner bench's temperature sweep and checks (`benches/corners.py`) on a copy of the attempt's core with the study's meters, with three changes. The sweep rises from −40 C, from a nodeset of the drawn core's pull at −40 C, because in a sweep down from 125 C the feed cells pass current at their terminals that their substrates do not return. Every npn unit has self-heating turned off, because with it on the same happens in a rising sweep. ngspice's reltol is 1e-4, because at its default of 1e-3 a pull and a sweep at the same point differ by up to 0.3 mV. The misses column counts three kinds of miss: the corner bench's own (Ip below half its 27 C value, VCE of Q2, saturation at 125 C), a feed cell whose collector current differs from what its substrate, base and emitter return by more than 1 pA and 1 %, and a sweep that leaves a pull at the same point by more than 0.05 mV. An attempt with any miss does not meet the limits.

| Attempt | Corner | VREF at 125 C (V) | Leakage held off (V) | Step (mV) | Box drift (ppm/C) | Supply at 125 C (uA) | Feed into q2c / q1 at 125 C (nA) | Misses |
|---|---|---|---|---|---|---|---|---|
| 0 | tt | 0.70232 | 0.69667 | +5.654 | 33.51 | 8.997 | 0.000 / 0.000 | none |
| 0 | ss_hbtwcs_reswcs | 0.70598 | 0.69976 | +6.221 | 38.79 | 8.225 | 0.000 / 0.000 | none |
| 0 | ff_hbtbcs_resbcs | 0.69985 | 0.69476 | +5.092 | 29.83 | 9.952 | 0.000 / 0.000 | none |
| 0 | sf_hbtwcs_resbcs | 0.70978 | 0.70468 | +5.105 | 32.95 | 10.076 | 0.000 / 0.000 | none |
| 0 | fs_hbtbcs_reswcs | 0.69607 | 0.68986 | +6.205 | 44.64 | 8.124 | 0.000 / 0.000 | none |
| 1 | tt | 0.69553 | 0.69654 | -1.007 | 46.49 | 8.919 | 12.283 / 0.000 | none |
| 1 | ss_hbtwcs_reswcs | 0.69855 | 0.69965 | -1.099 | 40.69 | 8.148 | 12.241 / 0.000 | none |
| 1 | ff_hbtbcs_resbcs | 0.69365 | 0.69454 | -0.891 | 50.61 | 9.874 | 12.326 / 0.000 | none |
| 1 | sf_hbtwcs_resbcs | 0.70364 | 0.70453 | -0.891 | 24.46 | 9.998 | 12.274 / 0.000 | none |
| 1 | fs_hbtbcs_reswcs | 0.68862 | 0.68974 | -1.122 | 69.73 | 8.046 | 12.292 / 0.000 | none |
| 2 | tt | 0.69584 | 0.69654 | -0.702 | 44.01 | 8.925 | 12.283 / 1.535 | none |
| 2 | ss_hbtwcs_reswcs | 0.69889 | 0.69966 | -0.763 | 37.98 | 8.153 | 12.241 / 1.530 | none |
| 2 | ff_hbtbcs_resbcs | 0.69393 | 0.69455 | -0.618 | 48.35 | 9.879 | 12.326 / 1.541 | none |
| 2 | sf_hbtwcs_resbcs | 0.70392 | 0.70454 | -0.616 | 22.24 | 10.004 | 12.274 / 1.534 | none |
| 2 | fs_hbtbcs_reswcs | 0.68896 | 0.68975 | -0.787 | 66.99 | 8.052 | 12.292 / 1.536 | none |
| 3 | tt | 0.69664 | 0.69654 | +0.097 | 37.65 | 8.934 | 10.746 / 1.343 | none |
| 3 | ss_hbtwcs_reswcs | 0.69977 | 0.69966 | +0.114 | 31.06 | 8.162 | 10.709 / 1.339 | none |
| 3 | ff_hbtbcs_resbcs | 0.69466 | 0.69455 | +0.103 | 42.60 | 9.888 | 10.784 / 1.348 | none |
| 3 | sf_hbtwcs_resbcs | 0.70464 | 0.70454 | +0.105 | 16.66 | 10.012 | 10.738 / 1.342 | none |
| 3 | fs_hbtbcs_reswcs | 0.68984 | 0.68975 | +0.091 | 59.94 | 8.061 | 10.754 / 1.344 | none |

| Attempt | Largest step (mV) | Worst box drift (ppm/C) | Limits |
|---|---|---|---|
| 0 | +6.221 (ss_hbtwcs_reswcs) | 44.64 (fs_hbtbcs_reswcs) | misses |
| 1 | -1.122 (fs_hbtbcs_reswcs) | 69.73 (fs_hbtbcs_reswcs) | misses |
| 2 | -0.787 (fs_hbtbcs_reswcs) | 66.99 (fs_hbtbcs_reswcs) | misses |
| 3 | +0.114 (ss_hbtwcs_reswcs) | 59.94 (fs_hbtbcs_reswcs) | misses |

With the leakage closed by the feed of attempt 2, VREF at 125 C lies below VREF at −40 C at 5 of the 5 corners, by -7.68 to -2.22 mV.

No attempt meets the limits: at every corner VREF at 125 C moves by at most 1 mV between the runs with and without the leakage junctions, and the box drift is at most 40 ppm/C.

## Running the study

```
make leakage
```

The study runs at most two ngspice processes at a time, each with one thread, in a folder of its own under `build/leakage`. It exits 1 when a hand comparison is outside 20 % or no attempt meets the limits, and 2 when it cannot check: ngspice fails, a vector or figure is missing, or a value does not parse. `studies/leakage.py --judge doc/core_leakage.csv` judges the recorded table again without a run.
