drc off
cellname rename (UNNAMED) maeref_level_shifter
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] fingers.tcl]

proc pad_centre {name} {
    expr {([lindex [field $name pad] 0] + [lindex [field $name pad] 1]) / 2.0}
}

# gate contact of finger k stretched to y
proc riser {name k y} {
    set x [gate $name $k]
    set half 0.23
    lassign [field $name pad] low high
    rect m1 [expr {$x - $half}] [expr {min($low, $y)}] [expr {$x + $half}] [expr {max($high, $y)}]
}

# floorplan
# Wells stay 1.0 um and diffusions 0.6 um inside the side edges, half of the HV well spacing
# and enough for the thick-oxide and tip implants, so copies abut at the cell width.
set width 7.6
set height 15.3
set vss_rail {0.2 0.8}
set vccd_rail {8.67 9.27}
set vccd_ok_rail {9.9 10.3}
set vdda_rail {12.84 13.44}

# nmos row: ok_n, then force and both pull-downs on one diffusion, then in_n
# pull fingers: in_b (out pull-down), ok_b (force), in (out_b pull-down)
# pull columns: vss out vss out_b
mos ok_n n 0.42 1 1 1.39 4.78 top
mos pull n 4 0.5 3 3.81 1.2 top
mos in_n n 1 0.5 1 5.98 4.2 top

# input pmos on its own vccd well, contacts down
mos in_p p 2 0.5 1 5.19 6.4 bottom

# vdda well: ok_p under the tap, the latch over it
mos ok_p p 0.42 1 1 2.68 12.15 bottom
mos latch p 0.42 2 2 3.8 13.71 top

# taps, wells and rails
tap_strip p 0.6 [lindex $vss_rail 0] [expr {$width - 0.6}] [lindex $vss_rail 1]
tap_strip n 4.65 [lindex $vccd_rail 0] 5.73 [lindex $vccd_rail 1]
tap_strip n 1.33 [lindex $vdda_rail 0] 6.27 [lindex $vdda_rail 1]
rect nwell 4.32 5.85 6.06 9.6
rect nwell 1.0 11.65 6.6 14.65
foreach rail [list $vss_rail $vccd_rail $vccd_ok_rail $vdda_rail] {
    rect m1 0 [lindex $rail 0] $width [lindex $rail 1]
}

# sources to their rails
drop ok_n 0 [lindex $vss_rail 1]
drop pull 0 [lindex $vss_rail 1]
drop pull 2 [lindex $vss_rail 1]
drop in_n 1 [lindex $vss_rail 1]
drop in_p 0 [lindex $vccd_rail 0]
drop ok_p 1 [lindex $vdda_rail 0]
drop latch 1 [lindex $vdda_rail 1]

# in: pull-down gate, in_n gate and in_p gate, pin at the bottom edge
set in_x 6.9
set pad_low [lindex [field pull pad] 0]
set pad_high [lindex [field pull pad] 1]
rect m1 [expr {[gate pull 2] - 0.23}] $pad_low [expr {$in_x + 0.16}] $pad_high
lassign [field in_p pad] low high
rect m1 [expr {[gate in_p 0] - 0.23}] $low [expr {$in_x + 0.16}] $high
rect m1 [expr {$in_x - 0.16}] $pad_low [expr {$in_x + 0.16}] $high
via1 $in_x [pad_centre pull]
rect m2 [expr {$in_x - 0.16}] 0 [expr {$in_x + 0.16}] [pad_centre pull]

# in_b: both input drains to the out pull-down gate
set in_b_y 5.95
via1 [col in_n 0] [middle in_n]
via1 [col in_p 1] [middle in_p]
vline m2 [col in_n 0] [middle in_n] [middle in_p] 0.16
riser pull 0 $in_b_y
via1 [gate pull 0] $in_b_y
hline m2 $in_b_y [gate pull 0] [col in_n 0] 0.16

# ok_b: both ok drains to the force gate
set ok_b_y 6.45
via1 [col ok_n 1] [middle ok_n]
via1 [col ok_p 0] [middle ok_p]
vline m2 [col ok_n 1] [middle ok_n] [middle ok_p] 0.16
riser pull 1 $ok_b_y
via1 [gate pull 1] $ok_b_y
hline m2 $ok_b_y [col ok_n 1] [gate pull 1] 0.16

# vccd_ok: ok_n gate hops the vccd rail on metal2, ok_p gate drops onto the rail
set rail_y [expr {([lindex $vccd_ok_rail 0] + [lindex $vccd_ok_rail 1]) / 2.0}]
via1 [gate ok_n 0] [pad_centre ok_n]
via1 [gate ok_n 0] $rail_y
vline m2 [gate ok_n 0] [pad_centre ok_n] $rail_y 0.16
riser ok_p 0 $rail_y

# out and out_b up on metal3 from the pull-downs to the latch drains
set jog_y 11.2
foreach {net j k} {out 1 0 out_b 3 2} {
    set low_x [col pull $j]
    set high_x [col latch $k]
    via1 $low_x [middle pull]
    via2 $low_x [middle pull]
    via1 $high_x [middle latch]
    via2 $high_x [middle latch]
    vline m3 $low_x [middle pull] $jog_y 0.2
    hline m3 $jog_y $low_x $high_x 0.2
    rect m3 [expr {$high_x - 0.2}] [expr {$jog_y - 0.2}] [expr {$high_x + 0.2}] $height
    set out_x($net) $high_x
}

# latch cross-coupling: out to the out_b pull-up gate on the first track, out_b to the other
set cross_low [pad_centre latch]
set cross_high [expr {$cross_low + 0.52}]
via1 [gate latch 1] $cross_low
vline m2 $out_x(out) [middle latch] $cross_low 0.16
hline m2 $cross_low $out_x(out) [gate latch 1] 0.16
riser latch 0 $cross_high
via1 [gate latch 0] $cross_high
vline m2 $out_x(out_b) [middle latch] $cross_high 0.16
hline m2 $cross_high [gate latch 0] $out_x(out_b) 0.16

# ports in schematic order
pin vccd metal1 0 [lindex $vccd_rail 0] $width [lindex $vccd_rail 1]
pin vdda metal1 0 [lindex $vdda_rail 0] $width [lindex $vdda_rail 1]
pin vss metal1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
pin vccd_ok metal1 0 [lindex $vccd_ok_rail 0] $width [lindex $vccd_ok_rail 1]
pin in metal2 [expr {$in_x - 0.16}] 0 [expr {$in_x + 0.16}] 0.5
foreach net {out out_b} {
    set x $out_x($net)
    pin $net metal3 [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height
}

select top cell
gds write maeref_level_shifter.gds
quit -noprompt
