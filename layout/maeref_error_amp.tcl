# coordinates in um, origin at the lower left corner of the resistor ring
drc off
cellname rename (UNNAMED) maeref_error_amp
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]

# vertical m3 riser through the given y points, with a via2 at each
proc riser {x args} {
    set ys [lsort -real $args]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $args {
        via2 $x $y
    }
}

# m1 over the gate contacts of fingers first to last of one device, or to another device's last finger
proc gate_bar {name {side top} {last_name ""}} {
    if {$last_name eq ""} {
        set last_name $name
    }
    set last [expr {[dict get $::mos($last_name) nf] - 1}]
    set y [gate_y $name $side]
    rect m1 [expr {[finger $name 0] - [dict get $::mos($name) l] / 2.0 + 0.02}] [expr {$y - 0.115}] \
        [expr {[finger $last_name $last] + [dict get $::mos($last_name) l] / 2.0 - 0.02}] [expr {$y + 0.115}]
}

# m1 over a dummy's diffusion and gates ties every terminal together
proc blanket {name {both 0}} {
    set low [expr {$both ? [gate_y $name bottom] - 0.115 : [bottom $name]}]
    rect m1 [expr {[column $name 0] - 0.115}] $low \
        [expr {[column $name [dict get $::mos($name) nf]] + 0.115}] [expr {[gate_y $name] + 0.115}]
}

# resistor array
# strips l = 240 side by side, both strings of sinks interleaved around a replica strip,
# the rest of the replica on the flanks and a dummy at each end
set strip_roles {d r r r r p n n p p n r n p p n n p r r r r d}
set strip_pitch 1.89
set strip_x0 2.305
set strip_y 129.05
set pad_offset 121.0
set strip_def [generate sky130_fd_pr__res_high_po_1p41 l 240 guard 0]
set strip_count [llength $strip_roles]
for {set i 0} {$i < $strip_count} {incr i} {
    set strip_x($i) [expr {$strip_x0 + $i * $strip_pitch}]
    place $strip_def strip$i $strip_x($i) $strip_y
}
set array_left 0.0
set array_right [expr {$strip_x([expr {$strip_count - 1}]) + 0.705 + 1.0 + 0.6}]
set array_bottom 0.0
set top_edge 255.2
ring p $array_left $array_bottom $array_right $top_edge
set pad_low [expr {$strip_y - $pad_offset}]
set pad_high [expr {$strip_y + $pad_offset}]

# dummies to the ring, the last replica strip to its dummy
set last [expr {$strip_count - 1}]
foreach y [list $pad_low $pad_high] {
    rect m1 0.6 [expr {$y - 1.0}] $strip_x(0) [expr {$y + 1.0}]
    rect m1 $strip_x($last) [expr {$y - 1.0}] [expr {$array_right - 0.6}] [expr {$y + 1.0}]
}

# series links, alternating ends, each on the first free track
proc stub {i y_pad y_track} {
    set x $::strip_x($i)
    rect m1 [expr {$x - 0.25}] $y_pad [expr {$x + 0.25}] $y_track
    via1 $x $y_track
}
set links_top {}
set links_bottom {}
foreach role {p n r} {
    set chain [lsearch -all $strip_roles $role]
    for {set k 0} {$k < [llength $chain] - 1} {incr k} {
        set pair [lrange $chain $k [expr {$k + 1}]]
        if {$k % 2 == 0} {
            lappend links_top $pair
        } else {
            lappend links_bottom $pair
        }
    }
    set chain_start($role) [lindex $chain 0]
    set chain_end($role) [lindex $chain end]
}
proc draw_links {links pad first step} {
    set free {}
    foreach pair [lsort -integer -index 0 $links] {
        lassign $pair a b
        set slot 0
        while {$slot < [llength $free] && [lindex $free $slot] >= $a} {
            incr slot
        }
        if {$slot == [llength $free]} {
            lappend free $b
        } else {
            lset free $slot $b
        }
        set y [expr {$first + $slot * $step}]
        stub $a $pad $y
        stub $b $pad $y
        track $y $::strip_x($a) $::strip_x($b)
    }
}
draw_links $links_top $pad_high 253.8 -0.9
draw_links $links_bottom $pad_low 4.2 0.9

# the sinks' chain ends at the bottom and the replica's at the top go to vss
foreach role {p n} {
    set x $strip_x($chain_end($role))
    rect m1 [expr {$x - 0.25}] 0.6 [expr {$x + 0.25}] $pad_low
}
set x $strip_x($chain_end(r))
rect m1 $x [expr {$pad_high - 1.0}] $strip_x($last) [expr {$pad_high + 1.0}]

