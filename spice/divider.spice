.subckt divider in out awake vss fanout=4

* bottom capacitor per fan-out
* the x gate load of one dcell moves from 11 to 122 fF with x - t and corner, so 56 fF is taken as its mean
* the 12 ns time constant clears what the compensation leaves
.param cgate = 56f
.param ctop = {2f*10.15*10.15}
.param cwire = {3f + 6f*fanout}
.param cpoly = 4f
.param cbottom = {1.5*ctop - fanout*cgate - cwire - cpoly}
.param wbottom = {cbottom/(2f*10.15) - 0.15}

* 3 + 2 units of 20 kOhm, 0.4 of the pin at most 12 uA
xtop0 in mid0 vss sky130_fd_pr__res_high_po w=0.69 l=41.35 $ unit 20 kOhm, same unit throughout so the ratio tracks
xtop1 mid0 mid1 vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xtop2 mid1 out vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xbottom0 out mid2 vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xbottom1 mid2 foot vss sky130_fd_pr__res_high_po w=0.69 l=41.35

* standby switch
* about 0.2 kOhm, which moves the ratio by 0.3% alike in every divider. Its 2 mV vt spread
* changes the switch by 0.2%, a few uV on the divided node
xfoot foot awake vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensation, r_top c_top = r_bottom (c_bottom + gates + wire)
xctop in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, time constant 24 kOhm x 0.5 pF = 12 ns
xcbottom out vss sky130_fd_pr__cap_mim_m3_1 w={wbottom} l=10 $ 1.5 ctop less the load, 54 fF at fan-out 4, 240 fF at 1
cwire_out out vss {cwire}

.ends
