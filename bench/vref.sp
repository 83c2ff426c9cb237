maeref vref, untrimmed code 0000, settled by a transient at 27 C

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* control pins, enable rising at 2 us with a 10 ns edge
ven en_drive 0 pwl(0 0 2u 0 2.01u {vccd})

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

.control
save v(vref)
tran 20n 150u
meas tran vref_v avg v(vref) from=140u to=150u
let vref_mv = vref_v * 1000
echo "vref_v = $&vref_v"
echo "vref_mv = $&vref_mv"
.endc
.end
