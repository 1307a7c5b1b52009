Design review
=============

This table follows the faults found in the architecture before design work
started, and the cases of a second reading of the plan. Each row gives the
failing case, the fix, and the test or run that covers it. A row whose part
is not built yet names the row of ``signoff/pending`` that holds it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A one-unit Q1 gives sigma(VREF) of about 15 mV at 27 C from the npn
       area factor alone, against 8 mV.
     - high
     - Q1 of M units and Q2 of N M units, each its own instance; baseline
       N = 8, M = 12, raised to M = 16 by finding 12.
     - The arrays ``npn_m1`` and ``npn_m12`` hold every unit as its own
       instance, and ``make montecarlo`` shows each unit drawing its own
       area factor on the extracted netlists.
       ``tests/test_sizing_budgets.py::test_one_unit_q1_gives_about_15_mv``
       gives about 15 mV for N = 8, M = 1, and
       ``test_npn_terms_at_m_16_against_hand_formula`` checks the term at
       M = 16. Not built yet: ``ferntile:spec:mismatch``.
   * - 2
     - A single pmos-input stage cannot reach the MP3 gate near
       VDD − VSG, so A2 rails and In is several times too large.
     - high
     - A2 gets a second gain stage with about a tenth of A1's input gm.
       Later revised (finding 22): both op-amps are folded cascodes whose
       output node is the gate line, drawn in ``xschem/a2.sch``.
     - ``make loop`` (``benches/loop_a2.sp``) prints how far A2's output
       sits inside its range and fails below 0.2 V. Over every corner at
       −40, 27 and 125 C (run T1 in ``doc/opamps.md``) it sits 1.09 V or
       more above the cascode's limit and 0.81 V or more below the load's,
       and the input error stays under 0.11 mV. The reference's own op
       bench is not built yet (``benches:op_point``).
   * - 3
     - Weights fitted with VBE at a fixed current give 0.715 V and
       75 ppm/C at tt.
     - high
     - Every VBE fit holds Q1 at the PTAT current in the sizing deck.
     - ``tests/test_sizing.py::test_vbe_slope_tells_the_bias_modes_apart``
       (−1.34 against −1.42 mV/C within 0.03 mV/C); every sizing fit holds
       Q1 at the PTAT current. Not built yet: ``ferntile:spec:drift``.
   * - 4
     - Dummies tied to the rail at the ends of a differential pair short the
       tail to VDD.
     - high
     - A dummy ties drain, gate and source to the net of the diffusion it
       shares, the tail for a pair.
     - LVS of ``pmos_pair`` in ``signoff run``;
       ``tests/test_tiler_build.py::test_pair_dummies_tie_to_the_tail``;
       the dummies check. The op bench is not built yet
       (``benches:op_point``).
   * - 5
     - A collector stripe shared on the pitch joins Q1, Q2 and the dummies.
     - high
     - Each npn unit keeps its own collector; neighbours share only the
       substrate ring.
     - LVS of ``npn_m1`` and ``npn_m12`` in ``signoff run``, where Q1, Q2
       and the dummies stay apart; the dummies check on both arrays.
   * - 6
     - A 5 mV sigma target needs about 290 npn units and 0.030 mm².
     - high
     - Targets of 7 mV and 0.018 mm², with a per-part area estimate.
     - The per-part area estimate in ``doc/sizing.md`` (28391 um², over
       the 18000 um² target and inside the 30000 um² limit). Not built yet:
       ``ferntile:spec:area``.
   * - 7
     - Faults planted through a dict are refused by the tiler or change
       layout and netlist alike.
     - medium
     - Faults are patches to the tiler or build steps on the built layout.
     - The ``ring_segment`` and ``off_centroid`` faults of
       ``signoff/ferntile.toml`` patch the ring builder and the tiler's
       placement, ``n_array_unit`` damages the built ``npn_m12``
       layout, and ``rppd_spacing`` patches the pitch of rppd strips in
       the ladder tiler alone. The other two faults are not built yet
       (``faults:r2_plus_15``, ``faults:startup_disabled``).
   * - 8
     - With a low-current split, R2 +15 % leaves VREF inside the band.
     - medium
     - r = b In / a Ip near 3.5, and R2 a multiple of 20 units.
     - The sizing solver keeps only counts whose faulted VREF peaks above
       0.727 V at every corner, and ``doc/sizing.md`` prints r, a Ip R2 and
       the faulted peaks. Not built yet: ``faults:r2_plus_15``.
   * - 9
     - Removing one unit from a Q2 of 100 or more passes LVS within 1 %.
     - medium
     - M = 12 keeps Q2 at 96. The revised plan (finding 17) splits Q2 in
       two halves of N M / 2 with their own collector nets, so that M = 16
       keeps every merged group at 64.
     - The ``n_array_unit`` fault of ``signoff/ferntile.toml`` deletes one
       Q2 unit from the built ``npn_m12`` layout, and LVS reports 95
       emitters in the layout against 96 in the schematic. The split
       array at M = 16 is not built yet (``parts:sized_structures``).
   * - 10
     - The start-up transient starts from VDD = 0, so a stuck core settles
       at once near 0 V.
     - medium
     - The final value comes from an operating point at 3.3 V; a run ending
       outside 0.675 to 0.725 V prints 1000 us.
     - Not built yet: ``ferntile:spec:startup``,
       ``faults:startup_disabled``.
   * - 11
     - VBE curvature and the HBT corners leave about 31 ppm/C, above the
       30 ppm/C target.
     - medium
     - Weights minimise the worst drift over tt and both HBT corners;
       target 40 ppm/C.
     - ``tests/test_sizing.py::test_first_order_drift_near_31_ppm``; the
       sizing solver balances tt and both HBT corners. Not built yet:
       ``ferntile:spec:drift``.

