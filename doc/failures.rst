Design failures
===============

Each entry is a failure met while the circuit was built, drawn and
resized, with its cause and the fix now in the design.

Distance cell and divider
-------------------------

Bench bias collapse at ss_cold
   A bench replica of the cell tail, fed by a 4 uA source with nothing in
   parallel, converged to a false operating point (vbp near -2.7 MV, tails
   at 0.44 uA). The ideal source had no DC path to settle against. The
   source now has 10 MOhm in parallel, as every bench current source does.

Distance law too narrow
   Pair devices of w=1 l=1 gave only 2.1 to 2.4 uA at full difference, so
   the law bunched up near its bound. Pair devices of w=4 l=1 spread it to
   2.9 to 3.5 uA and keep the pair VSG at 0.67 V at ss_cold.

Crowded vectors out of reach near balance
   With the winning template within 40 mV of the input, the row gap at
   ss_cold came out 1.5 to 1.8 times the gap at ff_hot, because the law's
   slope near balance scales with 1/T. No loser then lies between 4% and
   6% of IB at every corner. Crowded vectors now place the winner up to
   0.5 V from the input, where the corner spread of the law is smallest.

Divided level 1% low
   The 1 kOhm pin source in series with the 100 kOhm divider lowers the
   divided level by 1%. The law grid now spans 0.23 to 0.49 V and the
   vector generator uses 0.4 x 100/101.

Row amplifier and bias
----------------------

Tail replica at the wrong drain voltage
   The vbp replica wired as a plain diode sat at 0.66 V VSD while the cell
   tail sits near 0.28 V, which set the tail current wrong. The replica
   gate is now taken above a cascode replica, and the tails get 3.96 to
   4.04 uA.

Cascode line dropped 0.5 V
   The first triode device of the vbpc line (w=1 l=2) dropped 0.5 V and
   would have left 0.8 V across the cell tail. Widened to w=4.

Zero-current state in the bias
   Cascoding the vbpk turnaround from vbnc, which is itself fed from vbpk,
   gave the bias a zero-current state. That sink is left uncascoded.

Cells conduct with their tails off
   With vbp at vdd the pair devices conduct in reverse from the row bus to
   vss (about 0.65 uA at ff_hot), which shows as an offset in row_dc and
   row_step at zero input. It is a property of the test setup, not a gain
   error, and the gain figure is a slope.

Sign and parse slips in row_dc
   ``let x = i-sweep`` parsed as a subtraction and voided the run, and the
   probe current into out is negative. A 0 V probe now carries the input
   current and the output current is negated.

Winner-take-all and comparator
------------------------------

Input mirror out of headroom
   M7 and M8 at w=12 l=2 needed 0.95 V of VSG at 16 uA at ss_cold against
   the 0.78 V of the row budget. They were made w=40 l=1, which needs
   0.76 V at 1.635 V.

Run voided by a print
   The wta_loop control block printed inner nodes that were not saved, and
   an ngspice error voids the run. Inner nodes are only probed in scratch
   copies.

Tie check marker inside the signal range
   The tie check marked a missing measure with a value below 0 V, but a low
   output follows the vss ripple down to -25 mV, so a good run could fail.
   The marker is now -100 V.

A large T1 disturbed the rows
   T1 was enlarged for matching (nfet_01v8_lvt w=40 l=1 with 6 kOhm, or
   nfet_01v8 w=20 l=4). When a losing input node fell to ground, T1 of
   that cell entered triode and its gate charge moved vc, and row_step
   missed 1% settling (50 to 58 ns at tt). With the losing cell's T1 gate
   held by an ideal source in a scratch run, row_step settled in 14 ns. T1
   keeps 20 um2 of gate (w=20 l=1) and gets its matching from a source
   resistor.

Winner node out of headroom at ss and -40 C
   15 kOhm under M7 and M8 together with a standard-VT T1 left M8 40 mV of
   VSD at ss_cold, so the loop lost its gain and wta_step never settled for
   the crowded case. The mirror resistors are 9 kOhm, T1 is an lvt device
   with 5 kOhm, and T2 is w=40 for a lower VGS.

