durvek cell and row amplifier offsets, rows 0 and 1 with equal inputs

vsupply vdd 0 {vdd}

* reference
iiref vdd iref 20u
riref vdd iref 10meg

xcore iref in0 in1 in2 in3 in0 in1 in2 in3 out0 out1 out2 out3 vbn vbp vbpc 0 vdd vdd vdd 0 core

* cell inputs, x = t or {distance} of the full-scale difference
vx xs 0 {0.36 - 0.12 * distance}
rx xs x 1k
cx x 0 1p
vt ts 0 {0.36 + 0.12 * distance}
rt ts t 1k
ct t 0 1p

* four cells a row on rows 0 and 1, each row's sum through a probe
xcell00 x t cells0 vbp vbpc vdd 0 dcell
xcell01 x t cells0 vbp vbpc vdd 0 dcell
xcell02 x t cells0 vbp vbpc vdd 0 dcell
xcell03 x t cells0 vbp vbpc vdd 0 dcell
xcell10 x t cells1 vbp vbpc vdd 0 dcell
xcell11 x t cells1 vbp vbpc vdd 0 dcell
xcell12 x t cells1 vbp vbpc vdd 0 dcell
xcell13 x t cells1 vbp vbpc vdd 0 dcell
vcells0 cells0 in0 0
vcells1 cells1 in1 0

* winner-take-all and comparators as the row load
vout0 out0 win0 0
vout1 out1 win1 0
vreset resetsource 0 0
rreset resetsource reset 1k
creset reset 0 1p
xwta win0 win1 out2 out3 reset vc vc o0 o1 o2 o3 vbn 0 vdd 0 wta
xcmp0 o0 decision0 vbn 0 vdd 0 comparator
xcmp1 o1 decision1 vbn 0 vdd 0 comparator
xcmp2 o2 decision2 vbn 0 vdd 0 comparator
xcmp3 o3 decision3 vbn 0 vdd 0 comparator

.control
set num_threads=1
save i(vcells0) i(vcells1) i(vout0) i(vout1)
op
let cells0 = i(vcells0)
let cells1 = i(vcells1)
let out0 = -i(vout0)
let out1 = -i(vout1)
if out0 < 1u or out1 < 1u or cells0 < 1u or cells1 < 1u
  echo "mismatch_cells: row or cell current missing"
  quit 1
end

* row output is ib less the cells, so the amplifier's own part is the sum
let cells_pct_ib = 100 * (cells0 - cells1) / 20u
let row_amp_pct_ib = 100 * ((out0 - out1) + (cells0 - cells1)) / 20u
let row_pct_ib = 100 * (out0 - out1) / 20u
let cells_ua = 1e6 * cells0
echo "cells_ua = $&cells_ua"
echo "cells_pct_ib = $&cells_pct_ib"
echo "row_amp_pct_ib = $&row_amp_pct_ib"
echo "row_pct_ib = $&row_pct_ib"
quit 0
.endc

.end
