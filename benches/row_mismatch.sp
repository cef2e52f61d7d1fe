row output at zero input, for the spread over mismatch samples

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
let out = -i(vprobe)
if out < 1u
  echo "row_mismatch: row output missing"
  quit 1
end
let share = 100 * out / 20u
echo "out_pct_ib = $&share"
quit 0
.endc

.end
