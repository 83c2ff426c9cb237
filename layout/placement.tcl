# the leaves that make layout built, each written by its own Magic process
set leaves {maeref_pnp_array maeref_resistors maeref_mirror maeref_boost_amp maeref_error_amp
    maeref_bias maeref_startup maeref_trim_mux maeref_level_shifter maeref_vccd_detect}
foreach leaf $leaves {
    gds read [file join [file dirname [info script]] .. build layout $leaf.gds]
}
load $top_cell

# instance, leaf, Magic orientation and the point in um where the leaf's own origin lands
# Bottom band: the error amplifier on its side with its inputs at the left edge, the bias generator
# with its pins up, and the control column of level shifters, vccd detector and start-up.
# Core band: the resistor array with the pnp array on its top edge beside R1's foot, the trim mux
# at the left end of the taps, and both boost amplifiers at the right beside the bias generator.
# Top band: the mirror, its leg and cascode pins at the left end, under the vss and vdda straps.
set width 328.0
set height 362.0
set placements {
    error        maeref_error_amp     90v  4.185   4.185
    bias         maeref_bias          180  300.1   129.085
    shift_en     maeref_level_shifter 90   304.0   11.6
    shift_trim3  maeref_level_shifter 90   304.0   19.2
    shift_trim2  maeref_level_shifter 90   304.0   26.8
    shift_trim1  maeref_level_shifter 90   304.0   34.4
    shift_trim0  maeref_level_shifter 90   304.0   42.0
    detect       maeref_vccd_detect   90   315.0   70.8
    startup      maeref_startup       90   304.185 138.86
    string       maeref_resistors     0    41.725  161.525
    core         maeref_pnp_array     0    159.0   288.0
    trim         maeref_trim_mux      180  29.985  272.685
    boost_core   maeref_boost_amp     0    231.1   161.4
    boost_output maeref_boost_amp     v    231.1   231.0
    mirror       maeref_mirror        180  179.4   347.1
}
foreach {name leaf orientation x y} $placements {
    box 0 0 0 0
    getcell $leaf $orientation child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}
select clear

# outline, written as the boundary layer from the cell's fixed bounding box in internal units
property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($height * 100)}]]

# supply straps on metal4, clear of the three MIM capacitors
# vccd runs along the bottom edge under the level shifters, vss and vdda over the mirror, which has no
# metal above metal2, so that the chip's digital supply stays away from the core and the error amplifier
set straps {vccd 0.0 5.0  vss 341.0 349.0  vdda 352.0 360.0}
foreach {name low high} $straps {
    rect metal4 0 $low $width $high
}
