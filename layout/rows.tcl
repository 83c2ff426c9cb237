# vias are queued and painted last, over every wire
proc via1 {x y} {
    lappend ::vias via1 $x $y
}

proc via2 {x y} {
    lappend ::vias via2 $x $y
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
