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
