maeref startup, vdda, vccd and en ramped from zero

.include $ROOT/bench/maeref_netlist.spice

.param ramp=10u

* every supply and the enable ramp together from an all-zero state
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vccd vccd 0 pwl(0 0 {ramp} {vccd})

* control pins, en tied high in the vccd domain, code 0000
ven en_drive 0 pwl(0 0 {ramp} {vccd})

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

.tran 20n {ramp + 200u} uic

* the post script takes the settling time from startup.dat
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdda)
run
wrdata startup.dat v(vref) v(vdda)
.endc
.end
