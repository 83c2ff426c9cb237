drc off
cellname rename (UNNAMED) maeref_boost_amp
source [file join [file dirname [info script]] common.tcl]

# m2 runs across, m3 runs up and down
proc track {y x1 x2} {
    rect m2 [expr {min($x1, $x2)}] [expr {$y - 0.16}] [expr {max($x1, $x2)}] [expr {$y + 0.16}]
}

proc spine {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}

proc tap_strip {kind x1 y1 x2 y2} {
    set inset 0.215
    rect mv${kind}sd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect mv${kind}sc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect viali [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

proc ring {kind x1 y1 x2 y2} {
    set width 0.6
    tap_strip $kind [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1
    tap_strip $kind [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    tap_strip $kind [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 [expr {$y2 + $width}]
    tap_strip $kind $x2 [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]
}

# devices
# The device origin sits 0.155 (nmos) or 0.18 (pmos) above the gate centre. Gate contacts
# are on top only.

proc mos {name kind w l nf x bottom} {
    global dev
    set shift [expr {$kind eq "n" ? 0.155 : 0.18}]
    set lift [expr {$kind eq "n" ? 0.16 : 0.205}]
    set def [generate sky130_fd_pr__${kind}fet_g5v0d10v5 w $w l $l nf $nf guard 0 topc 1 botc 0]
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um [expr {$bottom + $w / 2.0 + $shift}]um
    identify $name
    set pitch [expr {$l + 0.29}]
    set top [expr {$bottom + $w}]
    dict set dev $name bottom $bottom
    dict set dev $name half [expr {$l / 2.0 - 0.02}]
    dict set dev $name contact [list [expr {$top + $lift}] [expr {$top + $lift + 0.23}]]
    set cols {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend cols [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    dict set dev $name cols $cols
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    dict set dev $name gates $gates
}

proc col {name j} {
    global dev
    lindex [dict get $dev $name cols] $j
}

proc gate {name k} {
    global dev
    lindex [dict get $dev $name gates] $k
}

proc info_of {name key} {
    global dev
    dict get $dev $name $key
}

# joins the gate contacts of fingers first to last on metal1
proc bridge {name first last} {
    set half [info_of $name half]
    lassign [info_of $name contact] low high
    rect m1 [expr {[gate $name $first] - $half}] $low [expr {[gate $name $last] + $half}] $high
}

# diffusion column stretched down to y
proc drop {name j y} {
    set x [col $name $j]
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [info_of $name bottom]
}

# a dummy's gate, source and drain under one metal1 plate
proc plate {name {low ""} {high ""}} {
    if {$low eq ""} {
        set low [info_of $name bottom]
    }
    if {$high eq ""} {
        set high [lindex [info_of $name contact] 1]
    }
    rect m1 [expr {[col $name 0] - 0.115}] $low [expr {[col $name 1] + 0.115}] $high
}

# floorplan
set left 0
set right 36.8
set centre 18.4
set nmos_top 16.0
set pmos_bottom 19.2
set pmos_top 29.0
set edge_bottom -1.2
set edge_top 30.8

# mirror load, a b over b a
# each row shares its vss source; the dummies stand on their own diffusion
foreach {row bottom} {a 0.8 b 4.0} {
    mos load_dummy_${row}_left n 1 8 1 5.03 $bottom
    mos load_$row n 1 8 2 $centre $bottom
    mos load_dummy_${row}_right n 1 8 1 31.77 $bottom
    bridge load_$row 0 1
}

# tail stack, load cascodes, inverter and pull-down
set row3 6.4
mos tail n 2 4 1 3.29 $row3
mos tail_cascode n 2 1 1 6.87 $row3
mos tail_switch n 2 0.5 1 8.7 $row3
mos load_cascode_p n 2 1 2 14.0 $row3
mos load_cascode_n n 2 1 2 22.8 $row3
mos pulldown n 1 0.5 1 27.0 $row3
mos inverter_n n 1 1 1 29.0 $row3
bridge load_cascode_p 0 1
bridge load_cascode_n 0 1

# input pair, inp inn inn inp
mos pair_dummy_left n 4 2 1 11.885 10.2
mos pair n 4 2 4 $centre 10.2
mos pair_dummy_right n 4 2 1 24.915 10.2
bridge pair 1 2

# pmos cascodes, supply switch and inverter
set row5 20.0
mos cascode_p p 4 1 2 14.0 $row5
mos cascode_n p 4 1 2 22.8 $row5
mos supply p 4 0.5 2 27.5 $row5
mos inverter_p p 1 1 1 31.145 $row5
bridge cascode_p 0 1
bridge cascode_n 0 1
bridge supply 0 1

# fold sources, srcp srcn srcn srcp
mos source_dummy_left p 2 4 1 6.885 25.8
mos source p 2 4 4 $centre 25.8
mos source_dummy_right p 2 4 1 29.915 25.8
bridge source 0 3

# rings and well
ring p $left 0 $right $nmos_top
ring n $left $pmos_bottom $right $pmos_top
rect nwell [expr {$left - 1.1}] [expr {$pmos_bottom - 1.1}] [expr {$right + 1.1}] [expr {$pmos_top + 1.1}]

# dummies and sources tied on metal1
plate load_dummy_a_left 0
plate load_dummy_a_right 0
drop load_a 1 0
plate source_dummy_left {} $pmos_top
plate source_dummy_right {} $pmos_top
foreach {name j} {supply 0 supply 2 inverter_p 1} {
    drop $name $j $pmos_bottom
}
foreach name {load_dummy_b_left load_dummy_b_right pair_dummy_left pair_dummy_right} {
    plate $name
}

# row b drains down to their tracks below the row
drop load_b 0 2.74
drop load_b 2 3.34

# tail stack joints
foreach {lower upper} {tail tail_cascode tail_cascode tail_switch} {
    rect m1 [expr {[col $lower 1] - 0.115}] [expr {$row3 + 0.6}] [expr {[col $upper 0] + 0.115}] [expr {$row3 + 1.4}]
}

# vss tracks to the ring sides
set ring_left [expr {$left - 0.3}]
set ring_right [expr {$right + 0.3}]
foreach y {4.5 6.0 10.6} {
    track $y $ring_left $ring_right
    via1 $ring_left $y
    via1 $ring_right $y
}
via1 [col load_b 1] 4.5
via1 [gate load_dummy_b_left 0] 4.5
via1 [gate load_dummy_b_right 0] 4.5
foreach {name j} {tail 0 pulldown 1 inverter_n 0} {
    drop $name $j 5.84
    via1 [col $name $j] 6.0
}
via1 [gate pair_dummy_left 0] 10.6
via1 [gate pair_dummy_right 0] 10.6

# spine positions
array set spine_x {
    vbn 4.5 vcn 10.6 load_p 11.9 vbp 12.5 mirror 14.0 inp 15.6 tail 16.9 fold_n 18.4
    inn 19.6 fold_p 21.2 out 22.8 vcp 24.6 load_n 25.0 supply_switched 27.5 en 28.4 en_b 30.5
}

# each net: spine span, then per track its y and the columns and gates it takes
# c NAME J is a diffusion column, g NAME {K ...} a via between those gates, s a via straight onto the spine
set nets {
    load_p {1.3 7.4} {
        1.3 {c load_a 0}
        3.5 {c load_b 2}
        7.4 {c load_cascode_p 0 c load_cascode_p 2}
    }
    load_n {1.3 7.4} {
        1.3 {c load_a 2}
        2.9 {c load_b 0}
        7.4 {c load_cascode_n 0 c load_cascode_n 2}
    }
    mirror {2.155 22.0} {
        2.155 {s - -}
        5.355 {s - -}
        8.0 {s - -}
        22.0 {s - -}
    }
    tail {6.8 11.4} {
        6.8 {c tail_switch 1}
        11.4 {c pair 1 c pair 3}
    }
    out {6.8 30.8} {
        6.8 {s - - c pulldown 0}
        22.0 {s - -}
    }
    en_b {6.8 24.4} {
        6.8 {c inverter_n 1}
        8.755 {g pulldown 0}
        20.4 {s - -}
        24.4 {g supply {0 1}}
    }
    vbn {-1.2 8.755} {
        8.755 {s - -}
    }
    vcn {-1.2 8.755} {
        8.755 {g tail_cascode 0 g load_cascode_p {0 1} g load_cascode_n {0 1}}
    }
    en {-1.2 25.0} {
        9.355 {g tail_switch 0 g inverter_n 0}
        25.0 {g inverter_p 0}
    }
    inp {-1.2 14.555} {
        14.555 {g pair 0 g pair 3}
    }
    inn {-1.2 15.2} {
        15.2 {g pair {1 2}}
    }
    fold_p {12.2 26.2} {
        12.2 {c pair 0 c pair 4}
        20.4 {c cascode_p 0 c cascode_p 2}
        26.2 {c source 0 c source 4}
    }
    fold_n {13.0 27.4} {
        13.0 {s - -}
        21.2 {c cascode_n 0 c cascode_n 2}
        27.4 {s - -}
    }
    supply_switched {22.0 26.8} {
        22.0 {s - -}
        26.8 {c source 1 c source 3}
    }
    vcp {24.4 30.8} {
        24.4 {g cascode_p {0 1} g cascode_n {0 1}}
    }
    vbp {28.2 30.8} {
        28.2 {s - -}
    }
}

foreach {net span taps} $nets {
    set x $spine_x($net)
    spine $x {*}$span
    foreach {y points} $taps {
        set xs [list $x]
        foreach {kind name index} $points {
            switch -- $kind {
                c {
                    set at [col $name $index]
                    via1 $at $y
                    lappend xs $at
                }
                g {
                    set at [expr {([gate $name [lindex $index 0]] + [gate $name [lindex $index end]]) / 2.0}]
                    set low [lindex [info_of $name contact] 0]
                    rect m1 [expr {$at - 0.16}] $low [expr {$at + 0.16}] $y
                    via1 $at $y
                    lappend xs $at
                }
                s {
                    via1 $x $y
                }
            }
        }
        via2 $x $y
        track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# compensation capacitor, top plate to out
set cap_x 51.7
set cap_y 17.0
set cap_def [generate sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
box 0 0 0 0
getcell $cap_def child 0 0 parent ${cap_x}um ${cap_y}um
identify comp

# bottom plate to vdda
# Via2 must stay 0.1 um off the cap layer and the generator leaves only 0.2 um of plate around it,
# so the plate is widened on the left for the vias.
set plate_left [expr {$cap_x - 13.13}]
set via_column [expr {$cap_x - 12.53}]
rect m3 $plate_left [expr {$cap_y - 11.2}] [expr {$cap_x - 11.93}] [expr {$cap_y + 11.2}]
foreach y {20.0 24.0} {
    via1 $ring_right $y
    track $y $ring_right $via_column
    via2 $via_column $y
}

# top plate to out
# Unrelated m3 must keep 1.34 um from the cap layer (capm.11), so the island sits well above the plate.
set out_x [expr {$cap_x - 10.5}]
rect m4 [expr {$out_x - 0.5}] [expr {$cap_y + 10.5}] [expr {$out_x + 0.5}] 30.5
rect m3 [expr {$out_x - 0.6}] [expr {$cap_y + 12.4}] [expr {$out_x + 0.6}] $edge_top
via3 $out_x 30.3
via2 $out_x 30.3
via2 $spine_x(out) 30.3
track 30.3 $spine_x(out) $out_x

# ports in schematic order
pin vdda metal1 [expr {$left - 0.6}] $pmos_top [expr {$left + 4.4}] [expr {$pmos_top + 0.6}]
pin vss metal1 [expr {$left - 0.6}] -0.6 [expr {$left + 4.4}] 0
foreach name {inp inn out vbn vbp vcn vcp en} {
    set x $spine_x($name)
    if {$name in {out vbp vcp}} {
        pin $name metal3 [expr {$x - 0.2}] [expr {$edge_top - 0.4}] [expr {$x + 0.2}] [expr {$edge_top + 0.2}]
    } else {
        pin $name metal3 [expr {$x - 0.2}] [expr {$edge_bottom - 0.2}] [expr {$x + 0.2}] [expr {$edge_bottom + 0.2}]
    }
}

select top cell
gds write maeref_boost_amp.gds
quit -noprompt
