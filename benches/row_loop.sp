row amplifier loop gain, opened between the row bus and the gate of m1

vsupply vdd 0 {vdd}

* reference
iiref vdd iref 20u
riref vdd iref 10meg

* row 0 opened at sense0, the others closed
xcore iref in0 in1 in2 in3 sense0 in1 in2 in3 out0 out1 out2 out3 vbn vbp vbpc 0 vdd vdd vdd 0 core

* row bus route from the cell array to the core; the cells carry their own bus
cwire_in0 in0 0 20f
cwire_in1 in1 0 20f
cwire_in2 in2 0 20f
cwire_in3 in3 0 20f

* tian probe, driven side on the bus
vinject in0 sense0 dc 0 ac 1
iinject 0 in0 dc 0 ac 0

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

* row input, share of ib
iin vdd in0 {iin_pct * 0.2u}
rin vdd in0 10meg

* winner-take-all and comparators as the row load
vreset resetsource 0 0
rreset resetsource reset 1k
creset reset 0 1p
xwta out0 out1 out2 out3 reset vc vc o0 o1 o2 o3 vbn 0 vdd 0 wta
xcmp0 o0 decision0 vbn 0 vdd 0 comparator
xcmp1 o1 decision1 vbn 0 vdd 0 comparator
xcmp2 o2 decision2 vbn 0 vdd 0 comparator
xcmp3 o3 decision3 vbn 0 vdd 0 comparator

.control
set num_threads=1
save in0 sense0 i(vinject)

* voltage, then current injection
ac dec 40 1 10g
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1 10g

let ip11 = ac1.i(vinject)
let ip12 = ac2.i(vinject)
let vprb1 = ac1.v(in0)
let vprb2 = ac2.v(in0)
let loop = 1/(1/(2*(ip11*vprb2-vprb1*ip12)+vprb1+ip12)-1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
if dc_gain_db < 0
  echo "row_loop: loop gain below unity at dc"
  quit 1
end

let crossing = -1
meas ac crossing when loop_db=0 fall=1
if crossing < 0
  echo "row_loop: no unity crossing"
  quit 1
end
let phase = -1000
meas ac phase find loop_deg at=crossing
if phase < -999
  echo "row_loop: phase missing"
  quit 1
end
let margin = 180 + phase
let crossing_mhz = crossing / 1e6
echo "dc_gain_db = $&dc_gain_db"
echo "crossing_mhz = $&crossing_mhz"
echo "phase_margin_deg = $&margin"
quit 0
.endc

.end
