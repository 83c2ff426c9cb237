# a device placed by its diffusion's bottom edge, gate contacts on top or at the bottom
# The device origin sits 0.155 (nfet) or 0.18 (pfet) above the diffusion centre with the gate
# contacts on top, and as far below it with the contacts at the bottom.
proc mos {name polarity w l nf x bottom contact} {
    global dev
    set top [expr {$contact eq "top"}]
    set def [generate sky130_fd_pr__${polarity}fet_g5v0d10v5 w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}]]
    set shift [expr {$polarity eq "p" ? 0.18 : 0.155}]
    set centre [expr {$bottom + $w / 2.0 + ($top ? $shift : -$shift)}]
    box 0 0 0 0
    getcell $def child 0 0 parent [grid $x]um [grid $centre]um
    identify $name
    set pitch [expr {$l + 0.29}]
    set near [expr {$polarity eq "p" ? 0.205 : 0.16}]
    if {$top} {
        set pad [list [expr {$bottom + $w + $near}] [expr {$bottom + $w + $near + 0.23}]]
    } else {
        set pad [list [expr {$bottom - $near - 0.23}] [expr {$bottom - $near}]]
    }
    set cols {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend cols [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    dict set dev $name [dict create bottom $bottom top [expr {$bottom + $w}] pad $pad \
        half [expr {$l / 2.0 - 0.02}] cols $cols gates $gates]
}

proc field {name key} {
    global dev
    dict get $dev $name $key
}

proc col {name j} {
    lindex [field $name cols] $j
}

proc gate {name k} {
    lindex [field $name gates] $k
}

proc middle {name} {
    expr {([field $name bottom] + [field $name top]) / 2.0}
}

proc drop {name j y} {
    set x [col $name $j]
    rect m1 [expr {$x - 0.115}] [expr {min($y, [field $name bottom])}] [expr {$x + 0.115}] \
        [expr {max($y, [field $name top])}]
}