Pedestal starved the weakest winner
   A matched 4 uA pedestal subtracted at each input diode lowered the
   current the mirrors compare, but the weakest winner of wta_step (4.8
   against 4 uA) then reached the cells with 0.8 uA and never settled. The
   pedestal was not kept.

Near ties left no comparator high
   With 0.29 pF on each input node, 3 of 40 mismatch samples of
   decision_mismatch had one crowded vector with no comparator high when
   the outputs were read. A rerun of one of them showed the winner's T2
   at 4.9 uA, just over the 4.53 uA trip, 100 ns after release. The
   degenerated cells have phase margin to spare, so the capacitors are now
   0.13 pF and a near tie splits sooner.

Sequencer
---------

d_cosim bit order
   The first cosimulation gave no output at all. ngspice's d_cosim maps the
   first node of each list to the top bit of the module's vector, so clk
   arrived on a win input. The wrapper (rtl/sequencer_cosim.sv) now takes
   clk from the top bit.

Braced expression in a control block
   The first idd run measured valid with ``when v(valid)={vdd/2}``. A
   control block does not evaluate braces, so the measure found nothing and
   the run gave no figure. The threshold is now 0.9 V, inside the logic
   swing at every supply corner.

Settling error read as a wrong unit
   divider_step prints its error in mV, and the figure is a few
   microvolts, so signoff took it for a value missing its unit prefix and
   left the row unjudged. The bench lists error_mv under as_printed.

Core layout
-----------

Thin metal2 around via2
   The first drawn core failed KLayout's via2.4 and via2.5 and Magic's
   via2.4a, because the metal2 track alone did not enclose each via2. A
   0.37 um metal2 pad now sits at every via2.

Cascodes too far from a tap
   Magic's LU.2 flagged the 20 um wide cascodes, whose far ends lay more
   than 15 um from the p-tap strip. A second p-tap strip now runs over the
   lvt nfets.

Latch-up spacing on the wide M1
   M1 and its bias replica grew to w=40. Drawn as one 30 um device, its
   n-diffusion lay more than 15 um from a p-tap (Magic LU.2, 18 errors).
   Each is drawn as two 20 um halves.

MIM spacing at the larger node A capacitor
   The 14 um node A capacitors at the old 16 um pitch broke the MIM spacing
   rules (KLayout capm.2b_a, Magic capm.11). The pitch is 18 um.

Row buses coupled
   The first extraction put 17.6 fF between neighbouring row buses, which
   couples one row's settling into the next. The bus tracks were spaced
   apart, and the coupling is now 5.7 fF.

Schematic fault hidden by the layout
   Once signoff/durvek.toml simulated the core from its extraction, the
   planted fault row_amp_cap_shorted (a patch to the row amplifier's
   schematic) no longer moved row_loop_stability, because the patched
   schematic is not what is simulated. The fault now runs in
   signoff/core.toml, where the same slip fails LVS, and the circuit fault
   of signoff/durvek.toml is wta_input_cap_shorted, in a block simulated
   from its schematic.

Crossings and cell law
----------------------

Law tables at assumed bus levels
   The distance cell was swept with its row bus held at 0.45, 0.55 and
   0.36 V (tt, ss_cold, ff_hot), the levels first estimated for the row
   amplifier. With the core holding the bus, the bus sits at 0.540, 0.597
   and 0.481 V, and the tables moved by up to 10%. Under the new tables
   three 4% vectors and six 1.5% vectors fell under their gap at ff_hot.
   scripts/dcell_law.py now places the cell on a row of the real core, and
   both vector sets were drawn again from the new tables.

divider_step bus level from the supply
   divider_step chose its bus level from the supply value, so at ff and
   1.71 V it held the cells at the slow corner's level. The bench now lets
   the core hold each row bus.

