.subckt wta in0 in1 in2 in3 reset vc vcg o0 o1 o2 o3 vbn sleep vdd vss

* input diodes and copies
* 9 kOhm under each device divides its vt mismatch by about 2.7, and the wide poly
* keeps the resistor's own spread near 0.15%
xm7_0 in0 in0 s7_0 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xr7_0 vdd s7_0 vss sky130_fd_pr__res_high_po w=2.85 l=80
xm7_1 in1 in1 s7_1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xr7_1 vdd s7_1 vss sky130_fd_pr__res_high_po w=2.85 l=80
xm7_2 in2 in2 s7_2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xr7_2 vdd s7_2 vss sky130_fd_pr__res_high_po w=2.85 l=80
xm7_3 in3 in3 s7_3 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xr7_3 vdd s7_3 vss sky130_fd_pr__res_high_po w=2.85 l=80
xm8_0 n0 in0 s8_0 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xr8_0 vdd s8_0 vss sky130_fd_pr__res_high_po w=2.85 l=80
xm8_1 n1 in1 s8_1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xr8_1 vdd s8_1 vss sky130_fd_pr__res_high_po w=2.85 l=80
xm8_2 n2 in2 s8_2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xr8_2 vdd s8_2 vss sky130_fd_pr__res_high_po w=2.85 l=80
xm8_3 n3 in3 s8_3 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xr8_3 vdd s8_3 vss sky130_fd_pr__res_high_po w=2.85 l=80

* input node capacitors
* the extracted wiring already holds about 90 fF on each node, so 4 by 4 um is enough
* for the loop margin. A 3 by 3 um plate lost margin and raised the offset
xcin0 n0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcin1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcin2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcin3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* lazzaro cells
* t1 at w=40 in weak inversion over 5 kOhm. Its four gates are most of vc's load, so half
* the gate area lifts the loop margin by about 8 deg and lets the decision nodes carry less
* capacitance. It costs about 18% more offset and 25 mV of vc, which t2 at w=40 gives back:
* m8 keeps about 75 mV of vsd over vdsat at ss, -40 C and the ripple trough with 16.6 uA
xt1_0 n0 vcg s1_0 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1_0 s1_0 vss vss sky130_fd_pr__res_high_po w=2.85 l=44.7
xt1_1 n1 vcg s1_1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1_1 s1_1 vss vss sky130_fd_pr__res_high_po w=2.85 l=44.7
xt1_2 n2 vcg s1_2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1_2 s1_2 vss vss sky130_fd_pr__res_high_po w=2.85 l=44.7
xt1_3 n3 vcg s1_3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1_3 s1_3 vss vss sky130_fd_pr__res_high_po w=2.85 l=44.7
* t2 at w=40 so that n_k, and with it m8's headroom, stays where it was with t1 at w=80
xt2_0 o0 n0 vc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt2_1 o1 n1 vc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt2_2 o2 n2 vc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt2_3 o3 n3 vc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail
* 8/5 of the vbn unit's 5 uA, 8 uA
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

* standby pulls
* the star pulls every n_k low through the reset switches, which are held on in standby.
* vc is pulled as well, since a low vc under a high n_k would turn t2 on into the comparator
* standard vt for a leak well under the 8 uA tail at ff and 105 C
xsshared shared sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvc vc sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
