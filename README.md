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
the index.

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
| strobe | input | decision request, synchronous to clk |
| index[1:0] | output | closest template, held until the next strobe |
| valid | output | index is valid; cleared by a new strobe |
| no_winner | output | zero or two or more comparators were high |

## Results

Figures from the whole `signoff run` of signoff/durvek.toml and
signoff/core.toml in continuous integration, worst over the corners tt
(1.8 V, 27 C), ss_cold (1.71 V, -40 C) and ff_hot (1.89 V, 105 C). The core
(row amplifiers and bias) is simulated from its layout as Magic extracts
it. Every other block is simulated from its schematic with estimated wire
loads, and mismatch rows use 40 fixed-seed samples at tt. The model rows
compare the real-number model with those transistors at each corner. The
logic and flow rows run once, since RTL has no process corner and the
flow times its own slow and fast Liberty corners. signoff's own table
labels every row of signoff/durvek.toml as met on the schematic; the
netlist of each run (cells.spice in its folder) shows the core as Magic
extracts it, so the source column here follows the netlist.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Correct vectors of eight (4% gap), ripple on | at least 8 | 8 | every corner | extracted core |
| Correct vectors of eight (4% gap), quiet supplies | at least 8 | 8 | every corner | extracted core |
| Strobe to valid, ripple on | at most 250 ns | 200.2 ns | ss_cold | extracted core |
| Row supply sensitivity, DC to 1 MHz | at most 2 uA/V | 0.33 uA/V | ss_cold, full distance | extracted core |
| Row gain error, 0 to 80% of IB | at most 2% | 0.11% | ff_hot | extracted core |
| Row 1% settling, both edges | at most 50 ns | 38.7 ns | ss_cold | extracted core |
| Row loop phase margin, 0 and 80% input | at least 60 deg | 67.6 deg | ff_hot, 80% | extracted core |
| Winner-take-all phase margin, 4 and 16 uA | at least 45 deg | 58.1 deg | ff_hot, 4 uA | schematic |
| Row output sigma at zero input, 40 samples | at most 0.667% of IB | 0.29% of IB | tt | extracted core |
| Supply current over an evaluation | at most 0.5 mA | 0.28 mA | tt | extracted core |
| Divider error 100 ns after a 0.6 V step | at most 1 mV | 0.020 mV | ff_hot | extracted core |
| Winner-take-all release to settled comparators | at most 100 ns | 37.5 ns | ff_hot | schematic |
| Comparators high on a tie at 16 uA | at most 0 | 0 | every corner | schematic |
| Cell offset, two rows of four, sigma | at most 1.2% of IB | 0.90% of IB | tt, full difference | extracted core |
| Winner-take-all offset with input mirror, sigma | at most 1.5% of IB | 1.12% of IB | tt | schematic |
| Comparator trip, sigma | at most 1.8% of IB | 1.42% of IB | tt | schematic |
| Crowded vectors right in every mismatch sample | at least 4 of 4 | 4 of 4 | tt, every one of 40 samples | extracted core |
| Model against transistors on row output current | at most 3% of IB | 0.043% of IB | ff_hot | model against extracted core |
| Vectors where model and transistors name different winners | at most 0 | 0 | every corner | model against extracted core |
| 1.5% vectors right on the model (stretch) | at least 8 | 8 | every corner | model |
| Failed checks of the logic bench around the model | at most 0 | 0 of 572 | once | RTL and model |
| Unknown outputs after reset in Icarus | at most 0 | 0 | once | RTL |
| Routing violations of the sequencer | at most 0 | 0 | once | routed layout |
| Worst slack, slow corner, 5% derate | at least 0 ns | 0.878 ns (hold) | ss, 100 C, 1.60 V | routed layout |
| Worst slack, fast corner, 5% derate | at least 0 ns | 0.149 ns (hold) | ff, -40 C, 1.95 V | routed layout |

Both configurations end SIGNOFF PASS, and signoff/pending is empty. The
core's own configuration (signoff/core.toml) has zero
DRC errors in KLayout and Magic, an LVS match, and
core_row_supply_sensitivity at most 0.33 uA/V on the extraction. The rows
from divider error down are the project's own, from the design review
(doc/design_review.rst). The three offset rows guard the mismatch budget
(doc/mismatch_budget.rst) against regression, and decision_mismatch holds
the decision of four crowded vectors through the whole analog path in
every one of 40 mismatch samples. Over 16 mismatch samples with ripple,
classify decided 128 of 128 vectors right (doc/classify_mismatch.rst).
The runs at the crossings of the supply, temperature and process ranges
are in doc/crossings.rst, where every row is met. The behavioural model (model/durvek_model.sv) takes its parameters from
block simulations that the model bench makes at each corner, and agrees
with the transistors on every row output of the eight 4% vectors. The
logic bench (tb/durvek_tb.sv) runs the sequencer's RTL around the model,
and the flow row comes from the kit's stock OpenROAD flow on sky130hd
(flow/run_flow.sh). doc/datasheet.md gathers the figures and curves, and
doc/model_records.rst holds the decision against the distance gap and the
yield under the mismatch budget, both run on the model.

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
