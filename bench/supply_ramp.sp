maeref supply ramp, vdda from 0 to 3.6 V over 2 ms, then disabled at the corner's supply

.include $ROOT/bench/maeref_netlist.spice

* the transient takes the ramp and the operating points take the corner's supply
vdda vdda 0 dc {vdd} pwl(0 0 2m 3.6)
vccd vccd 0 {vccd}

* control pins, en tied to vccd, code 0000
.param enable=1
ven en_drive 0 {enable * vccd}

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

* a dc sweep of vdda can settle on the loop's zero-current point, so the curve is taken from
* a slow transient that starts from an all-zero state
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdda)
tran 1u 2.1m 0 2u uic
wrdata supply_ramp.dat v(vref) v(vdda)
meas tran vref_end_v avg v(vref) from=2.05m to=2.1m
destroy

alterparam enable = 0
reset
save v(vref) i(vdda) i(vccd)
op
let vref_disabled_uv = v(vref) * 1e6
let idda_disabled_na = -i(vdda) * 1e9
let iccd_disabled_na = -i(vccd) * 1e9
echo "vref_disabled_uv = $&vref_disabled_uv"
echo "idda_disabled_na = $&idda_disabled_na"
echo "iccd_disabled_na = $&iccd_disabled_na"
.endc
.end
