Design review
=============

The plan was reviewed twice before circuit work: once on the architecture,
and once more on the plan and the specification. Each finding names a
failing case. The table gives the fix now in the design and the test or run
that covers it, with its result. Figures are from the sign-off run named
in the README's results table, with each block simulated as the README
says, unless stated otherwise. Items superseded by later ones say so.

Architecture review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - Vectors picked by squared distance at tt change winner where the
       cell law saturates (ff, 105 C).
     - serious
     - Dominance vectors, each gap checked under the law extracted at tt,
       ss_cold and ff_hot.
     - tests/test_vectors.py recomputes every gap from the dcell law
       tables: no vector misses at any corner. classify at the three
       corners (rows function_corners, decision_ripple). The crossing
       runs are not run yet.
   * - 2
     - One divider compensation for both fan-outs leaves the x node 7 to
       12 mV off at the sampling edge.
     - serious
     - About 100 kOhm per divider (tau about 12 ns), bottom capacitor set
       by the fanout parameter.
     - Project row divider_settling (divider_step): at most 0.42 mV at
       tt, ss_cold and ff_hot against 1 mV.
   * - 3
     - Lazzaro loop with a 4 uA tail and 1 pF on vc has 7 to 15 degrees
       of margin, and a reset to vss makes release a large step.
     - serious
     - Tail 8 uA, reset by transmission gates onto one shared node. The
       drawn winner-take-all carries about 90 fF of wiring and device
       charge on each input node, so the MIM there is 4 by 4 um.
     - Locked row wta_loop_stability on the extracted winner-take-all
       (52.2 degrees worst, ff_hot at 4 uA) and project rows
       wta_release and wta_tie (wta_step).
   * - 4
     - Row settling is worst at ff_hot, where node A slews on the return
       step.
     - moderate
     - Node A 0.39 pF with 20 kOhm in series (a zero near the
       crossover), IK 4 uA, row_step runs both edges.
     - Locked row row_settling: 29.6 ns worst (ff_hot), with the core,
       cells and winner-take-all extracted.
   * - 5
     - Body effect on the cell pair takes the dcell headroom at ss_cold.
     - moderate
     - Each pair's body is tied to its common source.
     - Cell law at ss_cold, and classify at ss_cold.
   * - 6
     - The row spread margin is about two standard errors of a
       40-sample sigma.
     - moderate
     - M3 and M6 of four w=5 l=8 units each.
     - Locked row row_spread: sigma 0.29% of IB at tt (limit 0.667%).
   * - 7
     - A cell gives 2.7 to 3.3 uA at full difference, not 4 uA.
     - minor
     - Accepted. Vectors use the extracted law.
     - dcell law tables (2.7 to 3.4 uA at full difference, swept again
       on the resized cell).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 8
     - Every sign-off run uses the schematic core, so a layout slip in
       the core (swapped drains, added bus capacitance) is never seen,
       and no DRC or LVS is run.
     - serious
     - A configuration of kind analog for the core, with the row benches
       and classify on its extraction.
     - signoff/core.toml: zero DRC errors (KLayout and Magic), LVS
       match, core_row_supply_sensitivity on the extraction at the three
       corners. The planted fault core_unit_on_wrong_row is caught by
       LVS. classify, idd and the row benches of signoff/durvek.toml
       simulate the extracted core.
   * - 9
     - Eight vectors 300 ns apart sample the 20 MHz ripple at one phase,
       so an edge just before the capture flop is never tried.
     - serious
     - The ripple phase steps by 6.25 ns from vector to vector, and vdd
       and vss ripple run in antiphase.
     - tests/test_make_stimuli.py checks eight capture phases 6.25 ns
       apart. Row decision_ripple at the three corners.
   * - 10
     - Three losers 4% of IB below the winner leave no comparator high
       within the window.
     - serious
     - Comparator trip near 5 uA of the 8 uA tail (0.8 mirror; 4.60 uA
       mean at tt in mismatch_comparator). One crowded vector per
       template in the 4% set.
     - wta_step crowded case settles in 39.9 to 47.7 ns on the
       extracted winner-take-all. wta_deadband: a lead of 1.56 to 1.97% of IB
       or more decides inside the 100 ns window. classify crowded vectors
       at the three corners.
   * - 11
     - A strobe during an evaluation can return an index that belongs
       to neither vector.
     - serious
     - Any rising strobe sampled by clk clears valid and restarts the
       sequence from reset. A strobe held high does not start another.
     - tb/sequencer_tb.sv, run by tests/test_sequencer.py, checks the
       restart, the held strobe, every one-hot and no-winner code and an
       asynchronous reset mid-evaluation (87 checks, none failed). Four
       RTL slips tried on a copy (a level-sensitive strobe, strobes
       ignored while busy, a wrong index code, one cycle short) each
       failed it. tb/durvek_tb.sv repeats the restart and held-strobe
       cases around the model (logic_bench, 572 checks, none failed),
       and the planted fault sequencer_start_level makes it fail.

