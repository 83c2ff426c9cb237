maeref tc, the string swept from -40 to 125 C and every trim code at 27 C

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* control pins
ven en_drive 0 {vccd}

xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref
.include $ROOT/bench/maeref_pins.spice

* one temperature sweep at code 0000 keeps every tap, since a trim change moves no current;
* each code is then read through the mux at 27 C, with the taps of its own run, because separate dc
* solutions of the loop differ by tens of uV and only the mux's offset from its tap is kept
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.leg_a) v(xdut.leg_b) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
dc temp -40 125 5
wrdata tc_sweep.dat v(vref) v(xdut.leg_a) v(xdut.leg_b) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
destroy
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alterparam bit3 = $b3
        alterparam bit2 = $b2
        alterparam bit1 = $b1
        alterparam bit0 = $b0
        reset
        dc temp 27 27 1
        wrdata tc_{$b3}{$b2}{$b1}{$b0}.dat v(vref) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15)
        destroy
      end
    end
  end
end
.endc
.end
