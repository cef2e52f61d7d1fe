divider_step: divided node error 100 ns after a 0.6 V pin step, x and t dividers with their real fan-out

vdd vdd 0 {vdd}
vss vss 0 0

* reference
iiref vdd iref 20u
riref vdd iref 10meg

* row amplifiers hold the row buses and the bias feeds the cell tails, so the cells sit at the corner's own bus level
xcore iref row0 row1 row2 row3 row0 row1 row2 row3 out0 out1 out2 out3 vbn vbp vbpc vss vdd vdd vdd vss core

* row bus route from the cell array to the core; the cells carry their own bus
cwire_row0 row0 vss 20f
cwire_row1 row1 vss 20f
cwire_row2 row2 vss 20f
cwire_row3 row3 vss 20f

* winner-take-all and comparators as the row load
vreset resetsource vss 0
rreset resetsource reset 1k
creset reset vss 1p
xwta out0 out1 out2 out3 reset vc vc o0 o1 o2 o3 vbn vss vdd vss wta
xcmp0 o0 decision0 vbn vss vdd vss comparator
xcmp1 o1 decision1 vbn vss vdd vss comparator
xcmp2 o2 decision2 vbn vss vdd vss comparator
xcmp3 o3 decision3 vbn vss vdd vss comparator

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
xdivider_x x_pin x vdd vss divider fanout=4
xdivider_t t_pin t vdd vss divider fanout=1
xdivider_t1 t1_pin t1 vdd vss divider fanout=1
xdivider_t2 t2_pin t2 vdd vss divider fanout=1
xdivider_t3 t3_pin t3 vdd vss divider fanout=1

* one column of cells on x, one a row as in the array, the stepping t on row 0
xcell0 x t row0 vbp vbpc vdd vss dcell
xcell1 x t1 row1 vbp vbpc vdd vss dcell
xcell2 x t2 row2 vbp vbpc vdd vss dcell
xcell3 x t3 row3 vbp vbpc vdd vss dcell

.control
set num_threads=1
save x t row0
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
  let bus_v = -1
  meas tran bus_v avg v(row0) from=1000n to=1100n
  if bus_v < 0.1
    echo "error: row bus is not held"
    quit 1
  end
  echo "bus_v = $&bus_v"
else
  quit 1
end
.endc

.end
