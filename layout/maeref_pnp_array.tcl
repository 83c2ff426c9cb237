# coordinates in um, row 0 at the top
cellname rename (UNNAMED) maeref_pnp_array
source [file join [file dirname [info script]] common.tcl]
drc off

set pitch 6.44
set centre 3.35
set far [expr {4 * $pitch + 6.57}]

set roles {
    {d  d  q3 d  d}
    {d  q2 q2 q2 d}
    {d  q2 q1 q2 d}
    {d  q2 q2 q2 d}
    {d  d  d  d  d}
}

proc unit_x {column} { expr {$column * $::pitch} }
proc unit_y {row} { expr {(4 - $row) * $::pitch} }
proc centre_x {column} { expr {[unit_x $column] + $::centre} }
proc centre_y {row} { expr {[unit_y $row] + $::centre} }

proc unit_rect {layer row column x1 y1 x2 y2} {
    set x [unit_x $column]
    set y [unit_y $row]
    rect $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# units
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        box [unit_x $column]um [unit_y $row]um [unit_x $column]um [unit_y $row]um
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 u$row$column nx 1 ny 1
    }
}
select clear

# base to collector straps
# A dummy's straps run on over its emitter plate, which ties all three terminals to vss.
proc strap {row column side reach} {
    set low 0.23
    set high $reach
    set cuts {0.29 1.04}
    if {$side in {right top}} {
        lassign [list [expr {6.7 - $high}] [expr {6.7 - $low}]] low high
        set cuts [lmap at $cuts {expr {6.53 - $at}}]
    }
    set c $::centre
    if {$side in {left right}} {
        unit_rect metal1 $row $column $low [expr {$c - 0.145}] $high [expr {$c + 0.145}]
        foreach at $cuts {
            unit_rect mcon $row $column $at [expr {$c - 0.085}] [expr {$at + 0.17}] [expr {$c + 0.085}]
        }
    } else {
        unit_rect metal1 $row $column [expr {$c - 0.145}] $low [expr {$c + 0.145}] $high
        foreach at $cuts {
            unit_rect mcon $row $column [expr {$c - 0.085}] $at [expr {$c + 0.085}] [expr {$at + 0.17}]
        }
    }
}

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set reach [expr {[lindex $roles $row $column] eq "d" ? 1.9 : 1.28}]
        foreach side {left right bottom top} {
            strap $row $column $side $reach
        }
    }
}

# collector rings on metal1
# The kit cell returns base and collector on li rings only, about 20 ohm between Q1 and the Q2 units
# across the array, so every ring gets metal1 over a row of contacts.
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        foreach {x1 y1 x2 y2} {0.13 0.13 0.625 6.57  6.075 0.13 6.57 6.57  0.13 0.13 6.57 0.625  0.13 6.075 6.57 6.57} {
            unit_rect metal1 $row $column $x1 $y1 $x2 $y2
        }
        foreach {x1 y1 x2 y2} {0.26 0.8 0.495 5.9  6.205 0.8 6.44 5.9  0.8 0.26 5.9 0.495  0.8 6.205 5.9 6.44} {
            unit_rect mcon $row $column $x1 $y1 $x2 $y2
        }
    }
}

# vss frame
rect metal1 0.13 0.13 0.625 $far
rect metal1 [expr {$far - 0.495}] 0.13 $far $far
rect metal1 0.13 0.13 $far 0.625
rect metal1 0.13 [expr {$far - 0.495}] $far $far
pin vss metal1 0.13 0.13 0.625 0.625

# emitter vias
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        if {[lindex $roles $row $column] ne "d"} {
            unit_rect via1 $row $column 2.05 2.05 4.65 4.65
            unit_rect metal2 $row $column 1.95 1.95 4.75 4.75
        }
    }
}

# e2 ring through the q2 centres, 3 um wide to keep its drop to the units near 2 uV
set left [centre_x 1]
set right [centre_x 3]
set half 1.5
rect metal2 [expr {$left - $half}] [expr {[centre_y 1] - $half}] [expr {$right + $half}] [expr {[centre_y 1] + $half}]
rect metal2 [expr {$left - $half}] [expr {[centre_y 3] - $half}] [expr {$right + $half}] [expr {[centre_y 3] + $half}]
rect metal2 [expr {$left - $half}] -4.2 [expr {$left + $half}] [expr {[centre_y 1] + $half}]
rect metal2 [expr {$right - $half}] -4.2 [expr {$right + $half}] [expr {[centre_y 1] + $half}]
rect metal2 [expr {$left - $half}] -4.2 [expr {$right + $half}] -1.2
pin e2 metal2 [expr {$left - $half}] -4.2 [expr {$left + $half}] -1.2

# e1 on metal3 down the middle column
set middle [centre_x 2]
set core [centre_y 2]
rect via2 [expr {$middle - 1.2}] [expr {$core - 1.2}] [expr {$middle + 1.2}] [expr {$core + 1.2}]
rect metal3 [expr {$middle - $half}] -4.2 [expr {$middle + $half}] [expr {$core + $half}]
pin e1 metal3 [expr {$middle - $half}] -4.2 [expr {$middle + $half}] -3.4

# e3 out of the top
rect metal2 [expr {$middle - $half}] [centre_y 0] [expr {$middle + $half}] [expr {$far + 1.8}]
pin e3 metal2 [expr {$middle - $half}] [expr {$far + 1.0}] [expr {$middle + $half}] [expr {$far + 1.8}]

gds write maeref_pnp_array.gds
quit -noprompt
