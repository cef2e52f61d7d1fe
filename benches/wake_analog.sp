durvek wake, bias currents after sleep falls from a decayed bias

.param wake_at=20n
* boost from the third to the 23rd 20 ns cycle after en
.param boost_ns=400
.param boost_at=60n

vsupply vdd 0 {vdd}
vground vss 0 0

* reference current into the pin
iiref 0 iref 20u
riref iref 0 10meg

* vector crowded0 of the 4% set
vsrc_x0 src_x0 0 0.600
rsrc_x0 src_x0 x0 1k
csrc_x0 x0 0 1p
vsrc_x1 src_x1 0 0.768
rsrc_x1 src_x1 x1 1k
csrc_x1 x1 0 1p
vsrc_x2 src_x2 0 0.757
rsrc_x2 src_x2 x2 1k
csrc_x2 x2 0 1p
vsrc_x3 src_x3 0 0.877
rsrc_x3 src_x3 x3 1k
csrc_x3 x3 0 1p
vsrc_t00 src_t00 0 1.048
rsrc_t00 src_t00 t00 1k
csrc_t00 t00 0 1p
vsrc_t01 src_t01 0 0.708
rsrc_t01 src_t01 t01 1k
csrc_t01 t01 0 1p
vsrc_t02 src_t02 0 0.633
rsrc_t02 src_t02 t02 1k
csrc_t02 t02 0 1p
vsrc_t03 src_t03 0 0.616
rsrc_t03 src_t03 t03 1k
csrc_t03 t03 0 1p
vsrc_t10 src_t10 0 1.172
rsrc_t10 src_t10 t10 1k
csrc_t10 t10 0 1p
vsrc_t11 src_t11 0 0.858
rsrc_t11 src_t11 t11 1k
csrc_t11 t11 0 1p
vsrc_t12 src_t12 0 0.903
rsrc_t12 src_t12 t12 1k
csrc_t12 t12 0 1p
vsrc_t13 src_t13 0 1.200
rsrc_t13 src_t13 t13 1k
csrc_t13 t13 0 1p
vsrc_t20 src_t20 0 1.122
rsrc_t20 src_t20 t20 1k
csrc_t20 t20 0 1p
vsrc_t21 src_t21 0 0.848
rsrc_t21 src_t21 t21 1k
csrc_t21 t21 0 1p
vsrc_t22 src_t22 0 0.986
rsrc_t22 src_t22 t22 1k
csrc_t22 t22 0 1p
vsrc_t23 src_t23 0 1.200
rsrc_t23 src_t23 t23 1k
csrc_t23 t23 0 1p
vsrc_t30 src_t30 0 1.144
rsrc_t30 src_t30 t30 1k
csrc_t30 t30 0 1p
vsrc_t31 src_t31 0 0.912
rsrc_t31 src_t31 t31 1k
csrc_t31 t31 0 1p
vsrc_t32 src_t32 0 0.945
rsrc_t32 src_t32 t32 1k
csrc_t32 t32 0 1p
vsrc_t33 src_t33 0 1.179
rsrc_t33 src_t33 t33 1k
csrc_t33 t33 0 1p

* logic lines as the sequencer drives them, 0.3 ns edges
vsleep sleep 0 pwl(0 {vdd} {wake_at} {vdd} {wake_at+0.3n} 0)
vboost boost 0 pwl(0 0 {wake_at+boost_at} 0 {wake_at+boost_at+0.3n} {vdd} {wake_at+boost_at+boost_ns*1n} {vdd} {wake_at+boost_at+boost_ns*1n+0.3n} 0)
vreset wta_reset 0 {vdd}

