Mismatch budget
===============

A decision is right when the winning row's effective current stays above
every other row's after each block in the path has added its own offset,
and when the winner then takes enough of the winner-take-all's tail to
trip its comparator inside the evaluation window. The committed vectors
leave a gap of at least 4% of IB (0.8 uA) between the two smallest
distances, on row currents near 16 uA. At tt the four crowded vectors
have gaps of 0.88 to 1.03 uA. The budget below gives, for each block in
the decision path, the sigma of the difference between two rows that the
block alone adds, referred to the row current and given in % of IB.
Blocks are independent, so their sigmas add in quadrature.

Every figure is at tt (1.8 V, 27 C) over 40 fixed-seed mismatch samples
of the PDK's local variation, unless the table says otherwise. The core is
simulated from its extracted layout and every other block from its
schematic. The testbenches use .op or a DC sweep, so a sample takes about
a second. The figures at x = t, full difference, and for the
winner-take-all and comparator are those of the whole ``signoff run
signoff/durvek.toml`` (rows cell_offset, wta_offset, comparator_offset);
the others come from the command given beside them.

Budget
------

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 50

   * - Block
     - Sigma, % of IB
     - Share of the 4% gap
     - Command
   * - Distance cells, four a row, x = t
     - 0.75
     - 19%
     - ``signoff run signoff/durvek.toml`` (row cell_offset)
   * - Distance cells, 40% of full difference
     - 1.04
     - 26%
     - ``signoff sim signoff/durvek.toml mismatch_cells --corner tt --samples 40 --at distance=0.4``
   * - Distance cells, full difference
     - 0.90
     - 23%
     - ``signoff run signoff/durvek.toml`` (row cell_offset)
   * - Row amplifier, two rows
     - 0.30
     - 8%
     - the same run (``row_amp_pct_ib`` of mismatch_cells)
   * - Winner-take-all cell with its input mirror (M7, M8, T1, T2)
     - 1.12
     - 28%
     - ``signoff run signoff/durvek.toml`` (row wta_offset)
   * - The same at ss_cold
     - 1.11
     - 28%
     - ``signoff sim signoff/durvek.toml mismatch_wta --corner ss_cold --samples 40``
   * - Comparator trip current (4.53 uA mean)
     - 1.42
     - see below
     - ``signoff run signoff/durvek.toml`` (row comparator_offset)
   * - Sum in quadrature, cells at 40%
     - 1.56
     - 39%
     -

The 4% gap sits at 2.6 sigma of this sum, and the crowded vectors' own
gaps at tt (4.4 to 5.2% of IB) at 2.8 to 3.3 sigma. decision_mismatch,
the whole-path testbench, decides all four crowded vectors right in every
one of its 40 samples (160 of 160 decisions, ``signoff sim signoff/durvek.toml
decision_mismatch --corner tt --samples 40``). Over 16 samples of the
classify testbench with ripple, every sample decided all eight vectors
right, 128 of 128 (doc/classify_mismatch.rst).

The cell figure is the difference between the summed outputs of two rows
of four cells at equal inputs, read through 0 V probes between the cells
and the row bus. The row amplifier figure is the difference between the
two row outputs with the cells' own difference added back. The
winner-take-all figure is the input difference at which two cells near
16 uA draw equal tail current, rows 2 and 3 held at 12 uA. The comparator
figure is its own trip spread. It is not referred to the rows, because a
winner that has split from its runner-up takes most of the 8 uA tail, far
above the trip.

Design for matching
-------------------

