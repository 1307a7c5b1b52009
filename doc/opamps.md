# Op-amp A2

A2 holds the top of Rn at the Q1 node and drives the In line. It is a single-stage folded cascode with a pmos input pair, and its output node is the In line itself, so the line's gate capacitance is the dominant pole and no compensation capacitor is used. The schematic is `xschem/a2.sch`, and `make netlists` writes it to `build/netlist/a2.spice`. The Ip line needs no op-amp, because the self-biased cell sets it through MP2's diode.

| Pin | Direction | Description |
|---|---|---|
| inp | input | raises out; the top of Rn |
| inn | input | the Q1 node |
| out | output | the In line |
| ibias | input | Ip / 2 pushed in by one pmos copy on the Ip line; also the nmos cascode gate |
| vdd, vss | supply | 3.3 V and ground |

## Circuit

The bias current enters a stack of two nmos diodes. The lower diode (MNB) sets the gate of the folding sources, and the upper one (MNS) sets the gate of the nmos cascodes one VGS higher, so the fold nodes sit near the folding sources' own VGS. An nmos copy (MNT) feeds a pmos 16/4 diode (MPD) whose copy (MPT) is the tail. The input pair (MPA, MPB) folds into the nmos sources (MNFA, MNFB), the cascodes (MNCA, MNCB) carry the difference up to a pmos 4/20 mirror (MPLA, MPLB), and MPLB's drain is the line. The pair's bulk is on vdd, as in the built `pmos_pair`. All units are leaves that exist (nmos 4/20, pmos 4/20 and pmos 16/4), each its own instance.

| Group | Device | Units | Current |
|---|---|---|---|
| MNS cascode bias diode | nmos 4/20 | 2 | Ip / 2 |
| MNB folding bias diode | nmos 4/20 | 5 | Ip / 2 |
| MNT tail bias copy | nmos 4/20 | 1 | Ip / 10 |
| MPD tail bias diode | pmos 16/4 | 1 | Ip / 10 |
| MPT tail | pmos 16/4 | 1 | Ip / 10 |
| MPA, MPB input pair, a side | pmos 16/4 | 2 | Ip / 20 |
| MNFA, MNFB folding sources, a side | nmos 4/20 | 3 | 0.3 Ip |
| MNCA, MNCB cascodes, a side | nmos 4/20 | 1 | Ip / 4 |
| MPLA, MPLB load, a side | pmos 4/20 | 1 | Ip / 4 |

The tail is Ip / 10 because the pole at the top of Rn limits the crossover. The cascodes run at Ip / 4, so their VGS matches the upper bias diode's and the fold-node pole stays well above the crossover. A cascode at Ip / 20 lowered the worst phase margin to 45.3 degrees in a trial run of the full table, which was not kept. The pmos load is a plain mirror. Its output resistance already gives 71 dB or more of loop gain and an input error of 0.06 mV or less at every point, and the line sits 0.67 V or more below the top of the output range, where a load cascode would take a bias branch of its own and VSD from that room.

## Loop gain

`benches/loop_a2.sp` closes A2's loop through kit devices at the sizing's counts (`sizing/ferntile_sizing.tcl`): the self-biased cell with Q1 of 16 npn13G2 units, Q2 in two halves of 64 under the legs and R1', the VCE equaliser, every rppd strip of R1', the legs, R2, R3 and Rn, every pmos 4/20 copy of both lines with its real drain, and the drawn A2. `benches/core.py` writes that core from the sizing dict. The deck breaks the loop between A2's output and the In line with Middlebrook's double injection (a voltage source in series and a current source into the line, one ac run each), which keeps the DC point and sees every path through the core. `benches/loop.py` combines the two runs into T = (Tv Ti − 1) / (Tv + Ti + 2) and prints the DC loop gain, the crossover, the phase and gain margins, the line's voltage, the input error and how far the output sits inside its range (vds − vdsat of MNCB below it and of MPLB above it). Ideal sources supply only VDD, the 1 V that IREF runs into and the injections.

