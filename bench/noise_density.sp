maeref noise density at vref, 10 Hz to 100 kHz

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 dc {vdd} ac 0
vccd vccd 0 {vccd}

* control pins, code 0000
ven en_drive 0 {vccd}

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

* klu breaks .noise
.options sparse

* meas takes no noise plot, so the density figures are read by index: 20 points a decade put 10 kHz at 60

.control
set wr_singlescale
set wr_vecnames
op
let vref_op = v(vref)
echo "vref at the operating point: $&vref_op"
if vref_op >= 1.19 & vref_op <= 1.28
  noise v(vref) vdda dec 20 10 100k
  setplot noise1
  let density_nv = onoise_spectrum * 1e9
  wrdata noise_density.dat density_nv
  let density_10_nv = density_nv[0]
  let density_10k_nv = density_nv[60]
  echo "density_10_nv = $&density_10_nv"
  echo "density_10k_nv = $&density_10k_nv"
  setplot noise2
  let noise_uvrms = onoise_total * 1e6
  echo "noise_uvrms = $&noise_uvrms"
else
  echo "vref outside 1.19 to 1.28 V: no noise density"
end
.endc
.end
