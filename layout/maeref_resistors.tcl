drc off
box 0 0 0 0
cellname rename (UNNAMED) maeref_resistors
source [file join [file dirname [info script]] common.tcl]

# array grid
set pitch_x 3.33
set pitch_y 16.88
set strip_height 16.36
set rows 7
set slots 25
set strips [expr {2 * $slots + 2}]
set r1_slots {6 18}
set array_width [expr {$strips * $pitch_x - 0.48}]
set array_height [expr {($rows - 1) * $pitch_y + $strip_height}]

proc um {value} { return [format %.3fum $value] }

proc via1 {x y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# strip and head geometry, heads being the generator's metal1 pads
proc strip_x {strip} { return [expr {$strip * $::pitch_x}] }
proc strip_center {strip} { return [expr {[strip_x $strip] + 1.425}] }
proc gap_center {strip} { return [expr {[strip_x $strip] - 0.24}] }
proc head_y {row side} {
    set base [expr {$row * $::pitch_y}]
    if {$side eq "top"} {
        return [list [expr {$base + 14.255}] [expr {$base + 16.3}]]
    }
    return [list [expr {$base + 0.06}] [expr {$base + 2.105}]]
}
proc head_center {row side} {
    lassign [head_y $row $side] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# strips
for {set row 0} {$row < $rows} {incr row} {
    for {set strip 0} {$strip < $strips} {incr strip} {
        box [um [strip_x $strip]] [um [expr {$row * $pitch_y}]] [um [strip_x $strip]] [um [expr {$row * $pitch_y}]]
        magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 row${row}_strip$strip l 12.2 guard 0
    }
}

# heads of a set of slots on one side of a row, tied on metal1 and bridged on metal2 over R1
proc tie_strips {row side first last} {
    lassign [head_y $row $side] y1 y2
    rect metal1 [expr {[strip_x $first] + 0.02}] $y1 [expr {[strip_x $last] + 2.83}] $y2
}

# a unit's two heads on metal2 and metal3 over via arrays, so that a string current leaving through them
# sees about 0.1 ohm
proc head_stack {row side slot} {
    lassign [head_y $row $side] y1 y2
    set x1 [expr {[strip_x [expr {2 * $slot + 1}]] + 0.32}]
    set x2 [expr {[strip_x [expr {2 * $slot + 2}]] + 2.53}]
    foreach layer {via1 via2} {
        rect $layer $x1 [expr {$y1 + 0.3}] $x2 [expr {$y2 - 0.3}]
    }
}

# the string's crossing over an R1 unit, on metal2 and metal3 the height of the heads
# its ends stay clear of the taps' metal2 in the gaps between units
proc bridge {row side from to} {
    lassign [head_y $row $side] y1 y2
    head_stack $row $side $from
    head_stack $row $side $to
    foreach layer {metal2 metal3} {
        rect $layer [expr {[strip_x [expr {2 * $from + 1}]] + 0.2}] $y1 [expr {[strip_x [expr {2 * $to + 2}]] + 2.65}] $y2
    }
}

proc tie {row side slot_list} {
    set slot_list [lsort -integer $slot_list]
    set start [lindex $slot_list 0]
    set previous $start
    foreach slot [lrange $slot_list 1 end] {
        if {$slot != $previous + 1} {
            tie_strips $row $side [expr {2 * $start + 1}] [expr {2 * $previous + 2}]
            bridge $row $side $previous $slot
            set start $slot
        }
        set previous $slot
    }
    tie_strips $row $side [expr {2 * $start + 1}] [expr {2 * $previous + 2}]
}

# metal1 across the gap from a top head to the bottom head of the row above
proc jumper {row slot} {
    lassign [head_y $row top] y1 y2
    lassign [head_y [expr {$row + 1}] bottom] y3 y4
    rect metal1 [expr {[strip_x [expr {2 * $slot + 1}]] + 0.02}] $y1 [expr {[strip_x [expr {2 * $slot + 2}]] + 2.83}] $y4
}

proc other {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }

# string path: fractions in the middle row, then rows 2 1 0, riser, rows 4 5 6
set string_slots {}
for {set slot 0} {$slot < $slots} {incr slot} {
    if {$slot ni $r1_slots} { lappend string_slots $slot }
}
set elements [list \
    {3 {13 14} top} \
    {3 {9 10 11 12} bottom} \
    {3 {0 1 2 3 4 5 7 8} top}]
foreach row {2 1 0 4 5 6} direction {1 -1 1 -1 1 -1} entry {top top top bottom bottom bottom} {
    set order [expr {$direction > 0 ? $string_slots : [lreverse $string_slots]}]
    foreach slot $order {
        lappend elements [list $row [list $slot] $entry]
        set entry [other $entry]
    }
}

# junction nodes along the string, with the exit side of each element
set nodes {}
set previous {}
foreach element $elements {
    lassign $element row slot_list entry
    if {$previous eq ""} {
        lappend nodes [list $row $entry $slot_list]
    } else {
        lassign $previous previous_row previous_slots previous_exit
        if {$previous_row == $row} {
            lappend nodes [list $row $entry [concat $previous_slots $slot_list]]
        } else {
            lappend nodes [list $previous_row $previous_exit $previous_slots] [list $row $entry $slot_list]
            if {$row == $previous_row - 1} {
                jumper $row [lindex $slot_list 0]
            } elseif {$row == $previous_row + 1} {
                jumper $previous_row [lindex $previous_slots end]
            }
        }
    }
    set previous [list $row $slot_list [other $entry]]
}
lassign $previous last_row last_slots last_exit
lappend nodes [list $last_row $last_exit $last_slots]
foreach node $nodes {
    tie {*}$node
}

# riser from row 0 up to row 4 on metal3 over the last units and the right dummies
set last_slot [expr {$slots - 1}]
foreach row {0 4} {
    head_stack $row bottom $last_slot
    lassign [head_y $row bottom] y1 y2
    rect metal2 [expr {[strip_x [expr {2 * $last_slot + 1}]] + 0.02}] $y1 [expr {[strip_x [expr {2 * $last_slot + 2}]] + 2.83}] $y2
}
rect metal3 [expr {[strip_x [expr {2 * $last_slot + 1}]] + 0.02}] [lindex [head_y 0 bottom] 0] \
    [expr {[strip_x [expr {$strips - 1}]] + 2.83}] [lindex [head_y 4 bottom] 1]

# R1 down the left column and up the right one, crossing below row 0
foreach slot $r1_slots {
    for {set row 0} {$row < $rows} {incr row} {
        tie $row top [list $slot]
        tie $row bottom [list $slot]
        if {$row < $rows - 1} {
            jumper $row $slot
        }
    }
}
# The crossing is in series with R1 and metal drifts six times faster than the poly, so it is
# 6.8 um of metal1, metal2 and metal3 stacked on via arrays (about 0.3 ohm for its 74 um).
set crossing_y1 -7.4
set crossing_y2 -0.6
lassign $r1_slots left_slot right_slot
foreach slot $r1_slots {
    rect metal1 [expr {[strip_x [expr {2 * $slot + 1}]] + 0.02}] $crossing_y1 [expr {[strip_x [expr {2 * $slot + 2}]] + 2.83}] 0.5
}
set crossing_x1 [expr {[strip_x [expr {2 * $left_slot + 1}]] + 0.02}]
set crossing_x2 [expr {[strip_x [expr {2 * $right_slot + 2}]] + 2.83}]
foreach layer {metal1 metal2 metal3} {
    rect $layer $crossing_x1 $crossing_y1 $crossing_x2 $crossing_y2
}
foreach layer {via1 via2} {
    rect $layer [expr {$crossing_x1 + 0.3}] [expr {$crossing_y1 + 0.3}] [expr {$crossing_x2 - 0.3}] [expr {$crossing_y2 - 0.3}]
}

# fillers in the middle row, tied to vss with the right dummies
foreach side {top bottom} {
    tie 3 $side {15 16 17 19 20 21 22 23 24}
    lassign [head_y 3 $side] y1 y2
    rect metal1 [strip_x [expr {$strips - 2}]] $y1 [strip_x [expr {$strips - 1}]] $y2
}

# substrate ring
set ring_x1 -2.6
set ring_x2 [expr {$array_width + 2.6}]
set ring_y1 -9.4
set ring_y2 [expr {$array_height + 2.2}]
set ring_width 0.6
rect psd $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]
rect psd $ring_x1 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2
rect psd $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2
rect psd [expr {$ring_x2 - $ring_width}] $ring_y1 $ring_x2 $ring_y2
rect li $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]
rect li $ring_x1 [expr {$ring_y2 - $ring_width}] $ring_x2 $ring_y2
rect li $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2
rect li [expr {$ring_x2 - $ring_width}] $ring_y1 $ring_x2 $ring_y2
rect psc [expr {$ring_x1 + 0.6}] [expr {$ring_y1 + 0.15}] [expr {$ring_x2 - 0.6}] [expr {$ring_y1 + 0.45}]
rect psc [expr {$ring_x1 + 0.6}] [expr {$ring_y2 - 0.45}] [expr {$ring_x2 - 0.6}] [expr {$ring_y2 - 0.15}]
rect psc [expr {$ring_x1 + 0.15}] [expr {$ring_y1 + 0.6}] [expr {$ring_x1 + 0.45}] [expr {$ring_y2 - 0.6}]
rect psc [expr {$ring_x2 - 0.45}] [expr {$ring_y1 + 0.6}] [expr {$ring_x2 - 0.15}] [expr {$ring_y2 - 0.6}]