Second review
-------------

Both cases hold for the plan as written. Neither was simulated yet, because
the reference and its start-up bench do not exist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Rule
     - Covered by
   * - 1
     - The 10 us supply ramp can couple the mirror gate line low and start
       the core by itself, so a start-up circuit that never conducts at one
       corner still passes the startup row. With a slow ramp the core would
       stay off.
     - A bench holds the mirror gates at VDD with a static 3.3 V supply,
       releases them, and requires VREF to settle, at every corner and at
       −40, 27 and 125 C. The disabled start-up fault runs there too.
     - Not built yet: ``benches:startup_release``,
       ``faults:startup_disabled``.
   * - 2
     - settle_us takes the last entry into the 1 % band, so a run that
       enters the band, overshoots and stays 2 % off until the end prints
       the time of that first entry and passes.
     - The bench prints 1000 us unless the last sample lies inside the 1 %
       band as well as inside 0.675 to 0.725 V. Its post script is tested
       with a waveform that enters, leaves and stays out.
     - Not built yet: ``benches:startup_band``.

Review of the sizing and the revised plan
-----------------------------------------

The rows below are the findings of this review that the work so far covers.
Findings 18 and 21 wait for the reference's own structures.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The sizing's 7.50 mV counts A1's input pair alone and a formula
       strip mismatch; with A1's load and the simulated strips it is about
       8.8 mV, and a true 7.5 mV reads above 8 mV from 40 samples one time
       in four.
     - high
     - Design target 6.8 mV at 125 C, M = 16, every term simulated. A1
       later left the design (finding 36).
     - ``make sizing`` lists every term at −40, 27 and 125 C in
       ``doc/sizing.md`` (section "Mismatch"), A2's offset, the mirror
       and strip figures from a 40-seed Monte Carlo of
       ``sizing/montecarlo.py``. ``tests/test_sizing_montecarlo.py``
       compares each kind of figure with a hand value, and
       ``tests/test_sizing_budgets.py`` gives the sum and the verdicts.
       ``make sizing-check`` reruns it. With A1 gone and the drawn A2's
       offset the estimate is 6.52 mV at 125 C, and the whole-core Monte
       Carlo (``make core-montecarlo``, ``doc/core.md``) pools to 6.25 mV.
       The row stays open until the reference's own 40-sample bench runs
       (``ferntile:spec:mismatch``).
   * - 13
     - The sizing names an rppd strip of 0.5 by 10 um and small MOS units
       that have no leaf, so the tiler refuses its own dict.
     - high
     - The sizing uses only units with leaves: the rppd strip
       ``rppd_w0p5_l20`` (accepted as ``rppd_narrow_1to1`` and
       ``rppd_narrow_1to4``), and the 4/20 pmos, 4/20 nmos, 16/4 pmos and
       npn13G2 leaves.
     - ``tests/test_sizing_units.py``: every unit that
       ``sizing/ferntile_sizing.tcl`` names has a leaf and a dummy and is
       in an accepted structure. The structures at the sized counts are a
       listed miss (``test_every_structure_the_sizing_implies_is_accepted``,
       ``parts:sized_structures``).
   * - 14
     - Built from today's leaves the reference comes to about 39000 um²,
       against 28391 in the sizing and the 30000 um² limit.
     - high
     - The area estimate is built from the bounding boxes of built
       structures, part by part.
     - ``sizing/area.py`` with ``tests/test_sizing_area.py``, and the
       section "Area" of ``doc/sizing.md``. The estimate is still over the
       limit (``ferntile:spec:area``), because the MOS structures are built
       of today's 4/20 leaves.
   * - 15
     - The second simulation builds its deck from the sizing's own
       ``core_lines``, so a Q2 of (N − 1) M units or an npn term divided by
       M passes.
     - medium
     - A deck written apart from the sizing simulates the committed counts,
       with a 40-seed npn Monte Carlo at 125 C against the hand value.
     - ``make second-simulation`` (``benches/second_simulation.py``) and
       ``tests/test_second_simulation.py``, which plants
       ``tests/faults/sizing_q2_n_minus_1.patch`` and
       ``tests/faults/sizing_npn_over_m.patch`` in a copy of the sizing and
       requires the comparison to fail on each.
   * - 16
     - A2's feedback factor of 1.36 with 4.3 uS of input gm puts the Miller
       zero at the crossover, about 46 degrees of loss.
     - medium
     - Superseded by finding 22: no Miller capacitor remains, so there is
       no right-half-plane zero.
     - ``benches/loop_a2.sp`` with ``benches/loop.py``: A2 reaches
       54.2 degrees and 13.9 dB or more on the self-biased core at every
       corner at −40, 27 and 125 C (run T3, ``doc/opamps.md``);
       ``make loop`` reruns tt and the worst points in ``make test``.
   * - 17
     - Two legs of 2 R1 for the halves of Q2 add 33 strips.
     - high
     - One shared R1' = R1 − r / 2 and a leg of r = 2 strips to each half,
       each half with its own collector node.
     - ``sizing/devices.py`` builds every core deck this way;
       ``tests/test_sizing.py::test_split_core_holds_every_unit_on_its_own_line``
       counts the lines, and the run ``split`` of ``make sizing`` shows the
       split core's Ip equal to an unsplit one's within 0.2 %
       (``doc/sizing.md``, section "Device runs").
   * - 19
     - A rule that refuses a resistor end on the ring net refuses R3 and
       Rn, whose feet are on VSS inside a ring on VSS.
     - medium
     - The tiler refuses a ring net only where it is a MOS drain or gate
       or an npn collector or base. Resistor ends and capacitor plates may
       sit on it.
     - ``tests/test_tiler_refusals.py``: the cases
       ``refuse_ring_on_drain``, ``refuse_ring_on_gate``,
       ``refuse_ring_on_collector`` and ``refuse_ring_on_base`` are
       refused, and ``accept_resistor_ends_on_ring``,
       ``accept_resistor_starts_on_ring`` and ``accept_cap_bottom_on_ring``
       build and pass every own check
       (``test_accepted_dict_builds_and_passes_every_check``).
   * - 20
     - A sweep from −40 C in 5 C steps holds no point at 27 C, so the box
       method cannot compute a drift.
     - high
     - The box method refuses a sweep without exactly one point at 27 C,
       without both −40 and 125 C, with a point outside that span, with a
       repeated temperature or with fewer than the 166 points of a 1 C
       step. The sizing sweeps in 1 C steps.
     - ``tests/test_sizing.py::test_sweep_rule_refuses_just_past_its_limit``
       and ``test_sizing_sweeps_are_the_bench_grid``. The temp bench is
       not built yet (``ferntile:spec:drift``).

