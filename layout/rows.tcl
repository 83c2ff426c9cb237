# vias are queued and painted last, over every wire, by paint_vias
set vias {}
proc via1 {x y} {
    lappend ::vias via1 $x $y
}

proc via2 {x y} {
    lappend ::vias via2 $x $y
}

proc via3 {x y} {
    lappend ::vias via3 $x $y
}

proc paint_vias {} {
    foreach {kind x y} $::vias {
        switch $kind {
            via1 {
                square via1 $x $y 0.16
            }
            via2 {
                square m2 $x $y 0.21
                square m3 $x $y 0.2
                square via2 $x $y 0.16
            }
            via3 {
                square m3 $x $y 0.25
                square m4 $x $y 0.25
                square via3 $x $y 0.2
            }
        }
    }
}

# horizontal m2 track through the given x points
proc track {y args} {
    set xs [lsort -real $args]
    rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.2}]
}

# m1 from a diffusion column to a track
proc drop {x from to} {
    rect m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $to
    via1 $x $to
}

# m1 from a gate contact to a track
proc lift {x from to} {
    rect m1 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $to
    via1 $x $to
}

proc place {def name x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# diffusion columns and fingers of a device, counted from its left end
proc column {name k} {
    set m $::mos($name)
    expr {[dict get $m x] + ($k - [dict get $m nf] / 2.0) * [dict get $m pitch]}
}

proc finger {name k} {
    set m $::mos($name)
    expr {[dict get $m x] + ($k + 0.5 - [dict get $m nf] / 2.0) * [dict get $m pitch]}
}

proc bottom {name} {
    dict get $::mos($name) bottom
}

proc top {name} {
    dict get $::mos($name) top
}

# a MOS placed by its centre x and the bottom of its diffusion, gate contacts on top, or on both sides
# Columns sit l + 0.29 apart. The generator centres the gate contact 0.32 past a pfet's diffusion
# and 0.275 past an nfet's, and shifts the device down when the lower contact is left out.
proc mos {name polarity x bottom w l {nf 1} {both 0}} {
    set def [generate sky130_fd_pr__${polarity}fet_g5v0d10v5 w $w l $l nf $nf guard 0 topc 1 botc $both]
    set contact [expr {$polarity eq "p" ? 0.32 : 0.275}]
    set shift [expr {$both ? 0.0 : ($polarity eq "p" ? 0.18 : 0.155)}]
    place $def $name $x [expr {$bottom + $w / 2.0 + $shift}]
    set ::mos($name) [dict create x $x nf $nf l $l pitch [expr {$l + 0.29}] \
        bottom $bottom top [expr {$bottom + $w}] contact $contact]
}

# centre of the upper or lower gate contact strip, whose m1 is 0.23 high
proc gate_y {name {side top}} {
    set contact [dict get $::mos($name) contact]
    if {$side eq "top"} {
        expr {[top $name] + $contact}
    } else {
        expr {[bottom $name] - $contact}
    }
}