The winner-take-all's input offset is set by two matched stages. M7 and
M8 (pfet_01v8_lvt w=80 l=1, the PDK's largest matching constant) each sit
on 9 kOhm of wide high-resistance poly, which divides their threshold
mismatch by about 2.7 and adds a resistor spread near 0.15%. T1
(nfet_01v8_lvt w=20 l=1) sits on 5 kOhm. Headroom at ss, -40 C bounds both
resistors, because the winner node carries T1's VGS and resistor drop and
T2's VGS with body effect, and M8 must stay saturated above it. With the
largest row current (16.6 uA) in the ripple trough, M8 keeps 0.136 V of
VSD against 0.08 V of vdsat. T1's gate area is held at 20 um2, because a
larger T1 disturbs vc when a losing node reaches ground, and that moved
row settling past its limit.

The cells' full-difference figure is their tails' spread, since one
small device then carries its whole tail. The tails are pfet_01v8_lvt
w=16 l=4 (64 um2, about 1% current spread at 4 uA), at the W/L of 4 that
the headroom at ss_cold and the top of the input range allows. At x = t
the pair devices (w=4 l=1) dominate, and their gate area is the load that
each divider's compensation is set for.

The dead band is the other limit. When two near-tied cells share the tail,
neither may trip its comparator within the 100 ns after release. The
input node capacitors are 0.13 pF, the least that keeps the loop's phase
margin at 58 deg or more, so a near tie splits sooner.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Testbench
     - Circuit
     - Prints
   * - mismatch_cells
     - core with rows 0 and 1 each carrying four cells, winner-take-all and
       comparators as the load, {distance} sets x - t
     - cells_pct_ib, row_amp_pct_ib, row_pct_ib
   * - mismatch_wta
     - wta with its comparators, vbn from a reference diode, DC sweep of
       the difference between rows 0 and 1
     - offset_pct_ib
   * - mismatch_comparator
     - one comparator loaded by a buffer, DC sweep of its input current
     - trip_ua, trip_pct_ib
   * - decision_mismatch
     - durvek_analog on the four crowded vectors, ripple on, wta_reset
       from a PWL source through 1 kOhm and 1 pF with the sequencer's
       timing (reset 40 ns, comparators read 100 ns after release)
     - correct, of 4

The rows cell_offset, wta_offset and comparator_offset hold these sigmas
at tt so that a regression shows, and decision_mismatch requires every
sample to decide all four crowded vectors right.

Attempts on the winner-take-all
-------------------------------

Each attempt ran at tt on the schematic of the winner-take-all, with the
vector sets, cells and core as they stood at the time. Row settling is
the row_step figure at tt unless stated.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Winner-take-all
     - Decision under mismatch
     - Other rows
   * - As first built (M7, M8 w=40 l=1; T1 w=20 l=0.5; 0.29 pF input
       capacitors)
     - wta offset sigma 5.26% of IB; decision_mismatch 1 of 40 samples
       with all four right, 89 of 160 decisions
     - every row met
   * - 10 kOhm under M7 and M8 (w=80), T1 w=40 l=1 over 6 kOhm,
       comparator mirror doubled
     - wta offset 0.98%; decision_mismatch 37 of 40, 157 of 160
     - row settling 51, 58 and 69 ns at tt, ss_cold and ff_hot (limit
       50 ns); not kept
   * - Long mirrors (w=20 l=4), T1 nfet_01v8 w=20 l=4, 4 uA pedestal
       subtracted at each input diode
     - wta offset 0.83%
     - row settling 58 ns, loop phase margin 32 deg, the weakest winner
       (4.8 against 4 uA) never settles; not kept
   * - 15 kOhm under M7 and M8 (w=80), T1 nfet_01v8 w=7 l=3
     - wta offset 1.00%
     - at ss_cold M8 has 40 mV of VSD and the crowded case of wta_step
       never settles; not kept
   * - 9 kOhm under M7 and M8 (w=80), T1 nfet_01v8_lvt w=20 l=1 over
       7 kOhm, T2 w=40, 0.29 pF input capacitors, cell tails w=8 l=2
     - wta offset 1.00%; decision_mismatch 37 of 40, 157 of 160 (the
       three misses decide no winner)
     - row settling 19 and 22 ns at tt and ss_cold; reviewed, see
       doc/design_review.rst
   * - The same with cell tails w=16 l=4 (schematic core)
     - decision_mismatch 38 of 40
     - row settling 20 ns
   * - As built now: the same with 0.13 pF input capacitors and T1 over
       5 kOhm
     - wta offset 1.12%; decision_mismatch 40 of 40, 160 of 160
     - every row met at the three corners and at the crossings; row
       settling 36 to 39 ns at the three corners
