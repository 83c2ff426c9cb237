maeref disabled current, with the vccd detector and a level shifter alone beside it

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* control pins, en held low
ven en_drive 0 0

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

* the detector and one shifter on supplies of their own, so their draw can be read apart
vdda_detect vdda_detect 0 {vdd}
vccd_detect vccd_detect 0 {vccd}
xdetect vccd_detect vdda_detect 0 detect_ok maeref_vccd_detect
vdda_shift vdda_shift 0 {vdd}
vccd_shift vccd_shift 0 {vccd}
vok_shift ok_shift 0 {vdd}
xshift vccd_shift vdda_shift 0 ok_shift 0 shift_out shift_out_b maeref_level_shifter

.control
save v(vref) i(vdda) i(vccd) i(vdda_detect) i(vccd_detect) i(vdda_shift) i(vccd_shift)
tran 20n 20u
meas tran idda avg i(vdda) from=10u to=20u
meas tran iccd avg i(vccd) from=10u to=20u
meas tran idetect_a avg i(vdda_detect) from=10u to=20u
meas tran idetect_c avg i(vccd_detect) from=10u to=20u
meas tran ishift_a avg i(vdda_shift) from=10u to=20u
meas tran ishift_c avg i(vccd_shift) from=10u to=20u
meas tran vref_off avg v(vref) from=10u to=20u
let idd_off_ua = -(idda + iccd) * 1e6
let detect_ua = -(idetect_a + idetect_c) * 1e6
let shifters_ua = -5 * (ishift_a + ishift_c) * 1e6
let rest_ua = idd_off_ua - detect_ua - shifters_ua
let vref_off_mv = vref_off * 1e3
echo "idd_off_ua = $&idd_off_ua"
echo "detect_ua = $&detect_ua"
echo "shifters_ua = $&shifters_ua"
echo "rest_ua = $&rest_ua"
echo "vref_off_mv = $&vref_off_mv"
.endc
.end
