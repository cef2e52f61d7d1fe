Design review
=============

The plan was reviewed twice before circuit work: once on the architecture,
and once more on the plan and the specification. Each finding names a
failing case. The table gives the fix now in the design and the test or run
that covers it, with its result. Figures are from the schematic, from the
sign-off run named in the README's results table unless stated otherwise.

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
     - Project row divider_settling (divider_step): under 0.02 mV at
       tt, ss_cold and ff_hot against 1 mV.
   * - 3
     - Lazzaro loop with a 4 uA tail and 1 pF on vc has 7 to 15 degrees
       of margin, and a reset to vss makes release a large step.
     - serious
     - Tail 8 uA, 0.29 pF on each input node, reset by transmission gates
       onto one shared node.
     - Locked row wta_loop_stability (58.5 degrees worst, ff_hot at
       16 uA) and project rows wta_release and wta_tie (wta_step).
   * - 4
     - Row settling is worst at ff_hot, where node A slews on the return
       step.
     - moderate
     - Node A 0.24 pF, IK 4 uA, row_step runs both edges.
     - Locked row row_settling: 11 ns worst.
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
     - dcell law tables (2.9 to 3.5 uA at full difference).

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
     - Comparator trip near 5 uA of the 8 uA tail (0.8 mirror; 4.53 uA
       mean at tt in mismatch_comparator), input
       capacitance kept for the stability rule. One crowded vector per
       template in the 4% set.
     - wta_step crowded case settles in 48 to 52 ns. classify crowded
       vectors at the three corners.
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
       (items 15 to 17 below).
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
     - Law tables at all eight corners (make dcell-law): 0.805 and
       0.925 uA at the two ends at ff_hot, and the vector gaps recomputed
       by tests/test_vectors.py. make crossings (doc/crossings.rst).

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
       vectors (row decision_mismatch, 40 samples at tt).
   * - 17
     - The offset budget is given at tt only. The review found the
       winner-take-all's sigma 1.5 times larger at ss and -40 C.
     - minor
     - None. The mismatch rows are held at tt, where the specification
       sets its fixed-seed runs. The figure at ss_cold is recorded.
     - mismatch_wta at ss_cold over 40 samples: sigma 1.11% of IB
       (doc/mismatch_budget.rst).

