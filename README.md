# Durvek

Durvek is an analog nearest-template classifier macro on SKY130 with 1.8 V
devices. It takes a four-feature vector as voltages from 0.6 to 1.2 V,
compares it with four templates held on pins, and names the closest template
as a 2-bit index within 250 ns of a strobe. It works from 1.71 to 1.89 V and
from -40 to 105 C, with 100 mV of ripple on vdd and 50 mV on ground.

Each template row sums four squared-difference currents from its distance
cells. A regulated-cascode row amplifier holds the row bus at a fixed level
and delivers IB (20 uA) less the row's distance into a Lazzaro
winner-take-all. Four current comparators give logic levels, and a
sequencer resets the winner-take-all, captures the comparators and latches
the index. A decision takes 200 ns, or 140 ns in the fast sequence. With en
low the macro stands by: every bias current stops, the dividers are cut
from the input pins and the sequencer's clock is gated, and ready rises
0.95 us after en returns.

```
 x0..x3 ──► divider x4 ──┐
                         ├──► dcell 4x4 ──► row bus 0..3 ──► core (row_amp x4 + bias) ──► wta ──► comparator x4 ──► sequencer ──► index[1:0] valid no_winner
 t00..t33 ─► divider x16 ┘                                   ▲ iref                        ▲ wta_reset ◄───────────────┘
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| iref | input | reference current, 20 uA into the pin |
| x0 to x3 | input | feature voltages, 0.6 to 1.2 V |
| t00 to t33 | input | template voltages, template i on t_i0 to t_i3 |
| clk | input | 50 MHz clock |
| rst_n | input | asynchronous reset, active low |
| en | input | enable; low puts the macro in standby |
| fast | input | fast sequence, taken with the strobe |
| strobe | input | decision request, synchronous to clk |
| index[1:0] | output | closest template, held until the next strobe |
| valid | output | index is valid; cleared by a new strobe |
| no_winner | output | zero or two or more comparators were high |
| ready | output | bias settled after en or rst_n rose; strobes are taken only while it is high |

## Results

Figures from the whole `signoff run` of each configuration in .ci/run on a
clean clone of commit 3970a5a, worst over the corners tt (1.8 V, 27 C),
ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 105 C). The core (row
amplifiers and bias), the winner-take-all and the distance cell are
simulated from their layouts as Magic extracts them. The dividers and
comparators are simulated from their schematics with estimated wire loads.
Mismatch rows use 40 fixed-seed samples at each of the three corners. The
model rows compare the real-number model with those transistors at each
corner. The logic and flow rows run once, since RTL has no process corner
and the flow times its own slow and fast Liberty corners. signoff's own
table labels every row of signoff/durvek.toml as met on the schematic,
while the netlist of each run (cells.spice in its folder) holds the three
drawn blocks as extracted, so the source column here follows the netlist.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Correct vectors of eight (4% gap), ripple on | at least 8 | 8 | every corner | extracted core, cells, winner-take-all |
| Correct vectors of eight (4% gap), quiet supplies | at least 8 | 8 | every corner | extracted core, cells, winner-take-all |
| Strobe to valid, ripple on | at most 250 ns | 199.9 ns | ff_hot | extracted core, cells, winner-take-all |
| Row supply sensitivity, DC to 1 MHz | at most 2 uA/V | 0.82 uA/V | ss_cold, full distance | extracted core, cells, winner-take-all |
| Row gain error, 0 to 80% of IB | at most 2% | 0.11% | ff_hot | extracted core, cells, winner-take-all |
| Row 1% settling, both edges | at most 50 ns | 36.6 ns | ff_hot | extracted core, cells, winner-take-all |
| Row loop phase margin, 0 and 80% input | at least 60 deg | 72.5 deg | ff_hot, 80% | extracted core, cells, winner-take-all |
| Winner-take-all phase margin, 4 and 16 uA | at least 45 deg | 52.2 deg | ff_hot, 4 uA | extracted winner-take-all |
| Row output sigma at zero input, 40 samples at tt | at most 0.667% of IB | 0.29% of IB | tt | extracted core and winner-take-all |
| Supply current over an evaluation | at most 0.5 mA | 0.32 mA | tt | extracted core, cells, winner-take-all |
| Model against transistors on row output current | at most 3% of IB | 0.064% of IB | ss_cold | model against the extracted blocks |
| Vectors where model and transistors name different winners | at most 0 | 0 | every corner | model against the extracted blocks |
| 1.5% vectors right on the model (stretch) | at least 8 | 8 | every corner | model |
| Failed checks of the logic bench around the model | at most 0 | 0 of 2776 | once | RTL and model |
| Unknown outputs after reset in Icarus | at most 0 | 0 | once | RTL |
| Routing violations of the sequencer | at most 0 | 0 | once | routed layout |
| Worst slack, slow corner, 5% derate | at least 0 ns | 0.856 ns | ss, 100 C, 1.60 V | routed layout |
| Worst slack, fast corner, 5% derate | at least 0 ns | 0.135 ns | ff, -40 C, 1.95 V | routed layout |
| Cell offset, two rows of four, sigma (x = t, 40%, full difference) | at most 0.95% of IB | 0.77% of IB | ss_cold, 40% | extracted core, cells, winner-take-all |
| Row amplifier offset, two rows, sigma | at most 0.4% of IB | 0.40% of IB | ss_cold | extracted core, cells, winner-take-all |
| Winner-take-all offset with input mirror, sigma | at most 0.75% of IB | 1.01% of IB, not met | ff_hot | extracted winner-take-all |
| Comparator trip, sigma | at most 1.8% of IB | 1.17% of IB | ss_cold | schematic |
| Crowded vectors right in every mismatch sample | at least 4 of 4 | 3 of 4, not met | sample 20 at tt and ff_hot | extracted core, cells, winner-take-all |
| Row settling inside the shorter window | at most 40 ns | 36.6 ns | ff_hot | extracted core, cells, winner-take-all |
| Winner-take-all phase margin held 20% inside its limit | at least 54 deg | 52.2 deg, not met | ff_hot, 4 uA | extracted winner-take-all |
| Divider error 100 ns after a 0.6 V step | at most 1 mV | 0.36 mV | ss_cold | extracted core, cells, winner-take-all |
| Winner-take-all release to settled comparators | at most 40 ns | 44.4 ns, not met | ff_hot | extracted winner-take-all |
| Dead band, lead over three tied rows, 100 ns read | at most 2% of IB | 1.88% of IB | ff_hot | extracted winner-take-all |
| Dead band, 60 ns read (stretch) | at most 2.5% of IB | 2.56% of IB, not met | ff_hot | extracted winner-take-all |
| 1.5% vectors right on transistors, ripple on (stretch) | at least 8 | 8 | every corner | extracted core, cells, winner-take-all |
| Comparators high on a tie at 16 uA | at most 0 | 0 | every corner | extracted winner-take-all |
| Analog vdd current in standby | at most 2 uA | 1.54 uA | ff_hot | extracted core, cells, winner-take-all |
| Largest input pin current in standby | at most 0.1 uA | 0.0035 uA | tt | extracted core, cells, winner-take-all |
| Sequencer supply in standby, typical, slow and fast Liberty corners | at most 2 uA | 0.73, 0.64, 1.85 uA | ff, 100 C, 1.95 V | routed layout |
| en rising to ready | at most 2 us (goal 1 us) | 0.95 us (goal met) | every run | extracted core, cells, winner-take-all |
| Bias currents off their settled value when ready rises | at most 0.5% | 0.18% | ss_cold, worst of 12 runs | extracted core, cells, winner-take-all |
| Crowded vector right on the first strobe after ready | at least 1 of 1 a run | 1 of 1 | four vectors at every corner | extracted core, cells, winner-take-all |
| Strobe to valid, fast sequence, ripple on | at most 150 ns (goal 125) | 139.9 ns | tt and ff_hot | extracted core, cells, winner-take-all |
| Correct vectors of eight, fast sequence, ripple on | at least 8 | 8 | every corner | extracted core, cells, winner-take-all |
| Crowded vectors right in every mismatch sample, fast sequence | at least 4 of 4 | 3 of 4, not met | 3 samples at ff_hot, 1 at tt | extracted core, cells, winner-take-all |
| Row 1% settling goal | at most 30 ns | 36.6 ns, not met | ff_hot | extracted core, cells, winner-take-all |
| Row loop phase margin goal | at least 72 deg | 72.5 deg | ff_hot, 80% | extracted core, cells, winner-take-all |

signoff/core.toml, signoff/wta.toml and signoff/dcell.toml end SIGNOFF
PASS: zero DRC errors in KLayout and Magic, an LVS match, their locked row
on the extraction at the three corners, and their layout faults caught.
signoff/durvek.toml holds six rows in signoff/pending, each with its best
figure and its attempts. row_settling_goal, wta_release and
wta_loop_margin are tightened project goals whose locked rows are met. A
clamp on each comparator's x keeps its sink out of triode, whose gate
charge had kicked the shared vbn, and took row settling from 48.6 to
36.6 ns worst, so row_settling_window is met again; the rise edge, which
row 0's own step into vbn sets, keeps the 30 ns goal open
(doc/failures.rst). wta_offset, decision_mismatch and
decision_mismatch_fast fall short on the mismatch draw that the drawn
winner-take-all now gives: its standby pulls renumber its extracted
devices, so each fixed seed draws anew, and the winner-take-all's offset
sigma moved from 0.68 to 1.01% of IB with its matched devices unchanged.
decision_mismatch met 160 of 160 on the earlier draw and now misses one
crowded vector on sample 20 at tt and ff_hot, the sample with a 2.8%
winner-take-all offset; a 120 ns window decides it at tt but not at
ff_hot, where it ties (doc/mismatch_budget.rst).

The rows from the cell offset down are the project's own, from the
design review (doc/design_review.rst). The offset rows hold budgets of
0.95, 0.4 and 0.75% of IB for the cells, row amplifier and
winner-take-all, which add up to 1.28% in quadrature, under the 1.33% at
which the 4% gap lies at three sigma. Measured, the sum is 1.20, 1.31 and
1.16% at tt, ss_cold and ff_hot (doc/mismatch_budget.rst). Before the blocks were drawn, classify over 16
mismatch samples with ripple decided 128 of 128 vectors right
(doc/classify_mismatch.rst); that record and the crossing runs
(doc/crossings.rst) were not run again on the drawn blocks. The
behavioural model (model/durvek_model.sv) takes its parameters from block
simulations that the model bench makes at each corner from the extracted
blocks, and agrees with the transistors on every row output of the eight
4% vectors. The logic bench (tb/durvek_tb.sv) runs the sequencer's RTL
around the model, and the flow rows come from the kit's stock OpenROAD
flow on sky130hd (flow/run_flow.sh). doc/datasheet.md gathers the
figures and curves, and doc/model_records.rst holds the decision against
the distance gap and the yield under the mismatch budget, both run on the
model.

### Drawn blocks

| Block | Script | Area (LVS) | Picture |
|---|---|---|---|
| core, four row amplifiers, their bias and standby switches | layout/core.py | 35,467 um2 | doc/core_layout.png |
| winner-take-all with its four input mirrors | layout/wta.py | 19,101 um2 | doc/wta_layout.png |
| distance cell, one of the 16 | layout/dcell.py | 2,701 um2 (90.6 by 29.8 um) | doc/dcell_layout.png |

The cell stacks pair b under pair a, so that its out strip on metal4
crosses the cell's height only and the four cells of a row abut
vertically on one short bus. The array of 16 is not drawn.

### Planted faults

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| comparator_mirror_swapped | durvek.toml | comparator diode and copy widths swapped, trip near 3.2 uA | wta_tie |
| dcell_tail_b_gate_on_vbpc | durvek.toml | drawn cell's tail b on the cascode bias (layout/dcell.py) | model_row_error |
| sequencer_start_level | durvek.toml | evaluation started on the strobe level | logic_bench |
| sequencer_ready_early | durvek.toml | ready one count before the wake count | logic_bench |
| standby_iref_switch_polarity | durvek.toml | iref pull switch gated by awake instead of sleep (layout/core.py) | standby_current |
| core_unit_on_wrong_row | core.toml | a sink unit of row 1 drawn on the row 0 bus | LVS |
| row_amp_cap_shorted | core.toml | node A capacitor with both plates on node A, in the schematic | LVS |
| wta_m8_finger_on_wrong_cell | wta.toml | a finger of one cell's M8 drawn onto another cell's node | LVS |
| dcell_large_unit_on_wrong_pair | dcell.toml | pair b's last large finger on pair a's source | LVS |
| dcell_small_b_gate_on_x | dcell.toml | pair b's small device with its gate on x | LVS |

tests/faults/wta_input_cap_shorted.patch (one input MIM's top plate on
vss) is a listed miss and no [[fault]]: on the extraction it lowers the
winner-take-all's margin at 4 uA by 3 to 5 deg and slows release at
ss_cold by 11 ns, but no row that holds without it fails.

### Testbench times in the CI run

Summed run time of each testbench over its corners and samples, from the
file times of its run folders, in the run named above. The whole .ci/run
took 27.8 minutes on 8 cores (spec check of signoff/durvek.toml 20.7
minutes, its faults 5.2 minutes), under the specification's 30-minute
aim; the run of e72c5ea had taken 51.5. The bench clock now comes straight
from its source, the sequencer benches cap their step at 1 ns, the wake
count is 48 cycles, decision_mismatch runs at ngspice's default reltol
(doc/failures.rst), and the rows are listed longest runs first.

| Testbench | Runs | Minutes, summed |
|---|---|---|
| decision_mismatch | 3 corners x 40 samples, both sequences | 60.3 |
| wake | 3 corners x 4 crowded vectors | 23.5 |
| classify | 3 corners, ripple on and off | 16.2 |
| mismatch_cells | 3 corners x 3 distances x 40 samples | 12.4 |
| mismatch_wta | 3 corners x 40 samples | 10.3 |
| classify_1p5 | 3 corners, ripple on | 10.1 |
| classify_fast | 3 corners, ripple on | 7.0 |
| row_step | 3 corners | 3.6 |
| standby | 3 corners | 2.6 |

The model, logic and flow commands and the smaller benches are not in the
table.

## Building and running

The `signoff` command is a tool this project needs: it runs the benches at
every corner and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that
everything that failed is on the pending list in signoff/pending.

```
make                # sequencer for d_cosim, bench stimuli and the drawn blocks' GDS
make classify       # the whole classifier at the typical corner
make test           # the tests of the measurement scripts and vectors
make signoff        # signoff run on signoff/durvek.toml, every corner
                    # (signoff run signoff/core.toml, wta.toml, dcell.toml for the drawn blocks)