# vss on metal1 around three sides, open at the top for the pins
rect metal1 $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_width}]
rect metal1 $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_width}] $ring_y2
rect metal1 [expr {$ring_x2 - $ring_width}] $ring_y1 $ring_x2 $ring_y2
rect mcon [expr {$ring_x1 + 0.6}] [expr {$ring_y1 + 0.15}] [expr {$ring_x2 - 0.6}] [expr {$ring_y1 + 0.45}]
rect mcon [expr {$ring_x1 + 0.15}] [expr {$ring_y1 + 0.6}] [expr {$ring_x1 + 0.45}] [expr {$ring_y2 - 0.6}]
rect mcon [expr {$ring_x2 - 0.45}] [expr {$ring_y1 + 0.6}] [expr {$ring_x2 - 0.15}] [expr {$ring_y2 - 0.6}]

# end dummies to the ring
for {set row 0} {$row < $rows} {incr row} {
    foreach side {top bottom} {
        lassign [head_y $row $side] y1 y2
        rect metal1 $ring_x1 $y1 2.83 $y2
        rect metal1 [strip_x [expr {$strips - 1}]] $y1 $ring_x2 $y2
    }
}

# pins along the top edge
set pin_y [expr {$ring_y2 + 1.0}]
proc pin_up {name x row side} {
    set y [head_center $row $side]
    via1 $x $y
    rect metal2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $::pin_y
    pin $name metal2 [expr {$x - 0.25}] [expr {$::pin_y - 0.5}] [expr {$x + 0.25}] $::pin_y
}

