durvek classify, eight 4% vectors through the sequencer

.include $ROOT/spice/durvek_analog.spice
.include $ROOT/benches/classify_stimuli.spice
.include $ROOT/benches/durvek_fixture.spice

.control
set num_threads=1
save v(strobe) v(valid) v(index0) v(index1) v(no_winner) v(win0) v(win1) v(win2) v(win3) v(clk)
* steps of at most 1 ns; the supply and clock edges set smaller ones where they fall
tran 0.1n $&stop_time 0 1n
wrdata classify_waves v(strobe) v(valid) v(index0) v(index1) v(no_winner) v(win0) v(win1) v(win2) v(win3) v(clk)
.endc
.end
