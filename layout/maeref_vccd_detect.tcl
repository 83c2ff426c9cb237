drc off
cellname rename (UNNAMED) maeref_vccd_detect
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] fingers.tcl]

# diffusion column out sideways past the diffusion end to a jumper at x, then to y
# A column cannot pass the gate contact next to it on metal1, so it leaves by the side.
proc side {name j x y} {
    set column [col $name $j]
    set low [field $name bottom]
    set high [field $name top]
    rect m1 [expr {min($column, $x) - 0.115}] $low [expr {max($column, $x) + 0.115}] $high
    rect m1 [expr {$x - 0.115}] [expr {min($low, $y)}] [expr {$x + 0.115}] [expr {max($high, $y)}]
}

# floorplan
# The well reaches 0.61 um past the loads' diffusion, over the thick-oxide marker that their
# generated cells draw beyond it, or the marker's gaps between rows break hvi.2a.
set loads_x 11.1
set sense_x 23.775
set width 25.8
set vss_rail {0.2 0.8}
set vdda_rail {6.4 7.0}
set well_top 7.33

# loads: four rows in one well, joined end to end
# vdda at row1 right, then l1 at the left, l2 at the right, l3 at the left, sense at row4 right
set row_pitch 1.25
set rows {load1 load2 load3 load4}
foreach name $rows k {3 2 1 0} {
    mos $name p 0.42 20 1 $loads_x [expr {1.6 + $k * $row_pitch}] top
}
set left_jumper [expr {$loads_x - 10.45}]
set right_jumper [expr {$loads_x + 10.45}]
side load1 0 $left_jumper [field load2 bottom]
side load2 0 $left_jumper [field load1 bottom]
side load3 0 $left_jumper [field load4 bottom]
side load4 0 $left_jumper [field load3 bottom]
side load2 1 $right_jumper [field load3 bottom]
side load3 1 $right_jumper [field load2 bottom]
side load1 1 $right_jumper [expr {[lindex $vdda_rail 0] + 0.3}]

# load gates to vss down the middle
rect m1 [expr {$loads_x - 0.3}] [lindex $vss_rail 1] [expr {$loads_x + 0.3}] [lindex [field load1 pad] 1]
foreach name $rows {
    lassign [field $name pad] low high
    rect m1 [expr {$loads_x - 9.98}] $low [expr {$loads_x + 9.98}] $high
}

# sense nmos, two fingers on a shared sense drain, outer sources to vss
mos sense n 2 1 2 $sense_x 1.17 top
drop sense 0 [lindex $vss_rail 1]
drop sense 2 [lindex $vss_rail 1]
lassign [field sense pad] low high
rect m1 [expr {[gate sense 0] - 0.48}] $low [expr {[gate sense 1] + 0.48}] $high

# output inverter, its gate contacts facing each other
mos out_n n 0.42 2 1 $sense_x 4.0 top
mos out_p p 0.42 2 1 $sense_x 5.6 bottom
rect m1 [expr {$sense_x - 0.98}] [lindex [field out_n pad] 0] [expr {$sense_x + 0.98}] [lindex [field out_p pad] 1]
side out_n 1 [expr {$sense_x + 1.715}] [lindex $vss_rail 1]
side out_p 0 [expr {$sense_x - 1.5}] [lindex $vdda_rail 1]

# sense from the loads to the sense drain and the inverter gates
set sense_y [middle load4]
set gate_y 4.7
via1 [col load4 1] $sense_y
via1 $sense_x $sense_y
via1 $sense_x $gate_y
hline m2 $sense_y [col load4 1] $sense_x 0.16
vline m2 $sense_x $sense_y $gate_y 0.16

# vccd_ok from both drains to the right edge
set ok_y [middle out_p]
via1 [col out_n 0] [middle out_n]
via1 [col out_p 1] $ok_y
vline m2 [col out_n 0] [middle out_n] $ok_y 0.16
rect m2 [expr {[col out_n 0] - 0.16}] [expr {$ok_y - 0.16}] $width [expr {$ok_y + 0.16}]

# vccd from the sense gates to the right edge
set vccd_x [gate sense 1]
set vccd_y [expr {([lindex [field sense pad] 0] + [lindex [field sense pad] 1]) / 2.0}]
via1 $vccd_x $vccd_y
rect m2 [expr {$vccd_x - 0.16}] [expr {$vccd_y - 0.16}] $width [expr {$vccd_y + 0.16}]

# taps, well and rails
tap_strip p 0.2 [lindex $vss_rail 0] [expr {$width - 0.2}] [lindex $vss_rail 1]
rect m1 0 0 $width [lindex $vss_rail 1]
tap_strip n 0.53 [lindex $vdda_rail 0] [expr {$sense_x - 1.56}] [lindex $vdda_rail 1]
rect nwell 0.2 1.27 [expr {$loads_x + 10.9}] $well_top
rect nwell [expr {$loads_x + 10.9}] 5.1 [expr {$sense_x + 1.62}] $well_top

# ports in schematic order
pin vccd metal2 [expr {$width - 0.5}] [expr {$vccd_y - 0.16}] $width [expr {$vccd_y + 0.16}]
pin vdda metal1 0.53 [lindex $vdda_rail 0] 5.0 [lindex $vdda_rail 1]
pin vss metal1 0 0 $width [lindex $vss_rail 1]
pin vccd_ok metal2 [expr {$width - 0.5}] [expr {$ok_y - 0.16}] $width [expr {$ok_y + 0.16}]

select top cell
gds write maeref_vccd_detect.gds
quit -noprompt
