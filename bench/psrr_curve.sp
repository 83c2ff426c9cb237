maeref psrr curve, ripple on vdda from 10 Hz to 10 MHz

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 dc {vdd} ac 1
vccd vccd 0 {vccd}

* control pins, code 0000
ven en_drive 0 {vccd}

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

.control
set wr_singlescale
set wr_vecnames
save v(vref)
op
let vref_op = v(vref)
echo "vref at the operating point: $&vref_op"
if vref_op >= 1.19 & vref_op <= 1.28
  ac dec 20 10 10meg
  let psrr_db = -vdb(vref)
  wrdata psrr_curve.dat psrr_db
  meas ac vref_100_db find vdb(vref) at=100
  meas ac vref_10k_db find vdb(vref) at=10k
  meas ac vref_1meg_db find vdb(vref) at=1meg
  let psrr_100_db = -vref_100_db
  let psrr_10k_db = -vref_10k_db
  let psrr_1meg_db = -vref_1meg_db
  echo "psrr_100_db = $&psrr_100_db"
  echo "psrr_10k_db = $&psrr_10k_db"
  echo "psrr_1meg_db = $&psrr_1meg_db"
else
  echo "vref outside 1.19 to 1.28 V: no psrr curve"
end
.endc
.end
