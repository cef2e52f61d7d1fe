durvek winner-take-all dead band, crowded rows, ripple on

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, 20 MHz ripple in antiphase
vsupply vdd 0 pulse({vdd-0.05} {vdd+0.05} 0 2n 2n 23n 50n)
vground vss 0 pulse(0.025 -0.025 0 2n 2n 23n 50n)

* reference diode for vbn
iref vdd vbn 20u
rref vdd vbn 10meg
xref0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reset released at 45 ns through the sequencer's buffer, asserted 40 ns before (the normal
* sequence) or 20 ns before (the fast one)
.param reset_rise=5n
vreset_source reset_source 0 pwl(0 0 {reset_rise} 0 {reset_rise+1n} {vdd} 45n {vdd} 46n 0)
rreset reset_source reset_pin 1k
creset reset_pin 0 1p

* row 3 leads the three others by the gap; rows step from an earlier vector when reset rises
.param gap=0.8u
xbuffer reset_pin vss vss vdd vdd reset sky130_fd_sc_hd__buf_4
irow0 in0 vss pwl(0 8u 5n 8u 6n {16u-gap})
irow1 in1 vss pwl(0 16u 5n 16u 6n {16u-gap})
irow2 in2 vss pwl(0 8u 5n 8u 6n {16u-gap})
irow3 in3 vss pwl(0 8u 5n 8u 6n 16u)
rrow0 in0 vss 10meg
rrow1 in1 vss 10meg
rrow2 in2 vss 10meg
rrow3 in3 vss 10meg

xwta in0 in1 in2 in3 reset vc vc o0 o1 o2 o3 vbn vss vdd vss wta
xcomp0 o0 out0 vbn vss vdd vss comparator
xcomp1 o1 out1 vbn vss vdd vss comparator
xcomp2 o2 out2 vbn vss vdd vss comparator
xcomp3 o3 out3 vbn vss vdd vss comparator
xflop0 vss out0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xflop1 vss out1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xflop2 vss out2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xflop3 vss out3 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(vdd) v(vss) v(reset) v(out0) v(out1) v(out2) v(out3)

* bisection on the gap for each read after release: 60 and 100 ns after a 40 ns reset, and
* 80 ns after the fast sequence's 20 ns reset. The search state is kept in the const plot,
* since each transient makes a new current plot
foreach window 60 100 80
  if $window = 80
    set rise = 25n
  else
    set rise = 5n
  end
  setplot const
  let low = 0.04u
  let high = 1.2u
  let step = 0
  while step < 7
    setplot const
    let gap = 0.5*(low + high)
    alterparam gap = $&gap
    alterparam reset_rise = $rise
    reset
    tran 0.05n 160n 0 0.2n

    let middle = 0.5*(v(vdd) + v(vss))
    let reset_level = v(reset) - middle
    let release = -1
    meas tran release when reset_level=0 fall=1
    if release < 0
      echo "wta_deadband: reset release not found"
      quit 1
    end
    let read = release + $window*1n
    let read_middle = -100
    meas tran read_middle find middle at=$&read
    if read_middle < -99
      echo "wta_deadband: supply not measured at the $window ns read"
      quit 1
    end

    * decided when row 3 alone is high at the read
    let decided = 1
    let output = 0
    while output < 4
      let level = -100
      meas tran level find v(out$&output) at=$&read
      if level < -99
        echo "wta_deadband: out$&output not measured"
        quit 1
      end
      if output = 3
        if level < read_middle
          let decided = 0
        end
      else
        if level > read_middle
          let decided = 0
        end
      end
      let output = output + 1
    end
    set decided = $&decided
    destroy
    setplot const
    if $decided = 1
      let high = gap
    else
      let low = gap
    end
    let step = step + 1
  end
  if low = 0.04u
    echo "wta_deadband: the narrowest gap tried, 0.2% of IB, already decides at $window ns"
    quit 1
  end
  if high = 1.2u
    echo "wta_deadband: no decision at $window ns with gaps up to 6% of IB"
    quit 1
  end
  let deadband_pct_ib = 100*high/20u
  if $window = 80
    echo "deadband_fast_pct_ib = $&deadband_pct_ib"
  else
    echo "deadband_{$window}ns_pct_ib = $&deadband_pct_ib"
  end
end
quit
.endc
.end