* the analog part as in durvek_analog, flat so that the probes reach the bias lines
* input dividers, an x pin feeds a column of four cells
xdivx0 x0 xd0 awake_div vss divider fanout=4
xdivx1 x1 xd1 awake_div vss divider fanout=4
xdivx2 x2 xd2 awake_div vss divider fanout=4
xdivx3 x3 xd3 awake_div vss divider fanout=4
xdivt00 t00 td00 awake_div vss divider fanout=1
xdivt01 t01 td01 awake_div vss divider fanout=1
xdivt02 t02 td02 awake_div vss divider fanout=1
xdivt03 t03 td03 awake_div vss divider fanout=1
xdivt10 t10 td10 awake_div vss divider fanout=1
xdivt11 t11 td11 awake_div vss divider fanout=1
xdivt12 t12 td12 awake_div vss divider fanout=1
xdivt13 t13 td13 awake_div vss divider fanout=1
xdivt20 t20 td20 awake_div vss divider fanout=1
xdivt21 t21 td21 awake_div vss divider fanout=1
xdivt22 t22 td22 awake_div vss divider fanout=1
xdivt23 t23 td23 awake_div vss divider fanout=1
xdivt30 t30 td30 awake_div vss divider fanout=1
xdivt31 t31 td31 awake_div vss divider fanout=1
xdivt32 t32 td32 awake_div vss divider fanout=1
xdivt33 t33 td33 awake_div vss divider fanout=1

* distance array, row i compares template i
xcell00 xd0 td00 row0 vbp vbpc vdd vss dcell
xcell01 xd1 td01 row0 vbp vbpc vdd vss dcell
xcell02 xd2 td02 row0 vbp vbpc vdd vss dcell
xcell03 xd3 td03 row0 vbp vbpc vdd vss dcell
xcell10 xd0 td10 row1 vbp vbpc vdd vss dcell
xcell11 xd1 td11 row1 vbp vbpc vdd vss dcell
xcell12 xd2 td12 row1 vbp vbpc vdd vss dcell
xcell13 xd3 td13 row1 vbp vbpc vdd vss dcell
xcell20 xd0 td20 row2 vbp vbpc vdd vss dcell
xcell21 xd1 td21 row2 vbp vbpc vdd vss dcell
xcell22 xd2 td22 row2 vbp vbpc vdd vss dcell
xcell23 xd3 td23 row2 vbp vbpc vdd vss dcell
xcell30 xd0 td30 row3 vbp vbpc vdd vss dcell
xcell31 xd1 td31 row3 vbp vbpc vdd vss dcell
xcell32 xd2 td32 row3 vbp vbpc vdd vss dcell
xcell33 xd3 td33 row3 vbp vbpc vdd vss dcell

* row amplifiers and bias
xcore iref row0 row1 row2 row3 row0 row1 row2 row3 out0 out1 out2 out3 vbn vbnl vbp vbpc sleep_bias awake_bias boostb_bias vdd vss core

* winner-take-all and comparators
xwta out0 out1 out2 out3 reset vc vc o0 o1 o2 o3 vbnl sleep_bias vdd vss wta
xcmp0 o0 cmp0 vbnl sleep_bias vdd vss comparator
xcmp1 o1 cmp1 vbnl sleep_bias vdd vss comparator
xcmp2 o2 cmp2 vbnl sleep_bias vdd vss comparator
xcmp3 o3 cmp3 vbnl sleep_bias vdd vss comparator

* logic interface
xbufreset wta_reset vss vss vdd vdd reset sky130_fd_sc_hd__buf_4
* standby and wake lines
xbufsleep sleep vss vss vdd vdd sleep_bias sky130_fd_sc_hd__buf_2
xinvawake sleep vss vss vdd vdd awake_bias sky130_fd_sc_hd__inv_2
* the twenty divider switch gates, about 1 pF, get their own driver
xinvawakediv sleep vss vss vdd vdd awake_div sky130_fd_sc_hd__inv_4
xinvboost boost vss vss vdd vdd boostb_bias sky130_fd_sc_hd__inv_2
xbufwin0 cmp0 vss vss vdd vdd win0 sky130_fd_sc_hd__buf_1
xbufwin1 cmp1 vss vss vdd vdd win1 sky130_fd_sc_hd__buf_1
xbufwin2 cmp2 vss vss vdd vdd win2 sky130_fd_sc_hd__buf_1
xbufwin3 cmp3 vss vss vdd vdd win3 sky130_fd_sc_hd__buf_1