foreach slot $r1_slots name {r1_top r1_bottom} {
    set x1 [expr {[strip_x [expr {2 * $slot + 1}]] + 1.0}]
    set x2 [expr {[strip_x [expr {2 * $slot + 2}]] + 1.83}]
    lassign [head_y 6 top] y1 y2
    rect metal1 $x1 $y1 $x2 $pin_y
    pin $name metal1 $x1 [expr {$pin_y - 0.5}] $x2 $pin_y
}

set y [head_center 3 top]
set x [gap_center 28]
via1 $x $y
via2 $x $y
rect metal3 [expr {$x - 0.4}] $y [expr {$x + 0.4}] $pin_y
pin string_bottom metal3 [expr {$x - 0.4}] [expr {$pin_y - 0.8}] [expr {$x + 0.4}] $pin_y

# taps in the top row, each above its junction
set step 0
foreach element [lrange $elements end-22 end] {
    lassign $element row slot_list entry
    set slot [lindex $slot_list 0]
    set x [gap_center [expr {2 * $slot + 1}]]
    if {$slot == 7} {
        set x [strip_center [expr {2 * $slot + 1}]]
    }
    if {$step >= 6 && $step < 22} {
        pin_up tap[expr {$step - 6}] $x $row [other $entry]
    }
    incr step
}
pin_up string_top [gap_center 2] 6 top
pin vss metal1 $ring_x1 [expr {$ring_y2 - 3.0}] [expr {$ring_x1 + $ring_width}] $ring_y2

gds write maeref_resistors.gds
quit -noprompt