Review of the first whole circuit
---------------------------------

Held on the first landed circuit. The netlists, benches and classify
waveforms were read, and classify was run at tt with ripple over
fixed-seed mismatch samples on eight further 4% dominance vectors.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 12
     - The decision does not hold under mismatch. Only the row
       amplifier's spread had a mismatch run. classify at tt with ripple
       over 24 samples decided 143 of 192 vectors right, with wrong
       winners and no_winner mostly on crowded vectors.
     - serious
     - An offset budget from one mismatch bench per block in the
       decision path (doc/mismatch_budget.rst). The winner-take-all with
       its input mirror dominated (sigma 5.3% of IB against a 4% gap).
       It now has source resistors under M7, M8 and T1 (1.12%), the cell
       tails are w=16 l=4, and the input node capacitors are smaller
       (items 15 to 17 below). Superseded by item 18.
     - Project rows cell_offset, wta_offset, comparator_offset and
       decision_mismatch (40 samples at tt, four crowded vectors):
       decision_mismatch decides every sample right. make
       classify-mismatch records 128 of 128 decisions right over 16
       samples (doc/classify_mismatch.rst).
   * - 13
     - divider_step took the row-bus level from the supply value, so at
       ff, 1.71 V and 105 C it held the cells at 0.55 V where the circuit
       holds the bus lower.
     - minor
     - The bench lets the core hold each row bus. The law sweep
       (scripts/dcell_law.py) does the same, which moved the law tables
       by up to 10% and led to new vector sets.
     - make crossings (doc/crossings.rst): divider_settling at most
       0.033 mV at the five crossings. Row divider_settling at the
       signoff corners.
   * - 14
     - At ff and 105 C the distance law collapses at the low end of the
       input range: 0.054 uA at x = t with both pins at 0.6 V against
       0.88 uA at 1.2 V, because the row bus (0.481 V) reaches the pair's
       common source. Found in the crossing runs.
     - serious
     - M1 and its bias replica at w/l 80 (w=40 l=0.5) in weak inversion
       hold the bus at 0.341 V at ff_hot. The node A capacitor grew to
       0.39 pF to keep the row loop's phase margin.
     - Law tables at all eight corners (make dcell-law, swept again on
       the resized cell): 0.838 and 0.894 uA at the two ends at ff_hot,
       and the vector gaps recomputed by tests/test_vectors.py. make
       crossings (doc/crossings.rst, a record of the design before the
       cell was resized).

Review of the winner-take-all change
------------------------------------

