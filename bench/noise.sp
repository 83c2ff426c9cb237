maeref noise at vref, 10 Hz to 100 kHz

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 dc {vdd} ac 0
vccd vccd 0 {vccd}

* control pins, code 0000
ven en_drive 0 {vccd}

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

* klu breaks .noise
* sqrnoise keeps each device's integrated power with its sign, so the post script can see
* the kit's negative noise of a fully-on switch
.options sparse

.control
set sqrnoise
op
let vref_op = v(vref)
echo "vref at the operating point: $&vref_op"
noise v(vref) vdda dec 20 10 100k 1
setplot noise2
print all > noise_totals.txt
.endc
.end