Cell law collapsed at the low end at ff and 105 C
   M1's VGS held the row bus at 0.481 V at ff_hot. With both pins at 0.6 V
   (0.24 V divided) the pair's common source sat at 0.487 V, so the small
   device had 6 mV of VSD and the cell gave 0.054 uA at x = t against
   0.88 uA at the top of the range. M1 and its bias replica went from w/l
   4 to 80 (w=40 l=0.5) in weak inversion, which holds the bus at 0.341 V
   at ff_hot. The cell now gives 0.805 and 0.925 uA at the two ends.

Wide M1 took the row loop's margin
   The wider M1 raised its transconductance and put its gate capacitance
   on the bus, and the row loop's phase margin at ff_hot and 80% input
   fell to 49 to 58 deg. The node A capacitor went from 0.24 to 0.39 pF.

Winner-take-all redesign slowed the row
   The first degenerated winner-take-all (10 kOhm under M7 and M8, T1 w=40
   l=1 with 6 kOhm) slowed row settling to 51 to 69 ns (tt to ff_hot),
   over the 50 ns limit, and was not kept. The cause was T1's size (see A
   large T1 disturbed the rows).

Mismatch testbenches
--------------------

Parameters read as variables
   decision_mismatch first read its .csparam values as control-block
   variables, and they are vectors, so the run found no evaluation times.
   The names are now built with ``set`` and read with ``let``.

Measure on a quoted expression
   ``meas find`` on a quoted expression failed with "no such vector". The
   expression is now made a vector with ``let`` first.

Behavioural model
-----------------

Row intercept 0.14 uA low
   The 10 MOhm that sits beside the bench current source fed the row bus
   outside the meter, so the fitted intercept lost 0.14 uA. The resistor
   now sits across the source, ahead of the meter. benches/row_dc.sp keeps
   the old placing, which affects only its printed iout_zero_ua and not
   the gain it judges.

Model 0.06 uA high at ff_hot
   With their tails off, as in row_dc, the row's cells each drained about
   0.015 uA from the bus through the pair at 105 C. The row sweep now keeps
   the cells on at x = t and meters their current as part of the input.

Shared reference halved the bias
   One parameter deck drove two cores from one iref source. Each core now
   has its own source.

Decision at once on the first release
   The model's settled flag started high, so win rose as soon as the
   first reset fell. Every edge of wta_reset now clears the flag before
   the decision delay starts.

Icarus string handling
   Icarus 13 has no associative arrays and miscompiled string arrays and
   ``case`` on a string inside an automatic task, which first showed as
   operand width errors and a false report of missing names. Table names
   are now looked up through an integer-indexed function and compared in
   an if-else chain.

Power-on reset missed in the logic bench
   A reset net declared with an initial 0 gives no falling edge, so the
   asynchronous reset waited for the first clock edge and the first check
   at 2 ns failed. The bench now drives rst_n from X to 0 at 1 ns.

Empty error from the record runs
   vvp prints $fatal on standard output, so the record script's first
   error message, taken from standard error, was empty. It now reports the
   tail of the run's log.

Drawn winner-take-all and distance cell
---------------------------------------

Wire-load capacitors refused by LVS
   The first LVS run of the winner-take-all failed on the schematic's
   cwire capacitors, which are ideal elements. They were deleted, since
   the extraction now gives the wiring.

Input-node wiring of the first winner-take-all drawing
   The first drawing put about 160 fF of wiring on each input node and
   134 fF on vc. The sections were moved and the n and vc tracks placed
   nearest the devices and spaced apart, which brought them to about
   100 and 82 fF.

Input capacitor no longer sets the loop's margin
   On the extraction, the wiring and devices on each input node carry
   more capacitance than the 0.13 pF MIM, so dropping one MIM left the
   winner-take-all loop at 50.7 deg or more. The MIMs are now 4 by 4 um.
   The planted slip that lands one MIM's top plate on vss then lowers the
   margin at 4 uA by 3 to 5 deg and slows release at ss_cold by 11 ns, but
   no row that holds without it fails, so it is kept as a listed miss
   and the comparator carries the second circuit fault.