The change to a degenerated winner-take-all (9 kOhm under M7 and M8, T1
nfet_01v8_lvt w=20 l=1 over 7 kOhm, T2 w=40) was reviewed from the
specification and the plan change alone. The review rebuilt the cell from
the plan's sizes in its own decks, with a guessed reset switch and
comparator, and ran mismatch on the winner-take-all alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 15
     - At ss, -40 C, 1.71 V in the ripple trough, a winner at 20 uA leaves
       M8 57 mV of VSD against 77 mV of vdsat. The winner-take-all loses
       gain, and 5 of 40 mismatch samples miss a 0.8 uA gap there.
     - serious
     - A row cannot exceed IB less four cells at x = t, 16.6 uA at
       ss_cold, and at 16 uA the review found the decision clean. The
       margin at 16.6 uA was still only 17 mV, so T1's resistor went from
       7 to 5 kOhm, which lowers vc and the winner node.
     - Operating point of the wta_loop testbench in a scratch run at
       ss_cold, vdd 1.66 V and ground at 25 mV, winner 16.6 uA: M8 has
       0.136 V of VSD against 0.079 V of vdsat.
       wta_step at ss_cold with ripple (crowded winner at 16 uA): 33 ns.
       Schematic figures before the drawing; T1 was then w=80 over
       5 kOhm and M8 kept 61 mV above vdsat on the extraction (item 18).
       T1 and T2 are now both w=40 (item 47), with the winner node
       within 4 mV of where it was.
   * - 16
     - The plan's own decision_mismatch figure, 37 of 40 samples, misses
       the project row, and the budget leaves out the dead band in which
       neither of two near-tied cells trips its comparator.
     - serious
     - The three failing samples decided no winner. The cell tails went
       to w=16 l=4 (cell offset at full difference 1.10 to 0.78% of IB)
       and the input node capacitors to 0.13 pF, so a near tie splits
       inside the 100 ns window.
     - decision_mismatch: 40 of 40 samples decide all four crowded
       vectors at tt, ss_cold and ff_hot. The input capacitors are now
       4 by 4 um on the drawn winner-take-all, and the dead band has its
       own rows (item 18).
   * - 17
     - The offset budget is given at tt only. The review found the
       winner-take-all's sigma 1.5 times larger at ss and -40 C.
     - minor
     - None at the time: the mismatch rows were held at tt. Superseded
       by item 19, which runs them at the three corners.
     - mismatch_wta at ss_cold over 40 samples: sigma 1.11% of IB
       (doc/mismatch_budget.rst).


Review of the signed-off macro
------------------------------

