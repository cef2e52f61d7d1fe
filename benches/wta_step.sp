durvek winner-take-all reset release to settled comparators, ripple on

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

* reset, asserted at 5 ns and released at 45 ns
vreset_source reset_source 0 pwl(0 0 5n 0 6n {vdd} 45n {vdd} 46n 0)
rreset reset_source reset_pin 1k
creset reset_pin 0 1p

* rows step from an earlier vector (row 1 far ahead) to each case when reset rises
.subckt row_current node vss i_before=1u i_after=1u
irow node vss pwl(0 {i_before} 5n {i_before} 6n {i_after})
rrow node vss 10meg
.ends

.subckt wta_case reset_pin vbn vdd vss out0 out1 out2 out3 i0=1u i1=1u i2=1u i3=1u
xbuffer reset_pin vss vss vdd vdd reset sky130_fd_sc_hd__buf_4
xrow0 in0 vss row_current i_before=8u i_after={i0}
xrow1 in1 vss row_current i_before=16u i_after={i1}
xrow2 in2 vss row_current i_before=8u i_after={i2}
xrow3 in3 vss row_current i_before=8u i_after={i3}
xwta in0 in1 in2 in3 reset vc vc o0 o1 o2 o3 vbn vss vdd vss wta
xcomp0 o0 out0 vbn vss vdd vss comparator
xcomp1 o1 out1 vbn vss vdd vss comparator
xcomp2 o2 out2 vbn vss vdd vss comparator
xcomp3 o3 out3 vbn vss vdd vss comparator
xflop0 vss out0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xflop1 vss out1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xflop2 vss out2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xflop3 vss out3 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
.ends

* strongest winner on row 0, weakest on row 2, crowded on row 3
xstrong reset_pin vbn vdd vss sa0 sa1 sa2 sa3 wta_case i0=16u i1=15.2u i2=10u i3=6u
xweak reset_pin vbn vdd vss wa0 wa1 wa2 wa3 wta_case i0=4u i1=4u i2=4.8u i3=4u
xcrowd reset_pin vbn vdd vss ca0 ca1 ca2 ca3 wta_case i0=15.2u i1=15.2u i2=15.2u i3=16u

* two tied winners, which must leave every comparator low
xtie reset_pin vbn vdd vss ta0 ta1 ta2 ta3 wta_case i0=16u i1=16u i2=15.2u i3=15.2u

.control
set num_threads=1
save v(vdd) v(vss) v(xstrong.reset) sa0 sa1 sa2 sa3 wa0 wa1 wa2 wa3 ca0 ca1 ca2 ca3 ta0 ta1 ta2 ta3
tran 0.05n 200n 0 0.1n

let middle = 0.5*(v(vdd) + v(vss))
let reset_level = v(xstrong.reset) - middle
let release = -1
meas tran release when reset_level=0 fall=1
if release < 0
  echo "reset release not found"
  quit 1
end

let after = time gt release
let wrong_strong = (sa0 lt middle) or (sa1 gt middle) or (sa2 gt middle) or (sa3 gt middle)
let wrong_weak = (wa0 gt middle) or (wa1 gt middle) or (wa2 lt middle) or (wa3 gt middle)
let wrong_crowd = (ca0 gt middle) or (ca1 gt middle) or (ca2 gt middle) or (ca3 lt middle)
let last = length(time) - 1
let settle_strong = vecmax(time*(wrong_strong and after)) - release
let settle_weak = vecmax(time*(wrong_weak and after)) - release
let settle_crowd = vecmax(time*(wrong_crowd and after)) - release
let settle_strong_ns = settle_strong*1e9
let settle_weak_ns = settle_weak*1e9
let settle_crowd_ns = settle_crowd*1e9
if wrong_strong[last]
  let settle_strong_ns = 1000
end
if wrong_weak[last]
  let settle_weak_ns = 1000
end
if wrong_crowd[last]
  let settle_crowd_ns = 1000
end
echo "settle_strong_ns = $&settle_strong_ns"
echo "settle_weak_ns = $&settle_weak_ns"
echo "settle_crowd_ns = $&settle_crowd_ns"
let settle = settle_strong_ns
if settle_weak_ns > settle
  let settle = settle_weak_ns
end
if settle_crowd_ns > settle
  let settle = settle_crowd_ns
end
echo "settle_ns = $&settle"

* tied winners at the sampling edge, 100 ns after release
let sample = release + 100n
let tie_level = -100
meas tran tie_level find middle at=$&sample
let tie_high = 0
foreach output ta0 ta1 ta2 ta3
  let tie_output = -100
  meas tran tie_output find v($output) at=$&sample
  if tie_output < -99 or tie_level < -99
    echo "tied case not measured"
    quit 1
  end
  if tie_output > tie_level
    let tie_high = tie_high + 1
  end
end
echo "tie_high = $&tie_high"
quit
.endc
.end