Ratio broken by mixed finger widths
   The first cell drawing split only the small pair device into 2 um
   half fingers beside 4 um large units. At x = t the extracted cell gave
   1.122 uA against 0.898 uA on the schematic, because narrow fingers do
   not scale with width. Every pair unit is now two equal half fingers.

Cell bus took the row loop's margin
   With the cells' out track running the whole 170 um width of the
   resized cell, four cells put about 150 fF of bus wiring on each row
   amplifier input, and the row loop fell to 59.5 deg at ff_hot, under
   its 60 deg limit, with row settling at 51 ns. Shared drains cut this
   to 61.8 deg and 44.6 ns. The cell now stacks pair b under pair a, so
   out crosses each cell on a 30 um metal4 strip (4.7 fF a cell) and a
   row's cells abut vertically. The margin is back to 66 deg at ff_hot.

Cell current low at full difference
   Tails of w=24 l=6 no longer replicate the core's w=20 l=4 reference,
   and their length-dependent threshold gives 2 to 5% less row current at
   full difference than the w=16 l=4 tails. The law tables were swept
   again and the vectors rebuilt on them, with no vector under its gap.

Comparator trip spread at ss_cold
   With the mismatch rows at every corner, the comparator's trip sigma
   was 1.81% of IB at ss_cold against 1.42% at tt. Its mirror went from
   l=1 to l=1.5 at the same W/L, which gives 1.18%.

T1 degeneration took M8's headroom
   T1 nfet_01v8_lvt w=40 l=0.5 over 8 kOhm lowered the winner-take-all's
   offset, but with T2 narrowed to w=20 for speed the winner node rose
   until M8 had 70 mV of VSD against 85 mV of vdsat at ss_cold in the
   ripple trough with 16.6 uA. T1 went to w=80 over 5 kOhm, which left
   61 mV above vdsat and an offset near 0.7% of IB, at the cost of drain
   charge on the input nodes. T1 and T2 are now both w=40 (see Half the
   T1 gate area cost offset and headroom).

Uneven reset kick resolved a tie
   With 3 by 3 um input capacitors, the tied case of wta_step at ff_hot
   ended with one comparator high. At release, n1's MIM stripe, 0.5 um
   beside the reset gate drop for 28 um, coupled 3.7 fF to reset while the
   other nodes coupled about 1 fF, which kicked one node 20 mV ahead.

Winner-take-all wiring slows the row
   The row amplifier's fall settling at ss_cold is 30 ns with the
   winner-take-all as a schematic and 45 ns on its extraction. Deleting
   the capacitance on the input diodes alone gave 41 ns, and scaling
   every extracted capacitor by 0.52 gave 39 ns, so the drawing's
   wiring as a whole sets the row's settling.

Faster winner-take-all lost a crowded decision
   Shared drain diffusions on M8 and T1 cut each input node by about
   40 fF, and narrower mirrors (w=40 or w=60) cut it further, which
   brought release and row settling to 40 to 44 ns. With those drawings
   decision_mismatch at ff_hot ended with no comparator high on one
   crowded vector in one or two of 40 samples, because the offset rose
   to 0.76 to 0.88% of IB. The separate-drain drawing with w=80 mirrors
   was kept, and the 40 ns window rows stand in signoff/pending.

Mismatch rows ran at tt alone
   With corners = ["tt"] taken out, signoff still drew mismatch samples
   at the typical corner only. Each mismatch row now lists its three
   corners.

Mismatch testbench of the winner-take-all too slow
   mismatch_wta swept 801 points with gmin stepping at most of them, 20 s
   a sample and 60 s on the extraction. Its balance point interpolates
   to the same figure within 0.0001 uA from an 81-point sweep, which it
   now uses.