Held once the specification was met in full. The netlists, the core's
layout and extraction, the sign-off tables and the mismatch budget were
read, and classify was run on two sets of eight 4% vectors that are not in
the project, at the three corners with ripple and over 24 fixed-seed
mismatch samples at tt. The fixes below change sizes and drawings and
no topology, so no further architecture review was held for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 18
     - The 4% gap sits at 2.6 sigma of the decision path's offset
       budget. Over 24 mismatch samples at tt with ripple the held-out
       vectors gave 190 of 192 and 192 of 192, both misses crowded
       vectors ending with no comparator high. The model's yield record
       gave 98.6% for crowded vectors at ss_cold.
     - serious
     - Cell pair devices w=6 l=1.5 and tails w=24 l=6, comparator mirror
       at l=1.5, and the winner-take-all's T1 at w=80 over 5 kOhm (w=40 with
       T2 at w=40 since item 47). The
       quadrature sum of cells, row amplifier and winner-take-all is
       0.94 to 1.15% of IB over the three corners (doc/mismatch_budget.rst),
       and the rows cell_offset, row_amp_offset and wta_offset hold
       budgets of 0.95, 0.4 and 0.75% that add up to 1.28%. The dead band
       is measured beside the offsets.
     - decision_mismatch: all four crowded vectors right in every one of 40 samples at tt, ss_cold and ff_hot. Rows wta_deadband and
       wta_deadband_60ns (wta_deadband testbench).
   * - 19
     - Mismatch is measured at tt only, apart from one winner-take-all
       run at ss_cold.
     - serious
     - cell_offset (x = t, 40% and full difference), row_amp_offset,
       wta_offset, comparator_offset and decision_mismatch run at tt,
       ss_cold and ff_hot, 40 fixed-seed samples each.
     - The five rows in signoff/durvek.toml, met at every corner
       (README).
   * - 20
     - The winner-take-all and the cells carry about 80% of the offset
       budget and run from schematics with guessed wire loads.
     - serious
     - Both drawn by klayout.db scripts (layout/wta.py, layout/dcell.py)
       with interleaved, common-centroid matched devices and dummies.
       Each has its own configuration and locked row, and every bench of
       signoff/durvek.toml that holds them simulates their extraction.
     - signoff/wta.toml (wta_block_loop_stability) and signoff/dcell.toml
       (dcell_full_scale): SIGNOFF PASS, zero DRC errors in KLayout and
       Magic, LVS match, a layout fault each caught by LVS.
   * - 21
     - Circuit faults stop being caught once their block is drawn,
       since the benches then simulate the extraction.
     - serious
     - dcell_small_b_gate_on_x is now a patch of layout/dcell.py built
       with make layout. The input capacitor slip of the
       winner-take-all moves no row that holds without it on the
       extraction, so the second circuit fault is now in the comparator,
       which stays a schematic (comparator_mirror_swapped).
     - Faults check of signoff/durvek.toml: dcell_small_b_gate_on_x
       fails model_row_error, comparator_mirror_swapped fails wta_tie.
       wta_input_cap_shorted was a listed miss until the compact
       drawing; it now fails wta_loop_margin at every corner (item 43).
   * - 22
     - A shorter evaluation sequence spends the window that offset
       repairs may take. Earlier repairs pushed row settling to 51 to
       69 ns.
     - serious
     - Project rows row_settling_window and wta_release at 40 ns, and
       the dead band read at 60 ns as well as 100 ns.
     - row_settling_window is met (29.6 ns worst). wta_release
       (44.4 ns worst) is not met and stands in signoff/pending
       with its attempts; the drawn winner-take-all's node charge sets
       it. wta_deadband_60ns 2.56% of IB worst (stretch).
   * - 23
     - About 160 more mismatch samples, six more classify runs and the
       extracted netlists would take CI past its 30 minute aim.
     - moderate
     - mismatch_wta sweeps 81 points where it swept 801, the 1.5% run
       shares its deck with classify, and the README lists each
       testbench's time in the CI run.
     - .ci/run on 8 cores: 22.3 minutes when this was written; the
       README gives the time of the run it names, with each
       testbench's time.
   * - 24
     - Items 3, 4 and 10 of this table still gave figures of earlier
       designs.
     - minor
     - Refreshed from the run the README names.
     - Items 3, 4 and 10 above.

Review of the standby and fast modes
------------------------------------