Review of the compensation budget
---------------------------------

Finding 16 above is superseded by this review. Each figure below names the
run that made it: T1 and T3 are ``make opamp-tables`` (T3 on the
self-biased core) and S2, S4 and S5 are ``make sizing`` (S4 after A1
left, S5 with 160 seeds a term), all in ``doc/opamps.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Miller capacitors sized at 125 C leave A2 about 36 degrees at
       −40 C, and sized at −40 C they take 13.8 pF, about 28800 um².
     - high
     - Single-stage folded cascodes whose output node is the gate line, so
       the line is the dominant pole and no Miller capacitor is used.
     - ``benches/loop_a2.sp`` breaks A2's loop at its output with a
       double injection on the kit-device core, each run started from a
       nodeset of its own Ip line pull. Run T3 at every corner at −40, 27
       and 125 C: 54.2 degrees and 13.9 dB or more (A1 read 67.3 degrees
       and 22.7 dB in run T1 before it left the design).
       ``benches/loop_cell.sp`` breaks the cell's own loop where the
       cascode feeds MP2's diode: at most 0.3265. ``make loop`` in
       ``make test`` runs tt and the worst points and fails below 45
       degrees or 10 dB or at a cell gain of 1.
       ``tests/test_loop_bench.py`` checks the double injection against
       loops of ideal elements.
   * - 23
     - A lower tail current raises A1's offset through its load, and
       sigma(VREF) from 6.73 to about 7.4 mV.
     - medium
     - A1 runs at a tail of Ip, ten times A2's, and each offset comes
       from a Monte Carlo of the drawn op-amp at its own currents.
     - Superseded by finding 36: A1 left the design. ``make sizing``
       (run S5) runs 160 seeds of the whole drawn A2 at −40, 27 and 125 C
       at its loop's operating point: 2.152 mV pooled at 125 C, a term of
       1.46 mV through Gn.
       ``tests/test_opamp_offset.py`` compares the offset with a hand value
       within 30 %.
   * - 24
     - A second stage whose gm buys a seven-fold cut of the capacitors
       takes the supply to about 27.7 uA.
     - medium
     - No second stage.
     - Run S5 takes the drawn A2's supply at sf_hbtwcs_resbcs and 125 C
       (1.574 uA with its bias copy) into the supply table: worst
       10.08 uA against the 16 uA target, as the kit-device core draws in
       ``make core-tables``.
   * - 25
     - With a 9.3 pF Miller capacitor and a 0.40 uA tail, A2 needs about
       31 us to bring the In line down from VDD at −40 C.
     - medium
     - No Miller capacitor, and the start-up circuit also pulls the In
       line wherever A2 alone takes more than 30 us.
     - ``benches/slew_a2.sp`` releases the In line from VDD with the core
       live: 25.4 us or less at every corner at −40 C (run T3), so A2
       alone meets 30 us. ``make slew`` reruns tt and ss_hbtwcs_reswcs
       at −40 C. The start-up benches are not built yet
       (``benches:startup_release``).
   * - 26
     - The levers leave about 4800 um² of capacitor, and a ring-less
       capacitor over another structure breaks the tiler's rules.
     - medium
     - No capacitor beyond the gate lines; one that a loop needs is its
       own cap_cmim structure with its ring, and its area is counted.
     - Both loops meet 45 degrees and 10 dB on their lines alone (run
       T1), so no capacitor is added, and the sizing's area (run S2)
       counts none. The area is still over the limit
       (``ferntile:spec:area``).