Dead band testbench out of memory
   The first wta_deadband ran 32 copies of the winner-take-all side by
   side, one a gap. On the extraction it took 3.8 GB and more than
   6 minutes. It now bisects the gap with one copy, 14 transients of about
   2 s each.

Drawn cell slip followed by the model
   dcell_small_b_gate_on_x, moved into layout/dcell.py, no longer made
   model_row_error fail. In the extraction of the patched drawing pair
   a's small drain is also left off out, so the cell gives a nearly
   constant 0.44 uA, which the model's law fits within 0.003 uA. The slip
   is now a layout fault of signoff/dcell.toml, caught by LVS, and the
   model's circuit fault puts pair b's tail on vbpc, which gives 15% of
   IB of model error at tt.

Drawing rule slips in the new layouts
   The first drawings met several DRC and connection errors: a 0.24 um
   metal3 notch beside a jog in the cell (m3.2), metal3 landings under
   via3 of 0.16 um2 (m3.6), MIMs 1.2 um apart in the winner-take-all
   (capm.2b), off-grid join columns, and two rows of the winner-take-all
   dropping onto one track column. The jog is drawn 0.4 um wide, the
   landings 0.4 by 0.64 um, the MIMs 2 um apart, the columns on a 100 nm
   grid, and each net used on both sides of the channel has a track on
   each side joined in one free column.

Dead band search bracket in the wrong unit
   The first bisection of wta_deadband started at 0.4 uA, 2% of IB, where
   0.4% was meant, so every gap tried decided and the run stopped on its
   own check. The bracket is now 0.04 to 1.2 uA, 0.2 to 6% of IB.

Winner-take-all resolution
--------------------------

Each figure in this section is from the winner-take-all's schematic at
ff_hot with its comparators (signoff sim on wta_loop, wta_step and
wta_deadband with --schematic, run folders not kept), beside the
schematic of the design as it stood: loop margin at 4 uA 44.8 deg,
release 28.9 ns and dead band at the 100 ns read 1.38% of IB.

A cascode on T1 took the loop's margin
   A cascode between each decision node and T1's drain (nfet_01v8_lvt
   w=20 or w=5, l=0.5, gate on an ideal 0.8 V) cut the dead band to 0.83%
   (0.74% at tt), because T1's drain left the decision node and the loop's DC
   gain rose from 30 to 38 dB. The margin fell to 18 to 21 deg. Moving
   50 fF onto a decision node raised it by 11 deg, 50 fF on T1's drain
   cost 6 deg and 50 fF on vc under 1 deg, so the loss was the decision
   node's smaller capacitance and a pole at T1's drain. Buying the margin
   back with 8 by 8 and 10 by 10 um MIMs gave 36 and 43 deg at dead bands
   of 1.15 and 1.42%, no better than without the cascode. A fixed 2 or
   3 uA sink beside T1 under the cascode left the margin at 20 to 23 deg.
   The cascode was not built.

A larger tail slowed the decision
   A 16, 24 or 32 uA tail with T2 scaled to keep its VGS and the
   comparators' trip kept at 62.5% of the tail raised the margin by 5 to
   10 deg with the cascode, but the wider T2 gates on the decision nodes
   and the larger comparator inputs gave dead bands of up to 1.65%, and
   no setting reached 54 deg under 1.33%.
   Without the cascode a 12 or 16 uA tail gave 47.0 and 49.0 deg at 1.51
   and 1.60%. Not built.

More T1 degeneration left T1 and M8 out of saturation
   With the cascode, T1 at w=30 or w=40 over 9.4 or 12.6 kOhm reached 48
   to 53 deg at ff_hot with dead bands of 0.97 to 1.24%, but at ss_cold
   with 16 uA on the winner T1 had 35 mV of VDS against a 51 mV vdsat,
   the loop gain fell from 31 to 5 to 15 dB and the crowded case of
   wta_step never settled. Not built.