Findings 14, 15 and 19 of the review of the signed-off macro asked for a
standby and a fast mode. Before the modes were built, one reviewer read
the specification and the plan for them (standby with pulls on every
bias line, a wake with a strengthened tail replica, the fast sequence and
the row amplifier's margin) and nothing else. Items 25 to 27 are the
findings of the earlier review, items 28 to 40 those of this one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 25
     - A standby row measured in ngspice cannot see the sequencer, whose
       d_cosim model draws nothing from vdd. About 20 flops clocked at
       50 MHz take several uA on silicon.
     - serious
     - sleep follows en and rst_n through gates. The kit's integrated
       clock gate stops the clock of every flop in standby, and the
       gated domain is held in reset until a two-flop synchroniser on
       the gated clock releases it. A first cut with en synchronised on
       the free clock drew 17 uA (doc/failures.rst).
     - standby_logic_current rows from the flow's power report on the
       routed block, at the typical, slow and fast Liberty corners:
       0.73, 0.64 and 1.85 uA at the typical, slow and fast Liberty
       corners against 2 uA.
   * - 26
     - Waking the bias from vdd takes microseconds. vbp feeds 32 tails
       from a 5 uA replica, and a nominal decision after the wake cannot
       tell tails at half current.
     - serious
     - The tail replica is eight units in parallel (40 uA), so vbp slews
       and settles with eight times the current and gm and nothing
       switches on it. A pfet lifts vbnc while boost is high. ready
       rises 48 clock cycles (0.95 us) after en.
     - wake bench from a decayed bias, one crowded vector a run: every
       bias current within 0.18% of its settled value when ready rises,
       and all four crowded vectors right at the three corners.
   * - 27
     - strobe_to_valid sat 19.9% inside its limit and the row loop's
       phase margin 12.7% above its limit.
     - moderate
     - A fast sequence (reset one cycle, 80 ns window, strobe to valid
       140 ns). Node a's MIM went to 18 by 18 um for the margin, which
       slewed the rise edge; a 14 by 14 um MIM with 20 kOhm in series
       now gives both the margin and the settling.
     - strobe_to_valid_fast 139.9 ns worst (the 125 ns goal is not
       met). Node a's capacitor is now 0.39 pF with 20 kOhm in series,
       and row_loop_margin_goal reads 80.7 deg worst and
       row_settling_goal 28.0 ns worst, both met (doc/failures.rst).
       With the redrawn winner-take-all it reads 29.6 ns.
   * - 28
     - The asynchronous en reaches the analog part and the logic by
       separate paths. A runt low pulse can stop the bias and only
       partly reset the flops, so valid could rise on a corrupted
       decision, and the outputs fall asynchronously to clk.
     - serious
     - Any en low resets the whole gated domain at once and restarts the
       wake count, so an evaluation it meets ends with valid low. A
       synchroniser on the free clock would cost more than the 2 uA
       standby budget (item 25). The datasheet asks for en low pulses of
       at least one clock period and states that the outputs fall with
       en.
     - The logic bench drops en for one sampled cycle while busy and
       for a glitch between edges, and checks standby at once, no
       decision and a full wake. Pulses under 1 ns, and a transistor
       run with a short en pulse, were not run.
   * - 29
     - rst_n also puts the analog part to sleep, so a strobe soon after
       reset meets a bias that is still settling, and a floating en
       leaves sleep undefined at power-up.
     - moderate
     - The wake count restarts from the reset release as from en. The
       datasheet gives reset to ready and states that en must be driven.
     - The logic bench's wake checks after reset (ready on edge 48 after
       the release) and the reset test with en and fast unknown. A
       power-up ramp with en high was not run.
   * - 30
     - The iref pin is shorted to vss in standby rather than isolated:
       its 20 uA keeps flowing and the pin's own capacitance must be
       recharged on wake.
     - moderate
     - Kept. The datasheet states the iref current and pin voltage in
       standby, and the wake bench drives the pin from a 20 uA source
       with 10 MOhm in parallel.
     - wake_bias_error includes vbn's own recharge. An external
       capacitance on the pin was not modelled.
   * - 31
     - Nodes other than vbp may set the wake time (vbpc, node a, the
       divided inputs, the floating pair sources), and a short standby
       starts from half-discharged lines.
     - serious
     - The wake bench starts from a bias that has stopped moving and
       ends on a crowded decision, which every one of those nodes takes
       part in. The model bench's wake transient gives the time after
       which every probe stays within 0.5%.
     - wake_bias_error 0.18% worst and wake_decision 4 of 4 at every
       corner. Wake from a 200 ns or one-cycle standby was not run.
   * - 32
     - A bias error read at one instant misses an overshoot after ready,
       and 100 mV of ripple moves the currents by more than 0.5%.
     - moderate
     - The settled value is read a whole number of ripple periods after
       ready, so both readings see the same ripple phase, and each
       reading is the mean over the ripple period that ends at it. The
       drift over the last 200 ns bounds the settled value.
     - wake prints bias_error_pct and drift_pct. Errors after ready and
       the row outputs' own settling are not rows.
   * - 33
     - The supply, energy and standby figures a datasheet needs are
       missing, and the stronger replica adds current.
     - moderate
     - The datasheet's modes table gives the vdd current in each mode,
       energy per decision, wake time and energy, and the standby
       current of the analog part, the sequencer, each input pin and
       iref.
     - idd, standby, wake and flow figures: the datasheet's modes table.
   * - 34
     - A power report is an estimate with default activity at one
       library corner.
     - moderate
     - Activities are set for standby (clk at 50 MHz, every other input
       static), and the flow's script fails if a gated register clock
       pin toggles. Three Liberty corners are reported.
     - standby_logic_current, standby_logic_current_slow and
       standby_logic_current_fast.
   * - 35
     - The divider switch trades pin current against accuracy.
     - moderate
     - nfet w=10 l=0.5, about 0.2 kOhm in the 40 kOhm bottom leg, so
       every divider's ratio moves 0.3% alike. standby_pin_current is
       the largest current into any one pin.
     - standby_pin_current and divider_settling. The switches are in
       decision_mismatch with every other device.
   * - 36
     - The fast window has little margin over the slowest crowded
       decision, and the one-cycle reset may leave the previous winner
       ahead.
     - serious
     - The fast sequence samples 80 ns after release. The fast
       evaluations follow one another in decision_mismatch, each with a
       different winner from the one before.
     - decision_mismatch_fast over 40 samples at three corners, with
       decision_fast_ns printed a run: 5 of 40 samples at ff_hot and
       1 of 40 at tt leave a crowded vector undecided at 80 ns. The row
       stands in signoff/pending.
   * - 37
     - The fast strobe-to-valid count may leave out a strobe stage.
     - moderate
     - The strobe is taken on the start edge (E0) in both sequences:
       valid is registered on E9 (normal) or E6 (fast), so the worst
       case adds up to 20 ns of strobe wait. The clock's duty cycle is
       stated, since the fast second stage uses the falling edge.
     - strobe_to_valid_fast with strobes 18.5 ns before an edge; the
       logic bench counts six cycles.
   * - 38
     - The fast input setup counts only the row amplifier, and fast has
       no setup rule of its own.
     - moderate
     - fast is taken with the strobe on the start edge and has the
       strobe's setup. The fast benches change the pins 30 ns before
       the strobe through the 1 kOhm, 1 pF source.
     - decision_fast and decision_mismatch_fast.
   * - 39
     - Every sample right over 40 samples is no three-sigma bound on
       the fast decision.
     - moderate
     - Recorded. decision_mismatch prints each evaluation's decision
       time, and the dead band at 60 ns stays a stretch row.
     - Open: no sweep of decision time against gap was run.
   * - 40
     - The planted faults may not test the new rows: a slip in a drawn
       block is caught by LVS first, and a wrong-polarity iref switch
       may not raise the vdd current.
     - serious
     - Each fault was run on a copy. The iref switch on awake makes the
       bias run in standby from vdd through the row and cell branches.
       The same slip in core.toml, where LVS would meet it first, was
       not planted.
     - Faults check of signoff/durvek.toml in the clean-clone run of
       3970a5a: all five caught, standby_iref_switch_polarity by
       standby_current and sequencer_ready_early by logic_bench.

