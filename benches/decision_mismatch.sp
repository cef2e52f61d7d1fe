durvek decision on the four crowded 4% vectors, ripple on, one normal and one fast evaluation each

.include $ROOT/spice/durvek_analog.spice
.include $ROOT/benches/decision_mismatch_stimuli.spice

* supplies, 20 MHz ripple in antiphase
vsupply vdd 0 pulse({vdd-0.05} {vdd+0.05} 0 2n 2n 23n 50n)
vground vss 0 pulse(0.025 -0.025 0 2n 2n 23n 50n)

* reference current into the pin
iiref 0 iref 20u
riref iref 0 10meg

xdut vdd vss iref x0 x1 x2 x3
+ t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33
+ wta_reset vss vss win0 win1 win2 win3 durvek_analog

* capture flops as the comparator load
xflop0 vss win0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xflop1 vss win1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xflop2 vss win2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xflop3 vss win3 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1

* the transient at ngspice's default tolerance: against the project's reltol=1e-4, 40 samples at
* tt and 40 at ff_hot gave the same comparator levels on all 640 evaluations, decision times
* within 1.42 ns, and a third less time
.option reltol=1e-3

.control
set num_threads=1
save v(vdd) v(vss) v(win0) v(win1) v(win2) v(win3)
* steps of at most 2 ns: against a 1 ns cap they moved the decision times of tt sample 1 by at
* most 0.11 ns, in a run made without signoff's ngspice settings
tran 0.1n 1320n 0 2n

let middle_trace = 0.5*(v(vdd) + v(vss))
let correct = 0
let correct_fast = 0
let decision_ns = 0
let decision_fast_ns = 0
let evaluation = 0
while evaluation < evaluations
  set sample_name = sample$&evaluation
  set winner_name = winner$&evaluation
  set fast_name = fast$&evaluation
  set release_name = release$&evaluation
  let sample = $sample_name
  let release = $release_name
  let expected = $winner_name
  let short = $fast_name
  let middle = -100
  meas tran middle find middle_trace at=$&sample
  if middle < -99
    echo "decision_mismatch: supply not measured at evaluation $&evaluation"
    quit 1
  end
  let high = 0
  let right = 0
  let output = 0
  while output < 4
    let level = -100
    set output_name = win$&output
    meas tran level find v($output_name) at=$&sample
    if level < -99
      echo "decision_mismatch: win$&output not measured at evaluation $&evaluation"
      quit 1
    end
    if level > middle
      let high = high + 1
      if output = expected
        let right = 1
      end
    end
    let output = output + 1
  end
  * time from release to the expected winner's comparator crossing mid-supply
  set winner_output = win$&expected
  let decided = -1
  meas tran decided when v($winner_output)=$&middle rise=1 from=$&release
  let delay = 1e9 * (decided - release)
  if decided < 0
    let delay = 1000
  end
  if short = 1 and delay > decision_fast_ns
    let decision_fast_ns = delay
  end
  if short = 0 and delay > decision_ns
    let decision_ns = delay
  end
  if high = 1 and right = 1
    if short = 1
      let correct_fast = correct_fast + 1
    else
      let correct = correct + 1
    end
  end
  echo "evaluation $&evaluation: fast $&short, winner $&expected, comparators high $&high, winner high $&right, decided after $&delay ns"
  let evaluation = evaluation + 1
end
echo "correct = $&correct"
echo "correct_fast = $&correct_fast"
echo "decision_ns = $&decision_ns"
echo "decision_fast_ns = $&decision_fast_ns"
quit 0
.endc
.end