Half the T1 gate area cost offset and headroom
   T1 at w=40 over 5 kOhm, without a cascode, gave 51.1 deg, 1.24% and
   25.9 ns, since its four gates are most of vc's load. It raised the
   offset from 1.00 to 1.18% of IB (mismatch_wta, 40 samples at ff_hot on
   the schematic) and lifted the winner node by 29 mV at ss_cold with
   16 uA, which M8 cannot spare in the ripple trough. T2 at w=40 lowers
   its VGS by as much (the node within 4 mV of before), and that pair is
   built: 53.3 deg, 1.42% and 33.8 ns on the schematic, so the margin
   now lets the drawing carry less capacitance on the decision nodes.

Self-excitation resolved a tie
   A small pfet copy of each comparator's input diode feeding its own
   decision node (0.03 to 0.07 of the diode's current) cut the dead band
   at the 100 ns read to 0.52 to 0.88% at ff_hot, since it cancels part
   of the decision nodes' differential conductance. At tt and ss_cold even
   the 0.03 copy made the two tied rows of wta_step latch onto the row
   that had won before reset, one comparator high, and the 0.07 copy did
   so at ff_hot. The conductance it must stay under moves with corner
   more than the copy does. Not built.

Fast read selected by a string in the dead band deck
   The first dead band deck with the fast sequence's timing looped over
   "60 100 fast" and tested the word in an if. ngspice read fast as a
   vector, found none, and every later measure came back empty. The
   loop now runs over the read instants 60, 100 and 80 ns, and 80 ns
   selects the 20 ns reset.

Standby and wake
----------------

Standby current read while the lines still decayed
   The first standby figure was averaged 300 to 400 ns after sleep rose,
   while vbp's 26 pF was still being pulled to vdd. It read 1.14 uA at tt
   and 2.50 uA at ff_hot, most of it decay. A deck with one supply a
   block showed the cells and the core still moving. The standby bench
   now averages from 5 to 10 us, where tt reads 0.04 uA.

Boost replicas switched onto vbp
   A boost branch of eight tail replicas, joined to vbp through
   transmission gates for 1 us, doubled the core to 42,600 um2 and still
   left the cell tails 0.6 to 3.5% off 1 us after the wake. Charge from
   the gates and the switched sinks kicked vbp and vbn by up to 4% as
   boost fell, and the 5 uA replica then took 0.6 us a time constant to
   recover. The tail replica is now eight permanent units in parallel, so
   the line settles with eight times the gm and nothing switches on it.
   Supply current rose by 35 uA.

Cascodes opened last
   vbnc is made from vbpk, which is made from vbn, so the cell cascodes
   opened about 500 ns into the wake. A small pfet lifts vbnc while boost
   is high.

Wake readings on a ripple edge
   The first CI run with the redrawn winner-take-all failed wake at ff_hot
   on vector 3: the cell tail probe read 0.48% lower at the end of the run
   than 200 ns before, over the bench's 0.25% check. Every reading was a
   point one whole number of ripple periods after ready, and ready falls
   0.8 ns after a ripple edge, where the edge puts a spike of about 10% on
   the probe. The same deck without signoff's HSPICE compatibility mode
   read 0.005%. Each reading is now the mean over the ripple period that
   ends at its instant, which moves by under 0.02% over the last 200 ns
   at every vector there.

Standby leakage at ff_hot
   The residual 1.5 uA at ff_hot is leakage of the winner-take-all's lvt
   m8 copies (0.19 uA each at zero gate voltage and full drain voltage)
   and the comparator mirrors. Letting the row bus float and lifting vc
   moved it by 20 nA, so both were reverted.

Sequencer clocks in standby
   A two-flop synchroniser of en, sleep and boost flops on the free clock,
   and a clock tree built with the stock buffers, drew 50 uA at 50 MHz by
   the flow's power report, and 17 uA with small clock buffers. Four
   flops clocked at 50 MHz alone exceed 2 uA. sleep now follows en
   through gates, the clock gate's own latch samples en, and the gated
   domain is held in reset while en is low.

Fast window too short for crowded vectors
   With the fast sequence's window at 60 and then 70 ns, a crowded vector
   at ff_hot went undecided on one of four mismatch samples: its
   comparator rose 73 ns after release (decision_mismatch, ripple on).
   The fast sequence now samples 80 ns after release and takes the
   second synchroniser stage on the falling edge, so strobe to valid
   stays six cycles after the start edge. Over 40 samples at ff_hot, 5
   samples still leave one crowded vector undecided at 80 ns (slowest
   decisions 82 to 92 ns), so decision_mismatch_fast stands in
   signoff/pending.

Row amplifier
-------------

Short m1 for bus capacitance
   m1 at w=24 and then w=14 with l=0.15 cut the row bus capacitance and
   raised the loop margin to 80 deg, but lowered the bus 38 mV at ff_hot
   (row current 1.5% low) and raised row_amp_offset to 0.45% of IB at
   ss_cold. m1 stays w=40 l=0.5, and node a's MIM went from 14 to 18 um
   a side (0.65 pF) for 72.7 deg at ff_hot.

Row settling set by the load on vbn
   Row settling stays 46 to 49 ns whatever the row's own sizes. With the
   winner-take-all and comparators on an ideal vbn of their own the row
   settles in under 20 ns at ss_cold. On the shared line their switching
   lifts vbn 1.2 to 1.9 mV for about 40 ns, and the m3 sinks follow it by
   0.25 to 0.3 uA against a 0.16 uA band.

Comparator sinks in triode
   In row_step no comparator trips (the rows tie), yet vbn still moved by
   1.5 mV at ff_hot: each losing comparator held x at 0.04 to 0.13 V, its
   sink deep in triode, where the sink's gate charge follows every
   millivolt of x. A small lvt nfet from vdd to x with its gate on vbn now
   holds x near 0.2 V, so the sink stays near saturation. The fall edge
   went from 46.1 to 48.6 ns to 15.8 to 24.8 ns and row_settling_window is
   met (36.6 ns worst, on the rise edge). Wider or shorter clamps (w=4
   l=0.5, w=1 l=0.15) gave the same 37 ns rise at ff_hot, which row 0's
   own step into vbn sets, so row_settling_goal stays open. Each losing
   comparator now draws up to its sink's 4 uA through the clamp, and the
   supply rose from 0.313 to 0.329 mA (signoff sim of row_step, idd and
   standby at the three corners, schematic comparators).

Rise edge blamed on vbn
   The 30 ns settling goal was first taken to be held by row 0's own step
   kicking vbn. With vbn held by a 100 pF capacitor in a scratch run of
   the extracted row_step at ff_hot the rise edge settled in 39.2 ns
   instead of 36.6, so the kick was helping. The rise edge was the loop
   itself: node a slewed at ik over 0.65 pF while the bus dipped 70 mV,
   and the bus then climbed back at the loop's crossover, its capacitance
   current showing as overshoot in the row output. A smaller capacitor
   alone (0.39 pF) gave a 29 ns rise but rang for 37 ns on the fall edge,
   where m2 carries 4 uA and the bus pole sits lowest, and twice the ik
   gave 23 and 35 ns. Node a's capacitor now has 20 kOhm in series, a zero
   near the crossover, with 0.39 pF: 21.8 ns worst (ff_hot, rise edge)
   with the old m3, 28.0 ns with the larger m3 below, and 80.7 deg of
   margin worst (ss_cold, 80% input).

Row amplifier offset on a new draw
   The lead resistors renumber the extracted core, and row_amp_offset
   drew 0.44% of IB at ss_cold against its 0.4 row, where the earlier draw
   had given 0.40. The figure had never sat inside its row by more than
   the 11% standard error of 40 samples. With every vbn unit of the core
   at w=6.65 l=11 (1.83 times the area, the same current within 1.5% at
   the three corners) the wake bench read 0.495% of bias error at ready
   at ss_cold against 0.5, since vbn slews up from zero on the 20 uA of
   iref and its gate area had grown by two thirds. The m3 sinks alone
   carry the row-to-row offset, so only they keep the larger unit.

Wake kicked by the m3 channel charge
   With m3 and m6 at the larger unit, wake_bias_error read 0.36 to 0.51%
   at tt against 0.5, where it had read 0.03%. The row buses rise on wake
   while m3 is still in triode, and its channel charge pushed vbn 21%
   over its settled current about 100 ns after boost ended; the cell tail
   line then rang past ready. m6 back at w=5 l=8 gave 0.28%, boost held
   for 36 cycles instead of 23 gave 0.30%, and no vbn line capacitor
   (the m3 and m6 gates already hold vbn to vss) gave 0.30%. All three
   together give 0.15% on the first crowded vector at tt and 0.11% on the
   fourth (scratch runs of the extracted wake deck).

Wake bench's settled value read too early
   With the clamp, the tail probe at tt still moved 0.35% in the last
   200 ns of the wake run, over the bench's own 0.25% check, because the
   evaluation moves vbp and the run ended 300 ns after valid. The run now
   ends 600 ns after valid, where it moves under 0.01%.

Model wake time from the trapezoidal ringing
   The model's wake deck at ss_cold rang from one step to the next by
   0.11% with the clamp, over the fifth of the 0.5% band that its end
   check allowed, so wake_ns became the run's length (1968 ns) and the
   model held its comparators low past ready: model_winner read 4 wrong
   decisions at ss_cold. The check now compares the means of the two
   halves of the last 200 ns.

CI time
   The spec check of signoff/durvek.toml took 44.7 minutes. The bench
   clock went through the 1 kOhm, 1 pF pin of the other inputs, whose RC
   tail at each of its edges the solver followed in small steps; it now
   comes straight from its source. The sequencer benches cap the step at
   1 ns (it was 0.1 ns by default), the wake count fell from 60 to 48
   cycles (bias error at ready 0.21% worst against 0.5), decision_mismatch
   caps its step at 2 ns and runs at ngspice's default reltol of 1e-3
   (same comparator levels on all 640 evaluations of 40 samples at tt and
   40 at ff_hot, decision times within 1.42 ns), and the rows are listed
   longest runs first. The same reltol on the classify benches gave the
   same decisions but read strobe to valid 0.3 ns early with ripple on,
   so they keep the project's 1e-4.

Wake run shortened at one corner only
   To cut CI time, en was moved from 600 to 200 ns into the wake run. At
   ss_cold the figures stayed the same, but at tt and ff_hot the cell
   tail probe still moved 0.25 to 3% between 90 and 190 ns, because the
   operating point leaves vbp short of its standby level and the w=1
   pull takes hundreds of ns to bring it there. The bench's own decay
   check then failed eight of twelve runs in CI. en is back at 600 ns.

CI time on a slower host
   The first CI run with the lead resistors took 65 minutes, against
   28 to 32 for the previous design on an earlier host. The idd bench
   of both designs, run side by side on one host under the same load,
   took 3 min 10 s and 3 min 12 s, and row_step at ff_hot alone took
   2.6 minutes here against 1.2 minutes a corner in the earlier CI table
   under load, so the host, not the design, sets the difference. The
   drawn blocks' sign-offs now run beside the macro's (dcell.toml alone
   takes 3.5 minutes), and the model bench runs its law sweep and wake
   beside its other decks (3.1 instead of 4.5 minutes a corner, the
   same parameters line for line), which shortens the faults check
   that reruns it.

Sequencer leakage at the fast, hot Liberty corner
   With the fast sequence's second stage moved to the falling edge, the
   routed sequencer drew 2.01 uA in standby at ff, 100 C, 1.95 V, about
   60% of it leakage of flops, hold buffers and the buffers the flow puts
   on every port. The block sits beside the analog part, so the port
   buffers were dropped (DONT_BUFFER_PORTS), which gives 1.85 uA.