make layout         # GDS of the core, winner-take-all and distance cell, into build/gds
make logic          # the logic bench and reset test in Icarus
make flow           # the stock OpenROAD flow on the sequencer, into build/flow
```

`make model-params` runs the model bench at the three corners and rewrites
the parameter tables in model/params, which the logic bench and the
records use. `make model-records` runs the decision records on the model
and rewrites doc/model_records.rst. `make datasheet-table` and `make
datasheet-plots` rewrite the table and curves of doc/datasheet.md from a
signoff run folder (DATASHEET_RUN, build/signoff/durvek by default) and
the model bench's folder.

`make crossings` runs the short benches and classify at the crossing corners
and rewrites doc/crossings.rst; `make classify-mismatch` runs classify over
16 mismatch samples and rewrites doc/classify_mismatch.rst. Both are slow
and run by hand. `make layout-png` redraws the pictures of the three drawn
blocks in doc/ with layout/render.py.

`make dcell-law` sweeps the distance cell on a row of the core at the
three signoff corners and the five crossings and rewrites the law tables
in tests/cases; `make vectors` rebuilds the vector
sets from them. Both are slow and are run by hand; their outputs are
committed.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top level durvek_analog |
| benches/ | ngspice decks, and the stimuli written by scripts/make_stimuli.py |
| rtl/, tb/ | the sequencer, its d_cosim wrapper, its self-checking benches alone and around the model, and the reset test |
| model/ | real-number SystemVerilog model, its parameter bench and tables, and the drivers of the model runs |
| flow/ | config.mk, constraints and the script that runs the stock OpenROAD flow and reads back its timing |
| scripts/, tests/ | measurement scripts, vector and law generators, their tests; tests/cases holds the vectors and law tables, tests/faults the planted faults |
| layout/ | klayout.db scripts that draw the core, the winner-take-all and the distance cell, and their renderer |
| signoff/ | durvek.toml, and core.toml, wta.toml and dcell.toml for the drawn blocks, the locked limits, pending; crossings/ holds the crossing corners, outside CI |
| doc/ | datasheet and its curves, design review, design failures, mismatch budget, crossing runs, classification under mismatch, model records, pictures of the three layouts |
