maeref psrr, ripple on vdda

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 dc {vdd} ac 1
vccd vccd 0 {vccd}

* control pins, code 0000
ven en_drive 0 {vccd}

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

* pgate must follow vdda, so its tracking is printed beside the rejection
.control
save v(vref) v(xdut.pgate)
op
let vref_op = v(vref)
echo "vref at the operating point: $&vref_op"
if vref_op >= 1.19 & vref_op <= 1.28
  ac dec 20 10 10meg
  meas ac vref_db_10k find vdb(vref) at=10k
  meas ac pgate_db_10k find vdb(xdut.pgate) at=10k
  meas ac vref_db_100 find vdb(vref) at=100
  let psrr_10k_db = -vref_db_10k
  let psrr_100_db = -vref_db_100
  echo "psrr_10k_db = $&psrr_10k_db"
  echo "psrr_100_db = $&psrr_100_db"
  echo "pgate_track_10k_db = $&pgate_db_10k"
else
  echo "vref outside 1.19 to 1.28 V: no psrr figure"
end
.endc
.end
