row amplifier start-up from zero, then settling from 0 to 80 percent of ib and back

* supply ramps from zero, so the bias has to start on its own
vsupply vdd 0 pwl(0 0 20n {vdd})

* reference
iiref vdd iref 20u
riref vdd iref 10meg

xcore iref in0 in1 in2 in3 in0 in1 in2 in3 out0 out1 out2 out3 vbn vbp vbpc 0 vdd vdd vdd 0 core

* row bus route from the cell array to the core; the cells carry their own bus
cwire_in0 in0 0 20f
cwire_in1 in1 0 20f
cwire_in2 in2 0 20f
cwire_in3 in3 0 20f

* row 0 cells, tails off
vx xs 0 0.36
rx xs x 1k
cx x 0 1p
vt ts 0 0.36
rt ts t 1k
ct t 0 1p
xcell0 x t in0 vdd vbpc vdd 0 dcell
xcell1 x t in0 vdd vbpc vdd 0 dcell
xcell2 x t in0 vdd vbpc vdd 0 dcell
xcell3 x t in0 vdd vbpc vdd 0 dcell

* input step, 1 ns edges
iin vdd in0 pwl(0 0 1050n 0 1051n 16u 1250n 16u 1251n 0)
rin vdd in0 10meg

* winner-take-all and comparators as the row load
vprobe out0 win0 0
vreset resetsource 0 0
rreset resetsource reset 1k
creset reset 0 1p
xwta win0 out1 out2 out3 reset vc vc o0 o1 o2 o3 vbn 0 vdd 0 wta
xcmp0 o0 decision0 vbn 0 vdd 0 comparator
xcmp1 o1 decision1 vbn 0 vdd 0 comparator
xcmp2 o2 decision2 vbn 0 vdd 0 comparator
xcmp3 o3 decision3 vbn 0 vdd 0 comparator

.control
set num_threads=1
save i(vprobe) v(in0)
tran 0.05n 1450n 0 0.05n uic
let iout = -i(vprobe)

* final values
let low_start = -1
let high = -1
let low_end = -1
meas tran low_start avg iout from=1040n to=1050n
meas tran high avg iout from=1240n to=1250n
meas tran low_end avg iout from=1440n to=1450n
if low_start < 1u or high < 0 or low_end < 1u
  echo "row_step: final value missing"
  quit 1
end

* start-up, 1 percent of ib
let error_start = abs(iout - low_start)
let started = -1
meas tran started when error_start=0.2u fall=last from=0 to=1050n
if started < 0 or started > 900n
  echo "row_step: bias not settled before the step"
  quit 1
end

* 1 percent of the 16 uA step
let error_fall = abs(iout - high)
let error_rise = abs(iout - low_end)
let settled_fall = -1
let settled_rise = -1
meas tran settled_fall when error_fall=0.16u fall=last from=1050n to=1250n
meas tran settled_rise when error_rise=0.16u fall=last from=1250n to=1450n
if settled_fall < 0 or settled_rise < 0
  echo "row_step: settling point missing"
  quit 1
end
let startup = started * 1e9
let settle_fall = (settled_fall - 1050n) * 1e9
let settle_rise = (settled_rise - 1250n) * 1e9
let settle = settle_fall
if settle_rise > settle
  let settle = settle_rise
end
let step = (low_start - high) * 1e6
echo "startup_ns = $&startup"
echo "step_ua = $&step"
echo "settle_fall_ns = $&settle_fall"
echo "settle_rise_ns = $&settle_rise"
echo "settle_ns = $&settle"
quit 0
.endc

.end
