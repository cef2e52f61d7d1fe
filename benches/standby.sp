durvek standby, supply and pin current with sleep high

.include $ROOT/spice/durvek_analog.spice

.param pins_high=0

vsupply vdd 0 {vdd}
vground vss 0 0

* reference current into the pin
iiref 0 iref 20u
riref iref 0 10meg

* vector crowded0 of the 4% set, or every pin at 1.2 V
vsrc_x0 src_x0 0 {0.600 + pins_high*(0.600)}
rsrc_x0 src_x0 x0 1k
csrc_x0 x0 0 1p
vsrc_x1 src_x1 0 {0.768 + pins_high*(0.432)}
rsrc_x1 src_x1 x1 1k
csrc_x1 x1 0 1p
vsrc_x2 src_x2 0 {0.757 + pins_high*(0.443)}
rsrc_x2 src_x2 x2 1k
csrc_x2 x2 0 1p
vsrc_x3 src_x3 0 {0.877 + pins_high*(0.323)}
rsrc_x3 src_x3 x3 1k
csrc_x3 x3 0 1p
vsrc_t00 src_t00 0 {1.048 + pins_high*(0.152)}
rsrc_t00 src_t00 t00 1k
csrc_t00 t00 0 1p
vsrc_t01 src_t01 0 {0.708 + pins_high*(0.492)}
rsrc_t01 src_t01 t01 1k
csrc_t01 t01 0 1p
vsrc_t02 src_t02 0 {0.633 + pins_high*(0.567)}
rsrc_t02 src_t02 t02 1k
csrc_t02 t02 0 1p
vsrc_t03 src_t03 0 {0.616 + pins_high*(0.584)}
rsrc_t03 src_t03 t03 1k
csrc_t03 t03 0 1p
vsrc_t10 src_t10 0 {1.172 + pins_high*(0.028)}
rsrc_t10 src_t10 t10 1k
csrc_t10 t10 0 1p
vsrc_t11 src_t11 0 {0.858 + pins_high*(0.342)}
rsrc_t11 src_t11 t11 1k
csrc_t11 t11 0 1p
vsrc_t12 src_t12 0 {0.903 + pins_high*(0.297)}
rsrc_t12 src_t12 t12 1k
csrc_t12 t12 0 1p
vsrc_t13 src_t13 0 {1.200 + pins_high*(0.000)}
rsrc_t13 src_t13 t13 1k
csrc_t13 t13 0 1p
vsrc_t20 src_t20 0 {1.122 + pins_high*(0.078)}
rsrc_t20 src_t20 t20 1k
csrc_t20 t20 0 1p
vsrc_t21 src_t21 0 {0.848 + pins_high*(0.352)}
rsrc_t21 src_t21 t21 1k
csrc_t21 t21 0 1p
vsrc_t22 src_t22 0 {0.986 + pins_high*(0.214)}
rsrc_t22 src_t22 t22 1k
csrc_t22 t22 0 1p
vsrc_t23 src_t23 0 {1.200 + pins_high*(0.000)}
rsrc_t23 src_t23 t23 1k
csrc_t23 t23 0 1p
vsrc_t30 src_t30 0 {1.144 + pins_high*(0.056)}
rsrc_t30 src_t30 t30 1k
csrc_t30 t30 0 1p
vsrc_t31 src_t31 0 {0.912 + pins_high*(0.288)}
rsrc_t31 src_t31 t31 1k
csrc_t31 t31 0 1p
vsrc_t32 src_t32 0 {0.945 + pins_high*(0.255)}
rsrc_t32 src_t32 t32 1k
csrc_t32 t32 0 1p
vsrc_t33 src_t33 0 {1.179 + pins_high*(0.021)}
rsrc_t33 src_t33 t33 1k
csrc_t33 t33 0 1p

* logic lines as the sequencer drives them
vsleep sleep 0 pwl(0 0 40n 0 40.3n {vdd})
vboost boost 0 0
vreset wta_reset 0 pwl(0 0 20n 0 20.3n {vdd})

xdut vdd vss iref x0 x1 x2 x3
+ t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33
+ wta_reset sleep boost win0 win1 win2 win3 durvek_analog

.control
set num_threads=1
save i(vsupply) i(vsrc_x0) i(vsrc_x1) i(vsrc_x2) i(vsrc_x3) i(vsrc_t00) i(vsrc_t01) i(vsrc_t02) i(vsrc_t03) i(vsrc_t10) i(vsrc_t11) i(vsrc_t12) i(vsrc_t13) i(vsrc_t20) i(vsrc_t21) i(vsrc_t22) i(vsrc_t23) i(vsrc_t30) i(vsrc_t31) i(vsrc_t32) i(vsrc_t33)

* vector, supply current
* the lines and the floating row buses take a few us to decay at tt, so the standby
* figure is averaged from 5 to 10 us, where it has stopped falling at every corner
tran 0.5n 10u 0 5n
meas tran supply_a avg i(vsupply) from=5u to=10u
meas tran awake_a avg i(vsupply) from=20n to=40n
if ( length(supply_a) = 0 )
  echo "standby: supply current missing"
  quit 1
end
let standby_ua = -1e6 * supply_a
let awake_ua = -1e6 * awake_a
echo "awake_ua = $&awake_ua"
echo "standby_ua = $&standby_ua"

* every pin at 1.2 V, pin current
alterparam pins_high=1
reset
tran 0.5n 10u 0 5n
let pin_ua = 0
foreach pin x0 x1 x2 x3 t00 t01 t02 t03 t10 t11 t12 t13 t20 t21 t22 t23 t30 t31 t32 t33
  meas tran pin_a avg i(vsrc_$pin) from=5u to=10u
  if ( length(pin_a) = 0 )
    echo "standby: pin current of $pin missing"
    quit 1
  end
  let pin_now = 1e6 * abs(pin_a)
  if ( pin_now > pin_ua )
    let pin_ua = pin_now
  end
end
echo "pin_ua = $&pin_ua"
quit 0
.endc

.end
