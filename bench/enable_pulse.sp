maeref enable pulse, en low for 50 us once vref has settled

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* en rises at 2 us, falls at 150 us and rises again at 200 us, with 10 ns edges
ven en_drive 0 pwl(0 0 2u 0 2.01u {vccd} 150u {vccd} 150.01u 0 200u 0 200.01u {vccd})

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

.tran 20n 400u

* the legs must be discharged by the end of the low time, so the next edge restarts from zero
.control
save v(vref) v(en) v(xdut.leg_a) v(xdut.leg_b)
run
meas tran vref_before avg v(vref) from=140u to=150u
meas tran leg_a_low_max max v(xdut.leg_a) from=190u to=200u
meas tran leg_b_low_max max v(xdut.leg_b) from=190u to=200u
meas tran vref_low_max max v(vref) from=190u to=200u
let leg_a_low_mv = leg_a_low_max * 1000
let leg_b_low_mv = leg_b_low_max * 1000
let vref_low_mv = vref_low_max * 1000
echo "vref before the pulse: $&vref_before"
echo "leg_a_low_mv = $&leg_a_low_mv"
echo "leg_b_low_mv = $&leg_b_low_mv"
echo "vref_low_mv = $&vref_low_mv"
set wr_singlescale
set wr_vecnames
wrdata enable_pulse.dat v(vref)
.endc
.end
