* macro, sequencer and bench sources shared by the classify, idd and wake benches

xdut vdd vss iref x0 x1 x2 x3
+ t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33
+ wta_reset sleep boost win0 win1 win2 win3 durvek_analog

* reference current into the pin
iiref 0 iref 20u
riref iref 0 10meg

* sequencer from its rtl
abridge_in [clk rst_n en fast strobe win0 win1 win2 win3]
+ [clk_d rst_n_d en_d fast_d strobe_d win0_d win1_d win2_d win3_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
asequencer [clk_d rst_n_d en_d fast_d strobe_d win0_d win1_d win2_d win3_d]
+ [wta_reset_d index0_d index1_d valid_d no_winner_d ready_d sleep_d boost_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
abridge_out [wta_reset_d index0_d index1_d valid_d no_winner_d ready_d boost_d]
+ [wta_reset index0 index1 valid no_winner ready boost] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n input_load=2f
* sleep starts high, so the operating point is the standby's while the sequencer's
* outputs are still unknown
abridge_sleep [sleep_d] [sleep] logic_sleep
.model logic_sleep dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=0.3n t_fall=0.3n input_load=2f
