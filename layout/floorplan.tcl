drc off
cellname rename (UNNAMED) maeref_floorplan
source [file join [file dirname [info script]] common.tcl]

# the leaves that make layout built, each from its own Magic process
set leaves {maeref_pnp_array maeref_resistors maeref_mirror maeref_boost_amp maeref_error_amp
    maeref_bias maeref_startup maeref_trim_mux maeref_level_shifter maeref_vccd_detect}
foreach leaf $leaves {
    gds read [file join [file dirname [info script]] .. build layout $leaf.gds]
}
load maeref_floorplan

# instance, leaf, Magic orientation and lower left corner of its outline in um
# A trailing v flips the cell upside down after the rotation. The error amplifier lies on its side so
# that its inputs face the pnp array's side and its output and MIM face the core band, with its resistor
# array along the bottom edge under the vccd strap.
# Bottom band: the error amplifier, the bias generator, the start-up and the control column.
# Core band: the pnp array and the resistor array under the mirror's leg end, the trim mux beside the taps.
# Channel: both boost amplifiers under the mirror's cascode gates, the legs and the Kelvin senses.
set width 328.0
set height 343.0
set placements {
    error    maeref_error_amp     90v  4.0    4.0
    bias     maeref_bias          0    262.0  4.0
    startup  maeref_startup       90   304.0  74.0
    detect   maeref_vccd_detect   90   315.0  45.0
    shift_0  maeref_level_shifter 90   304.0  4.0
    shift_1  maeref_level_shifter 90   304.0  11.6
    shift_2  maeref_level_shifter 90   304.0  19.2
    shift_3  maeref_level_shifter 90   304.0  26.8
    shift_4  maeref_level_shifter 90   304.0  34.4
    core     maeref_pnp_array     180  4.0    235.6
    string   maeref_resistors     0    39.0   143.5
    trim     maeref_trim_mux      0    222.0  245.0
    boost_core   maeref_boost_amp 0    40.0   276.0
    boost_output maeref_boost_amp 0    110.0  276.0
    mirror   maeref_mirror        180  4.0    310.0
}
foreach {name leaf orientation x y} $placements {
    box 0 0 0 0
    getcell $leaf [string trimright $orientation v]
    identify $name
    select cell $name
    if {[string index $orientation end] eq "v"} {
        upsidedown
    }
    move to [grid $x]um [grid $y]um
}
select clear

# outline, written as the boundary layer from the cell's fixed bounding box in internal units
property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($height * 100)}]]

# supply straps on metal4, clear of the three MIM capacitors
# vdda over the mirror, vss over the resistor array, and vccd along the bottom edge, where the level
# shifters take it, to keep the digital supply off the error amplifier's high-impedance fold nodes
foreach {name low high} {vdda 318.0 326.0  vss 188.0 196.0  vccd 0.0 5.0} {
    rect metal4 0 $low $width $high
    pin $name metal4 0 $low 4.0 $high
}

# signal pins on metal3 at the edges: the control pins under the level shifters, vref beside the trim mux
set x 300.0
foreach name {en trim3 trim2 trim1 trim0} {
    rect metal3 $x 0 [expr {$x + 0.6}] 3.0
    pin $name metal3 $x 0 [expr {$x + 0.6}] 0.6
    set x [expr {$x + 5.0}]
}
rect metal3 [expr {$width - 3.0}] 258.0 $width 258.6
pin vref metal3 [expr {$width - 0.6}] 258.0 $width 258.6

gds write maeref_floorplan.gds
quit -noprompt
