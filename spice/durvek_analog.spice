.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt durvek_analog vdd vss iref x0 x1 x2 x3 t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33 wta_reset sleep boost win0 win1 win2 win3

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
xcore iref row0 row1 row2 row3 row0 row1 row2 row3 out0 out1 out2 out3 vbn vbp vbpc sleep_bias awake_bias boostb_bias vdd vss core

* winner-take-all and comparators
xwta out0 out1 out2 out3 reset vc vc o0 o1 o2 o3 vbn sleep_bias vdd vss wta
xcmp0 o0 cmp0 vbn sleep_bias vdd vss comparator
xcmp1 o1 cmp1 vbn sleep_bias vdd vss comparator
xcmp2 o2 cmp2 vbn sleep_bias vdd vss comparator
xcmp3 o3 cmp3 vbn sleep_bias vdd vss comparator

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
cwire_vbn vbn vss 60f
cwire_vbp vbp vss 80f
cwire_vbpc vbpc vss 80f
cwire_out0 out0 vss 15f
cwire_out1 out1 vss 15f
cwire_out2 out2 vss 15f
cwire_out3 out3 vss 15f
cwire_reset reset vss 20f
.ends