Study of a core without A1
--------------------------

A1 left the design, and the self-biased cell with its VCE equaliser is the
core (``doc/core.md``). The figures below name their runs, all recorded in
``doc/core.md``: ``make core-tables``, ``make opamp-tables`` (run T3) and
``make core-montecarlo``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - A1's offset reaches VREF with a gain of about 5.8, about 3.7 mV of
       the whole core's sigma(VREF) at 125 C, and A1 takes about
       10000 um².
     - high
     - The self-biased cell replaces A1, and A2 is the block's one op-amp.
     - ``make core-montecarlo``: the new core pools to 6.25 mV at 125 C
       and tt over seeds 1 to 120 (sets of 40: 5.93, 7.09 and 5.64 mV),
       against 7.61 mV for the core with A1 on the same seeds, with no
       sample in the zero state. ``make core-tables`` runs the new core
       at the five corners, and ``make core`` reruns tt and the worst
       corner in ``make test``.
   * - 37
     - Without an equaliser Q2 runs above the model's ``vce_max``; with
       it, Q2's collector leakage flows through MP2 into every copy at
       125 C.
     - medium
     - The equaliser is part of the cell. The leakage path is the
       subject of finding 38.
     - ``make core`` checks Q2's VCE against 0.2 V and the npn13G2
       ``vce_max`` read from the kit's model file at −40, 27 and 125 C,
       at tt and at the corner of highest drift, and fails outside it.
       ``make core-tables`` read 0.344 to 0.659 V at the five corners.
       The leakage path is open (finding 38, ``core:leakage_path``).
   * - 39
     - A nodeset from tt and 27 C lands in the zero state at −40 C, and
       a DC bench that starts there reads a wrong VREF.
     - high
     - Every bench reaches its operating state inside its own analysis:
       a pull on the Ip line stepped to zero inside one DC analysis, or a
       nodeset taken from such a pull at the same corner and temperature.
       A swept point whose Ip is below half its value fails. The start-up
       circuit is not built yet.
     - ``make core-tables`` shows the op from the tt 27 C nodeset in the
       zero state at −40 C at tt, ss and ff (Ip 0.16 nA). A rising sweep
       from −40 C with no start was live at its first point at all three,
       which differs from the finding. ``benches/corners.py``,
       ``benches/state.py`` and ``studies/core_montecarlo.py`` fail or
       name every point or sample below half its Ip. Not built yet:
       ``benches:startup_release``, ``ferntile:spec:startup``.