Review of the winner-take-all's resolution
------------------------------------------

Held once the standby and fast modes had landed. The winner-take-all's
netlist and extraction, its dead band, offset and decision testbenches
and the mismatch budget were read, and classify was run on vector sets
that are not in the project. Items 41 to 50 are its findings 20 to 29 in
that order. The fixes change sizes and the drawing and no topology: a
cascode on T1 and a self-excitatory copy of each output were simulated
and not built (doc/failures.rst), so no architecture review was held for
them. Figures are from the run that the README names, on the extracted
winner-take-all, unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 41
     - The decision's margin under mismatch is 1.8 to 2.0 sigma: the
       bare 4% gap less the dead band over the quadrature sum of the
       path's sigmas. Crowded vectors go undecided on the samples whose
       winner-take-all offset disfavours the winning row.
     - serious
     - The dead band is cut by halving T1's gate area and by the compact
       drawing (items 43 and 47). The rest of the margin is left to the
       calibration of the offset after the cells, which is the next
       step. wta_deadband_goal and wta_deadband_fast hold the dead band
       to 1.2% of IB in both sequences.
     - wta_deadband 1.20 to 1.51% at the 100 ns read (1.51 to 1.88
       before), wta_deadband_fast 1.42 to 1.74%. Both goal rows stand in
       signoff/pending, and so do decision_mismatch and
       decision_mismatch_fast.
   * - 42
     - One 40-sample draw was taken for the block's sigma, and a
       renumbered extraction drew another.
     - moderate
     - Each matched device's share of the winner-take-all offset, from
       its gm/I and the kit's coefficients, is written beside the
       sampled figure.
     - doc/mismatch_budget.rst, the winner-take-all record.
   * - 43
     - Each decision node carried about 107 fF of wiring, 7 to 9 fF of
       it to a neighbouring node, in a 19,101 um2 block.
     - serious
     - layout/wta.py redrawn: shared diffusion in every finger pair,
       one shielded track a node, the MIMs over the input diodes, the
       resistor joins on metal3 over the arrays.
     - signoff/wta.toml SIGNOFF PASS at 7,949 um2, 38 fF of wiring on
       each decision node. wta_release 36.9 ns worst (44.4 before). The
       input capacitor slip (wta_input_cap_shorted, a patch of
       layout/wta.py) now fails wta_loop_margin and is a planted fault.
   * - 44
     - README and datasheet figures outlived their runs.
     - moderate
     - The README's results and testbench-times tables and the
       datasheet's main and offset tables are written by
       scripts/datasheet_table.py from the run they name.
     - tests/test_datasheet_table.py; make datasheet-table.
   * - 45
     - The flow's slack moved between two runs of the same RTL.
     - moderate
     - The flow runs on one thread with the router's net order fixed
       (OR_K = 0).
     - Three runs made outside CI gave the same figures and
       byte-identical databases. Two runs at two threads also agreed,
       so the earlier spread was not reproduced.
   * - 46
     - Headroom at ss_cold rules out most sizing levers on the offset.
     - serious
     - Headroom recorded first along the winner's path. T1 halved with
       T2 doubled keeps the winner node within 4 mV of before. A
       cascode on T1 keeps the node where it was but was not built
       (item 47).
     - doc/mismatch_budget.rst, the winner-take-all record.
   * - 47
     - Cutting the decision node's capacitance costs the Lazzaro loop
       its margin.
     - serious
     - T1's four gates are most of vc's load, so T1 at w=40 moves the vc
       pole out and gave 8.5 deg on the schematic at ff_hot, which the
       drawing then spent on a smaller decision node. The price is
       offset: 1.00 to 1.18% of IB on the schematic at ff_hot over 40
       samples. A cascode on T1 cut the schematic's dead band to 0.83%
       but lost 24 to 27 deg of margin at ff_hot, and the decision node
       capacitance that buys it back returned the dead band to 1.15 to
       1.42%.
     - wta_loop_margin 54.7 deg worst (ff_hot, 4 uA), met; the poles
       in doc/mismatch_budget.rst.
   * - 48
     - A three-sigma split set without the untouched blocks' measured
       sigmas is out of reach.
     - serious
     - New rows beside the old ones, whose limits stay. The offset after
       the cells is left to calibration.
     - wta_deadband_goal and wta_deadband_fast.
   * - 49
     - The fast sequence reads 80 ns after a 20 ns reset, where no dead
       band was measured.
     - serious
     - wta_deadband bisects a third time with the fast sequence's own
       reset and read.
     - wta_deadband_fast, 1.42 to 1.74% against 1.2, in
       signoff/pending.
   * - 50
     - A sharper winner-take-all resolves a tie on unequal charge.
     - serious
     - The decision nodes' couplings are drawn alike. A self-excitatory
       output copy that cut the dead band resolved the tie at tt and
       ss_cold and was not built.
     - wta_tie 0 at every corner; the coupling table in
       doc/mismatch_budget.rst.
