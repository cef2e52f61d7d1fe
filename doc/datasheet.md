# Durvek datasheet

Durvek is an analog nearest-template classifier macro for SKY130 with
1.8 V devices. It compares a four-feature vector, given as voltages, with
four templates held on pins, and names the closest template as a 2-bit
index. Each distance is the sum of four squared-difference currents, and
the decision is taken by a current-mode winner-take-all. A decision is
ready 200 ns after a strobe.

```
 x0..x3 ──► divider x4 ──┐
                         ├──► dcell 4x4 ──► row bus 0..3 ──► core (row_amp x4 + bias) ──► wta ──► comparator x4 ──► sequencer ──► index[1:0] valid no_winner
 t00..t33 ─► divider x16 ┘                                   ▲ iref                        ▲ wta_reset ◄───────────────┘
```

Every input pin is divided by 0.4 before it reaches the distance cells, so
the cells see 0.24 to 0.48 V. A cell gives a current that is an even
function of the difference between its two divided inputs, 0.84 to 0.90 uA
at equal inputs and 2.7 to 3.4 uA at the full difference. The row amplifier
holds its row bus at a fixed level and delivers IB (20 uA) less the sum of
its four cells into the winner-take-all, so the nearest template gives the
largest row current. The sequencer resets the winner-take-all, lets it
settle, captures the four comparators through a two-flop synchroniser and
registers the index.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | input | reference current, 20 uA into the pin |
| x0 to x3 | input | feature voltages, 0.6 to 1.2 V |
| t00 to t33 | input | template voltages, template i on t_i0 to t_i3, 0.6 to 1.2 V |
| clk | input | 50 MHz clock, 40 to 60% duty cycle |
| rst_n | input | asynchronous reset, active low |
| en | input | enable, active high; low puts the macro in standby |
| fast | input | selects the fast sequence, taken with the strobe |
| strobe | input | decision request, synchronous to clk |
| index[1:0] | output | closest template, held until the next strobe |
| valid | output | index is valid, cleared by a new strobe |
| no_winner | output | zero or two or more comparators were high |
| ready | output | the bias has settled after en or rst_n rose; strobes are taken only while it is high |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.8 | 1.89 | V |
| Supply ripple on vdd, 20 MHz, peak to peak | | | 100 | mV |
| Ground ripple on vss, 20 MHz, peak to peak | | | 50 | mV |
| Junction temperature | -40 | 27 | 105 | C |
| Reference current iref | | 20 | | uA |
| Input and template pins | 0.6 | | 1.2 | V |
| Source impedance on an input pin | | 1 kOhm, 1 pF | | |
| Clock | | 50 | | MHz |

The corners simulated are tt (typical process, 1.8 V, 27 C), ss_cold (slow
process, 1.71 V, -40 C, high resistors and capacitors) and ff_hot (fast
process, 1.89 V, 105 C, low resistors and capacitors). Five crossings of
these ranges were run outside continuous integration (doc/crossings.rst).

## Evaluation

| Step | Normal, cycles | Normal, time | Fast, cycles | Fast, time |
|---|---|---|---|---|
| strobe to its sampling edge (E0), worst case | 1 | 20 ns | 1 | 20 ns |
| winner-take-all reset | 2 | 40 ns | 1 | 20 ns |
| evaluation, to the first synchroniser stage | 5 | 100 ns | 4 | 80 ns |
| second stage and output register | 2 | 40 ns | 1 | 20 ns |
| strobe to valid | 10 | 200 ns | 6 + wait | 140 ns |

A strobe held high starts one evaluation. A new rising edge of strobe
during an evaluation restarts it. fast is taken on the same edge as the
strobe and holds for that evaluation, so a change during an evaluation
takes effect at the next strobe. In the fast sequence the first
synchroniser stage takes the comparators on the rising edge four cycles
after release and the second stage on the next falling edge, so the clock
must stay within 40 to 60% duty cycle. valid is set in every evaluation,
and no_winner is set with it when zero or two or more comparators were
high, for example when two rows tie.

The pins may change at the strobe in the normal sequence, because the
rows settle inside its 40 ns reset and the first part of the window. In
the fast sequence they must be stable 30 ns before the strobe, which is
the setup that classify_fast and decision_mismatch run. row_settling
(29.6 ns worst) is measured with the other three rows at IB. A step that
takes the win from a row to the others settles later. A setup shorter
than 30 ns has not been run. The dividers are compensated, so a pin
step reaches the cells at once.

