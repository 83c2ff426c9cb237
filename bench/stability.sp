maeref stability, error loop and both boost loops broken by tian's method

.include $ROOT/bench/maeref_netlist.spice

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}

* control pins, code 0000
ven en_drive 0 {vccd}

* maeref, wired as in spice/maeref.spice and spice/maeref_boosted_mirror.spice,
* with each amplifier's output taken through a probe
xdetect vccd vdda 0 vccd_ok maeref_vccd_detect
xshift_en vccd vdda 0 vccd_ok en en_h en_hb maeref_level_shifter
xshift_trim3 vccd vdda 0 vccd_ok trim3 sel3 sel3_b maeref_level_shifter
xshift_trim2 vccd vdda 0 vccd_ok trim2 sel2 sel2_b maeref_level_shifter
xshift_trim1 vccd vdda 0 vccd_ok trim1 sel1 sel1_b maeref_level_shifter
xshift_trim0 vccd vdda 0 vccd_ok trim0 sel0 sel0_b maeref_level_shifter

xbias vdda 0 en_h vbn vbp vcn vcp vxref bias_sense maeref_bias
xstartup vdda 0 en_h pgate bias_sense leg_a leg_b maeref_startup

xmirror vdda pgate cas_core cas_output x_a x_b x_c leg_a leg_b leg_c en_h maeref_mirror
xboost_core vdda 0 vxref x_a cas_core_drive vbn vbp vcn vcp en_h maeref_boost_amp
xboost_output vdda 0 x_a x_c cas_output_drive vbn vbp vcn vcp en_h maeref_boost_amp
xerror vdda 0 leg_b leg_a pgate_drive vbp vbn en_h maeref_error_amp
xcore leg_a leg_b leg_c tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 maeref_core

xtrim vdda 0 en_h tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 sel3 sel3_b sel2 sel2_b sel1 sel1_b sel0 sel0_b vref maeref_trim_mux
.include $ROOT/bench/maeref_pins.spice

* probes: voltage in series, current into the driver side
vprobe_error pgate pgate_drive dc 0 ac 0
iprobe_error 0 pgate_drive dc 0 ac 0
vprobe_core cas_core cas_core_drive dc 0 ac 0
iprobe_core 0 cas_core_drive dc 0 ac 0
vprobe_output cas_output cas_output_drive dc 0 ac 0
iprobe_output 0 cas_output_drive dc 0 ac 0

* two runs a probe, the post script combines them from stability_NAME_voltage.dat and _current.dat
.control
set wr_singlescale
set wr_vecnames
save v(vref) v(pgate) v(pgate_drive) v(cas_core) v(cas_core_drive) v(cas_output) v(cas_output_drive)
+ i(vprobe_error) i(vprobe_core) i(vprobe_output)
op
let vref_op = v(vref)
echo "vref at the operating point: $&vref_op"

alter vprobe_error acmag = 1
ac dec 40 1 1g
let error_dre = real(v(pgate_drive))
let error_dim = imag(v(pgate_drive))
let error_lre = real(v(pgate))
let error_lim = imag(v(pgate))
wrdata stability_error_voltage.dat error_dre error_dim error_lre error_lim
alter vprobe_error acmag = 0
alter iprobe_error acmag = 1
ac dec 40 1 1g
let error_ire = real(i(vprobe_error))
let error_iim = imag(i(vprobe_error))
wrdata stability_error_current.dat error_ire error_iim
alter iprobe_error acmag = 0

alter vprobe_core acmag = 1
ac dec 40 1 1g
let core_dre = real(v(cas_core_drive))
let core_dim = imag(v(cas_core_drive))
let core_lre = real(v(cas_core))
let core_lim = imag(v(cas_core))
wrdata stability_core_voltage.dat core_dre core_dim core_lre core_lim
alter vprobe_core acmag = 0
alter iprobe_core acmag = 1
ac dec 40 1 1g
let core_ire = real(i(vprobe_core))
let core_iim = imag(i(vprobe_core))
wrdata stability_core_current.dat core_ire core_iim
alter iprobe_core acmag = 0

alter vprobe_output acmag = 1
ac dec 40 1 1g
let output_dre = real(v(cas_output_drive))
let output_dim = imag(v(cas_output_drive))
let output_lre = real(v(cas_output))
let output_lim = imag(v(cas_output))
wrdata stability_output_voltage.dat output_dre output_dim output_lre output_lim
alter vprobe_output acmag = 0
alter iprobe_output acmag = 1
ac dec 40 1 1g
let output_ire = real(i(vprobe_output))
let output_iim = imag(i(vprobe_output))
wrdata stability_output_current.dat output_ire output_iim
.endc
.end