The cell keeps a stable zero state below about 60 C, so every loop and release run reaches its operating state from a `.nodeset`. A run of its own at the same corner and temperature pulls the Ip line with 1 uA and steps the pull to zero inside one DC analysis, and the node voltages at the last point become the bench's nodeset (`benches/state.py`). The pull's last point and the bench's own operating point must each carry between half and twice the nominal Ip (dVBE across R1 over VT ln N), and the bench must repeat the pull's Ip within 1 %. Otherwise the run stops with exit 2.

The tables below are from one run of `make opamp-tables` (run T3, on the sizing of commit 3d069fb, with 2 workers on this machine), which wrote `doc/opamps_loop.csv`, `doc/opamps_slew.csv` and the cell's own loop in `doc/core_loop.csv`. `make loop` in `make test` runs A2's loop and the cell's loop at tt and 27 C, at fs_hbtbcs_reswcs and −40 C and at ss_hbtwcs_reswcs and 27 C, the worst points of both loops in run T3. It fails on a phase margin below 45 degrees, a gain margin below 10 dB, an output less than 0.2 V inside its range, a device out of saturation or a hand crossover off by more than 30 %.

<!-- table a2_worst -->
Worst phase margin: 54.2 degrees (fs_hbtbcs_reswcs, -40 C). Least gain margin: 13.9 dB (fs_hbtbcs_reswcs, -40 C).
<!-- end -->

<!-- table a2_loop -->
| Corner | T (C) | DC gain (dB) | Crossover (kHz) | Phase margin (degrees) | Gain margin (dB) | Line (V) | Input error (mV) | Inside range, low / high (V) |
|---|---|---|---|---|---|---|---|---|
| tt | −40 | 84.5 | 250.2 | 54.5 | 14.0 | 2.129 | −0.048 | 1.30 / 1.00 |
| tt | 27 | 79.7 | 208.1 | 60.0 | 15.9 | 2.177 | −0.054 | 1.35 / 0.91 |
| tt | 125 | 72.3 | 154.7 | 66.3 | 18.0 | 2.300 | −0.037 | 1.49 / 0.71 |
| ss_hbtwcs_reswcs | −40 | 85.0 | 239.0 | 54.3 | 13.9 | 2.087 | −0.046 | 1.22 / 1.05 |
| ss_hbtwcs_reswcs | 27 | 80.3 | 198.9 | 59.9 | 15.8 | 2.137 | −0.051 | 1.28 / 0.95 |
| ss_hbtwcs_reswcs | 125 | 73.0 | 148.3 | 66.2 | 17.9 | 2.261 | −0.036 | 1.42 / 0.76 |
| ff_hbtbcs_resbcs | −40 | 83.9 | 261.9 | 54.8 | 14.1 | 2.166 | −0.052 | 1.38 / 0.96 |
| ff_hbtbcs_resbcs | 27 | 79.0 | 218.0 | 60.3 | 16.0 | 2.213 | −0.058 | 1.43 / 0.86 |
| ff_hbtbcs_resbcs | 125 | 71.5 | 161.8 | 66.5 | 18.1 | 2.335 | −0.039 | 1.56 / 0.67 |
| sf_hbtwcs_resbcs | −40 | 84.1 | 262.6 | 54.9 | 14.2 | 2.133 | −0.052 | 1.27 / 0.99 |
| sf_hbtwcs_resbcs | 27 | 79.4 | 219.0 | 60.3 | 16.0 | 2.177 | −0.058 | 1.32 / 0.90 |
| sf_hbtwcs_resbcs | 125 | 72.1 | 163.8 | 66.4 | 18.1 | 2.295 | −0.043 | 1.45 / 0.71 |
| fs_hbtbcs_reswcs | −40 | 84.8 | 238.8 | 54.2 | 13.9 | 2.121 | −0.046 | 1.33 / 1.01 |
| fs_hbtbcs_reswcs | 27 | 80.0 | 198.3 | 59.9 | 15.8 | 2.172 | −0.051 | 1.39 / 0.92 |
| fs_hbtbcs_reswcs | 125 | 72.4 | 146.7 | 66.3 | 17.9 | 2.301 | −0.033 | 1.53 / 0.72 |
<!-- end -->