## Modes

| Mode | vdd current | Input pin current | iref | Time | Energy |
|---|---|---|---|---|---|
| normal evaluation | 0.32 mA analog, 20 uA sequencer | 6 uA at 0.6 V, 12 uA at 1.2 V a pin | 20 uA into the diodes | strobe to valid 200 ns | 123 pJ a decision |
| fast evaluation | as normal | as normal | as normal | strobe to valid 140 ns | 86 pJ a decision |
| standby (en low) | analog 0.034 uA at tt, 1.55 uA at ff_hot; sequencer 0.73 uA typical, 1.85 uA fast and hot | at most 0.0035 uA a pin | 20 uA to vss, pin near 10 mV | | |
| wake (en rising to ready) | 0.19 to 0.26 mA on average | as normal | as normal | en to ready 0.95 us | 0.32 to 0.46 nJ a wake |

The figures come from the clean-clone run named in Characteristics, on the
extracted core, cells and winner-take-all. The evaluation currents are the
idd bench at tt and the flow's power report with default activity, and
the energy a decision is vdd times their sum times strobe to valid. The
standby figures are the standby bench, averaged 5 to 10 us after en falls,
and the flow's power report with standby's activity. The wake figures are
the wake bench, en rising to ready with ripple.

Each input pin loads its source with 100 kOhm to vss while the macro is
awake (the divider's 3 + 2 units of 20 kOhm and a 0.2 kOhm switch), and
with the switch's leakage only in standby. The current into iref keeps
flowing in standby, through a switch to vss. en low turns the analog part
off at once and holds the sequencer in reset with its clock stopped, so
valid, no_winner, ready and index fall with en, asynchronously to clk, and
an evaluation in progress ends with valid low. en low pulses must last at
least one clock period. After en rises, or rst_n rises with en high, ready
rises on the 48th rising clock edge (about 0.95 us), and strobes before it
are ignored. The count assumes an iref source with no capacitance of its
own, as in every testbench. Capacitance on the iref pin adds to the
charge of the vbn line at wake. With a source on a cable, the bias
therefore falls short of its value when ready rises, and at ss_cold the
first decisions after ready fail. Such a source needs a longer wait
after ready before the first strobe. rst_n puts the analog part in
standby too, so a reset must be followed by the same wake, and en must be
driven at power-up.

| State | sleep | boost | ready | wta_reset | valid, no_winner, index |
|---|---|---|---|---|---|
| reset or standby | 1 | 0 | 0 | 1 | 0 |
| waking, edges 1 to 48 | 0 | 1 until edge 36 | 0 | 1 | 0 |
| idle | 0 | 0 | 1 | 0 | last decision held |
| normal evaluation | 0 | 0 | 1 | 1 from E0 to E2 | cleared at E0, set at E9 |
| fast evaluation | 0 | 0 | 1 | 1 from E0 to E1 | cleared at E0, set at E6 |

![Both sequences](modes_timing.png)

The first evaluation of classify and of classify_fast at tt with ripple,
from the run named in Characteristics (extracted core, cells and
winner-take-all; dividers and comparators from their schematics), drawn by
scripts/datasheet_plots.py. In the fast sequence the pins change 30 ns
before the strobe, wta_reset lasts one cycle, and valid rises six cycles
after the edge that takes the strobe.

## Characteristics

Every row of the specification and the project's own rows, from
`signoff run signoff/durvek.toml` on the committed tree. Min and max are
taken over the corners and the `at` points of a row, and typical is the tt
figure. The source column says whether a figure comes from the model, the
schematic, the extracted blocks, the RTL or the routed sequencer. The
core, the winner-take-all and the distance cell are simulated as Magic
extracts them from layout/core.py, layout/wta.py and layout/dcell.py,
and the dividers and comparators from their schematics with estimated
wire loads. Mismatch rows use 40 fixed-seed samples at each corner.

<!-- rows: generated by scripts/datasheet_table.py -->
Figures from the whole signoff run of signoff/durvek.toml in .ci/run on a clean clone of commit c3fc9d1, whose verdict was SIGNOFF OPEN.

| Row | Description | Min | Typical (tt) | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| decision_ripple | correct template on the eight 4% vectors, 100 mV vdd and 50 mV ground ripple | 8 | 8 | 8 | at least 8 | vectors | extracted core, cells and winner-take-all |
| strobe_to_valid | strobe to valid index, with ripple | 199.8 | 199.9 | 199.9 | at most 250 | ns | extracted core, cells and winner-take-all |
| function_typical | correct template on the eight 4% vectors, quiet supplies, typical corner | 8 | 8 | 8 | at least 8 | vectors | extracted core, cells and winner-take-all |
| function_corners | correct template on the eight 4% vectors, quiet supplies | 8 | 8 | 8 | at least 8 | vectors | extracted core, cells and winner-take-all |
| row_supply_sensitivity | row output change with vdd, DC to 1 MHz | 0.06051 | 0.0609 to 0.2797 | 0.4046 | at most 2 | uA/V | extracted core, cells and winner-take-all |
| row_gain | row current gain error, input 0 to 80% of IB | 0.008511 | 0.01409 | 0.1135 | at most 2 | % | extracted core, cells and winner-take-all |
| row_settling | row output 1% settling after a 0 to 80% of IB input step | 9.862 | 9.862 | 29.62 | at most 50 | ns | extracted core, cells and winner-take-all |
| row_loop_stability | phase margin of the row amplifier loop at 0 and 80% of IB input | 80.72 | 87.21 to 98.92 | 104.1 | at least 60 | deg | extracted core, cells and winner-take-all |
| wta_loop_stability | phase margin of the winner-take-all loop, winner 4 and 16 uA, runner-up 4% lower | 54.69 | 56.9 to 62.53 | 65.41 | at least 45 | deg | extracted winner-take-all |
| row_spread | sigma of row output at zero input, untrimmed (3 sigma within 2% of IB) | 0.2223 | 0.2223 | 0.2223 | at most 0.6666 | % of IB | extracted core and winner-take-all |
| supply_current | average vdd current over an evaluation | 0.321 | 0.321 | 0.321 | at most 0.5 | mA | extracted core, cells and winner-take-all |
| model_row_error | model against transistors on row output current | 0.0249 | 0.0249 | 0.0633 | at most 3 | % of IB | model |
| model_winner | vectors on which model and transistors name different winners | 0 | 0 | 0 | at most 0 | vectors | model |
| model_gap_1p5 | correct template on the eight 1.5% vectors, on the model | 8 | 8 | 8 | at least 8 (stretch) | vectors | model |
| logic_bench | self-checking sequencer bench around the model, failed checks | 0 | 0 | 0 | at most 0 | checks | RTL |
| logic_reset | unknown outputs after reset in Icarus | 0 | 0 | 0 | at most 0 | outputs | RTL |
| flow_route | routing violations of the sequencer after the stock flow | 0 | 0 | 0 | at most 0 | violations | routed netlist |
| flow_slack_slow | worst setup or hold slack at the slow corner, 5% derate | 0.877 | 0.877 | 0.877 | at least 0 | ns | routed netlist |
| flow_slack_fast | worst setup or hold slack at the fast corner, 5% derate | 0.148 | 0.148 | 0.148 | at least 0 | ns | routed netlist |
| decision_1p5 | eight 1.5% vectors decided right through the whole classifier, ripple on | 8 | 8 | 8 | at least 8 (stretch) | vectors | extracted core, cells and winner-take-all |
| standby_current | vdd current of the analog part with en low, after the bias has decayed | 0.02129 | 0.03449 | 1.552 | at most 2 | uA | extracted core, cells and winner-take-all |
| standby_pin_current | largest current into an input pin with en low, pins at 1.2 V | 0.001012 | 0.00345 | 0.00345 | at most 0.1 | uA | extracted core, cells and winner-take-all |
| standby_logic_current | sequencer supply current with en low and clk running, power report of the routed block, typical Liberty corner | 0.734 | 0.734 | 0.734 | at most 2 | uA | routed netlist |
| standby_logic_current_slow | the same at the slow, cold Liberty corner | 0.638 | 0.638 | 0.638 | at most 2 | uA | routed netlist |
| standby_logic_current_fast | the same at the fast, hot Liberty corner | 1.858 | 1.858 | 1.858 | at most 2 | uA | routed netlist |
| wake_to_ready | en rising to ready, from a decayed bias, ripple on | 951.4 | 951.5 | 951.6 | at most 2000 | ns | extracted core, cells and winner-take-all |
| wake_to_ready_goal | the same against its 1 us goal | 951.4 | 951.5 | 951.6 | at most 1000 (stretch) | ns | extracted core, cells and winner-take-all |
| wake_bias_error | largest deviation of a cell tail, m3, winner-take-all tail or comparator sink current from its settled value when ready rises | 0.1217 | 0.1737 to 0.1756 | 0.1756 | at most 0.5 | % | extracted core, cells and winner-take-all |
| wake_decision | crowded 4% vector decided right on the first strobe after ready, one vector a run, ripple on | 1 | 1 | 1 | at least 1 | vector | extracted core, cells and winner-take-all |
| strobe_to_valid_fast | strobe to valid index in the fast sequence, with ripple | 139.6 | 139.7 | 139.8 | at most 150 | ns | extracted core, cells and winner-take-all |
| strobe_to_valid_fast_goal | the same against its 125 ns goal | 139.6 | 139.7 | 139.8 | at most 125 (stretch) | ns | extracted core, cells and winner-take-all |
| decision_fast | correct template on the eight 4% vectors in the fast sequence, ripple on | 8 | 8 | 8 | at least 8 | vectors | extracted core, cells and winner-take-all |
| decision_mismatch_fast | crowded 4% vectors decided right in the fast sequence's window, ripple on, every mismatch sample | 3 | 4 | 4 | at least 4 | vectors | extracted core, cells and winner-take-all |
| row_settling_goal | row 1% settling, both edges, which sets the fast sequence's input setup time | 9.862 | 9.862 | 29.62 | at most 30 | ns | extracted core, cells and winner-take-all |
| row_loop_margin_goal | row amplifier loop phase margin at 0 and 80% of IB input, 20% above its 60 deg limit | 80.72 | 87.21 to 98.92 | 104.1 | at least 72 | deg | extracted core, cells and winner-take-all |
| cell_offset | sigma of the difference between two rows of four cells at equal inputs, x = t, 40% and full difference | 0.2839 | 0.3297 to 0.4548 | 0.582 | at most 0.95 | % of IB | extracted core, cells and winner-take-all |
| row_amp_offset | sigma of the difference between two row amplifiers at equal cell inputs, the cells' own difference added back | 0.146 | 0.1821 | 0.2222 | at most 0.4 | % of IB | extracted core, cells and winner-take-all |
| wta_offset | sigma of the input difference that balances two winner-take-all cells near 16 uA, input mirrors included | 0.9038 | 0.9156 | 0.929 | at most 0.75 | % of IB | extracted winner-take-all |
| comparator_offset | sigma of the comparator trip current | 0.77 | 0.9241 | 1.171 | at most 1.8 | % of IB | schematic |
| decision_mismatch | crowded 4% vectors decided right through the whole analog path, ripple on, every mismatch sample | 3 | 4 | 4 | at least 4 | vectors | extracted core, cells and winner-take-all |
| row_settling_window | row 1% settling, both edges, inside the share of the evaluation window that a shorter sequence leaves | 9.862 | 9.862 | 29.62 | at most 40 | ns | extracted core, cells and winner-take-all |
| wta_loop_margin | winner-take-all loop phase margin at 4 and 16 uA, held 20% inside its 45 deg limit | 54.69 | 56.9 to 62.53 | 65.41 | at least 54 | deg | extracted winner-take-all |
| divider_settling | divided node error 100 ns after a 0.6 V pin step, real fan-out | 0.1022 | 0.2339 | 0.3236 | at most 1 | mV | extracted core, cells and winner-take-all |
| wta_release | winner-take-all reset release to settled comparators, strongest, weakest and crowded winner, ripple on | 25.76 | 29.8 | 36.93 | at most 40 | ns | extracted winner-take-all |
| wta_deadband | smallest lead of one row over three tied rivals near 16 uA that trips its comparator alone, read 100 ns after release, ripple on | 1.197 | 1.288 | 1.514 | at most 2 | % of IB | extracted winner-take-all |
| wta_deadband_60ns | the same lead read 60 ns after release, the window of a shorter sequence | 1.605 | 1.741 | 2.058 | at most 2.5 (stretch) | % of IB | extracted winner-take-all |
| wta_deadband_goal | the same lead read 100 ns after release, small enough for three sigma once the offset is calibrated | 1.197 | 1.288 | 1.514 | at most 1.2 | % of IB | extracted winner-take-all |
| wta_deadband_fast | the same lead read 80 ns after the fast sequence's 20 ns reset | 1.423 | 1.514 | 1.741 | at most 1.2 | % of IB | extracted winner-take-all |
| wta_tie | comparators high 100 ns after release when two rows tie at 16 uA | 0 | 0 | 0 | at most 0 | comparators | extracted winner-take-all |
<!-- end rows -->

row_supply_sensitivity is measured with one row's four cells on the bias
lines and their inputs driven at the divided level. With the whole array
and the dividers the figure is higher at 1 MHz.

decision_mismatch and decision_mismatch_fast miss at ff_hot only, where
a crowded vector is left with no comparator high at the read in sample 12
in the normal sequence and samples 8, 12 and 19 in the fast one. No sample
names a wrong index, and at tt and ss_cold every sample decides all four
vectors in both sequences (signoff/pending).

The rows from decision_1p5 down are the project's own, from the design
review (doc/design_review.rst). wta_deadband_goal and wta_deadband_fast
hold the dead band to 1.2% of IB in each sequence, what three sigma of
the decision needs once the offset after the cells is calibrated. They
are not met and stand in signoff/pending with their attempts
(doc/failures.rst, doc/mismatch_budget.rst).
signoff's own table labels every row of this configuration as met on the
schematic, while the netlist of each run (cells.spice in its folder)
holds the three drawn blocks as extracted, so the source column follows
the netlist. The drawn blocks have configurations of their own,
signoff/core.toml, signoff/wta.toml and signoff/dcell.toml, which ended
SIGNOFF PASS in the same CI run with zero DRC errors in KLayout and Magic
and an LVS match.

| Drawn block | Area (LVS) | Locked row on the extraction | Worst |
|---|---|---|---|
| core | 37,213 um2 | core_row_supply_sensitivity, at most 2 uA/V | 0.22 uA/V |
| winner-take-all | 7,949 um2 | wta_block_loop_stability, at least 45 deg | 54.7 deg |
| distance cell | 2,701 um2 | dcell_full_scale, at most 4 uA | 3.26 uA |

The offsets of the decision path at each corner, as sigmas in % of IB
over 40 samples, and the winner-take-all's dead band in % of IB, from the
same run (the cells at their worst of the three distances):

<!-- offsets: generated by scripts/datasheet_table.py -->
| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| cells, worst of x = t, 40% and full difference | 0.45 | 0.58 | 0.39 |
| row amplifier | 0.18 | 0.22 | 0.15 |
| winner-take-all with its input mirror | 0.92 | 0.90 | 0.93 |
| sum in quadrature | 1.04 | 1.10 | 1.02 |
| comparator trip | 0.92 | 1.17 | 0.77 |
| dead band at the 100 ns read | 1.29 | 1.20 | 1.51 |
| dead band at the fast sequence's 80 ns read | 1.51 | 1.42 | 1.74 |
<!-- end offsets -->

## Sequencer

The sequencer (rtl/sequencer.sv) is checked three ways. tb/sequencer_tb.sv
tests it alone in pytest. tb/durvek_tb.sv runs it around the model with
the tt table and checks 2776 conditions: one strobe a vector, a strobe held
high, strobes back to back, a restart during an evaluation, a tie, two
comparators and no comparator high, reset in mid-evaluation, valid cleared
by a new strobe, outputs held between strobes, both sequences' reset and
capture edges after the model's decision delay, the wake count, boost and
ready after en and after reset, standby entered during an evaluation, en
toggled while busy, a strobe before ready, fast changed during an
evaluation, reset in standby, and unknown en and fast. tb/reset_tb.sv
holds rst_n low with random pins and unknown strobe, en and fast, and
counts output bits that are X or Z during and after reset.

The clock of every flop passes the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp_1), enabled by en and rst_n. While either is low
the gated domain is held in reset, and a two-flop synchroniser on the
gated clock releases it two edges after both are high, so a clock edge cut
short by a late en meets only flops in reset. In standby only the gate
cell sees the clock. flow/run_flow.sh takes the sequencer through the
stock OpenROAD flow on sky130hd and reads the timing back from the routed
database one corner at a time, with the flow's extracted parasitics and a
5% early and late derate, and flow/power.tcl reports its power with
standby's activity (clk at 50 MHz, every other input static) at three
Liberty corners. The script fails if a gated register clock pin toggles in
that report. The flow runs on one thread, and its detailed router keeps
the nets in order (OR_K = 0), so a run repeats exactly. Three runs of this
RTL in separate folders, made with these settings outside CI, gave the
same slacks, routing and power figures and byte-identical placed and
routed databases. Two runs at two threads also agreed with them, so the
cause of a spread seen earlier between two CI runs (0.856 and 0.135 ns
against 0.423 and 0.085 ns) was not found.

