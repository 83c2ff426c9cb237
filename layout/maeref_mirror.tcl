drc off
cellname rename (UNNAMED) maeref_mirror
source [file join [file dirname [info script]] common.tcl]

proc via1 {x y} {
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# the generator places by bounding box, so keep only its cell and place that by the device centre
proc device {name args} {
    set before [cellname list children maeref_mirror]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 $name {*}$args guard 0 topc 1 botc 0
    foreach child [cellname list children maeref_mirror] {
        if {$child ni $before} {
            set def $child
        }
    }
    select cell $name
    delete
    return $def
}

proc place {def name x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
}

proc tap_strip {x1 y1 x2 y2} {
    set inset 0.215
    rect mvnsd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect mvnsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect viali [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# generated geometry at w 20 with the gate contact on top, relative to a device centre
# a diffusion column is l/2 + 0.145 from its gate centre and its metal1 is 0.23 wide
set diff_bottom -10.18
set gate_bottom 10.025
set bus_top 10.555

# m1 to m3 with a dummy at each end
# fingers pair up on shared drains, a b c c b a
set row_def [device row w 20 l 20 nf 14]
place $row_def row 0 0
set pitch 20.29
for {set k 0} {$k <= 14} {incr k} {
    set col($k) [expr {($k - 7) * $pitch}]
}

# cascodes between two dummies, one diffusion each
set cas_def [device cascode w 20 l 4 nf 1]
set cas_half 2.145
foreach name {cas_dummy_left mc1 mc2 mc3 cas_dummy_right} x {146 152 158 164 170} {
    place $cas_def $name $x 0
    set cas($name) $x
}

# off switch above the gate bus
set off_x 0
set off_y 12.3
set off_def [device off w 1 l 0.5 nf 1]
place $off_def moff $off_x $off_y

# guard ring and well
set ring_left -143.8
set ring_right 173.9
set ring_bottom -11.8
set ring_top 15.1
set ring_width 0.6
set inner_left [expr {$ring_left + $ring_width}]
set inner_right [expr {$ring_right - $ring_width}]
set inner_bottom [expr {$ring_bottom + $ring_width}]
set inner_top [expr {$ring_top - $ring_width}]
tap_strip $ring_left $ring_bottom $ring_right $inner_bottom
tap_strip $ring_left $inner_top $ring_right $ring_top
tap_strip $ring_left $ring_bottom $inner_left $ring_top
tap_strip $inner_right $ring_bottom $ring_right $ring_top
rect nwell [expr {$ring_left - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$ring_right + 0.5}] [expr {$ring_top + 0.5}]

# sources and dummy diffusions down to the ring
set vdda_columns [list $col(0) $col(14)]
for {set k 1} {$k <= 13} {incr k 2} {
    lappend vdda_columns $col($k)
}
foreach name {cas_dummy_left cas_dummy_right} {
    lappend vdda_columns [expr {$cas($name) - $cas_half}] [expr {$cas($name) + $cas_half}]
}
foreach x $vdda_columns {
    rect m1 [expr {$x - 0.115}] $inner_bottom [expr {$x + 0.115}] $diff_bottom
}

# dummy gates up to the ring
set dummy_gates [list [expr {($col(0) + $col(1)) / 2}] [expr {($col(13) + $col(14)) / 2}] \
    $cas(cas_dummy_left) $cas(cas_dummy_right)]
foreach x $dummy_gates {
    rect m1 [expr {$x - 0.5}] $gate_bottom [expr {$x + 0.5}] $inner_top
}

# gate buses
rect m1 [expr {$col(1) + 0.165}] $gate_bottom [expr {$col(13) - 0.165}] $bus_top
rect m1 [expr {$cas(mc1) - 1.98}] $gate_bottom [expr {$cas(mc2) + 1.98}] $bus_top
rect m1 [expr {$cas(mc3) - 1.98}] $gate_bottom [expr {$cas(mc3) + 1.98}] $bus_top

# drain tracks on metal2, out through the right side of the ring
set track_end [expr {$ring_right + 1.5}]
set tracks [list \
    x_a    7.5 [list $col(2) $col(12) [expr {$cas(mc1) - $cas_half}]] \
    x_b    5.5 [list $col(4) $col(10) [expr {$cas(mc2) - $cas_half}]] \
    x_c    3.5 [list $col(6) $col(8) [expr {$cas(mc3) - $cas_half}]] \
    leg_a -3.5 [list [expr {$cas(mc1) + $cas_half}]] \
    leg_b -5.5 [list [expr {$cas(mc2) + $cas_half}]] \
    leg_c -7.5 [list [expr {$cas(mc3) + $cas_half}]]]
foreach {net y columns} $tracks {
    rect m2 [expr {[lindex $columns 0] - 0.5}] [expr {$y - 0.5}] $track_end [expr {$y + 0.5}]
    foreach x $columns {
        via1 $x $y
    }
    set track_y($net) $y
}

# off switch wiring
set off_left [expr {$off_x - 0.395}]
set off_right [expr {$off_x + 0.395}]
rect m1 [expr {$off_left - 1.36}] [expr {$off_y - 0.43}] [expr {$off_left + 0.115}] [expr {$off_y + 0.07}]
rect m1 [expr {$off_left - 1.36}] [expr {$off_y - 0.43}] [expr {$off_left - 0.86}] $inner_top
rect m1 [expr {$off_right - 0.115}] [expr {$bus_top - 0.2}] [expr {$off_right + 0.115}] [expr {$off_y - 0.5}]
rect m1 [expr {$off_x - 0.23}] [expr {$off_y + 0.525}] [expr {$off_x + 0.23}] [expr {$off_y + 1.0}]
via1 $off_x [expr {$off_y + 0.76}]

# gate pins out through the top of the ring
set pin_top [expr {$ring_top + 1.5}]
set pin_bottom [expr {$pin_top - 0.5}]
set pgate_x -10
set cas_core_x [expr {($cas(mc1) + $cas(mc2)) / 2}]
foreach x [list $pgate_x $cas_core_x $cas(mc3)] {
    via1 $x 10.29
    rect m2 [expr {$x - 0.25}] 10.13 [expr {$x + 0.25}] $pin_top
}
rect m2 [expr {$off_x - 0.25}] [expr {$off_y + 0.6}] [expr {$off_x + 0.25}] $pin_top

# ports in schematic order
pin vdda metal1 $ring_left $inner_top [expr {$ring_left + 5}] $ring_top
foreach {name x} [list pgate $pgate_x cas_core $cas_core_x cas_output $cas(mc3)] {
    pin $name metal2 [expr {$x - 0.25}] $pin_bottom [expr {$x + 0.25}] $pin_top
}
foreach net {x_a x_b x_c leg_a leg_b leg_c} {
    set y $track_y($net)
    pin $net metal2 [expr {$track_end - 0.5}] [expr {$y - 0.5}] $track_end [expr {$y + 0.5}]
}
pin en metal2 [expr {$off_x - 0.25}] $pin_bottom [expr {$off_x + 0.25}] $pin_top

select top cell
gds write maeref_mirror.gds
quit -noprompt
