distance cell current over the divided input range, one cell on row 0 of the core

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

* pins through their dividers, as in the macro
vxpin xsource 0 0.9
rxpin xsource xpin 1k $ pin source impedance
xdividerx xpin x vdd 0 divider fanout=1
vtpin tsource 0 0.9
rtpin tsource tpin 1k
xdividert tpin t vdd 0 divider fanout=1

vprobe cellout in0 0
xcell x t cellout vbp vbpc vdd 0 dcell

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
save i(vprobe)

* both pins over 0.6 to 1.2 V
dc vxpin 0.6 1.2 0.02 vtpin 0.6 1.2 0.05
let icell = 1e6 * i(vprobe)
if length(icell) < 403
  echo "dcell_range: sweep incomplete"
  quit 1
end
let max_ua = vecmax(icell)
echo "max_ua = $&max_ua"

* law at a fixed common mode, x - t from 0 to full scale
foreach pct 0 25 50 75 100
  let xpin = 0.9 + 0.003 * $pct
  let tpin = 0.9 - 0.003 * $pct
  alter vxpin = $&xpin
  alter vtpin = $&tpin
  op
  * a failed op leaves the sweep's plot current, which the length test catches
  if length(i(vprobe)) <> 1
    echo "dcell_range: operating point missing at $pct%"
    quit 1
  end
  let law = 1e6 * i(vprobe)
  echo "law_{$pct}_ua = $&law"
  destroy
end
quit 0
.endc

.end