# string heads run along the bottom, under the quad, to the cascodes
# the fold nodes also climb the channel beside the array to the quad's drains
set riser_fold_p 48.3
set riser_fold_n 49.2
set head_y(r) 1.5
set head_y(p) 2.4
set head_y(n) 3.3
set head_riser(r) 103.6
set head_riser(p) 104.5
set head_riser(n) 105.4
foreach role {r p n} {
    stub $chain_start($role) $pad_low $head_y($role)
    track $head_y($role) $strip_x($chain_start($role)) $head_riser($role)
}

# input pair, cross-quad in its own well at tail
# upper row p1 n1, lower row n2 p2, a dummy at each end of a row
# The two fingers of a row keep their own sources, with a well tap between them, for the latch-up rule.
set quad_x 77.16
set quad_bottom 0.5
set row_lower [expr {$quad_bottom + 1.8}]
set row_upper [expr {$row_lower + 75.97 + 4.0}]
foreach row {lower upper} names {{input_n2 input_p2 dummy_bl dummy_br} {input_p1 input_n1 dummy_tl dummy_tr}} {
    lassign $names first second left right
    set bottom [expr {[set row_$row] + 0.485}]
    mos $first p [expr {$quad_x - 11.09}] $bottom 75 20 1 1
    mos $second p [expr {$quad_x + 11.09}] $bottom 75 20 1 1
    mos $left p [expr {$quad_x - 23.27}] $bottom 75 2 1 1
    mos $right p [expr {$quad_x + 23.27}] $bottom 75 2 1 1
    blanket $left 1
    blanket $right 1
    set row_y($row) [expr {$bottom + 37.5}]
}
set quad_left [expr {$quad_x - 26.16}]
set quad_right [expr {$quad_x + 26.16}]
set quad_top [expr {$row_upper + 75.97 + 1.8}]
ring n $quad_left $quad_bottom $quad_right $quad_top
rect nwell [expr {$quad_left - 0.5}] [expr {$quad_bottom - 0.5}] [expr {$quad_right + 0.5}] [expr {$quad_top + 0.5}]
tap_strip n [expr {$quad_x - 0.3}] [expr {$quad_bottom + 0.6}] [expr {$quad_x + 0.3}] [expr {$quad_top - 0.6}]
foreach row {lower upper} {
    set y $row_y($row)
    rect m1 [expr {$quad_left + 0.6}] [expr {$y - 1.0}] [expr {$quad_x - 24.53}] [expr {$y + 1.0}]
    rect m1 [expr {$quad_x + 24.53}] [expr {$y - 1.0}] [expr {$quad_right - 0.6}] [expr {$y + 1.0}]
    rect m1 [expr {$quad_x - 1.06}] [expr {$y - 1.0}] [expr {$quad_x + 1.06}] [expr {$y + 1.0}]
}

# drains and tail on m2 across each row
set fold_y(upper,p) [expr {$row_y(upper) + 12.0}]
set fold_y(upper,n) [expr {$row_y(upper) - 12.0}]
set fold_y(lower,n) [expr {$row_y(lower) + 12.0}]
set fold_y(lower,p) [expr {$row_y(lower) - 12.0}]
set fold_x(upper,p) [column input_p1 0]
set fold_x(upper,n) [column input_n1 1]
set fold_x(lower,n) [column input_n2 0]
set fold_x(lower,p) [column input_p2 1]
set fold_riser(p) $riser_fold_p
set fold_riser(n) $riser_fold_n
foreach row {upper lower} {
    foreach side {p n} {
        set y $fold_y($row,$side)
        rect m2 $fold_riser($side) [expr {$y - 0.3}] $fold_x($row,$side) [expr {$y + 0.3}]
        via1 $fold_x($row,$side) $y
    }
    set y $row_y($row)
    rect m2 [expr {$quad_x - 23.27}] [expr {$y - 0.3}] [expr {$quad_x + 23.27}] [expr {$y + 0.3}]
    foreach x [list [expr {$quad_x - 23.27}] [expr {$quad_x - 0.945}] [expr {$quad_x + 0.945}] [expr {$quad_x + 23.27}]] {
        via1 $x $y
    }
}

