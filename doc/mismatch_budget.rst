Mismatch budget
===============

A decision is right when the winning row's effective current stays above
every other row's after each block in the path has added its own offset,
and when the winner then takes enough of the winner-take-all's tail to
trip its comparator inside the evaluation window. The committed vectors
leave a gap of at least 4% of IB (0.8 uA) between the two smallest
distances, on row currents near 16 uA. The four crowded vectors have gaps
of 0.93 to 1.02 uA at tt, 1.00 to 1.15 uA at ss_cold and 0.85 uA at ff_hot (4.25 to 5.8% of IB). The budget below gives, for each block in the decision
path, the sigma of the difference between two rows that the block alone
adds, referred to the row current and given in % of IB. Blocks are
independent, so their sigmas add in quadrature.

Every figure comes from 40 fixed-seed mismatch samples of the PDK's local
variation at each corner, in the whole ``signoff run
signoff/durvek.toml`` that the README names. The core, the cells and the
winner-take-all are simulated from their extracted layouts, and the
comparators from their schematic. The offset testbenches use .op or a DC sweep,
so a sample takes one to eight seconds. A sigma from 40 samples has a
standard error of about 11%.

Budget
------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Block, sigma in % of IB
     - tt
     - ss_cold
     - ff_hot
     - Row limit
   * - Distance cells, four a row, x = t
     - 0.33
     - 0.39
     - 0.28
     - 0.95
   * - Distance cells, 40% of full difference
     - 0.45
     - 0.58
     - 0.36
     - 0.95
   * - Distance cells, full difference
     - 0.45
     - 0.52
     - 0.39
     - 0.95
   * - Row amplifier, two rows
     - 0.18
     - 0.22
     - 0.15
     - 0.4
   * - Winner-take-all cell with its input mirror
     - 0.99
     - 0.98
     - 1.01
     - 0.75
   * - Comparator trip current
     - 0.92
     - 1.16
     - 0.78
     - 1.8
   * - Sum in quadrature, cells at their worst distance
     - 1.11
     - 1.16
     - 1.09
     - 1.33 (budget)
   * - 4% gap in sigmas of the sum
     - 3.6
     - 3.4
     - 3.7
     - at least 3

The dividers have no testbench of their own in this budget. Their
resistor mismatch moves x and t, and it is included only in the
whole-path decision_mismatch samples below.

The row limits add up to 1.28% of IB in quadrature, so the sum stays
under 1.33%, a third of the 4% gap, at every corner while the rows hold.
The comparator figure is its own trip spread and is not referred to the
rows, because a winner that has split from its runner-up takes most of
the 8 uA tail, far above the trip.

New draws and the fast window
-----------------------------

The figures above are from the CI run that the README names. The
core's lead resistors and its larger m3 renumber its extracted devices,
so each fixed seed draws a new sample of the core, the cells and the
dividers in the whole-path benches; the winner-take-all's own bench draws
as before and gives the same 0.98 to 1.01% of IB. On the first draw of
the re-extracted core, with m3 still at w=5 l=8, the row amplifier read
0.44% at ss_cold, where the draw before had given 0.40: the figure had
sat on its 0.4 row within the 11% standard error of 40 samples. m3 now
has 1.83 times the area at the same current, which should scale the row
amplifier's sigma by 0.74 (to about 0.30 to 0.33%); this draw gives
0.22%. The m3 share alone was not worked out from the kit's mismatch
coefficients. m6 and the vbn line capacitor changed with the wake
(doc/failures.rst), which renumbered the core once more, so the cells'
figures above are another draw than the first run of the new core.

The winner-take-all's 0.98 to 1.01% holds the sum near 1.1 to 1.2% of
IB, but in decision_mismatch at ff_hot sample 21 leaves one crowded
vector with no comparator high at the 100 ns read, and at the fast
sequence's 80 ns read four samples (5, 6, 13 and 21) do. Those decisions
come 86 to 89 ns after release, or not at all in the run (sample 21), and
none names a wrong index. Every sample at tt and ss_cold decides all four vectors in both
sequences. Both rows stand in signoff/pending.

Dead band
---------

