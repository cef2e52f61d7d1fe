durvek wake from a decayed bias, ready, and one crowded vector on the first strobe after it

.include $ROOT/spice/durvek_analog.spice
.include $ROOT/benches/wake_stimuli.spice
.include $ROOT/benches/durvek_fixture.spice

* supplies, 20 MHz ripple in antiphase
vsupply vdd 0 pulse({vdd-0.05} {vdd+0.05} 0 2n 2n 23n 50n)
vground vss 0 pulse(0.025 -0.025 0 2n 2n 23n 50n)

* bias probes
* each copies one bias line into an off-macro device of the size it feeds, so the
* lines carry no probe load; drains sit at the voltages the real devices see
bvbp probe_vbp 0 v=v(xdut.vbp)
bvbpc probe_vbpc 0 v=v(xdut.vbpc)
bvbn probe_vbn 0 v=v(xdut.vbn)
vtail_source probe_tail_drain vss 1.1
xtail probe_tail_source probe_vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=7.92 as=7.92 pd=49.32 ps=49.32
xcascode probe_tail_drain probe_vbpc probe_tail_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=3.12 as=3.12 pd=17.56 ps=17.56
vsink_drain probe_sink_drain vss 0.35
xsink probe_sink_drain probe_vbn vss vss sky130_fd_pr__nfet_01v8 w=6.65 l=11 ad=1.93 as=1.93 pd=13.88 ps=13.88
vwta_drain probe_wta_drain vss 0.4
xwta_tail probe_wta_drain probe_vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcomparator_drain probe_comparator_drain vss 0.9
xcomparator_sink probe_comparator_drain probe_vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(vdd) v(en) v(ready) v(strobe) v(valid) v(index0) v(index1) v(no_winner) i(vsupply)
+ i(vtail_source) i(vsink_drain) i(vwta_drain) i(vcomparator_drain)
* steps of at most 1 ns; the supply and clock edges set smaller ones where they fall
tran 0.1n $&stop_at 0 1n

let en_at = -1
let ready_at = -1
let valid_at = -1
meas tran en_at when v(en)=0.9 rise=1
meas tran ready_at when v(ready)=0.9 rise=1
meas tran valid_at when v(valid)=0.9 rise=1
if en_at < 0 or ready_at < en_at
  echo "wake: ready did not rise after en"
  quit 1
end
if ready_at > strobe_at
  echo "wake: the strobe came before ready"
  quit 1
end
if valid_at < strobe_at
  echo "wake: valid never rose after the strobe"
  quit 1
end

* supply energy from en to ready
let supply_power = -v(vdd) * i(vsupply)
meas tran wake_energy integ supply_power from=$&en_at to=$&ready_at
let wake_energy_pj = 1e12 * wake_energy

* Each reading is the mean over the ripple period that ends at its instant, because the
* ripple's edges put spikes of several % on the probes, and a point read a fraction of a ns
* into one moved by 0.5% between two runs of one deck. Settled values end one whole number
* of periods after ready, and four periods before that to show they no longer move. The
* decision in between kicks vbn by about 0.1%, which the drift figure bounds. The decayed
* level is read 10 ns before en, clear of the kick that the standby switches give as they
* open, and compared with 100 ns earlier.
let periods = floor((stop_at - 2n - ready_at) / 50n)
let settled_at = ready_at + periods * 50n
let earlier_at = settled_at - 200n
let quiet_at = en_at - 10n
let quiet_earlier_at = en_at - 110n
let settled_from = settled_at - 50n
let earlier_from = earlier_at - 50n
let ready_from = ready_at - 50n
let quiet_from = quiet_at - 50n
let quiet_earlier_from = quiet_earlier_at - 50n
let bias_error_pct = 0
let drift_pct = 0
let decayed_pct = 0
foreach probe vtail_source vsink_drain vwta_drain vcomparator_drain
  meas tran at_quiet avg i($probe) from=$&quiet_from to=$&quiet_at
  meas tran at_quiet_earlier avg i($probe) from=$&quiet_earlier_from to=$&quiet_earlier_at
  meas tran at_ready avg i($probe) from=$&ready_from to=$&ready_at
  meas tran at_earlier avg i($probe) from=$&earlier_from to=$&earlier_at
  meas tran at_settled avg i($probe) from=$&settled_from to=$&settled_at
  let error = 100 * abs(at_ready / at_settled - 1)
  let drift = 100 * abs(at_earlier / at_settled - 1)
  let decayed = 100 * abs((at_quiet - at_quiet_earlier) / at_settled)
  let standby_level = 100 * abs(at_quiet / at_settled)
  echo "probe $probe: settled $&at_settled A, $&error % at ready, drift $&drift %, $&standby_level % before en, moving $&decayed %"
  if error > bias_error_pct
    let bias_error_pct = error
  end
  if drift > drift_pct
    let drift_pct = drift
  end
  if decayed > decayed_pct
    let decayed_pct = decayed
  end
end
if decayed_pct > 0.05
  echo "wake: the bias had not decayed when en rose"
  quit 1
end
if drift_pct > 0.25
  echo "wake: the bias still moves at the end of the run"
  quit 1
end

* the decision
let sample_at = valid_at + 2n
meas tran index0_level find v(index0) at=$&sample_at
meas tran index1_level find v(index1) at=$&sample_at
meas tran no_winner_level find v(no_winner) at=$&sample_at
let chosen = (index0_level gt 0.9) + 2 * (index1_level gt 0.9)
let correct = 0
if no_winner_level < 0.9 and chosen = expected
  let correct = 1
end
let wake_to_ready_ns = 1e9 * (ready_at - en_at)
let strobe_to_valid_ns = 1e9 * (valid_at - strobe_at)
echo "expected $&expected, index $&chosen, no_winner level $&no_winner_level"
echo "wake_to_ready_ns = $&wake_to_ready_ns"
echo "bias_error_pct = $&bias_error_pct"
echo "drift_pct = $&drift_pct"
echo "wake_energy_pj = $&wake_energy_pj"
echo "strobe_to_valid_ns = $&strobe_to_valid_ns"
echo "correct = $&correct"
quit 0
.endc
.end