# gates meet in the channel between the rows, inp below inn
# Each drops to the bottom edge over a lower finger of its own input, to keep inp and inn apart.
set inp_y [expr {$row_lower + 75.97 + 1.27}]
set inn_y [expr {$inp_y + 1.4}]
set inp_x [expr {$quad_x + 8.0}]
set inn_x [expr {$quad_x - 8.0}]
set gate_low [gate_y input_n2]
set gate_high [gate_y input_p1 bottom]
lift [expr {$quad_x - 15.0}] $gate_high $inp_y
lift [expr {$quad_x + 15.0}] $gate_low $inp_y
lift [expr {$quad_x + 5.0}] $gate_high $inn_y
lift [expr {$quad_x - 5.0}] $gate_low $inn_y
track $inp_y [expr {$quad_x - 15.0}] [expr {$quad_x + 15.0}]
track $inn_y $inn_x [expr {$quad_x + 5.0}]
riser $inp_x $inp_y
riser $inn_x $inn_y
rect m3 [expr {$inp_x - 0.2}] 0 [expr {$inp_x + 0.2}] $inp_y
rect m3 [expr {$inn_x - 0.2}] 0 [expr {$inn_x + 0.2}] $inn_y

riser $riser_fold_p $head_y(p) $fold_y(lower,p) $fold_y(upper,p)
riser $riser_fold_n $head_y(n) $fold_y(lower,n) $fold_y(upper,n)

# right column, bottom to top: cascodes, small nmos row, small pmos rows
# Its risers for mirror, out1, vcn and out run up the left side, those for en and en_b on the right.
set riser_mirror 106.3
set riser_out1 107.2
set riser_vcn 108.1
set riser_out 109.0
set riser_en_b 126.0
set riser_en 127.0
set right_edge 135.3
set pin_x [expr {$right_edge - 0.7}]

# fold cascodes and cascode diodes, crossed in two rows so that the cascodes sit on a diagonal
# Taps stand between the devices because Magic's latch-up rule wants every n diffusion within 15 um of one.
# Both cascodes put their drains beside the middle tap, and out1 leaves from the lower row. The 10 kHz
# PSRR falls by about 0.3 dB for each fF that the mirror node has to ground beyond out1, so out1 keeps the larger share.
set cascode_left 104.2
set cascode_right [expr {$cascode_left + 25.76}]
set cascode_top 87.56
set cascode_x(0) [expr {$cascode_left + 6.89}]
set cascode_x(1) [expr {$cascode_x(0) + 11.98}]
ring p $cascode_left 0 $cascode_right $cascode_top
tap_strip p $cascode_left 43.48 $cascode_right 44.08
foreach bottom {2.04 45.52} names {{cascode_diode_1 cascode_p} {cascode_n cascode_diode_2}} {
    foreach k {0 1} name $names {
        mos $name n $cascode_x($k) $bottom 40 10 1 1
    }
    set middle [expr {$cascode_x(0) + 5.99}]
    tap_strip p [expr {$middle - 0.3}] [expr {$bottom - 1.44}] [expr {$middle + 0.3}] [expr {$bottom + 40.0}]
    gate_bar [lindex $names 0] top [lindex $names 1]
}

# each diode's drain up into its gate bar, the upper bar carried on over diode 2's outer drain
foreach name {cascode_diode_2 cascode_diode_1} {
    set x [column $name 1]
    rect m1 [expr {$x - 0.115}] [expr {[top $name] - 0.1}] [expr {$x + 0.115}] [expr {[gate_y $name] + 0.115}]
}
set y [gate_y cascode_diode_2]
rect m1 [finger cascode_diode_2 0] [expr {$y - 0.115}] [expr {[column cascode_diode_2 1] + 0.115}] [expr {$y + 0.115}]
foreach name {cascode_n cascode_diode_1} {
    set y [expr {[gate_y $name] + 0.13}]
    via1 [finger $name 0] $y
    track $y [finger $name 0] $riser_vcn
}
foreach {name k y riser} [list \
    cascode_diode_1 0 10.0 $head_riser(r) \
    cascode_p 1 16.0 $head_riser(p) \
    cascode_p 0 22.0 $riser_out1 \
    cascode_n 0 53.5 $riser_mirror \
    cascode_n 1 59.5 $head_riser(n) \
    cascode_diode_2 0 65.5 $head_riser(r)] {
    via1 [column $name $k] $y
    track $y [column $name $k] $riser
}
riser $head_riser(r) $head_y(r) 10.0 65.5
riser $head_riser(p) $head_y(p) 16.0
riser $head_riser(n) $head_y(n) 59.5

