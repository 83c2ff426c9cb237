maeref idd, current from vdda and vccd once enabled and settled

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* control pins, enable rising at 2 us with a 10 ns edge
ven en_drive 0 pwl(0 0 2u 0 2.01u {vccd})

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

.control
save v(vref) i(vdda) i(vccd) i(ven)
tran 20n 150u
meas tran idda avg i(vdda) from=140u to=150u
meas tran iccd avg i(vccd) from=140u to=150u
meas tran ioff avg i(vdda) from=1u to=2u
meas tran vref_end avg v(vref) from=140u to=150u
let idd_ua = -(idda + iccd) * 1e6
let off_ua = -ioff * 1e6
echo "vref at the end: $&vref_end"
echo "idd_ua = $&idd_ua"
echo "idd_off_ua = $&off_ua"
.endc
.end
