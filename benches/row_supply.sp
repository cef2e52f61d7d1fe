row output sensitivity to vdd, row 0 with its four cells

vsupply vdd 0 dc {vdd} ac 1

* reference
iiref vdd iref 20u
riref vdd iref 10meg

xcore iref in0 in1 in2 in3 in0 in1 in2 in3 out0 out1 out2 out3 vbn vbp vbpc 0 vdd vdd vdd 0 core

* row bus route from the cell array to the core; the cells carry their own bus
cwire_in0 in0 0 20f
cwire_in1 in1 0 20f
cwire_in2 in2 0 20f
cwire_in3 in3 0 20f

* cell inputs, x = t or full-scale difference
vx xs 0 {0.36 - 0.12 * distance}
rx xs x 1k
cx x 0 1p
vt ts 0 {0.36 + 0.12 * distance}
rt ts t 1k
ct t 0 1p
xcell0 x t in0 vbp vbpc vdd 0 dcell
xcell1 x t in0 vbp vbpc vdd 0 dcell
xcell2 x t in0 vbp vbpc vdd 0 dcell
xcell3 x t in0 vbp vbpc vdd 0 dcell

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
save i(vprobe)
op
let iout_dc = -1e6 * i(vprobe)
echo "iout_ua = $&iout_dc"
ac dec 20 1 1meg
let sensitivity = 1e6 * mag(i(vprobe))
let points = length(sensitivity)
if points < 100
  echo "row_supply: sweep incomplete"
  quit 1
end
let worst = vecmax(sensitivity)
echo "sensitivity_ua_per_v = $&worst"
quit 0
.endc

.end