| Item | Setting |
|---|---|
| clock | 20 ns, 0.2 ns uncertainty on setup and hold |
| slow corner | sky130_fd_sc_hd ss, 100 C, 1.60 V |
| fast corner | sky130_fd_sc_hd ff, -40 C, 1.95 V |
| strobe and outputs | 6 ns of the period outside the block |
| win[3:0], rst_n, en | asynchronous, bounded to one period, no hold check |
| fast | as strobe |
| ports | no port buffers, since the block sits beside the analog part |
| repair | both corners, hold margin 0.15 ns, after the clock tree |

Port delays count from the ideal clock edge, not from the mean arrival of
the clock tree.

## Curves

The curves are drawn by scripts/datasheet_plots.py (`make
datasheet-plots`) from committed tables and from the run folders it
names.

![Distance law](distance_law.png)

The cell law at the three corners, from the schematic sweeps of
scripts/dcell_law.py (tests/cases/dcell_law_*.csv) with the core holding
the row bus. It is even in x - t and about 0.9 uA at equal inputs at every
corner, and its width changes with temperature.

![Row transfer](row_transfer.png)

Row output current against the current into the row bus, from the model
bench's row sweep (the core from its extraction) at the three corners, in
the clean-clone CI run of commit c3fc9d1 that Characteristics names.
The input is the row's four cells at x = t with a bench source of 0 to
12 uA added, so it starts near 3.6 uA.

