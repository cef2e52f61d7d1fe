durvek comparator trip current

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* reference diode for vbn
iref vdd vbn 20u
rref vdd vbn 10meg
xref0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail share drawn from the input
iin in vss 0
rin in vss 10meg
xcomp in out vbn vss vdd vss comparator
xload out vss vss vdd vdd load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(out) v(vdd)
dc iin 2u 8u 0.005u
let level = v(out) - 0.5*v(vdd)
let trip = -1
meas dc trip when level=0 cross=1
if trip < 0
  echo "mismatch_comparator: no trip between 2 and 8 uA"
  quit 1
end
let trip_ua = trip*1e6
let trip_pct_ib = 100 * trip / 20u
echo "trip_ua = $&trip_ua"
echo "trip_pct_ib = $&trip_pct_ib"
quit 0
.endc

.end
