# coordinates in um, snapped to the 5 nm grid
proc grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc corners {x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    corners $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    corners $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.19
    square m3 $x $y 0.19
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.2
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

# straight lines, their ends carried past the end points by half their width
proc hline {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc tap_strip {kind x1 y1 x2 y2} {
    foreach layer [list mv${kind}sd li m1] {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer [list mv${kind}sc viali] {
        rect $layer [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    }
}

# tap ring 0.6 wide, n for an n-well tie and p for a substrate tie
proc ring {kind x1 y1 x2 y2} {
    set tap [expr {$kind eq "n" ? "mvnsd" : "mvpsd"}]
    set contact [expr {$kind eq "n" ? "mvnsc" : "mvpsc"}]
    set sides [list \
        $x1 $y1 $x2 [expr {$y1 + 0.6}] \
        $x1 [expr {$y2 - 0.6}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + 0.6}] $y2 \
        [expr {$x2 - 0.6}] $y1 $x2 $y2]
    foreach {a b c d} $sides {
        foreach layer [list $tap li m1] {
            rect $layer $a $b $c $d
        }
        foreach layer [list $contact viali] {
            rect $layer [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
        }
    }
}

# one generated cell per shape, deleted from the top cell again so that its definition can be
# placed by the device centre
# Every script names its cell before it sources this file. The generator makes its own cell the
# current one, so the name is kept here.
set top_cell [cellname list self]
proc generate {type args} {
    global generated
    set key [list $type {*}$args]
    if {![info exists generated($key)]} {
        set before [cellname list children $::top_cell]
        box 0 0 0 0
        magic::gencell sky130::$type scratch {*}$args
        foreach child [cellname list children $::top_cell] {
            if {$child ni $before} {
                set generated($key) $child
            }
        }
        select cell scratch
        delete
    }
    return $generated($key)
}