# vss from the array's ring to the cascodes' ring, under the quad
track 0.3 45.6 [expr {$cascode_left + 0.3}]
via1 45.6 0.3
via1 [expr {$cascode_left + 0.3}] 0.3

# small nmos row on the cascodes' ring: vcn pull-down, output switch and sink, inverter
set nmos_bottom [expr {$cascode_top - 0.6}]
set nmos_top 102.8
ring p $cascode_left $nmos_bottom $cascode_right $nmos_top
set nmos_base 89.96
mos vcn_off n 111.0 $nmos_base 1 0.5
mos out_switch n 114.0 $nmos_base 4 0.5
mos out_sink n 118.8 $nmos_base 8 4
mos invert_n n 123.6 $nmos_base 1 0.5
set nmos_below(0) 88.96
set nmos_below(1) 88.06
set nmos_above(vbn) 99.36
set nmos_above(en_b) 100.26
set nmos_above(en) 101.16

# sources straight down to the ring, drains to the tracks below, gates to those above
foreach x [list [column vcn_off 1] [column out_sink 1] [column invert_n 0]] {
    rect m1 [expr {$x - 0.115}] [expr {$nmos_bottom + 0.3}] [expr {$x + 0.115}] $nmos_base
}
drop [column vcn_off 0] $nmos_base $nmos_below(0)
track $nmos_below(0) [column vcn_off 0] $riser_vcn
drop [column out_switch 1] $nmos_base $nmos_below(0)
drop [column out_sink 0] $nmos_base $nmos_below(0)
track $nmos_below(0) [column out_switch 1] [column out_sink 0]
drop [column invert_n 1] $nmos_base $nmos_below(0)
track $nmos_below(0) [column invert_n 1] $riser_en_b
drop [column out_switch 0] $nmos_base $nmos_below(1)
track $nmos_below(1) [column out_switch 0] $riser_out

lift [finger out_sink 0] [gate_y out_sink] $nmos_above(vbn)
track $nmos_above(vbn) [finger out_sink 0] $pin_x
lift [finger vcn_off 0] [gate_y vcn_off] $nmos_above(en_b)
track $nmos_above(en_b) [finger vcn_off 0] $riser_en_b
lift [finger out_switch 0] [gate_y out_switch] $nmos_above(en)
lift [finger invert_n 0] [gate_y invert_n] $nmos_above(en)
track $nmos_above(en) [finger out_switch 0] $pin_x

# pmos well at vdda, its top side shared with the loads
# bias and switches in the lower row, the output stage and pull-ups in the upper row over a tap strip
set pmos_left 106.3
set pmos_right 134.95
set pmos_bottom 104.0
set load_tap 163.0
ring n $pmos_left $pmos_bottom $pmos_right [expr {$load_tap + 0.6}]
rect nwell [expr {$pmos_left - 0.4}] [expr {$pmos_bottom - 0.4}] $right_edge $load_tap

set lower_base 108.4
mos tail_switch p 110.0 $lower_base 4 0.5
mos bias p 118.0 $lower_base 4 4 3
mos bias_switch p 126.5 $lower_base 4 0.5
set lower_below(0) 107.4
set lower_below(1) 106.5
set lower_below(2) 105.6
set lower_above(vbp) 113.9
set lower_above(en_b) 114.8

foreach k {0 2} {
    set x [column bias $k]
    rect m1 [expr {$x - 0.115}] [expr {$pmos_bottom + 0.3}] [expr {$x + 0.115}] $lower_base
}
drop [column tail_switch 1] $lower_base $lower_below(0)
drop [column bias 1] $lower_base $lower_below(0)
track $lower_below(0) [column tail_switch 1] [column bias 1]
drop [column bias 3] $lower_base $lower_below(0)
drop [column bias_switch 0] $lower_base $lower_below(0)
track $lower_below(0) [column bias 3] [column bias_switch 0]
drop [column bias_switch 1] $lower_base $lower_below(2)
track $lower_below(2) $riser_vcn [column bias_switch 1]

# tail straight across to the quad's ring, which is the tail node
drop [column tail_switch 0] $lower_base $lower_below(1)
track $lower_below(1) [expr {$quad_right - 0.3}] [column tail_switch 0]
via1 [expr {$quad_right - 0.3}] $lower_below(1)