![Classify waveform](classify_waveform.png)

The classify bench at tt with quiet supplies, in the same run (the core, cells and
winner-take-all from their extractions, the dividers and comparators from
their schematics). Each strobe starts an
evaluation, one comparator goes high after the winner-take-all's release,
and valid rises 200 ns after the strobe with the index of the winner.

![Decision against gap](decision_gap.png)

Fraction of decisions right against the gap between the two smallest
distances, on the model, without offsets and with the offsets of the
mismatch budget, from doc/model_records.rst. Crowded vectors put all
three losers within 1.2 uA of the winner.

![Core layout](core_layout.png)

The drawn core (four row amplifiers, the bias and its standby switches), 37,213 um2, from
layout/core.py. The four node a capacitors sit under the matched array, each with its
lead resistor folded into four res_high_po segments beside it.

![Winner-take-all layout](wta_layout.png)

The drawn winner-take-all, 7,949 um2, from layout/wta.py. The M7 and M8
finger pairs share their diffusion, with the input MIMs over the first M7
pair of each cell, between the R7/R8 array above and the node channel
below. Each decision node runs on one shielded track to the T1, T2 and
reset switch row, and the R1 array closes the block at the bottom.

![Distance cell layout](dcell_layout.png)

One drawn distance cell, 2,701 um2, from layout/dcell.py, with pair b
mirrored under pair a and out on a vertical metal4 strip.

