Mismatch budget
===============

A decision is right when the winning row's effective current stays above
every other row's after each block in the path has added its own offset.
The committed vectors leave a gap of 4% of IB (0.8 uA) between the two
smallest distances, on row currents near 16 uA. The budget below gives,
for each block in the decision path, the sigma of the difference between
two rows that the block alone adds, referred to the row current and given
in % of IB. Blocks are independent, so their sigmas add in quadrature.

Every figure is at tt (1.8 V, 27 C), over 40 fixed-seed mismatch samples
of the PDK's local variation. The core is simulated from its extracted
layout and every other block from its schematic. The testbenches use .op
or a DC sweep, so a sample takes about a second. The figures at x = t,
full difference, and for the winner-take-all and comparator are those of
the continuous-integration run of signoff/durvek.toml (rows cell_offset,
wta_offset, comparator_offset); the 40% and row amplifier figures come
from the command given beside them.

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
     - 0.64
     - 16%
     - ``signoff run signoff/durvek.toml`` (row cell_offset)
   * - Distance cells, 40% of full difference
     - 0.93
     - 23%
     - ``signoff sim signoff/durvek.toml mismatch_cells --corner tt --samples 40 --at distance=0,0.4,1``
   * - Distance cells, full difference
     - 0.93
     - 23%
     - ``signoff run signoff/durvek.toml`` (row cell_offset)
   * - Row amplifier, two rows
     - 0.30
     - 8%
     - the mismatch_cells run above (``row_amp_pct_ib``)
   * - Winner-take-all cell with its input mirror (M7, M8, T1, T2)
     - 5.26
     - 131%
     - ``signoff run signoff/durvek.toml`` (row wta_offset)
   * - Comparator trip current (4.53 uA mean)
     - 1.42
     - see below
     - ``signoff run signoff/durvek.toml`` (row comparator_offset)
   * - Sum in quadrature, cells at 40%
     - 5.35
     - 134%
     -

The gap sits at 0.75 sigma, so crowded vectors fail often. The whole-path
testbench decision_mismatch agrees. With the present schematic, 39 of its
40 samples get at least one of the four crowded vectors wrong, and 89 of
the 160 decisions are right (``signoff sim signoff/durvek.toml
decision_mismatch --corner tt --samples 40``).

The cell figure is the difference between the summed outputs of two rows
of four cells at equal inputs, read through 0 V probes between the cells
and the row bus. The row amplifier figure is the difference between the
two row outputs with the cells' own difference added back. The
winner-take-all figure is the input difference at which two cells near
16 uA draw equal tail current, rows 2 and 3 held at 12 uA. The comparator
figure is its own trip spread. It is not referred to the rows, because the
winner of a crowded vector takes 7.1 of the 8 uA tail at tt, far above the
trip, and the spread moves only the time at which the decision is read.

What dominates
--------------

The winner-take-all's input offset is set by two matched stages, each in
moderate inversion at 16 uA. T1 (nfet_01v8_lvt, w=20 l=0.5) has a
threshold sigma of 1.7 mV against a gm/ID near 20, about 3.5% of the cell
current. M7 and M8 (pfet_01v8_lvt, w=40 l=1) have 1.7 mV each against a
gm/ID near 13, and the PMOS low-VT device has the largest matching
constant of the PDK (10.9 mV um). Together they explain the 5.3% figure.
Larger devices alone cannot close it, because the headroom at ss_cold
fixes their W/L and the gate capacitance on the row output and on vc sets
the settling and the loop's second pole.

The cells come next. Their pair devices (pfet_01v8_lvt, w=4 l=1) have a
threshold sigma of 5.4 mV. Their gate area is also the load that each
divider's compensation is set for, so it cannot grow without changing the
divider.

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

decision_mismatch is unmet. Each attempt below ran at tt on the schematic
of the winner-take-all, with the vector sets and core as they stood at the
time.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Winner-take-all
     - Decision under mismatch
     - Other rows
   * - As built (M7, M8 w=40 l=1; T1 w=20 l=0.5)
     - decision_mismatch 1 of 40 samples with all four right, 89 of 160
       decisions
     - every row met
   * - Resistor degeneration under M7, M8 (10 kOhm) and T1 (6 kOhm), M7
       and M8 w=80, T1 w=40 l=1, comparator mirror doubled
     - wta offset sigma 0.98% of IB; decision_mismatch 37 of 40, 157 of
       160 decisions; wta_step right in all 24 samples
     - row_settling 51, 58 and 69 ns at tt, ss_cold and ff_hot (limit
       50 ns)
   * - Less degeneration; comparator change alone; T1 enlarged alone
     - not run
     - row_settling at ff_hot 51 to 64 ns, 22 ns and 37 ns

The degenerated cell pulls a losing input node down by about 1 V. That
step couples through M8's gate-drain capacitance onto the row output and
through M2 onto node A, which then recovers slowly, so the row misses its
settling limit. At ss_cold the winner's stack leaves M8 about 0.14 V, so
there is no room for more degeneration. A fix must keep the row output
away from the losing node's swing, or reduce the current on which the
winner-take-all's devices carry their offset, and will change the
topology.