The loop meets 45 degrees and 10 dB at every corner and temperature without a capacitor on the line, so none is added and none is counted in the area. The least vds − vdsat of the other groups over the table is 0.79 V for the pair, 0.35 V for the folding sources and 1.28 V for the tail (run T3). The crossover falls with temperature because the feedback factor gm(MP3) Rn follows In, which is CTAT.

### Crossover by hand

At tt and 27 C, run T3 printed gm1 β / (2π C_line) from the loop deck's own operating point, with gm1 the input units of one side, β one MP3 unit's gm times Rn, and C_line the sum of the In line copies' gate capacitance:

| gm1 | β | C_line | Hand crossover | Simulated | Difference |
|---|---|---|---|---|---|
| 1.23 uS | 2.464 | 2.13 pF | 225.9 kHz | 208.1 kHz | −7.9 % |

`tests/test_loop_bench.py` checks the double injection itself against a loop of ideal elements whose gain is known in closed form.

## Offset and current

The offset is a Monte Carlo run of the whole drawn op-amp (`sizing/montecarlo.py`, `opamp_offset`) over seeds 1 to 160 in four sets of 40, with the kit's mismatch on every unit of the pair, the folding sources, the cascodes, the load and the bias branch, the bias fed Ip / 2 of that temperature, and its output and inputs held at the In line's level and at VBE of Q1 from the loop bench's own operating point at that temperature. The sizing (`make sizing`, run S5, whose report is `doc/sizing.md`) read 1.822, 1.674, 2.569 and 2.408 mV in the four sets at 125 C, 2.152 mV pooled, a term of 1.46 mV in sigma(VREF) through Gn 0.677, and 1.574 uA of supply with the bias copy at sf_hbtwcs_resbcs and 125 C.

The offset is larger than the input stage's alone (1.301 mV in the earlier sizing), because the folding sources carry 0.3 Ip, six times the pair's current. A trial with the cascodes at Ip / 20, which was not kept, read 1.24 mV but lost 12 degrees of phase margin (above).

## Slew and the pull from VDD

`benches/slew_a2.sp` starts the whole core in its operating state, from the nodeset of its own Ip line pull, with the In line held at VDD. It releases the line and times A2's pull to within 10 mV of its operating point, and it gives the mean slew from 50 to 90 % of the fall, where the line's units conduct. The cell must carry at least half its nominal Ip at every time step of the release. From run T3, at −40 C:

<!-- table a2_slew -->
| Corner | Pull (us) | Slew (mV/us) | Bias copy (nA) |
|---|---|---|---|
| tt | 23.11 | 41.0 | 344.5 |
| ss_hbtwcs_reswcs | 25.43 | 39.5 | 313.0 |
| ff_hbtbcs_resbcs | 20.95 | 42.6 | 382.7 |
| sf_hbtwcs_resbcs | 21.38 | 43.3 | 381.6 |
| fs_hbtbcs_reswcs | 24.89 | 39.0 | 313.9 |
<!-- end -->

A2 alone brings the In line down within 25.4 us at every corner at −40 C, inside the 30 us that the start-up target leaves, so the start-up circuit need not pull the In line. At 27 and 125 C the pull is shorter (`doc/opamps_slew.csv`). At tt and −40 C the hand slew, the tail current over C_line, is 31.9 mV/us (69 nA over 2.16 pF), and the simulated rate is 28.3 % faster, because units near cut-off at the top of the fall carry less gate capacitance than at the operating point. `make slew` in `make test` runs tt and ss_hbtwcs_reswcs at −40 C and fails on a hand slew off by more than 40 %.
