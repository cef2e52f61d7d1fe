durvek idd, supply current over one evaluation

.include $ROOT/spice/durvek_analog.spice
.include $ROOT/benches/idd_stimuli.spice
.include $ROOT/benches/durvek_fixture.spice

.control
set num_threads=1
save i(vsupply) v(strobe) v(valid)
* one vector, strobed once the sequencer is ready
* steps of at most 1 ns; the supply and clock edges set smaller ones where they fall
tran 0.1n $&stop_time 0 1n
let window_end = first_strobe_time + 200n
meas tran strobe_at when v(strobe)=0.9 rise=1
meas tran valid_at when v(valid)=0.9 rise=1
meas tran supply_a avg i(vsupply) from=$&first_strobe_time to=$&window_end
if ( length(valid_at) = 0 )
  echo "idd: valid never rose"
  quit 1
end
let supply_ma = -1000 * supply_a
echo "supply_ma = $&supply_ma"
.endc
.end
