.subckt row_amp in sense out vbn vbpk sleep vdd vss

* sink ib
* four copies of the bias unit m6 (5 uA each), long channel for matching area
xm3a in vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3b in vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3c in vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3d in vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* dominant pole
* about 0.65 pF, which puts the crossover near 3.2 times under gm2/C_bus with m2 at 4 uA
* node a then slews at ik/Ca, near 6.5 mV/ns, which the rise edge still covers inside the fall's tail
xca a vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* standby pulls
* node a low keeps m2 off, and the bus low keeps m1 off
xsa a sleep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin in sleep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