gate_bar bias
lift [finger bias 1] [gate_y bias] $lower_above(vbp)
track $lower_above(vbp) [finger bias 1] $pin_x
lift [finger tail_switch 0] [gate_y tail_switch] $lower_above(en_b)
lift [finger bias_switch 0] [gate_y bias_switch] $lower_above(en_b)
track $lower_above(en_b) [finger tail_switch 0] [finger bias_switch 0]

set upper_tap 130.5
tap_strip n [expr {$pmos_left + 0.6}] $upper_tap [expr {$pmos_right - 0.6}] [expr {$upper_tap + 0.6}]
set upper_base [expr {$upper_tap + 3.5}]
mos drive p 111.5 $upper_base 10 1 4
mos out_off p 116.0 $upper_base 1 0.5
mos out1_off p 118.5 $upper_base 1 0.5
mos invert_p p 121.0 $upper_base 1 0.5
set upper_below(out) [expr {$upper_base - 1.0}]
set upper_below(out1) [expr {$upper_base - 1.9}]
set upper_above(out1) [expr {$upper_base + 11.5}]
set upper_above(en) [expr {$upper_base + 12.4}]

foreach {name k} {drive 0 drive 2 drive 4 out_off 1 out1_off 1 invert_p 1} {
    set x [column $name $k]
    rect m1 [expr {$x - 0.115}] [expr {$upper_tap + 0.3}] [expr {$x + 0.115}] $upper_base
}
foreach {name k} {drive 1 drive 3 out_off 0} {
    drop [column $name $k] $upper_base $upper_below(out)
}
track $upper_below(out) $riser_out [column out_off 0]
drop [column invert_p 0] $upper_base $upper_below(out)
track $upper_below(out) [column invert_p 0] $riser_en_b
drop [column out1_off 0] $upper_base $upper_below(out1)
track $upper_below(out1) $riser_out1 [column out1_off 0]

gate_bar drive
lift [finger drive 0] [gate_y drive] $upper_above(out1)
track $upper_above(out1) $riser_out1 [finger drive 0]
foreach name {out_off out1_off invert_p} {
    lift [finger $name 0] [gate_y $name] $upper_above(en)
}
track $upper_above(en) [finger out_off 0] $riser_en

# loads in the order d1 o1 o2 d2, the output stack between the two halves of the diode stack
# one band across the top of the quad and the right column, tapped from below only
set load_base [expr {$load_tap + 1.6}]
rect nwell 46.62 [expr {$load_tap - 0.4}] $right_edge [expr {$load_base + 10.4}]
tap_strip n 47.0 $load_tap $pmos_right [expr {$load_tap + 0.6}]
mos load_dummy_left p 48.29 $load_base 10 2
mos load_stack p 80.51 $load_base 10 20 3
mos load_diode_2 p 121.73 $load_base 10 20
mos load_dummy_right p 133.66 $load_base 10 2
foreach name {load_dummy_left load_dummy_right} {
    blanket $name
    rect m1 [expr {[column $name 0] - 0.115}] [expr {$load_tap + 0.3}] [expr {[column $name 1] + 0.115}] [expr {$load_base + 0.5}]
}
set x [column load_stack 1]
rect m1 [expr {$x - 0.115}] [expr {$load_tap + 0.3}] [expr {$x + 0.115}] [expr {$load_base + 0.5}]

# the gates on one bar, which the mirror node's drain joins at the right end
gate_bar load_stack top load_diode_2
set bar_y [gate_y load_stack]
set x [column load_diode_2 1]
rect m1 [finger load_diode_2 0] [expr {$bar_y - 0.115}] [expr {$x + 0.115}] [expr {$bar_y + 0.115}]
rect m1 [expr {$x - 0.115}] [expr {[top load_diode_2] - 0.1}] [expr {$x + 0.115}] [expr {$bar_y + 0.115}]

# vdda guard above the bar, between the dummies, so that the mirror node faces neither the substrate nor the plate above
rect m1 [column load_dummy_left 0] [expr {$bar_y + 0.255}] [column load_dummy_right 1] [expr {$bar_y + 0.555}]
foreach name {load_dummy_left load_dummy_right} {
    rect m1 [expr {[column $name 0] - 0.115}] $bar_y [expr {[column $name 1] + 0.115}] [expr {$bar_y + 0.555}]
}

