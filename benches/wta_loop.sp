durvek winner-take-all loop gain, loop opened between vc and vcg

vsupply vdd 0 {vdd}
vground vss 0 0

* reference diode for vbn
iref vdd vbn 20u
rref vdd vbn 10meg
xref0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xref3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* row currents, runner-up 0.8 uA below the winner
iin0 in0 vss {iwin_ua*1u}
iin1 in1 vss {(iwin_ua-0.8)*1u}
iin2 in2 vss {(iwin_ua-1.6)*1u}
iin3 in3 vss {(iwin_ua-2.4)*1u}
rin0 in0 vss 10meg
rin1 in1 vss 10meg
rin2 in2 vss 10meg
rin3 in3 vss 10meg

xwta in0 in1 in2 in3 vss vc vcg o0 o1 o2 o3 vbn vss vdd vss wta
xcomp0 o0 out0 vbn vss vdd vss comparator
xcomp1 o1 out1 vbn vss vdd vss comparator
xcomp2 o2 out2 vbn vss vdd vss comparator
xcomp3 o3 out3 vbn vss vdd vss comparator

* tian probe, voltage then current injection
vprobe vcg vc dc 0 ac 1
iprobe 0 vc dc 0 ac 0

.control
set num_threads=1
save v(vc) v(vcg) i(vprobe)
ac dec 40 10k 10g
let tv = -v(vc)/v(vcg)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10k 10g
let ti = (1 + i(vprobe))/(-i(vprobe))
let loop = 1/(1/(1 + ac1.tv) + 1/(1 + ti)) - 1
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let dc_db = loop_db[0]
print dc_db
let fc = -1
let phase_c = 1000
meas ac fc when loop_db=0 fall=1
meas ac phase_c find loop_phase at=fc
if fc < 0
  echo "loop crossover not found"
  quit 1
end
if phase_c > 999
  echo "loop phase not found"
  quit 1
end
let pm = 180 + phase_c
let fc_mhz = fc/1e6
echo "crossover_mhz = $&fc_mhz"
echo "phase_margin_deg = $&pm"
quit
.endc
.end