A near tie resolves slowly, so a small lead can leave every comparator
low when they are read. wta_deadband finds, by bisection, the smallest
lead of one row over three tied rivals near 16 uA that trips that row's
comparator alone, with ripple on, read 100 ns after release (the
sequencer's window) and 60 ns after release.

.. list-table::
   :header-rows: 1

   * - Read after release
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - 100 ns (the sequencer's window)
     - 1.60
     - 1.51
     - 1.88
     - 2.0
   * - 60 ns
     - 2.15
     - 2.01
     - 2.56
     - 2.5 (stretch, not met at ff_hot)

A decision fails when the offsets take the gap below the dead band, so
the margin is the gap less the dead band: the bare 4% gap less the
dead band lies at 2.2, 2.1 and 1.9 sigma of the sum at tt, ss_cold and
ff_hot, and the crowded vectors' own gaps less the dead band at 2.8, 3.0
and 2.2 sigma. The dead band, not the offsets, takes the larger share of
the gap, and ff_hot has the least left.

decision_mismatch, the whole-path testbench with ripple, decided all four
crowded vectors right in every one of 40 samples at tt and ss_cold, and
in 39 of 40 at ff_hot. Before the winner-take-all was drawn, 16 samples of the
classify testbench with ripple at tt decided 128 of 128 vectors right
(doc/classify_mismatch.rst); that record was not run again.

Design for matching
-------------------

The winner-take-all's input offset is set by two matched stages. M7 and
M8 (pfet_01v8_lvt w=80 l=1, the kit's widest bin at that length) each sit
on 9 kOhm of wide high-resistance poly, which divides their threshold
mismatch by about 2.7. T1 (nfet_01v8_lvt w=80 l=0.5, in weak inversion)
sits on 5 kOhm. Headroom at ss, -40 C bounds both resistors, because the
winner node carries T1's VGS and resistor drop and T2's VGS with body
effect, and M8 must stay saturated above it. With 16.6 uA on the winner
in the ripple trough, M8 keeps about 61 mV of VSD above its vdsat on the
extraction. The drawing (layout/wta.py) interleaves the fingers of the
four cells' M7 and M8 about one centre with dummies at both ends, puts
their resistors in one interdigitated array with dummies, and matches the
T1 and T2 arrays the same way.

The cell's full-difference figure is its tails' spread, since one small
device then carries its whole tail. The tails are pfet_01v8_lvt w=24 l=6
(144 um2) at the W/L of 4 that the headroom at ss_cold and the top of the
input range allows. At x = t and 40% the pair devices (w=6 l=1.5, W/L 4
kept so the law keeps its spread) dominate. The drawing (layout/dcell.py)
places each pair's small device at the centre of its seven large units
with dummies at both ends, every unit as two equal half fingers, and the
two tails and the two cascodes interleaved. The comparator's mirror is at
l=1.5 with the W/L of before.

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
       the difference between rows 0 and 1 over 2 uA in 0.05 uA steps
     - offset_pct_ib
   * - mismatch_comparator
     - one comparator loaded by a buffer, DC sweep of its input current
     - trip_ua, trip_pct_ib
   * - wta_deadband
     - wta with comparators and capture flops, ripple on, reset through
       the sequencer's buffer; row 3 leads three tied rows near 16 uA by
       a gap bisected seven times between 0.2 and 6% of IB
     - deadband_100ns_pct_ib, deadband_60ns_pct_ib
   * - decision_mismatch
     - durvek_analog on the four crowded vectors, ripple on, wta_reset
       from a PWL source through 1 kOhm and 1 pF with the sequencer's
       timing (reset 40 ns, comparators read 100 ns after release)
     - correct, of 4

Attempts on the drawn blocks
----------------------------

Each attempt ran on the extraction, through ``signoff sim
signoff/durvek.toml`` on the testbench named, one corner at a time, in
run folders that were not kept. Offsets are 40-sample sigmas in % of IB; a change of the extracted netlist redraws the samples. Headroom is
M8's VSD less its vdsat at ss_cold in the ripple trough with 16.6 uA on
the winner. Release and row settling are the wta_step and row_step
figures at their worst corner.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Drawing and sizes
     - Offset, worst corner
     - Other figures
   * - First drawing, T1 w=40 l=0.5 over 8 kOhm, T2 w=40, 0.13 pF MIM
     - 0.98 (tt, schematic)
     - release 54 to 56 ns, dead band at 100 ns 2.2 to 2.4%
   * - The same with 4 by 4 um MIMs and T2 w=20
     - 0.93
     - release 42.3 ns, dead band 1.4 to 1.65%, headroom -15 mV; not kept
   * - 3 by 3 um MIMs
     - 1.03 to 1.07
     - the tied case resolved at ff_hot (one comparator high); not kept
   * - Reset coupling balanced by moving the MIMs under the T1 resistors
     - 1.08 to 1.11
     - release 43.5 ns, dead band at 60 ns 2.51%; not kept
   * - T1 over 5 or 6 kOhm, T1 l=1, T1 w=60, tail 10 uA (several)
     - 0.94 to 1.29
     - headroom restored, but each lost offset, margin or speed; not kept
   * - Two rows about the channel, T1 w=80 over 5 kOhm (built now)
     - 0.68
     - headroom +61 mV, release 47.7 ns, row settling 48.7 ns,
       loop margin at 4 uA 52.2 deg
   * - The same with shared drains on M8 and T1
     - 0.76
     - release 41.8 ns, row settling 43.6 ns, margin 48.6 deg,
       decision_mismatch at ff_hot 38 of 40 samples; not kept
   * - Shared drains and M7, M8 at w=40 or w=60
     - 0.80 to 0.88
     - release 39.8 to 40.8 ns, row settling 40.5 to 41.7 ns, margin
       46.8 to 47.8 deg, decision_mismatch at ff_hot 9 of 10 samples;
       not kept
   * - Cell: pairs w=6 l=1.5 and tails w=24 l=6, one row over a channel,
       170 um wide
     - 0.87 at 40% (schematic)
     - row loop 59.5 deg and row settling 51 ns at ff_hot; not kept
   * - Cell: shared drains, 134 um wide
     - 0.67 at 40%
     - row loop 61.8 deg, row settling 44.6 ns at ff_hot; not kept
   * - Cell: pair b under pair a, out on a 30 um metal4 strip (built now)
     - 0.88 at 40% (ss_cold)
     - row loop 66.0 deg worst, 4.7 fF of bus wiring a cell

Attempts on the winner-take-all's schematic
-------------------------------------------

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
   * - The same with 0.13 pF input capacitors and T1 over 5 kOhm,
       signed off before the blocks were drawn
     - wta offset 1.12%; decision_mismatch 40 of 40, 160 of 160
     - every row met at the three corners and at the crossings; row
       settling 36 to 39 ns at the three corners
