row amplifier dc transfer, row 0 with its four cells

vsupply vdd 0 {vdd}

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

* input current
iin vdd feed 0
vfeed feed in0 0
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
save i(vprobe) i(vfeed) v(in0)
dc iin 0 16u 1u
let iout = -i(vprobe)
let iinput = i(vfeed)
let points = length(iout)
if points < 17
  echo "row_dc: sweep incomplete"
  quit 1
end
let worst = 0
let k = 0
while k < points - 1
  let slope = -(iout[k+1] - iout[k]) / (iinput[k+1] - iinput[k])
  let deviation = abs(slope - 1)
  if deviation > worst
    let worst = deviation
  end
  let k = k + 1
end
let gain_error = 100 * worst
let iout_zero = 1e6 * iout[0]
let vbus = v(in0)[0]
echo "iout_zero_ua = $&iout_zero"
echo "vbus_v = $&vbus"
echo "gain_error_pct = $&gain_error"
quit 0
.endc

.end
