divider_step: divided node error 100 ns after a 0.6 V pin step, x and t dividers with their real fan-out

* row-bus level of the corner, told apart by its supply
.param vbus = {vdd < 1.75 ? 0.55 : (vdd > 1.85 ? 0.36 : 0.45)}

vdd vdd 0 {vdd}
vss vss 0 0
vbus bus 0 {vbus}

* cell bias replica
ibias vbp vss 4u
rbias vbp vss 10meg
xreplica_tail replica vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica_cascode vbp vbpc replica vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
icascode vbpc vss 4u
rcascode vbpc vss 10meg
xcascode_diode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stepping pins, x first, then t
vx_source x_source vss pwl(0 0.6 100n 0.6 101n 1.2 600n 1.2 601n 0.6 1100n 0.6 1101n 0.6)
vt_source t_source vss pwl(0 0.6 1100n 0.6 1101n 1.2 1600n 1.2 1601n 0.6 2100n 0.6)
rx_pin x_source x_pin 1k
cx_pin x_pin vss 1p
rt_pin t_source t_pin 1k
ct_pin t_pin vss 1p

* static template pins
vt1_source t1_source vss 0.6
vt2_source t2_source vss 0.9
vt3_source t3_source vss 1.2
rt1_pin t1_source t1_pin 1k
ct1_pin t1_pin vss 1p
rt2_pin t2_source t2_pin 1k
ct2_pin t2_pin vss 1p
rt3_pin t3_source t3_pin 1k
ct3_pin t3_pin vss 1p

* dividers
xdivider_x x_pin x vss divider fanout=4
xdivider_t t_pin t vss divider fanout=1
xdivider_t1 t1_pin t1 vss divider fanout=1
xdivider_t2 t2_pin t2 vss divider fanout=1
xdivider_t3 t3_pin t3 vss divider fanout=1

* one column of cells on x, the stepping t on the first
xcell0 x t bus vbp vbpc vdd vss dcell
xcell1 x t1 bus vbp vbpc vdd vss dcell
xcell2 x t2 bus vbp vbpc vdd vss dcell
xcell3 x t3 bus vbp vbpc vdd vss dcell

.control
set num_threads=1
save x t
tran 0.2n 2100n

* settled values sit 490 ns after each edge
let missing = 0
let sentinel = 1e9
let x_rise = sentinel
let x_rise_end = sentinel
let x_fall = sentinel
let x_fall_end = sentinel
let t_rise = sentinel
let t_rise_end = sentinel
let t_fall = sentinel
let t_fall_end = sentinel
meas tran x_rise find v(x) at=201n
meas tran x_rise_end find v(x) at=591n
meas tran x_fall find v(x) at=701n
meas tran x_fall_end find v(x) at=1091n
meas tran t_rise find v(t) at=1201n
meas tran t_rise_end find v(t) at=1591n
meas tran t_fall find v(t) at=1701n
meas tran t_fall_end find v(t) at=2091n
let found = vector(8)
let found[0] = x_rise
let found[1] = x_rise_end
let found[2] = x_fall
let found[3] = x_fall_end
let found[4] = t_rise
let found[5] = t_rise_end
let found[6] = t_fall
let found[7] = t_fall_end
if maximum(found) >= 1e8
  echo "error: a settling measure is missing"
  let missing = 1
end

* each step must have moved its node by about 0.24 V
let swing_x = x_rise_end - x_fall_end
let swing_t = t_rise_end - t_fall_end
if missing = 0
  if abs(swing_x - 0.24) > 0.02 | abs(swing_t - 0.24) > 0.02
    echo "error: divided step is $&swing_x V on x and $&swing_t V on t"
    let missing = 1
  end
end

if missing = 0
  let errors = 1000*abs(vector(4))
  let errors[0] = 1000*abs(x_rise - x_rise_end)
  let errors[1] = 1000*abs(x_fall - x_fall_end)
  let errors[2] = 1000*abs(t_rise - t_rise_end)
  let errors[3] = 1000*abs(t_fall - t_fall_end)
  let error_mv = maximum(errors)
  echo "error_mv = $&error_mv"
else
  quit 1
end
.endc

.end
