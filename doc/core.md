# Reference core

The core is a self-biased PTAT cell. The pmos mirror of the Ip line forces equal currents into Q1 (16 units) and Q2 (two halves of 64 units), whose bases are tied on `q1`. Each half of Q2 has its emitter on a leg of 2 rppd strips above the shared R1' of 5 strips, so ΔVBE across R1 sets Ip. MP2 is the Ip line's diode and carries Q2's collector current. An nmos VCE equaliser holds Q2's collector near VBE of Q1: MP1 feeds an nmos diode, which feeds Q1 and every base, and an nmos cascode gated by that diode sits between MP2 and Q2's collector `q2c`. Without it Q2 would sit near the Ip line, above the model's `vce_max`. The Ip line also feeds the a copy (into R2 + R3, which gives VREF), the c copy (IREF) and A2's bias copy. A2 copies VBE of Q1 onto the top of Rn, and its output, the In line, drives MP3 (into Rn) and the b and d copies. Every count comes from the sizing dict, and every unit is its own instance.

The figures below come from one run of `make core-tables` on this machine (ngspice-45), with kit devices for every part of the core and the drawn A2 (`build/netlist/a2.spice`), at 3.3 V. That run recorded every figure in `doc/core_corners.csv`, and the first line of the table names the core that it was run on. The tables and the lines between the marks below are written by `scripts/core_doc.py` from `doc/core_corners.csv`, `doc/core_loop.csv` and `doc/core_montecarlo.md`, so you rerun it after `make core-tables`, `make opamp-tables` or `make core-montecarlo`.

## Reaching the operating state

The cell has a stable zero state, so a plain `op` can land in it. Every analysis reaches the operating state on its own, because a later analysis in the same ngspice run does not start from the earlier one's solution. `benches/corners.py` reaches it in two ways:

