.subckt row_amp in sense out vbn vbpk sleep vdd vss

* sink ib
* four units of 5 uA, 1.83 times the area of m6's unit at the same current, for the
* row-to-row offset
xm3a in vbn vss vss sky130_fd_pr__nfet_01v8 w=6.65 l=11 ad=1.93 as=1.93 pd=13.88 ps=13.88
xm3b in vbn vss vss sky130_fd_pr__nfet_01v8 w=6.65 l=11 ad=1.93 as=1.93 pd=13.88 ps=13.88
xm3c in vbn vss vss sky130_fd_pr__nfet_01v8 w=6.65 l=11 ad=1.93 as=1.93 pd=13.88 ps=13.88
xm3d in vbn vss vss sky130_fd_pr__nfet_01v8 w=6.65 l=11 ad=1.93 as=1.93 pd=13.88 ps=13.88

* regulating amplifier
* sets the row bus at vgs1, low for the cells and above the vdsat of m3
* w/l 80 in weak inversion holds the bus near 0.34 V at ff and 105 C, 0.14 V under the
* cell pair's source with both inputs at the low end, where w/l 4 left the small device no vsd
xm1 a sense vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* ik 4 uA, lvt and l=2 to stay saturated with node a near 1.3 V at ss
xm4 a vbpk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode into the winner-take-all
* wide for a low vdsat at 20 uA and a far bus pole at 4 uA
xm2 out a in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* dominant pole and lead zero
* 0.39 pF sets the crossover near 21 MHz at ff and 105 C. The 20 kOhm in series puts a zero
* near the crossover against the bus pole of m2 at 4 uA, and lets node a step by ik times rz
* on the rise edge, which 0.65 pF alone slewed for 37 ns
xca az vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrz a az vss sky130_fd_pr__res_high_po w=0.69 l=41.35

* standby pulls
* node a low keeps m2 off, and the bus low keeps m1 off
xsa a sleep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin in sleep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
