.subckt comparator in out vbn sleep vdd vss

* current mirror against half the tail
* diode w/l 10 keeps t2 over 0.2 V of vds at ss and -40 C with 8 uA. Diode and copy are
* at l=1.5 for a trip spread under 1.44% of IB at ss and -40 C
xdiode in in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
* copy at 0.8 of the diode, trip near 4.5 uA at tt, so two tied winners (4 uA each) stay low
xmirror x in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 4/5 of the vbn unit, 4 uA
xsink x vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clamp, holds x near 0.2 V while the sink outruns the mirror, so the sink stays near
* saturation: in triode its gate charge followed x and kicked the shared vbn, which held
* the rows' 1% settling to 46 to 49 ns. Off at the trip point, where x is near mid-supply
xclamp vdd vbn x vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic level
xn1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 out xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp2 out xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* standby pull, holds the logic low while the sink is off
xsx x sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
