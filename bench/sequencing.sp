maeref sequencing, vdda up first with vccd at 0, then vccd and en rising 100 us later

.include $ROOT/bench/maeref_netlist.spice

* vdda ramps in 10 us and stays; vccd and en, tied together, ramp from 110 to 120 us
vdda vdda 0 pwl(0 0 10u {vdd})
vccd vccd 0 pwl(0 0 110u 0 120u {vccd})
ven en_drive 0 pwl(0 0 110u 0 120u {vccd})

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

.tran 20n 320u uic

* with vccd low en must read low and the trim code 0000 (every sel low, every sel_b high), every branch off
.control
save v(vref) v(vdda) v(vccd) i(vdda) v(xdut.en_h) v(xdut.sel3) v(xdut.sel3_b) v(xdut.sel2) v(xdut.sel2_b)
+ v(xdut.sel1) v(xdut.sel1_b) v(xdut.sel0) v(xdut.sel0_b) v(xdut.leg_a) v(xdut.leg_c)
run
meas tran vref_off_max max v(vref) from=20u to=110u
meas tran en_off_max max v(xdut.en_h) from=20u to=110u
meas tran idd_off avg i(vdda) from=60u to=110u
meas tran leg_c_off_max max v(xdut.leg_c) from=20u to=110u
let selects = max(max(v(xdut.sel3), v(xdut.sel2)), max(v(xdut.sel1), v(xdut.sel0)))
let inverted = min(min(v(xdut.sel3_b), v(xdut.sel2_b)), min(v(xdut.sel1_b), v(xdut.sel0_b)))
meas tran sel_off_max max selects from=20u to=110u
meas tran sel_b_off_min min inverted from=20u to=110u
let idd_off_ua = -idd_off * 1e6
echo "vref_off_max_v = $&vref_off_max"
echo "en_off_max_v = $&en_off_max"
echo "sel_off_max_v = $&sel_off_max"
echo "sel_b_off_min_v = $&sel_b_off_min"
echo "leg_c_off_max_v = $&leg_c_off_max"
echo "idd_off_ua = $&idd_off_ua"
set wr_singlescale
set wr_vecnames
wrdata sequencing.dat v(vref) v(vccd)
.endc
.end