Review of the core without A1 and of the mismatch budget
--------------------------------------------------------

The runs named below are recorded in ``doc/core.md``, ``doc/core_leakage.md``
(``make leakage``, run K1), ``doc/injection.csv`` (``make injection``) and
``doc/sizing.md`` (``make sizing``).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - A current error in the core reaches VREF through Ip and, because Ip
       moves VBE of Q1, through In, and two mirror terms from one MP2
       sample are added as independent.
     - medium
     - Closed-form gains with the second path Gp + Gn VT / ΔVBE wherever
       Ip moves, and terms from one sample combined seed by seed.
     - ``make injection`` injects each error into the kit-device core at
       −40, 27 and 125 C; every closed-form gain of ``sizing/budgets.py``
       agrees within 1.22 % (``tests/test_injection.py`` fails past 2 %,
       with a case 3 % off and one of the wrong sign). The core mirror and
       the a copy are combined seed by seed (``make sizing``, 1.100 mV at
       125 C against 0.949 mV in quadrature;
       ``tests/test_sizing_budgets.py::test_fully_correlated_samples_add_and_cancel``).
       The budget's npn and core-mirror terms take VT as NF kT / q, with
       the npn's emission coefficient read from the kit's model, and its
       gain of Q1's current agrees with the bench's MP1 injection within
       2 % (``tests/test_injection.py::test_budget_q1_gain_agrees_with_the_bench``).
   * - 33
     - A2's offset bench holds its output at the Ip line's level and its
       inputs at 0.52 V at 125 C, away from its point in the loop.
     - low
     - The bench takes its output level and its inputs from the loop
       bench's operating point at each temperature.
     - ``make sizing`` runs the loop bench and then the offset bench at its
       point, and stops when the two differ by more than 10 mV
       (``tests/test_opamp_offset.py::test_bench_at_the_loop_point_matches_the_loop``;
       the old point is refused by
       ``test_bench_at_the_gate_line_level_misses_the_loop``).
   * - 34
     - Terms from one 40-seed draw read low, and the budget did not
       explain the whole-core Monte Carlo.
     - high
     - Every simulated term over seeds 1 to 160 in four sets of 40, and
       the budget held against the whole-core Monte Carlo within its
       spread.
     - ``make sizing`` (``doc/sizing.md``): 4.24, 5.11 and 6.52 mV at −40,
       27 and 125 C, against 3.82, 4.65 and 6.25 mV of the whole core
       (``make core-montecarlo``), inside its spread at each temperature.
       A missing or garbled whole-core table stops the sizing
       (``tests/test_sizing_budgets.py::test_missing_or_garbled_whole_core_table_fails``).
   * - 38
     - Q2's leakage reaches every copy through MP2, and leakage matched on
       Q1's side removes only a third of it.
     - high
     - A feed of unused npn collectors through a pmos 4/20 diode, copied
       8 times into Q2's collector and once into Q1's node, supplies the
       leakage from outside the core mirror.
     - ``make leakage`` (run K1): the drawn core steps +5.09 to +6.22 mV
       at 125 C, 1.07 times the hand value, and Q2 in the core leaks 1.000
       times 128 lone units (``tests/test_leakage.py`` holds both within
       20 %). The feed of 14 cells steps +0.09 to +0.11 mV at every
       corner. It is not in the design yet, because its weights solved
       again cost A2 its phase margin (``doc/core.md``;
       ``core:leakage_path``, ``core:drift_target``).
   * - 42
     - A current injected at Q2's collector or on the Ip line reaches the
       copies directly as well as through ΔVBE, and the equaliser's
       mismatch moves only Q2's VCE.
     - medium
     - The closed forms carry the direct term, and the equaliser is left
       out of the current injections.
     - ``make injection``: the q2c and Ip line gains read −0.5295,
       −0.5344 and −0.5416 mV/nA at −40, 27 and 125 C and agree with the
       closed form within 0.41 % (``tests/test_injection.py``).
