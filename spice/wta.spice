.subckt wta in0 in1 in2 in3 reset vc vcg o0 o1 o2 o3 vbn vdd vss

* input diodes and copies
* w/l 40 keeps vsg near 0.76 V at 16 uA at ss and -40 C, the row's headroom
xm7_0 in0 in0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm7_1 in1 in1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm7_2 in2 in2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm7_3 in3 in3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* l=1 copy, 0.4 V vsd left at 1.635 V with the winner node at 1.23 V
xm8_0 n0 in0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm8_1 n1 in1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm8_2 n2 in2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm8_3 n3 in3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input node capacitors
* 0.29 pF sets the loop crossover below the vc pole (58 deg or more) and still lets
* a 0.8 uA gap split the nodes by 60 mV within 40 ns
xcin0 n0 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcin1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcin2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcin3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* lazzaro cells
* t1 w/l 40 puts vc near 0.58 V at 16 uA; l=0.5 keeps the gate load on vc small
* while giving enough output resistance to pull losers about 0.1 V down
xt1_0 n0 vcg vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1_1 n1 vcg vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1_2 n2 vcg vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1_3 n3 vcg vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* t2 wide for weak inversion at 8 uA, the most gm per tail current
xt2_0 o0 n0 vc vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt2_1 o1 n1 vc vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt2_2 o2 n2 vc vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt2_3 o3 n3 vc vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail
* 8/5 of the vbn unit (w=5 l=8 at 5 uA), 8 uA
xtail vc vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset switches
* one gate per node into a common star, so release injection is common mode
xsn0 n0 reset shared vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1 n1 reset shared vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 n2 reset shared vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn3 n3 reset shared vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pmos half carries the switch near 1.2 V, where the nmos has little overdrive
xsp0 n0 resetb shared vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 n1 resetb shared vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 n2 resetb shared vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp3 n3 resetb shared vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn resetb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xinvp resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire loads
cwire_vc vc vss 10f
cwire_shared shared vss 5f
cwire_resetb resetb vss 3f
.ends