## Behavioural model

model/durvek_model.sv is a real-number SystemVerilog model of the whole
classifier around the sequencer's RTL. Currents are in uA and voltages in
V. Its equations are:

| Block | Equation |
|---|---|
| divider | v_div = k_divider v_pin |
| distance cell | I_cell = sum over k = 0..3 of (a_k + b_k c) d^2k + a_cc c^2, with d = x_div - t_div and c = (x_div + t_div)/2 - 0.36 V |
| row | I_row = I_0 - g (sum of the row's four cells) + S (vdd - vdd_fit) + row offset |
| winner-take-all | I_o,k = I_tail exp(I_row,k / I_w) / sum_j exp(I_row,j / I_w) |
| comparator | win_k = I_o,k > I_trip + comparator offset |
| decision | win follows decision_delay_ns after wta_reset falls, and is low during reset |
| standby | while sleep is high, win is low and the supply current is standby_ua; win stays low until wake_ns after sleep falls |

The cell law is even in d by design, so a wiring slip that makes it odd
shows as model error rather than being fitted away. The parameters are not
set by hand. The command bench model (model/extract.py) simulates the
blocks at the corner it runs in, with the core, cells and winner-take-all
from their extractions and the dividers and comparators from their
schematics, and fits them: a 14 by 14 grid of the
cell on a row of the core, a DC sweep of the row amplifier from 0 to
12 uA and a 10 mV step of vdd, a sweep of two winner-take-all inputs about
16 uA, a DC sweep of the comparator input, and a release transient of the
winner-take-all with its comparators, and a wake transient of the whole
analog part from its standby operating point (standby_ua is that point's
vdd current, wake_ns the last time a cell tail or m3 probe is more than
0.5% from its settled value). `make model-params` writes the
tables in model/params, and those committed tables drive the logic bench
and the records.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| k_divider | 0.3972 | 0.3972 | 0.3973 | |
| I_0 (row_intercept_ua) | 19.938 | 20.210 | 19.577 | uA |
| g (row_gain) | 0.99994 | 0.99996 | 0.99961 | |
| S (row_supply_ua_per_v) | -0.039 | -0.057 | -0.029 | uA/V |
| I_tail (wta_tail_ua) | 8.27 | 8.41 | 8.17 | uA |
| I_w (wta_width_ua) | 0.095 | 0.092 | 0.121 | uA |
| I_trip (comparator_trip_ua) | 4.73 | 4.82 | 4.67 | uA |
| I_trip - I_tail/2 | 0.59 | 0.62 | 0.59 | uA |
| decision_delay_ns | 12.9 | 11.9 | 16.3 | ns |
| standby_ua | 0.004 | 0.0003 | 1.55 | uA |
| wake_ns | 758 | 837 | 764 | ns |

k_divider includes the 1 kOhm pin source of the testbenches, so the
model's pins are the source voltages. The model leaves out row and divider
settling, noise, supply ripple above DC, iref variation, the slower
decision of a near tie, and temperatures between the three corners. Its
law is fitted over divided levels of 0.23 to 0.49 V only.

The model bench then runs the transistors on the eight 4% vectors (an
operating point a vector, the winner-take-all out of reset) and the model
in Icarus on the same vectors and on the eight 1.5% vectors.

| Corner | Model against transistors, worst row | Different winners | 1.5% vectors right on the model | Law fit, worst |
|---|---|---|---|---|
| tt | 0.025% of IB | 0 of 8 | 8 of 8 | 0.004 uA |
| ss_cold | 0.063% of IB | 0 of 8 | 8 of 8 | 0.009 uA |
| ff_hot | 0.047% of IB | 0 of 8 | 8 of 8 | 0.013 uA |

Both the fit and this comparison feed iref through the testbenches'
source, which has 10 MOhm from vdd beside its 20 uA. With exactly 20 uA,
every row output sits below the model by the same small amount, and the
winner does not change.

These come from the model bench in the whole `signoff run` of commit
c3fc9d1 in .ci/run, whose parameter tables were equal, line for line, to
the committed ones in model/params. The planted fault
dcell_tail_b_gate_on_vbpc (pair b's tail drawn on vbpc instead of vbp)
is caught by model_row_error in that run.

The model leaves out the slower decision of a near tie, so its yield
under the mismatch budget (99.65% of crowded 4% samples at ss_cold,
doc/model_records.rst) is higher than the transistors give where the
dead band of the winner-take-all (1.20 to 1.51% of IB at the 100 ns read,
1.42 to 1.74% at the fast sequence's read) takes part of the gap.

## Not run

- Noise. ngspice has no periodic noise analysis, and no noise estimate of
  the decision has been made.
- Extraction of the dividers and comparators, which are not drawn. They
  are simulated from their schematics with estimated wire loads.
- The 4 by 4 cell array, the whole macro drawn and extracted, and the
  sequencer's routed netlist in the analog runs. The transistor-level
  runs use the sequencer's RTL through d_cosim, and a 20 fF estimate
  stands for each row bus's route from the array to the core.
- The crossing runs (doc/crossings.rst) and the 16-sample classify record
  under mismatch (doc/classify_mismatch.rst) on the drawn blocks. Both
  records are of the design before the winner-take-all and cell were
  drawn and resized.
- Row and divider settling, noise and supply ripple in the model.
- Wake from a standby shorter than the decay of the bias lines, a power-up
  ramp with en high and en pulses shorter than 1 ns. The wake bench starts
  from a bias that no longer moves.
- Decision time against the gap under mismatch in the fast sequence.
