durvek winner-take-all offset, rows 0 and 1 balanced near 16 uA

vsupply vdd 0 {vdd}
vground vss 0 0

* reference diode for vbn
iref vdd vbn 20u
rref vdd vbn 10meg
xref0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* rows 0 and 1 split by the swept difference, rows 2 and 3 well behind
vdelta delta 0 0
bin0 in0 vss i = 16u + 0.5*v(delta)*1e-6
bin1 in1 vss i = 16u - 0.5*v(delta)*1e-6
iin2 in2 vss 12u
iin3 in3 vss 12u
rin0 in0 vss 10meg
rin1 in1 vss 10meg
rin2 in2 vss 10meg
rin3 in3 vss 10meg

* reset released
vreset resetsource vss 0
rreset resetsource reset 1k
creset reset vss 1p

xwta in0 in1 in2 in3 reset vc vc o0 o1 o2 o3 vbn vss vdd vss wta
vo0 o0 c0 0
vo1 o1 c1 0
xcomp0 c0 out0 vbn vss vdd vss comparator
xcomp1 c1 out1 vbn vss vdd vss comparator
xcomp2 o2 out2 vbn vss vdd vss comparator
xcomp3 o3 out3 vbn vss vdd vss comparator

.control
set num_threads=1
save i(vo0) i(vo1) v(delta)
* the balance is smooth across a 0.05 uA step, so the crossing interpolates to well
* under 0.01 uA; a finer sweep costs minutes over 40 samples and gives the same figure
dc vdelta -2 2 0.05
let balance = i(vo0) - i(vo1)
let crossing = -100
meas dc crossing when balance=0 cross=1
if crossing < -99
  echo "mismatch_wta: no balance point within 2 uA"
  quit 1
end
let offset_pct_ib = 100 * crossing * 1e-6 / 20u
echo "offset_pct_ib = $&offset_pct_ib"
quit 0
.endc

.end
