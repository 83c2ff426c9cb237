maeref line, vdda swept from 3.0 to 3.6 V

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* control pins, code 0000
ven en_drive 0 {vccd}

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

* highest minus lowest, so a fall with supply counts as much as a rise
* a dead or stuck reference prints nothing
.control
save v(vref)
dc vdda 3.0 3.6 0.05
let low = vecmin(v(vref))
let high = vecmax(v(vref))
let at_low = v(vref)[0]
let at_high = v(vref)[12]
echo "vref at 3.0 V: $&at_low, at 3.6 V: $&at_high"
if low >= 1.19 & high <= 1.28
  let dvref_mv = (high - low) * 1000
  echo "dvref_mv = $&dvref_mv"
else
  echo "vref left 1.19 to 1.28 V (lowest $&low, highest $&high): no line figure"
end
.endc
.end