* wire loads
* row bus about 120 um across its four cells
cwire_row0 row0 vss 20f
cwire_row1 row1 vss 20f
cwire_row2 row2 vss 20f
cwire_row3 row3 vss 20f
cwire_xd0 xd0 vss 20f
cwire_xd1 xd1 vss 20f
cwire_xd2 xd2 vss 20f
cwire_xd3 xd3 vss 20f
cwire_vbnl vbnl vss 60f
cwire_vbp vbp vss 80f
cwire_vbpc vbpc vss 80f
cwire_out0 out0 vss 15f
cwire_out1 out1 vss 15f
cwire_out2 out2 vss 15f
cwire_out3 out3 vss 15f
cwire_reset reset vss 20f

* current probes
* each copies one biased device, with its drain held by a source at its working voltage.
* the copies add about 3% to vbp and 10% to vbn, which makes the wake slightly slower here
xprobe_tail probe_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=6 ad=7.92 as=7.92 pd=49.32 ps=49.32
xprobe_casc probe_tail_drain vbpc probe_tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=3.12 as=3.12 pd=17.56 ps=17.56
vprobe_tail probe_tail_drain 0 1.1
xprobe_sink probe_sink vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
vprobe_sink probe_sink 0 0.35
xprobe_wta probe_wta vbnl vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
vprobe_wta probe_wta 0 0.55
xprobe_cmp probe_cmp vbnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe_cmp probe_cmp 0 0.9

.control
set num_threads=1
save i(vprobe_tail) i(vprobe_sink) i(vprobe_wta) i(vprobe_cmp) i(vsupply) v(vbp) v(vbpc) v(vbn) v(vbnc)
tran 1n 3u 0 2n
let tail = i(vprobe_tail)
let sink = -i(vprobe_sink)
let wtatail = -i(vprobe_wta)
let cmpsink = -i(vprobe_cmp)
let points = length(tail)
let last = points - 1
let tail_dev = 100 * abs(tail / tail[last] - 1)
let sink_dev = 100 * abs(sink / sink[last] - 1)
let wta_dev = 100 * abs(wtatail / wtatail[last] - 1)
let cmp_dev = 100 * abs(cmpsink / cmpsink[last] - 1)
let worst_dev = tail_dev
let worst_dev = (sink_dev gt worst_dev) * sink_dev + (sink_dev le worst_dev) * worst_dev
let worst_dev = (wta_dev gt worst_dev) * wta_dev + (wta_dev le worst_dev) * worst_dev
let worst_dev = (cmp_dev gt worst_dev) * cmp_dev + (cmp_dev le worst_dev) * worst_dev
let tail_ua = 1e6 * tail[last]
let sink_ua = 1e6 * sink[last]
echo "settled tail_ua = $&tail_ua sink_ua = $&sink_ua"
meas tran tail_at_500n find tail_dev at=520n
meas tran tail_at_750n find tail_dev at=770n
meas tran tail_at_1000n find tail_dev at=1020n
meas tran sink_at_500n find sink_dev at=520n
meas tran sink_at_750n find sink_dev at=770n
meas tran sink_at_1000n find sink_dev at=1020n
meas tran worst_at_500n find worst_dev at=520n
meas tran worst_at_750n find worst_dev at=770n
meas tran worst_at_1000n find worst_dev at=1020n
meas tran worst_at_1500n find worst_dev at=1520n
meas tran wta_at_1000n find wta_dev at=1020n
meas tran cmp_at_1000n find cmp_dev at=1020n
meas tran settled_at when worst_dev=0.5 fall=last
let wake_ns = 1e9 * settled_at - 20
echo "wake_ns = $&wake_ns"
wrdata wake.txt tail_dev sink_dev wta_dev cmp_dev v(vbp) v(vbpc) v(vbn)
quit 0
.endc

.end
