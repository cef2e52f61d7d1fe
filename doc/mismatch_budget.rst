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
     - 0.92
     - 0.90
     - 0.93
     - 0.75
   * - Comparator trip current
     - 0.92
     - 1.17
     - 0.77
     - 1.8
   * - Sum in quadrature, cells at their worst distance
     - 1.04
     - 1.10
     - 1.02
     - 1.33 (budget)
   * - 4% gap in sigmas of the sum
     - 3.8
     - 3.6
     - 3.9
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
redrawn winner-take-all renumbers its extracted devices, so its own bench
and the whole-path benches draw new samples. Its 0.90 to 0.93% is a
favourable draw: the matched devices' shares from the kit's coefficients
sum to 1.15 to 1.20% (Winner-take-all record, below), which would put the
sum in quadrature at 1.27 to 1.31%. The cells and the row amplifier keep
the draws of the run before, since the core and the cell are unchanged.

Dead band
---------

A near tie resolves slowly, so a small lead can leave every comparator
low when they are read. wta_deadband finds, by bisection, the smallest
lead of one row over three tied rivals near 16 uA that trips that row's
comparator alone, with ripple on, read 100 ns after a 40 ns reset (the
normal sequence's read), 60 ns after it, and 80 ns after a 20 ns reset
(the fast sequence's read).

.. list-table::
   :header-rows: 1

   * - Read after release
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - 100 ns (the normal sequence)
     - 1.29
     - 1.20
     - 1.51
     - 2.0, and 1.2 for the goal
   * - 60 ns
     - 1.74
     - 1.60
     - 2.06
     - 2.5 (stretch)
   * - 80 ns after a 20 ns reset (the fast sequence)
     - 1.51
     - 1.42
     - 1.74
     - 1.2

A decision fails when the offsets take the gap below the dead band, so
the margin is the gap less the dead band. The bare 4% gap less the dead
band lies at 2.6, 2.5 and 2.4 sigma of the sum at tt, ss_cold and ff_hot
in the normal sequence and at 2.4, 2.3 and 2.2 sigma in the fast one, and
the crowded vectors' own gaps less the dead band at 3.2, 3.5 and 2.7
sigma. With the winner-take-all's shares in place of its sampled figure
the normal sequence's margins fall to 2.0 to 2.1 sigma. The dead band
still takes the larger share of the gap, and ff_hot has the least left.

decision_mismatch, the whole-path testbench with ripple, decided all four
crowded vectors right in every one of 40 samples at tt and ss_cold in
both sequences, and at ff_hot in 39 of 40 samples in the normal sequence
(sample 12) and 37 of 40 in the fast one (samples 8, 12 and 19). Each miss
leaves the vector with no comparator high at the read, and none names a
wrong index. Both rows stand in signoff/pending. Before the
winner-take-all was drawn, 16 samples of the classify testbench with ripple at tt decided 128 of 128 vectors right
(doc/classify_mismatch.rst); that record was not run again.

Winner-take-all record
----------------------

The figures in this section are printed by scripts/wta_record.py, which
``make wta-record`` runs at tt, ss_cold and ff_hot on the run folders of
``signoff sim signoff/durvek.toml wta_deadband mismatch_wta`` and gathers
into the tables below. They come from the tree of this commit, with the
winner-take-all extracted (T1 and T2 at w=40, the 7,949 um2 drawing) and
the comparators from their schematic. The script takes the models,
temperature, supply and netlist of a run folder and builds its own decks
beside it. A corner takes about five minutes.

Headroom is read at the operating point of the ripple trough, vdd 50 mV
under its nominal value and vss 25 mV above ground, with 16.6 uA on row 3
and 15.8 uA on the three others. At ss_cold M8 keeps 75 mV of VSD over
its vdsat, and T2 comes next with 101 mV, because the comparator's input
diode holds o3 close above vc. At ff_hot the tail has the least.

Each offset share is the sigma of the difference between two cells that
one matched device alone gives, at the operating point of mismatch_wta
(rows 0 and 1 near 16 uA). It is measured as a sensitivity: every finger
of the device in row 0 is moved by 5 mV of threshold (delvto), or every
strip of the resistor by 2%, and the shift of the balance point is scaled
to the kit's sigma. The kit draws local mismatch only in the threshold of
these transistors when MC_MM_SWITCH=1 (models_fet.spice under
sky130A/libs.tech/combined/continuous, where the tox and u0 terms are
commented out). The constants are in models_global.spice of the same
folder: sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt is 5.456 mV um and
sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt is 10.89 mV um, over sqrt(l w
mult). The res_high_po model scales the body's sheet resistance by
sw_mm_sky130_fd_pr__res_high_po (0.0206) over sqrt(w l) and the head's by
sw_mm_sky130_fd_pr__res_generic_po_head (0.063) over sqrt(w); the body
width is taken as drawn and its length as l + 0.247 um, the model's leff.
The gm/I estimate multiplies the threshold sigma by gm/(1 + (gm + gmbs) R)
over the current, with R the resistor under the device, and gives each
resistor its transconductance times its drop and its relative sigma. T2
has no such estimate, because it moves only the split of the tail once
the decision nodes have parted.

T1 at w=40 takes about 60% of the variance and M7 and M8 together most of
the rest. The shares sum to 1.15 to 1.20% of IB, and the 40 samples of
mismatch_wta on this extraction give 0.90 to 0.93%, 20 to 25% under the
sums, about two standard errors of a 40-sample sigma. Either way the 0.75
row does not hold, and the offset after the cells is left to calibration.

The decision node's capacitance is the small-signal capacitance of a copy
of each finger at the node's operating point, with its other terminals
held, plus the extracted wiring. T2's gate is nearly half of it. The
static resolution is the lead at which out3 alone is high in a DC sweep
at nominal supply without ripple, and the time term is the testbench's
dead band less the static resolution. The fast sequence's figure is the
testbench's third bisection, with reset asserted for 20 ns and the read
80 ns after release.

The Lazzaro loop runs from vc through the winner's T1 into its decision
node and back through its T2, a source follower on the tail. T1's
transconductance with its degeneration over the node's capacitance sets
the unity-gain frequency, and T2's gm over the capacitance on vc and vcg
(the four T1 gates, the T2 sources, the tail drain and the wiring) sets
the second pole. The two-pole model comes within 1.2 deg of wta_loop at
4 uA. At 16 uA it runs 20 deg low, because the capacitance on T1's source
bypasses R1 near the crossover and the T1 gates load vc less in place
than with their terminals held, since each source follows its gate
through R1. With both corrections it gives 57.4 and 54.9 deg against
54.7 and 62.2, so the margins come from wta_loop and the model serves for
trends: 50 fF more on the decision node raises the margin at 4 uA by
about 5 deg, and 50 fF more on vc lowers it by about 2.

For the tie, rows 2 and 3 carry 16 uA and rows 0 and 1 carry 15.2 uA, and
a DC sweep of the difference between rows 3 and 2 finds the split between
their decision nodes at which out3 alone is high. An unequal charge of
2.4 to 2.9 fC on the two nodes (the split times the node's capacitance
with one leader, an estimate) steers the leader past its comparator's
trip. The extracted coupling of each decision node to reset, resetb, vdd,
vss, vcg, vc, the reset star, its own input node and each other decision
node is equal across the four within 0.5 fF (vss spreads by 0.47 fF, the
node pairs by 0.44 fF, reset by 0.20 fF), so release leaves no such
charge difference by drawing.

.. record: generated by scripts/wta_record.py --gather (make wta-record)

Decision node coupling, extracted wiring in fF

.. list-table::
   :header-rows: 1

   * - Node
     - reset
     - resetb
     - vdd
     - vss
     - vcg
     - vc
     - shared
     - own input
     - n0
     - n1
     - n2
     - n3
     - total
   * - n0
     - 0.01
     - 0.02
     - 1.65
     - 14.61
     - 1.43
     - 1.34
     - 1.59
     - 4.53
     - 
     - 1.13
     - 0.98
     - 0.93
     - 38.0
   * - n1
     - 0.01
     - 0.02
     - 1.42
     - 15.08
     - 1.43
     - 1.34
     - 1.80
     - 4.52
     - 1.13
     - 
     - 1.04
     - 0.69
     - 38.3
   * - n2
     - 0.01
     - 0.02
     - 1.38
     - 14.71
     - 1.43
     - 1.34
     - 1.80
     - 4.52
     - 0.98
     - 1.04
     - 
     - 0.89
     - 37.9
   * - n3
     - 0.21
     - 0.02
     - 1.44
     - 14.77
     - 1.43
     - 1.34
     - 1.59
     - 4.61
     - 0.93
     - 0.69
     - 0.89
     - 
     - 37.8
   * - spread
     - 0.20
     - 0.00
     - 0.27
     - 0.47
     - 0.00
     - 0.00
     - 0.21
     - 0.09
     - 0.20
     - 0.44
     - 0.15
     - 0.24
     - 

Headroom in the ripple trough: VDS less vdsat, or the resistor's drop, in mV

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - M7
     - 458
     - 686
     - 214
   * - M8
     - 321
     - 75
     - 577
   * - T1
     - 1001
     - 1175
     - 815
   * - T2
     - 440
     - 101
     - 798
   * - Tail
     - 366
     - 486
     - 233
   * - R7 (drop)
     - 157
     - 173
     - 141
   * - R8 (drop)
     - 156
     - 164
     - 144
   * - R1 (drop)
     - 94
     - 99
     - 87

Offset shares near 16 uA, sigma of two cells in % of IB, from the sensitivity

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - M7
     - 0.487
     - 0.483
     - 0.497
   * - M8
     - 0.496
     - 0.492
     - 0.510
   * - T1
     - 0.915
     - 0.889
     - 0.938
   * - T2
     - 0.021
     - 0.025
     - 0.021
   * - R7
     - 0.122
     - 0.130
     - 0.114
   * - R8
     - 0.124
     - 0.129
     - 0.120
   * - R1
     - 0.180
     - 0.185
     - 0.173
   * - Sum in quadrature
     - 1.18
     - 1.15
     - 1.20
   * - mismatch_wta, 40 samples
     - 0.92
     - 0.90
     - 0.93

Offset shares from gm/I, sigma of two cells in % of IB

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - M7
     - 0.544
     - 0.531
     - 0.562
   * - M8
     - 0.544
     - 0.529
     - 0.566
   * - T1
     - 0.915
     - 0.880
     - 0.942
   * - R7
     - 0.099
     - 0.106
     - 0.092
   * - R8
     - 0.099
     - 0.102
     - 0.096
   * - R1
     - 0.152
     - 0.155
     - 0.146
   * - Sum in quadrature
     - 1.21
     - 1.18
     - 1.25

Decision node n3 with row 3 leading, fF (wiring of 0.5 fF or more)

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - n0
     - 0.01
     - 0.01
     - 0.01
   * - n1
     - 0.01
     - 0.01
     - 0.01
   * - n2
     - 0.01
     - 0.01
     - 0.01
   * - n3
     - 0.21
     - 0.21
     - 0.21
   * - spread
     - 0.20
     - 0.20
     - 0.20

Dead band

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Input node capacitance (wiring, devices)
     - 437 fF (27, 410)
     - 404 fF (27, 377)
     - 472 fF (27, 445)
   * - Input node conductance
     - 63.7 uS
     - 62.1 uS
     - 66.1 uS
   * - Input node time constant, C/G
     - 6.87 ns
     - 6.51 ns
     - 7.14 ns
   * - Input node time constant, AC corner
     - 5.73 ns
     - 5.81 ns
     - 5.66 ns
   * - Static resolution, DC
     - 0.66% of IB
     - 0.63% of IB
     - 0.83% of IB
   * - Dead band at 100 ns (bench)
     - 1.29% of IB
     - 1.20% of IB
     - 1.51% of IB
   * - Time term at 100 ns
     - 0.63% of IB
     - 0.57% of IB
     - 0.68% of IB
   * - Dead band at 60 ns (bench)
     - 1.74% of IB
     - 1.60% of IB
     - 2.06% of IB
   * - Time term at 60 ns
     - 1.08% of IB
     - 0.97% of IB
     - 1.23% of IB
   * - Fast sequence, 80 ns read (bench)
     - 1.51% of IB
     - 1.42% of IB
     - 1.74% of IB
   * - Time term, fast sequence
     - 0.85% of IB
     - 0.79% of IB
     - 0.91% of IB

Tie of rows 2 and 3 at 16 uA, rows 0 and 1 at 15.2 uA

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Input difference that trips out3 alone
     - 0.15% of IB
     - 0.15% of IB
     - 0.18% of IB
   * - Split, n3 less n2
     - 12.4 mV
     - 10.6 mV
     - 14.5 mV
   * - Decision nodes at the trip
     - 1.122 and 1.110 V
     - 1.292 and 1.281 V
     - 0.940 and 0.926 V
   * - Tail shares at the trip
     - 4.76 and 3.51 uA
     - 4.83 and 3.56 uA
     - 4.67 and 3.49 uA
   * - Decision node capacitance
     - 212 fF
     - 226 fF
     - 201 fF
   * - Unequal charge, split times capacitance
     - 2.64 fC
     - 2.41 fC
     - 2.90 fC

Loop poles at ff_hot, frequencies in MHz

.. list-table::
   :header-rows: 1

   * - Figure
     - winner 4 uA
     - winner 16 uA
   * - C n0 (fF)
     - 205
     - 205
   * - T1 Gm (uS)
     - 61
     - 109
   * - Gm/C
     - 47.1
     - 84.8
   * - C vc (fF)
     - 642
     - 640
   * - T2 gm (uS)
     - 185
     - 187
   * - gm/C
     - 45.9
     - 46.4
   * - Model crossover
     - 36.7
     - 54.8
   * - Model margin (deg)
     - 53.5
     - 42.6
   * - C s1 (fF)
     - 91
     - 96
   * - Zero of R1
     - 344
     - 328
   * - With zero, crossover
     - 36.8
     - 55.2
   * - With zero, margin (deg)
     - 55.7
     - 48.5
   * - C vc in place (fF)
     - 590
     - 464
   * - gm/C in place
     - 49.9
     - 64.0
   * - In place, crossover
     - 37.7
     - 61.9
   * - In place, margin (deg)
     - 57.4
     - 54.9
   * - wta_loop crossover
     - 35.6
     - 58.6
   * - wta_loop margin (deg)
     - 54.7
     - 62.2
   * - 50 fF on n0, model / sim
     - +4.3 / +5.5
     - +3.8 / +5.3
   * - 50 fF on vc, model / sim
     - -1.5 / -1.8
     - -1.3 / -2.4

.. end record

Design for matching
-------------------

The winner-take-all's input offset is set by two matched stages. M7 and
M8 (pfet_01v8_lvt w=80 l=1, the kit's widest bin at that length) each sit
on 9 kOhm of wide high-resistance poly, which divides their threshold
mismatch by about 2.7. T1 (nfet_01v8_lvt w=40 l=0.5, in weak inversion)
sits on 5 kOhm. Headroom at ss, -40 C bounds both resistors, because the
winner node carries T1's VGS and resistor drop and T2's VGS with body
effect, and M8 must stay saturated above it. T1 went from w=80 to w=40
for the loop's margin, and T2 from w=20 to w=40 lowers its VGS by about
as much as the smaller T1 raises vc. With 16.6 uA on the winner in the
ripple trough, M8 keeps 75 mV of VSD above its vdsat on the extraction
(the record above). The drawing (layout/wta.py) interleaves the finger
pairs of the four cells' M7 and M8 about one centre with dummies at both
ends, each pair on one diffusion around its cell's drain, puts their
resistors in one interdigitated array with dummies, and matches the T1,
T2 and R1 arrays the same way. The orders of the T2 fingers and the
reset switches were chosen so that the four decision nodes see the same
extracted coupling within 0.5 fF.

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
       a gap bisected seven times between 0.2 and 6% of IB, for each
       read (60 and 100 ns after a 40 ns reset, 80 ns after a 20 ns one)
     - deadband_100ns_pct_ib, deadband_60ns_pct_ib, deadband_fast_pct_ib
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
   * - Two rows about the channel, T1 w=80 over 5 kOhm
     - 0.68
     - headroom +61 mV, release 47.7 ns, row settling 48.7 ns,
       loop margin at 4 uA 52.2 deg; built until the redraw below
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
   * - T1 w=40 and T2 w=40 in the two-row drawing
     - not run
     - loop margin at 4 uA 59.1 deg, release 46.4 ns, dead band 1.97%
       at 100 ns and 2.33% at the fast read (ff_hot); not kept
   * - The same, first compact redraw, 13,291 um2
     - not run
     - margin 57.8 deg, release 43.4 ns, dead band 1.79 and 2.24%
       (ff_hot), 81 to 97 fF of wiring a decision node; not kept
   * - Shared diffusion in every finger pair, one shielded track a node,
       7,949 um2 (built now)
     - 0.90 to 0.93
     - margin 54.7 deg, release 36.9 ns, dead band 1.51 and 1.74%
       (ff_hot), 38 fF of wiring a decision node, couplings equal within
       0.47 fF

Attempts on the dead band
-------------------------

Each attempt ran on the winner-take-all's schematic at ff_hot with its
comparators, through ``signoff sim`` with --schematic on wta_loop,
wta_step and wta_deadband, in run folders that were not kept. Margin is
wta_loop's at 4 uA, the dead band is read 100 ns after release and at the
fast sequence's 80 ns read, and headroom is M8's at ss_cold with 16 uA
on the winner, against the design before (T1 w=80, T2 w=20, no cascode).
The cascode's gate was an ideal 0.8 V.

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 30

   * - Winner-take-all
     - Margin (deg)
     - Dead band (% of IB)
     - Other figures
   * - As before
     - 44.8
     - 1.38
     - release 28.9 ns
   * - Cascode on T1 (w=20 or w=5, l=0.5)
     - 17.9 to 20.7
     - 0.83
     - below the locked 45 deg; not kept
   * - Cascode, 8 by 8 or 10 by 10 um MIMs
     - 36.0, 43.2
     - 1.15, 1.42
     - not kept
   * - Cascode, T1 w=40, MIM 4 to 7 um, T2 w=40
     - 38.8 to 47.5
     - 1.02 to 1.24 (fast 1.20 to 1.47)
     - not kept
   * - Cascode, 16 to 32 uA tail, T2 and the comparators scaled
     - 24.2 to 56.3
     - 0.97 to 1.65
     - 8 to 24 uA more supply current; not kept
   * - Cascode, T1 w=30 or 40 over 6.7 to 12.6 kOhm
     - 42.0 to 52.6
     - 0.97 to 1.24
     - T1 and M8 out of saturation at ss_cold; not kept
   * - Cascode, 2 or 3 uA fixed sink beside T1
     - 20.4 to 22.8
     - 0.79
     - not kept
   * - 12 or 16 uA tail, no cascode
     - 47.0, 49.0
     - 1.51, 1.60
     - not kept
   * - T1 w=40
     - 51.1
     - 1.24 (fast 1.38)
     - offset 1.18% (40 samples); headroom 29 mV less; not kept
   * - T1 w=40, T2 w=20 l=0.25 or w=28 l=0.35
     - 51.2, 52.1
     - 1.20, 1.24
     - headroom 57 and 23 mV less; not kept
   * - T1 w=40 l=1 or l=0.75, T2 w=40
     - 43.1, 47.4
     - 1.33, 1.38
     - not kept
   * - T1 w=40, T2 w=40 (built)
     - 53.3
     - 1.42 (fast 1.60)
     - offset 1.18%, headroom within 3 mV of before, release 33.8 ns
   * - The same with a self-excitatory copy of each comparator's input
       at 0.03 to 0.07
     - 44.7 to 48.9
     - 0.52 to 0.88 (fast 1.02 to 1.20)
     - the tie resolved at tt and ss_cold (0.03) and at ff_hot (0.07);
       not kept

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
