drc off
cellname rename (UNNAMED) maeref_trim_mux
source [file join [file dirname [info script]] common.tcl]

proc via1 {x y} {
    square via1 $x $y 0.16
}

proc via2 {x y} {
    square m2 $x $y 0.21
    square m3 $x $y 0.2
    square via2 $x $y 0.16
}

proc ring {kind x1 y1 x2 y2} {
    tap_strip $kind $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tap_strip $kind $x1 [expr {$y2 - 0.6}] $x2 $y2
    tap_strip $kind $x1 $y1 [expr {$x1 + 0.6}] $y2
    tap_strip $kind [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# a device placed by its diffusion's bottom edge, gate contacts on top or at the bottom
# The device origin sits 0.155 (nfet) or 0.18 (pfet) above the diffusion centre with the gate contact
# on top, and 0.155 below it with the contact at the bottom.

proc mos {name polarity x bottom w nf contact} {
    global dev
    set top [expr {$contact eq "top"}]
    set def [generate sky130_fd_pr__${polarity}fet_g5v0d10v5 w $w l 1 nf $nf guard 0 topc $top botc [expr {!$top}]]
    set shift [expr {$top ? ($polarity eq "p" ? 0.18 : 0.155) : -0.155}]
    box 0 0 0 0
    getcell $def child 0 0 parent [grid $x]um [grid [expr {$bottom + $w / 2.0 + $shift}]]um
    identify $name
    set reach [expr {$polarity eq "p" ? 0.32 : 0.275}]
    dict set dev $name x $x
    dict set dev $name nf $nf
    dict set dev $name gate_y [expr {$top ? $bottom + $w + $reach : $bottom - $reach}]
}

# diffusion columns 1.29 apart, fingers between them
proc column {name k} {
    global dev
    expr {[dict get $dev $name x] + ($k - [dict get $dev $name nf] / 2.0) * 1.29}
}

proc finger {name k} {
    expr {[column $name $k] + 0.645}
}

proc gate_y {name} {
    global dev
    dict get $dev $name gate_y
}

# floorplan
set pitch 3.0
set base 1.8
set level_x {3.3 7.3 11.3 15.3}
set width 19.8
set height 26.5

# pass tree, two switches per device on a shared output column
# inputs on the outer columns, the even one's track low and the odd one's high
for {set level 0} {$level < 4} {incr level} {
    set count [expr {8 >> $level}]
    set x [lindex $level_x $level]
    for {set k 0} {$k < $count} {incr k} {
        set bottom [expr {$base + ((2 << $level) * $k + (1 << $level) - 1) * $pitch / 2.0}]
        mos s${level}_$k n $x $bottom 2 2 top
        set low($level,$k) [expr {$bottom + 0.5}]
        set high($level,$k) [expr {$bottom + 1.5}]
    }
}

# taps in from the left edge
for {set k 0} {$k < 8} {incr k} {
    hline m2 $low(0,$k) 0.15 [column s0_$k 0]
    hline m2 $high(0,$k) 0.15 [column s0_$k 2]
    via1 [column s0_$k 0] $low(0,$k)
    via1 [column s0_$k 2] $high(0,$k)
}

# each output right to a jog between the levels, then to its input column of the next level
for {set level 0} {$level < 3} {incr level} {
    set next [expr {$level + 1}]
    set jog [expr {[lindex $level_x $level] + 2.0}]
    for {set k 0} {$k < (8 >> $level)} {incr k} {
        set name s${level}_$k
        set target s${next}_[expr {$k / 2}]
        if {$k % 2 == 0} {
            set y $low($next,[expr {$k / 2}])
            set end [column $target 0]
        } else {
            set y $high($next,[expr {$k / 2}])
            set end [column $target 2]
        }
        via1 [column $name 1] $low($level,$k)
        hline m2 $low($level,$k) [column $name 1] $jog
        vline m2 $jog $low($level,$k) $y
        hline m2 $y $jog $end
        via1 $end $y
    }
}

# selects down each level, the first finger of a device on the even input
# Level 3 is inverted, so sel3 drives its first finger.
set selects {
    0 {sel0_b sel0} 1 {sel1_b sel1} 2 {sel2_b sel2} 3 {sel3 sel3_b}
}
foreach {level names} $selects {
    set first s${level}_0
    foreach name $names j {0 1} {
        set x [finger $first $j]
        set select_x($name) $x
        rect m3 [expr {$x - 0.2}] [expr {[gate_y $first] - 0.2}] [expr {$x + 0.2}] $height
        for {set k 0} {$k < (8 >> $level)} {incr k} {
            via1 $x [gate_y s${level}_$k]
            via2 $x [gate_y s${level}_$k]
        }
    }
}

# clamp and inverter nmos, sharing the vss column under the output
# left column vref, clamp gate en_b, vss, inverter gate en, right column en_b
set vref_x [column s3_0 1]
set low_row 9.3
mos pull n [expr {$vref_x + 1.29}] $low_row 1 2 bottom
mos invert_p p [finger pull 1] 6.4 1 1 top

# output between two vss shields out to the right edge
set vref_y 11.4
set shield_low 10.8
set shield_high 12.0
set shield_left 14.4
vline m1 $vref_x [expr {$low_row + 0.5}] [expr {$base + 3.5 * $pitch + 0.5}] 0.115
via1 $vref_x $vref_y
set track_end [expr {$width - 0.15}]
hline m2 $vref_y $vref_x $track_end
hline m2 $shield_low $shield_left $track_end
hline m2 $shield_high $shield_left $track_end
vline m2 $shield_left $shield_low $shield_high
via1 [expr {$width - 0.3}] $shield_low
via1 [expr {$width - 0.3}] $shield_high
vline m1 [column pull 1] [expr {$low_row + 0.5}] $shield_low 0.115
via1 [column pull 1] $shield_low

# en_b from the inverter drains to the clamp gate
set en_b_y 9.8
set drain_x [column pull 2]
via1 $drain_x $en_b_y
hline m2 $en_b_y $drain_x [finger pull 0]
vline m2 [finger pull 0] $en_b_y [gate_y pull]
via1 [finger pull 0] [gate_y pull]
vline m2 $drain_x $en_b_y 6.9
via1 $drain_x 6.9

# en joins the two inverter gates and leaves on metal3 through the bottom
set en_x [finger pull 1]
set en_y [expr {([gate_y pull] + [gate_y invert_p]) / 2.0}]
vline m1 $en_x [gate_y invert_p] [gate_y pull]
via1 $en_x $en_y
via2 $en_x $en_y
rect m3 [expr {$en_x - 0.2}] 0 [expr {$en_x + 0.2}] [expr {$en_y + 0.2}]

# well at vdda, its tap strip below the pmos
set tap_low 5.1
tap_strip n 16.0 $tap_low 18.1 [expr {$tap_low + 0.6}]
rect nwell 15.6 [expr {$tap_low - 0.4}] 18.6 8.1
vline m1 [column invert_p 0] [expr {$tap_low + 0.3}] 6.4 0.115
set vdda_x 16.3
via1 $vdda_x [expr {$tap_low + 0.3}]
via2 $vdda_x [expr {$tap_low + 0.3}]
rect m3 [expr {$vdda_x - 0.2}] 0 [expr {$vdda_x + 0.2}] [expr {$tap_low + 0.5}]

ring p 0 0 $width $height

# ports in schematic order
pin vdda metal3 [expr {$vdda_x - 0.2}] 0 [expr {$vdda_x + 0.2}] 0.5
pin vss metal1 1.0 0 5.0 0.6
pin en metal3 [expr {$en_x - 0.2}] 0 [expr {$en_x + 0.2}] 0.5
for {set tap 0} {$tap < 16} {incr tap} {
    set k [expr {$tap / 2}]
    set y [expr {$tap % 2 ? $high(0,$k) : $low(0,$k)}]
    pin tap$tap metal2 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
}
foreach name {sel3 sel3_b sel2 sel2_b sel1 sel1_b sel0 sel0_b} {
    set x $select_x($name)
    pin $name metal3 [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height
}
pin vref metal2 [expr {$width - 0.6}] [expr {$vref_y - 0.15}] $width [expr {$vref_y + 0.15}]

select top cell
gds write maeref_trim_mux.gds
quit -noprompt