# m2 tracks through the row: out1 lowest, on to the zero resistor, then load_d and mirror
set load_y(out1) [expr {$load_base + 1.4}]
set load_y(load_d) [expr {$load_base + 3.4}]
set load_y(mirror) [expr {$load_base + 5.4}]
foreach {name k net} {load_stack 3 out1 load_stack 0 load_d load_diode_2 0 load_d load_diode_2 1 mirror} {
    via1 [column $name $k] $load_y($net)
}
track $load_y(load_d) [column load_stack 0] [column load_diode_2 0]
track $load_y(mirror) $riser_mirror [column load_diode_2 1]

# miller capacitor in the top right corner, zero resistor beside it
set cap_x [expr {$right_edge - 40.43}]
set cap_y [expr {$top_edge - 39.7}]
place [generate sky130_fd_pr__cap_mim_m3_1 w 79 l 79 wmax 0 lmax 0] miller $cap_x $cap_y
set zero_x 49.3
place [generate sky130_fd_pr__res_high_po_0p69 l 60 guard 0] zero $zero_x $cap_y
set zero_top [expr {$cap_y + 31.0}]
set zero_bottom [expr {$cap_y - 31.0}]
set comp_x 51.8
track $load_y(out1) $zero_x [column load_stack 3]
rect m2 [expr {$zero_x - 0.2}] $load_y(out1) [expr {$zero_x + 0.2}] $zero_bottom
via1 $zero_x $zero_bottom
via1 $zero_x $zero_top
track $zero_top $zero_x $comp_x
via2 $comp_x $zero_top
via3 $comp_x $zero_top
rect m4 [expr {$comp_x - 0.25}] [expr {$zero_top - 0.5}] [expr {$cap_x - 39.0}] [expr {$zero_top + 0.5}]

# risers of the right column; out runs on into the capacitor's bottom plate
riser $riser_mirror 53.5 $load_y(mirror)
riser $riser_out1 22.0 $upper_below(out1) $upper_above(out1) $load_y(out1)
riser $riser_vcn [expr {[gate_y cascode_n] + 0.13}] [expr {[gate_y cascode_diode_1] + 0.13}] $nmos_below(0) $lower_below(2)
riser $riser_out $nmos_below(1) $upper_below(out)
rect m3 [expr {$riser_out - 0.2}] $upper_below(out) [expr {$riser_out + 0.2}] [expr {$cap_y - 39.3}]
riser $riser_en_b $nmos_below(0) $nmos_above(en_b) $lower_above(en_b) $upper_below(out)
riser $riser_en $nmos_above(en) $upper_above(en)
foreach y [list $nmos_above(vbn) $nmos_above(en) $lower_above(vbp)] {
    via2 $pin_x $y
    rect m3 [expr {$pin_x - 0.2}] [expr {$y - 0.2}] $right_edge [expr {$y + 0.2}]
}
rect m3 [expr {$right_edge - 1.0}] [expr {$cap_y - 2.0}] $right_edge [expr {$cap_y + 2.0}]
rect m1 $pmos_right [expr {$pmos_bottom + 0.6}] $right_edge $load_tap

# the rings' implants set the outline 0.185 below the metal, so the bottom pins reach down to it
set bottom_edge -0.185
rect m1 [expr {$cascode_left + 1.0}] $bottom_edge [expr {$cascode_right - 1.0}] 0.6
foreach x [list $inp_x $inn_x] {
    rect m3 [expr {$x - 0.2}] $bottom_edge [expr {$x + 0.2}] 0.5
}

paint_vias

# ports
pin vdda metal1 [expr {$pmos_right - 0.6}] [expr {$pmos_bottom + 1.0}] $right_edge [expr {$load_tap - 1.0}]
pin vss metal1 [expr {$cascode_left + 1.0}] $bottom_edge [expr {$cascode_right - 1.0}] 0.6
pin inp metal3 [expr {$inp_x - 0.2}] $bottom_edge [expr {$inp_x + 0.2}] 0.5
pin inn metal3 [expr {$inn_x - 0.2}] $bottom_edge [expr {$inn_x + 0.2}] 0.5
pin out metal3 [expr {$right_edge - 1.0}] [expr {$cap_y - 2.0}] $right_edge [expr {$cap_y + 2.0}]
foreach {name y} [list vbp $lower_above(vbp) vbn $nmos_above(vbn) en $nmos_above(en)] {
    pin $name metal3 [expr {$right_edge - 0.5}] [expr {$y - 0.2}] $right_edge [expr {$y + 0.2}]
}

select top cell
gds write maeref_error_amp.gds
quit -noprompt
