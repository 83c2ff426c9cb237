drc off
cellname rename (UNNAMED) maeref
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] placement.tcl]

# one via at each level from metal a up to metal b
proc stack {x y a b} {
    for {set level $a} {$level < $b} {incr level} {
        via$level $x $y
    }
    if {$a < 3 && $b > 3} {
        square m3 $x $y 0.26
    }
}

# a field of cuts between metal level and level + 1 over a box, both metals carried past it
proc cuts {level x1 y1 x2 y2} {
    set grow 0.07
    rect m$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect m[expr {$level + 1}] [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect via$level $x1 $y1 $x2 $y2
}

# straight pieces through x y points, on one metal
proc run {layer width args} {
    set half [expr {$width / 2.0}]
    for {set k 0} {$k + 3 < [llength $args]} {incr k 2} {
        lassign [lrange $args $k [expr {$k + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# core: Kelvin senses, the emitter returns and the legs
# e2 drops straight from the pnp array's e2 bar onto R1's foot
rect m2 167.4 277.3 171.0 284.5
cuts 1 167.5 277.4 170.9 282.2

# e3 climbs over the taps on metal4, with the string's bottom riser widened under it
rect m3 130.2 227.2 139.2 282.2
cuts 3 130.4 227.4 139.0 282.0
rect m4 130.2 227.2 139.2 312.0
rect m4 130.2 298.0 177.0 312.0
cuts 2 173.9 315.9 176.6 321.9
cuts 3 173.9 315.9 176.6 321.9
rect m4 173.7 312.0 176.8 322.1

# leg_a sense: the foot of Q1's riser, which carries no current because the leg enters at its top
via3 175.23 284.3
run m4 0.6 175.23 284.3 175.23 147.5

# leg_b sense: the right end of R1's head, beside the feed
rect m1 89.6 282.3 91.175 285.0
stack 90.35 284.6 1 4
run m4 0.6 90.35 284.6 90.35 146.2

# leg_b and leg_c feeds on metal1 across the foot of the tap channel
run m1 0.6 2.9 283.3 86.0 283.3
rect m1 85.035 282.3 86.6 283.6
run m1 0.6 1.7 284.5 48.145 284.5
rect m2 47.895 282.3 48.395 284.8
via1 48.145 284.5
via1 2.9 283.3
via1 1.7 284.5
run m2 0.5 2.9 283.3 2.9 352.6 4.2 352.6
run m2 0.5 1.7 284.5 1.7 354.6 4.2 354.6

# leg_a from the mirror over its own body, down beside the pnp array to Q1's riser top
via2 10.0 350.6
run m3 0.6 10.0 350.6 10.0 334.0 185.0 334.0
via3 185.0 334.0
run m4 1.0 185.0 334.0 185.0 303.0
via3 185.0 303.0
run m3 1.0 176.5 303.0 185.5 303.0

# taps: a metal3 track each across the channel, a metal2 column each down to the mux
set tap_x {157.785 151.125 144.465 137.805 131.145 124.485 117.825 111.165 104.505 97.845 92.85 77.865 71.205 64.545 57.885 51.225}
set mux_y {270.385 269.385 267.385 266.385 264.385 263.385 261.385 260.385 258.385 257.385 255.385 254.385 252.385 251.385 249.385 248.385}
for {set k 0} {$k < 16} {incr k} {
    set x [expr {[lindex $tap_x $k] + 0.25}]
    set y [expr {286.0 + 0.7 * $k}]
    set column [expr {30.75 + 0.5 * $k}]
    set pin [lindex $mux_y $k]
    run m2 0.3 $x 282.3 $x $y
    via2 $x $y
    run m3 0.3 $x $y $column $y
    via2 $column $y
    run m2 0.2 $column $y $column $pin 29.8 $pin
}

# core return: its own metal3 from the pnp frame to the vss joint, apart from every other leaf's vss
cuts 1 190.95 289.0 191.21 320.0
rect m2 190.7 288.9 191.4 320.1
cuts 2 190.8 289.1 191.3 319.9
rect m3 190.7 289.0 191.4 320.0
rect m3 190.7 300.0 317.0 314.0
rect m4 310.0 300.0 317.0 339.0
cuts 3 310.2 300.2 316.8 313.8
cuts 3 310.2 336.5 316.8 338.8

# vss joint: the only cuts between the vss strap and the wiring
rect m3 300.0 336.0 318.0 345.0
cuts 3 300.5 341.6 317.5 344.6

# the rest of vss up the right side to the same joint
rect m4 301.5 135.5 303.5 339.0
cuts 3 301.7 336.5 303.3 338.8

# mirror gates, fed from the channel under the mirror
via2 24.4 323.5
run m2 0.5 24.4 323.5 24.4 331.0
via2 15.4 325.0
run m2 0.5 15.4 325.0 15.4 331.0
via2 179.4 327.0
run m2 0.5 179.4 327.0 179.4 331.0
via2 189.4 328.5
run m2 0.5 189.4 328.5 189.4 331.0

# cas_core and cas_output from the boost outputs, west through the gap between the boosts
run m3 0.4 253.9 192.4 253.9 193.3 225.5 193.3
via3 225.5 193.3
run m4 0.6 225.5 193.3 225.5 323.5
via3 225.5 323.5
run m3 0.4 225.5 323.5 24.4 323.5
run m3 0.4 253.9 200.0 253.9 199.0 227.5 199.0
via3 227.5 199.0
run m4 0.6 227.5 199.0 227.5 325.0
via3 227.5 325.0
run m3 0.4 227.5 325.0 15.4 325.0

# pgate from the error amplifier's output up to the mirror, and across the channel to the start-up
run m3 0.6 219.685 139.2 219.685 141.0
run m3 0.6 219.685 141.0 312.0 141.0
via3 219.685 141.0
run m4 0.8 219.685 141.0 219.685 328.5
via3 219.685 328.5
run m3 0.4 219.685 328.5 189.4 328.5
via3 312.0 141.0
run m4 0.6 312.0 141.0 312.0 97.415
via3 312.0 97.415

# x_a and x_c from the mirror's inner lines down to the boost inputs
via2 252.6 339.6
run m3 0.4 252.6 339.6 252.6 333.5
via3 252.6 333.5
run m4 0.6 252.6 333.5 252.6 170.0 250.7 170.0
via3 250.7 170.0
run m4 0.6 252.6 220.0 246.7 220.0
via3 246.7 220.0
via2 199.5 343.6
run m3 0.4 199.5 343.6 199.5 335.0 250.7 335.0
via3 250.7 335.0
run m4 0.6 250.7 335.0 250.7 228.0
via3 250.7 228.0

# boost supplies: vdda joined in the gap between the two, vss at the outer edges
via1 232.0 190.7
via1 232.0 201.7
run m2 0.6 232.0 190.7 232.0 201.7
run m2 0.6 232.0 196.0 229.0 196.0 229.0 140.3
rect m1 231.0 159.5 235.0 161.2
via1 233.0 159.9
run m2 0.6 233.0 159.9 233.0 157.0 302.5 157.0
rect m1 231.0 231.4 235.0 233.7
via1 233.0 233.3
run m2 0.6 233.0 233.3 302.5 233.3 302.5 157.0
stack 302.5 233.3 2 4

# channel over the error amplifier: bias and enable lines west, senses east
run m3 0.4 298.755 142.3 246.7 142.3
run m3 0.4 297.465 143.6 255.7 143.6
run m3 0.4 267.255 144.9 241.7 144.9
run m3 0.4 2.7 146.2 305.0 146.2
run m3 0.4 1.5 147.5 306.3 147.5
run m3 0.4 286.505 148.8 103.545 148.8
run m3 0.4 277.8 150.1 118.085 150.1
run m3 0.4 318.5 151.4 12.75 151.4
foreach {x y} {298.755 142.3 297.465 143.6 267.255 144.9 286.505 148.8 277.8 150.1} {
    via3 $x $y
    run m4 0.4 $x $y $x 125.0
    via3 $x 125.0
}
via3 263.7 151.4
run m4 0.4 263.7 151.4 263.7 125.0
via3 263.7 125.0

# error amplifier inputs and bias, down from the channel onto its edge pins
foreach {x y} {103.545 148.8 105.345 151.4 118.085 150.1} {
    via3 $x $y
    run m4 0.4 $x $y $x 139.0
    via3 $x 139.0
}
via3 90.35 146.2
via3 175.23 147.5
run m3 0.4 2.7 146.2 2.7 89.345 4.3 89.345
run m3 0.4 1.5 147.5 1.5 73.345 4.3 73.345

# boost bias and enables, up from the channel onto the fingers
foreach {x y top} {235.6 148.8 228.0  241.7 144.9 228.0  243.6 150.1 201.5  246.7 142.3 165.0  259.5 151.4 215.0  255.7 143.6 204.0} {
    via3 $x $y
    run m4 0.4 $x $y $x $top
    via3 $x $top
}
foreach {x y} {235.6 165.0  241.7 165.0  243.6 190.0  259.5 165.0  255.7 188.0} {
    via3 $x $y
}

# en_h up to the mirror
via3 212.0 151.4
run m4 0.4 212.0 151.4 212.0 327.0
via3 212.0 327.0
run m3 0.4 212.0 327.0 179.4 327.0

# start-up: legs onto the senses, pgate above, bias_sense through the gap, enable from the control column
via3 305.0 83.235
run m4 0.4 305.0 83.235 305.0 146.2
via3 305.0 146.2
via3 306.3 85.815
run m4 0.4 306.3 85.815 306.3 147.5
via3 306.3 147.5
run m3 0.4 285.315 130.0 285.315 132.0 303.0 132.0 303.0 118.86 304.4 118.86

# control column: level shifter outputs west over the bias generator and the error amplifier
# Each pair of a trim bit reaches the mux in the opposite order to the shifter's, so the west pin of a
# pair drops under its partner on a metal3 bridge over the bias generator.
via3 318.5 10.09
run m4 0.4 318.5 10.09 318.5 91.22 316.5 91.22
via3 316.5 91.22
run m4 0.4 318.5 91.22 318.5 151.4
via3 318.5 151.4
set sels {
    14.205 sel3_b 14.04 14.205
    15.785 sel3   15.33 15.785
    23.385 sel2   18.04 20.4
    21.805 sel2_b 19.33 21.805
    30.985 sel1   22.04 28.0
    29.405 sel1_b 23.33 29.405
    38.585 sel0   26.04 35.6
    37.005 sel0_b 27.33 37.005
}
foreach {finger name x track} $sels {
    via3 308.0 $finger
    if {$track == $finger} {
        run m4 0.4 308.0 $finger $x $finger $x 247.0
    } else {
        run m4 0.4 308.0 $finger 276.0 $finger
        via3 276.0 $finger
        run m3 0.4 276.0 $finger 276.0 $track 274.0 $track
        via3 274.0 $track
        run m4 0.4 274.0 $track $x $track $x 247.0
    }
    via3 $x 247.0
}

# control pins at the bottom edge, each up to its level shifter's input
set x 294.0
foreach {name y} {trim0 35.1 trim1 27.5 trim2 19.9 trim3 12.3 en 4.7} {
    run m3 0.6 [expr {$x + 0.3}] 0.3 [expr {$x + 0.3}] $y 304.2 $y
    via2 304.2 $y
    set x [expr {$x + 1.5}]
}

# vccd_ok and vccd from the shifter rails to the detector, vccd from the strap at one point
run m1 0.6 313.0 42.0 313.0 44.0
via1 313.0 44.0
run m2 0.3 313.0 44.0 318.445 44.0 318.445 45.3
run m1 0.4 314.1 42.0 314.1 43.0
via1 314.1 43.0
run m2 0.3 314.1 43.0 320.81 43.0 320.81 45.3
run m1 0.6 312.97 2.5 312.97 4.5
stack 312.97 2.8 1 4

# vss: the control column's rail up to the start-up and over to the detector, and the bottom bus
run m1 0.6 304.5 42.0 304.5 75.0
run m1 0.6 304.5 60.0 315.4 60.0
run m1 0.6 304.5 1.9 304.5 4.5
via1 304.5 2.2
run m2 1.2 3.3 2.2 304.5 2.2
rect m1 280.0 2.0 290.0 4.4
cuts 1 280.2 2.1 289.8 2.7
run m2 0.6 302.5 2.2 302.5 135.5
stack 302.5 135.5 2 4

# error amplifier vss on its left edge, and the substrate ring's one tie
run m1 0.6 3.0 121.0 4.5 121.0
via1 3.3 121.0
run m2 0.6 3.3 121.0 3.3 2.2
via1 3.3 0.3
run m2 0.6 3.3 0.3 3.3 2.2

# vss and vdda up the left side to the trim mux and the resistor array's tie
via2 8.5 2.2
run m3 0.4 8.5 2.2 8.5 6.0
via3 8.5 6.0
run m4 0.6 8.5 6.0 8.5 277.0
via3 8.5 277.0
run m3 0.4 8.5 277.0 39.4 277.0 39.4 279.5
stack 39.4 279.5 1 3
run m3 0.4 27.0 277.0 27.0 273.2
stack 27.0 273.2 1 3
rect m1 26.0 272.4 28.0 273.5
run m2 0.8 6.5 140.3 326.0 140.3
stack 6.5 140.3 2 4
run m4 0.6 6.5 140.3 6.5 274.5
via3 6.5 274.5
run m3 0.4 6.5 274.5 13.685 274.5 13.685 272.4
run m4 0.4 12.75 151.4 12.75 268.0
via3 12.75 151.4
via3 12.75 268.0

# vref to the left edge between vss shields
via2 4.0 261.285
run m2 0.3 4.0 261.285 10.5 261.285
rect m3 0.0 261.085 4.2 261.485
foreach y {259.9 262.7} {
    run m3 0.4 0.8 $y 9.6 $y
    via3 8.5 $y
    run m2 0.3 4.8 $y 9.6 $y
    via2 9.4 $y
}

# vdda: the joint on the strap, the mirror, and a trunk down the right edge
rect m3 320.0 332.0 326.8 356.0
cuts 3 320.5 352.6 326.3 355.6
stack 320.5 332.3 1 3
stack 322.5 332.3 1 3
rect m4 325.0 5.6 327.0 333.0
cuts 3 325.2 330.5 326.6 332.8
stack 326.0 140.3 2 4
rect m1 323.2 76.0 326.6 78.0
stack 326.0 77.0 1 4
rect m1 321.5 67.5 326.6 69.0
stack 326.0 68.2 1 4
via3 326.0 5.9
run m3 0.4 326.0 5.9 326.0 2.0
via2 326.0 2.0
run m2 0.4 326.0 2.0 317.14 2.0
via1 317.14 2.0
run m1 0.6 317.14 1.8 317.14 4.5
rect m1 150.0 139.2 160.0 140.6
cuts 1 150.2 139.9 159.8 140.5
run m2 0.6 262.9 140.3 262.9 129.4
via1 262.9 129.4

# substrate ring on vss
ring p 0.2 0.2 [expr {$width - 0.2}] [expr {$height - 0.2}]

# pins in the schematic's order: the straps on metal4, the signals on metal3 at the edges
foreach {name low high} $straps {
    set strap($name) [list $low $high]
}
foreach name {vdda vccd vss} {
    pin $name metal4 0 [lindex $strap($name) 0] $width [lindex $strap($name) 1]
}
set x 300.0
foreach name {en trim3 trim2 trim1 trim0} {
    pin $name metal3 $x 0 [expr {$x + 0.6}] 0.6
    set x [expr {$x - 1.5}]
}
pin vref metal3 0 261.085 0.6 261.485

gds write maeref.gds
quit -noprompt