| Run | Start |
|---|---|
| point at −40, 27 and 125 C (margins, Q2's VCE, Ip and In) | a pull of 1 uA on the Ip line, stepped to zero in 0.25 uA steps inside one DC analysis; the last point, with no pull, is read |
| temperature table from −40 to 125 C in 1 C steps | a pull of its own at every temperature, each its own DC analysis in one ngspice run; a DC sweep of temperature from a nodeset drifted about 1 mV from the pulls once the leakage feed of the study below was in the core |
| zero-state point at −40 C | a `.nodeset` taken from a pull at tt and 27 C |
| rising sweep from −40 to 125 C | no start |

Ip is the current of MP1's copy, which feeds Q1. Every swept point whose Ip is below half of its value at 27 C in the same sweep fails, and so does a sweep that does not hold exactly −40 to 125 C in 1 C steps.

## Corners

`make core-tables` gave these figures, with the drift by the box method over −40 to 125 C. The supply is the largest current drawn from VDD over the sweep, IREF included.

<!-- table corners -->
| Corner | VREF at 27 C (V) | Max (V) | Min (V) | Box drift (ppm/C) | Supply (uA) | IREF at 27 C (uA) | IREF drift (ppm/C) |
|---|---|---|---|---|---|---|---|
| tt | 0.7005 | 0.7023 | 0.6984 | 33.5 | 9.00 | 1.040 | 191.0 |
| ss_hbtwcs_reswcs | 0.7033 | 0.7060 | 0.7015 | 38.8 | 8.22 | 0.950 | 184.3 |
| ff_hbtbcs_resbcs | 0.6989 | 0.7000 | 0.6965 | 29.8 | 9.95 | 1.151 | 195.5 |
| sf_hbtwcs_resbcs | 0.7069 | 0.7098 | 0.7059 | 32.9 | 10.08 | 1.164 | 167.9 |
| fs_hbtbcs_reswcs | 0.6953 | 0.6972 | 0.6921 | 44.6 | 8.12 | 0.939 | 211.8 |
<!-- end -->

<!-- table worst -->
Worst box drift: 44.6 ppm/C at fs_hbtbcs_reswcs (make core-tables).
<!-- end -->

<!-- table over -->
Over the 40 ppm/C design target: fs_hbtbcs_reswcs (44.64 ppm/C). The lowest Ip of every sweep is 0.775 to 0.777 of its value at 27 C.
<!-- end -->

## Margins

Q2's VCE is taken from `q2c` to each half's emitter, and both halves agree within 0.1 mV. The bench fails on a VCE outside 0.2 V to the `vce_max` of the kit's npn13G2 model (1.6 V), which it reads from the kit's HBT model file. Its base-collector voltage stays within 1 mV of zero at every point (the `vbc_v` rows of the table). These figures are from `make core-tables`:

<!-- table vce -->
| Corner | VCE of Q2 at −40 C (V) | 27 C (V) | 125 C (V) | Ip at −40 / 27 / 125 C (uA) | In at −40 / 27 / 125 C (uA) |
|---|---|---|---|---|---|
| tt | 0.651 | 0.534 | 0.355 | 0.689 / 0.888 / 1.189 | 1.414 / 1.191 / 0.852 |
| ss_hbtwcs_reswcs | 0.655 | 0.540 | 0.363 | 0.626 / 0.806 / 1.079 | 1.295 / 1.094 / 0.788 |
| ff_hbtbcs_resbcs | 0.649 | 0.531 | 0.351 | 0.765 / 0.987 / 1.321 | 1.563 / 1.314 / 0.936 |
| sf_hbtwcs_resbcs | 0.659 | 0.545 | 0.370 | 0.763 / 0.983 / 1.312 | 1.587 / 1.345 / 0.977 |
| fs_hbtbcs_reswcs | 0.644 | 0.526 | 0.344 | 0.628 / 0.810 / 1.086 | 1.275 / 1.068 / 0.755 |
<!-- end -->

Every MOS device of the core and of A2 is checked for vds − vdsat of 0 or more. The table gives the least over the five corners for each group, with the MOS part of the corner where it occurs. Core groups are named by the line and copy, A2's by the instance names of its schematic.

<!-- table margins -->
| Group | −40 C (V) | 27 C (V) | 125 C (V) |
|---|---|---|---|
| IP_MP1 | 1.337 (sf) | 1.401 (sf) | 1.501 (sf) |
| IP_MP2 | 0.769 (ff) | 0.732 (ff) | 0.669 (ff) |
| IP_A2_BIAS | 1.381 (ss) | 1.392 (ss) | 1.405 (sf) |
| IP_A | 2.367 (sf) | 2.302 (sf) | 2.198 (sf) |
| IP_C | 2.073 (sf) | 2.009 (sf) | 1.907 (sf) |
| IN_MP3 | 2.290 (sf) | 2.369 (sf) | 2.508 (sf) |
| IN_B | 2.425 (sf) | 2.444 (sf) | 2.490 (sf) |
| IN_D | 1.991 (sf) | 1.969 (sf) | 1.951 (sf) |
| EQ_DIODE | 0.756 (ff) | 0.690 (ff) | 0.577 (ff) |
| EQ_CASCODE | 1.342 (ss) | 1.387 (ss) | 1.456 (ss) |
| A2.MNS | 0.718 (ff) | 0.659 (ff) | 0.558 (ff) |
| A2.MNB | 0.520 (ff) | 0.455 (ff) | 0.344 (ff) |
| A2.MNT | 2.442 (ss) | 2.497 (ss) | 2.596 (ss) |
| A2.MPD | 0.565 (ff) | 0.465 (ff) | 0.296 (ff) |
| A2.MPT | 1.281 (ss) | 1.390 (ss) | 1.563 (ss) |
| A2.MPA | 1.075 (sf) | 0.961 (sf) | 0.789 (sf) |
| A2.MPB | 1.076 (sf) | 0.961 (sf) | 0.789 (sf) |
| A2.MNFA | 0.521 (ff) | 0.455 (ff) | 0.345 (ff) |
| A2.MNCA | 1.447 (ss) | 1.465 (ss) | 1.507 (ss) |
| A2.MNFB | 0.520 (ff) | 0.455 (ff) | 0.345 (ff) |
| A2.MNCB | 1.218 (ss) | 1.277 (ss) | 1.421 (ss) |
| A2.MPLA | 0.723 (ff) | 0.672 (ff) | 0.584 (ff) |
| A2.MPLB | 0.960 (ff) | 0.865 (ff) | 0.666 (ff) |
<!-- end -->

<!-- table least -->
The least margin of all is A2.MPD, 0.296 V at ff_hbtbcs_resbcs and 125 C.
<!-- end -->

## Loop gain

The cell's loop is broken where the equaliser cascode feeds MP2's diode, with Middlebrook's double injection between the cascode's drain and the Ip line (`benches/loop_cell.sp`). The loop is positive feedback, and its gain must stay below 1 at every frequency. By hand the DC gain is 1 / (1 + ln N) = 0.3247 for N = 8, and `tests/test_loop_bench.py` holds the gain at tt and 27 C within 10 % of it. These figures are from `make opamp-tables`, which runs each point from a nodeset of its own Ip line pull at the same corner and temperature:

<!-- table loop -->
| Corner | T (C) | DC gain | Largest | Falls 3 dB by (kHz) | Ip line (V) | ΔVBE (mV) | VCE of Q2 (V) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 0.3255 | 0.3255 | 414.18 | 2.2653 | 42.232 | 0.6510 |
| tt | 27 | 0.3258 | 0.3258 | 401.98 | 2.2420 | 54.944 | 0.5342 |
| tt | 125 | 0.3231 | 0.3231 | 387.04 | 2.2109 | 74.313 | 0.3554 |
| ss_hbtwcs_reswcs | -40 | 0.3259 | 0.3259 | 416.56 | 2.2228 | 42.196 | 0.6552 |
| ss_hbtwcs_reswcs | 27 | 0.3265 | 0.3265 | 402.42 | 2.2033 | 54.868 | 0.5396 |
| ss_hbtwcs_reswcs | 125 | 0.3237 | 0.3237 | 388.67 | 2.1783 | 74.195 | 0.3626 |
| ff_hbtbcs_resbcs | -40 | 0.3252 | 0.3252 | 415.33 | 2.3057 | 42.254 | 0.6485 |
| ff_hbtbcs_resbcs | 27 | 0.3254 | 0.3254 | 404.77 | 2.2780 | 54.991 | 0.5310 |
| ff_hbtbcs_resbcs | 125 | 0.3228 | 0.3228 | 388.87 | 2.2401 | 74.373 | 0.3510 |
| sf_hbtwcs_resbcs | -40 | 0.3258 | 0.3258 | 449.56 | 2.2774 | 42.201 | 0.6592 |
| sf_hbtwcs_resbcs | 27 | 0.3264 | 0.3264 | 434.23 | 2.2498 | 54.874 | 0.5448 |
| sf_hbtwcs_resbcs | 125 | 0.3243 | 0.3243 | 418.03 | 2.2118 | 74.146 | 0.3697 |
| fs_hbtbcs_reswcs | -40 | 0.3252 | 0.3252 | 383.63 | 2.2511 | 42.250 | 0.6445 |
| fs_hbtbcs_reswcs | 27 | 0.3254 | 0.3254 | 373.66 | 2.2317 | 54.986 | 0.5257 |
| fs_hbtbcs_reswcs | 125 | 0.3223 | 0.3223 | 360.09 | 2.2066 | 74.423 | 0.3439 |
<!-- end -->

The gain falls monotonically with frequency, so its largest value is its DC value at every point. A2's loop on this core is in `doc/opamps.md`.

## Whole-core Monte Carlo

`make core-montecarlo` (`studies/core_montecarlo.py`) runs the whole core at the sizing's counts with the kit's mismatch libraries on every device, the drawn A2 included, and writes `doc/core_montecarlo.md`. Each sample reaches its operating state by the pull on the Ip line stepped to zero inside one DC analysis. A sample left in the zero state or with no operating point is named by its seed and counted, never dropped. The core with A1, as sized before A1 left the design, runs the same seeds at 125 C in the same run, as a comparison only. From that recorded run:

<!-- table montecarlo -->
| Core | Corner | Temperature (C) | Seeds | Live samples | Sigma (mV) | Mean VREF (V) | Ip without mismatch (uA) | Zero state | No operating point |
|---|---|---|---|---|---|---|---|---|---|
| self-biased cell | tt | 125 | 1-40 | 40 | 5.929 | 0.70281 | 1.1876 | none | none |
| self-biased cell | tt | 125 | 41-80 | 40 | 7.091 | 0.70219 | 1.1876 | none | none |
| self-biased cell | tt | 125 | 81-120 | 40 | 5.643 | 0.70263 | 1.1876 | none | none |
| self-biased cell | tt | -40 | 1-40 | 40 | 3.821 | 0.70189 | 0.6886 | none | none |
| self-biased cell | tt | 27 | 1-40 | 40 | 4.650 | 0.70101 | 0.8874 | none | none |
| core with A1 | tt | 125 | 1-40 | 40 | 7.756 | 0.69784 | 1.1835 | none | none |
| core with A1 | tt | 125 | 41-80 | 39 | 7.439 | 0.69885 | 1.1835 | none | 47 |
| core with A1 | tt | 125 | 81-120 | 40 | 7.625 | 0.69737 | 1.1835 | none | none |

Pooled sigma: 6.25 mV at 125 C and tt, seeds 1-120, 120 live samples in 3 sets of 40 seeds (make core-montecarlo).
<!-- end -->

## Line and PSRR

`make core-line` (`studies/core_line.py`, run L1 on this machine) sweeps VDD from 3.0 to 3.6 V at tt and 27 C and runs an AC analysis on VDD, each from a nodeset taken from a pull at the same corner, temperature and supply. VREF moved by +0.237 mV (+0.395 mV/V), and the PSRR at 1 kHz was 68.6 dB, inside the stretch rows of 2 mV and 50 dB. The Ip line has no cascode, so no cascode bias branch is needed.

## Leakage of Q2's collector

Q2's collector-to-substrate junction leaks about 10.9 nA at 125 C from its 128 units (85.2 pA a unit), and MP2 supplies it, so every copy on the Ip line carries it. `make leakage` (`studies/leakage.py`, run K1 on this machine) measures it at the five corners and records the attempts that close the path in `doc/core_leakage.md`, which it generates. In the drawn core VREF at 125 C moves by +5.09 to +6.22 mV between the runs with and without the leakage junctions, 1.07 times the hand value (Ileak2 + (VT / ΔVBE) (Ileak2 − Ileak1)) a (R2 + R3), and Q2's leakage in the core is 1.000 times 128 lone units at every corner.

A feed closes the path. Unused npn13G2 units (cells) leak into a pmos 4/20 diode, whose copies supply the leakage into `q2c` (8 units) and `q1` (1 unit) from outside the core mirror, so MP2 carries only Q2's collector current. A cell has its collector on the feed node and its base and emitter on ground. With all three terminals on the feed node, as first drawn, an operating point from a nodeset passed through gmin stepping with milliamperes in the cells and copies and ended in another state, even in the pull deck itself. In a lone-cell ngspice run at tt and 125 C with the collector at 2.85 V, a cell wired with base and emitter on ground leaks 95.9 pA against 85.2 pA for a unit biased as Q2 is, so 14 cells copied 8 times match 128 Q2 units within 2 %.

| Attempt | What it changed | Step at 125 C, five corners (mV) | Worst box drift (ppm/C) | Cost |
|---|---|---|---|---|
| 0 | no feed (the design) | +5.09 to +6.22 | 44.64 (fs) | none |
| 1 | 16 cells, diode 1, 8 copies into q2c | −0.89 to −1.12 | 69.73 (fs) | 16 npn, 9 pmos 4/20, 2667 um², 0.144 mV of sigma |
| 2 | as 1, and 1 copy into q1 | −0.62 to −0.79 | 66.99 (fs) | 16 npn, 10 pmos, 2898 um², 0.138 mV |
| 3 | as 2 with 14 cells | +0.09 to +0.11 | 59.94 (fs) | 14 npn, 10 pmos, 2823 um², 0.135 mV |
| 4 | as 2, with the weights and counts solved again by the sizing | see below | 26.5 (sf) in the sizing's own decks | R2 40, R3 27 and Rn 81 strips, a copy of one unit, area estimate 42446 um² |

Attempts 0 to 3 are from run K1 on the design's counts, each on the study's own copy of the core with self-heating off and a rising sweep (`doc/core_leakage.md` says why). Attempt 3 closes the path at every corner within 0.12 mV, far inside 1 mV, and the supply falls by about 0.06 uA. With the leakage gone, VREF falls towards 125 C at every corner, because the weights were solved with the leakage in the sizing's decks, so the drift rises to 59.94 ppm/C at fs, over the 50 ppm/C limit.

Attempt 4 took the feed into the sizing's ideal decks and solved the weights and counts again (a sizing run on a branch that was not merged). Its drift fell to 26.5 ppm/C at the worst corner, but Gp of 5.59 left no whole counts within 1 % with a copy of two units, so it took a copy of one unit, R2 of 40, R3 of 27 and Rn of 81 strips. The larger Rn raised A2's feedback factor, and `make opamp-tables` on those counts read a phase margin of 42.5 degrees at tt and 42.1 degrees at ss_hbtwcs_reswcs, both at −40 C, under the 45 degrees that `make loop` holds, and the Ip line pull at ss_hbtwcs_reswcs and 27 C did not converge without a warning. The design therefore keeps the core of attempt 0 until A2 and the counts are reworked with the area allocation, and `signoff/pending` carries the drift and the leakage as open rows.

The benches that take their operating point from a nodeset (the loops, the release from VDD, line and PSRR, and the injection bench) run the core without its feed (`core.without_feed`), and the DC benches pull the Ip line at every point with the feed in place.

## Zero state

These runs are shown and gate nothing. At −40 C, an `op` from a nodeset taken at tt and 27 C lands in the zero state at all three corners tried. A DC sweep of temperature from −40 C upward with no start found the operating state at its first point at all three, so it never sat in the zero state. This differs from finding 39 of the shared design review, which saw such a sweep stay in the zero state up to about 60 C. The figures are from `make core-tables`:

<!-- table states -->
| Corner | −40 C from the tt 27 C nodeset: Ip (nA) | V(q1) (V) | Ip line (V) | Rising sweep at −40 C: Ip (nA) | V(q1) (V) | Ip line (V) |
|---|---|---|---|---|---|---|
| tt | 0.158 | 0.4705 | 2.722 | 689.0 | 0.6929 | 2.265 |
| ss_hbtwcs_reswcs | 0.160 | 0.4770 | 2.672 | 626.1 | 0.6971 | 2.223 |
| ff_hbtbcs_resbcs | 0.156 | 0.4657 | 2.772 | 765.3 | 0.6904 | 2.306 |
<!-- end -->

The sweep counts as out of the zero state at the first temperature where Ip reaches half of its value at 27 C in that corner's own sweep.

## Running the benches

```
make core          # tt and the corner of highest drift in doc/core_corners.csv, about 2 min on 2 workers
make core-tables   # every corner and the zero state, into doc/core_corners.csv, about 6 min on 2 workers
make leakage       # the leakage study and its attempts, into doc/core_leakage.md and .csv, about 3 min
```

Both run at most two ngspice processes at a time, each with one thread, in a folder of its own under `build/core` or `build/core_all`. `make core` fails on a swept Ip below half of its 27 C value, a sweep off the 1 C grid, a VCE of Q2 outside 0.2 V to `vce_max` and a device out of saturation. It exits 2, which also fails, when it cannot check: ngspice fails or writes a raw file that does not parse, a vector is missing, the kit's model file gives no single `vce_max`, or `doc/core_corners.csv` was written from another core. A change of the sizing dict or of A2 changes the core, so after one you must run `make core-tables` again before `make core` can pick its worst corner.
