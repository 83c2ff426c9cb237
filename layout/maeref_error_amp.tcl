# coordinates in um, origin at the lower left corner of the resistor ring
drc off
cellname rename (UNNAMED) maeref_error_amp
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]

set vias {}
proc via3 {x y} {
    lappend ::vias via3 $x $y
}
proc paint_vias {} {
    foreach {kind x y} $::vias {
        switch $kind {
            via1 {
                rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
            via2 {
                rect m2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
                rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
            via3 {
                rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
                rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
                rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }
    }
}

# vertical m3 riser through the given y points, with a via2 at each
proc riser {x args} {
    set ys [lsort -real $args]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $args {
        via2 $x $y
    }
}

# a MOS placed by its centre x and the bottom of its diffusion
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

# vertical tap strip between two devices
proc tap_strip {kind x y1 y2} {
    set tap [expr {$kind eq "n" ? "mvnsd" : "mvpsd"}]
    set contact [expr {$kind eq "n" ? "mvnsc" : "mvpsc"}]
    foreach layer [list $tap li m1] {
        rect $layer [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    }
    foreach layer [list $contact viali] {
        rect $layer [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y2 - 0.215}]
    }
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

# string heads leave on the lowest tracks for the risers in the next channel
set riser_replica 47.4
set riser_fold_p 48.3
set riser_fold_n 49.2
set head_y(r) 1.5
set head_y(p) 2.4
set head_y(n) 3.3
set head_riser(r) $riser_replica
set head_riser(p) $riser_fold_p
set head_riser(n) $riser_fold_n
foreach role {r p n} {
    stub $chain_start($role) $pad_low $head_y($role)
    track $head_y($role) $strip_x($chain_start($role)) $head_riser($role)
}

# fold cascodes and cascode diodes
# one row with a dummy at each end, the cascodes in the middle and a diode on each side
# Taps stand between the devices because Magic's latch-up rule wants every n diffusion within 15 um of one.
set cascode_x0 57.89
set cascode_step 11.98
set cascode_bottom 2.04
set cascode_middle [expr {$cascode_bottom + 20.0}]
foreach k {0 1 2 3 4 5} name {cascode_dummy_left cascode_diode_1 cascode_p cascode_n cascode_diode_2 cascode_dummy_right} {
    mos $name n [expr {$cascode_x0 + $k * $cascode_step}] $cascode_bottom 40 10 1 1
}
set cascode_ring_left 51.0
set cascode_ring_right [expr {$cascode_x0 + 5 * $cascode_step + 5.29 + 1.6}]
set cascode_ring_top 44.08
ring p $cascode_ring_left 0 $cascode_ring_right $cascode_ring_top
rect m1 [expr {$array_right - 0.6}] 0 [expr {$cascode_ring_left + 0.6}] 0.6
for {set k 0} {$k < 5} {incr k} {
    tap_strip p [expr {$cascode_x0 + $k * $cascode_step + 5.99}] 0.6 [top cascode_dummy_left]
}

blanket cascode_dummy_left 1
blanket cascode_dummy_right 1
rect m1 [expr {$cascode_ring_left + 0.6}] [expr {$cascode_middle - 1.0}] [expr {[column cascode_dummy_left 0] - 0.115}] [expr {$cascode_middle + 1.0}]
rect m1 [expr {[column cascode_dummy_right 1] + 0.115}] [expr {$cascode_middle - 1.0}] [expr {$cascode_ring_right - 0.6}] [expr {$cascode_middle + 1.0}]

# gates on one bar, each diode's drain up into it
gate_bar cascode_diode_1 top cascode_diode_2
foreach x [list [column cascode_diode_1 1] [column cascode_diode_2 0]] {
    rect m1 [expr {$x - 0.115}] [expr {$cascode_middle + 19.9}] [expr {$x + 0.115}] [expr {[gate_y cascode_diode_1] + 0.115}]
}

# risers between the cascodes and the right column, which is placed from here
set east [expr {$cascode_ring_right + 0.72}]
proc east {dx} {
    expr {$::east + $dx}
}
set riser_vss [east 0.0]
set riser_tail [east 0.9]
set riser_out1 [east 1.8]
set riser_mirror [east 2.7]
set riser_vcn [east 3.6]

set cascode_y(replica) [expr {$cascode_middle - 15.0}]
set cascode_y(fold_p) [expr {$cascode_middle - 9.0}]
set cascode_y(fold_n) [expr {$cascode_middle - 3.0}]
set cascode_y(out1) [expr {$cascode_middle + 3.0}]
set cascode_y(mirror) [expr {$cascode_middle + 9.0}]
set cascode_y(vcn) [expr {[gate_y cascode_diode_1] + 0.13}]
foreach {net x} [list \
    replica [column cascode_diode_1 0] replica [column cascode_diode_2 1] \
    fold_p [column cascode_p 0] out1 [column cascode_p 1] \
    mirror [column cascode_n 0] fold_n [column cascode_n 1]] {
    via1 $x $cascode_y($net)
}
foreach x [list [finger cascode_p 0] [finger cascode_n 0]] {
    via1 $x $cascode_y(vcn)
}
foreach {net x1 x2} [list \
    replica $riser_replica [column cascode_diode_2 1] \
    fold_p $riser_fold_p [column cascode_p 0] \
    fold_n $riser_fold_n [column cascode_n 1] \
    out1 [column cascode_p 1] $riser_out1 \
    mirror [column cascode_n 0] $riser_mirror \
    vcn [finger cascode_p 0] $riser_vcn] {
    rect m2 $x1 [expr {$cascode_y($net) - 0.3}] $x2 [expr {$cascode_y($net) + 0.3}]
}

# input pair, cross-quad in its own well at tail
# upper row p1 n1, lower row n2 p2, a dummy at each end of a row
# The two fingers of a row keep their own sources, with a well tap between them, for the same latch-up rule.
set quad_x [expr {$cascode_x0 + 2.5 * $cascode_step}]
set row_lower 48.8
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
set quad_bottom 47.0
set quad_top [expr {$row_upper + 75.97 + 1.8}]
ring n $quad_left $quad_bottom $quad_right $quad_top
rect nwell [expr {$quad_left - 0.5}] [expr {$quad_bottom - 0.5}] [expr {$quad_right + 0.5}] [expr {$quad_top + 0.5}]
tap_strip n $quad_x [expr {$quad_bottom + 0.6}] [expr {$quad_top - 0.6}]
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
    rect m2 [expr {$quad_x - 23.27}] [expr {$y - 0.3}] $riser_tail [expr {$y + 0.3}]
    foreach x [list [expr {$quad_x - 23.27}] [expr {$quad_x - 0.945}] [expr {$quad_x + 0.945}] [expr {$quad_x + 23.27}]] {
        via1 $x $y
    }
}

# gates meet in the channel between the rows, inp below inn
set inp_y [expr {$row_lower + 75.97 + 1.27}]
set inn_y [expr {$inp_y + 1.4}]
set inp_x [expr {$quad_x - 8.0}]
set inn_x [expr {$quad_x + 8.0}]
set gate_low [gate_y input_n2]
set gate_high [gate_y input_p1 bottom]
lift [expr {$quad_x - 15.0}] $gate_high $inp_y
lift [expr {$quad_x + 15.0}] $gate_low $inp_y
lift [expr {$quad_x + 5.0}] $gate_high $inn_y
lift [expr {$quad_x - 5.0}] $gate_low $inn_y
track $inp_y [expr {$quad_x - 15.0}] [expr {$quad_x + 15.0}]
track $inn_y [expr {$quad_x - 5.0}] $inn_x
riser $inp_x $inp_y
riser $inn_x $inn_y

# strings' heads and the fold nodes up the left channel
riser $riser_replica $head_y(r) $cascode_y(replica)
riser $riser_fold_p $head_y(p) $cascode_y(fold_p) $fold_y(lower,p) $fold_y(upper,p)
riser $riser_fold_n $head_y(n) $cascode_y(fold_n) $fold_y(lower,n) $fold_y(upper,n)

# miller capacitor and zero resistor
set cap_x [east 56.2]
set cap_y 40.7
place [generate sky130_fd_pr__cap_mim_m3_1 w 79 l 79 wmax 0 lmax 0] miller $cap_x $cap_y
set zero_x [east 8.1]
place [generate sky130_fd_pr__res_high_po_0p69 l 60 guard 0] zero $zero_x $cap_y
set zero_top [expr {$cap_y + 31.0}]
set zero_bottom [expr {$cap_y - 31.0}]
set comp_x [east 11.6]
via1 $zero_x $zero_top
track $zero_top $zero_x $riser_out1
via1 $zero_x $zero_bottom
track $zero_bottom $zero_x $comp_x
via2 $comp_x $zero_bottom
via3 $comp_x $zero_bottom
rect m4 [expr {$comp_x - 0.25}] [expr {$zero_bottom - 0.5}] [expr {$cap_x - 39.0}] [expr {$zero_bottom + 0.5}]

# small nmos row: output sink and switch, vcn pull-down, enable inverter
set ring_n_left [east 13.6]
set ring_n_right [east 56.2]
set ring_n_bottom 83.0
set ring_n_top 99.1
ring p $ring_n_left $ring_n_bottom $ring_n_right $ring_n_top
set nmos_base 87.3
mos out_sink n [east 17.49] $nmos_base 8 4
mos out_switch n [east 22.32] $nmos_base 4 0.5
mos vcn_off n [east 25.6] $nmos_base 1 0.5
mos invert_n n [east 28.6] $nmos_base 1 0.5

set riser_out [east 35.1]
set riser_en_b [east 52.6]
set riser_en [east 53.6]
set riser_vbn [east 16.6]
set riser_vbp [east 25.1]
set nmos_below(0) 86.3
set nmos_below(1) 85.4
set nmos_below(2) 84.5
set nmos_above(0) 96.7
set nmos_above(1) 97.6

# sources straight down to the ring, drains to the tracks below, gates to those above
foreach x [list [column out_sink 0] [column vcn_off 1] [column invert_n 1]] {
    rect m1 [expr {$x - 0.115}] [expr {$ring_n_bottom + 0.3}] [expr {$x + 0.115}] $nmos_base
}
drop [column out_sink 1] $nmos_base $nmos_below(0)
drop [column out_switch 0] $nmos_base $nmos_below(0)
track $nmos_below(0) [column out_sink 1] [column out_switch 0]
drop [column invert_n 0] $nmos_base $nmos_below(0)
track $nmos_below(0) [column invert_n 0] $riser_en_b
drop [column out_switch 1] $nmos_base $nmos_below(1)
track $nmos_below(1) [column out_switch 1] $riser_out
drop [column vcn_off 0] $nmos_base $nmos_below(2)
track $nmos_below(2) [column vcn_off 0] $riser_vcn

lift [finger out_sink 0] [gate_y out_sink] $nmos_above(0)
track $nmos_above(0) [finger out_sink 0] $riser_vbn
lift [finger vcn_off 0] [gate_y vcn_off] $nmos_above(0)
track $nmos_above(0) [finger vcn_off 0] $riser_en_b
lift [finger out_switch 0] [gate_y out_switch] $nmos_above(1)
lift [finger invert_n 0] [gate_y invert_n] $nmos_above(1)
track $nmos_above(1) [finger out_switch 0] $riser_en

# vss from this row to the cascode ring
track 91.0 $riser_vss [expr {$ring_n_left + 0.3}]
via1 [expr {$ring_n_left + 0.3}] 91.0
track 40.0 $riser_vss [expr {$cascode_ring_right - 0.3}]
via1 [expr {$cascode_ring_right - 0.3}] 40.0
riser $riser_vss 40.0 91.0

# pmos well at vdda, with bias, switches and output stage below and the loads above
set ring_p_left [east 12.1]
set ring_p_right [east 104.0]
set ring_p_bottom 104.0
set ring_p_top 136.6
ring n $ring_p_left $ring_p_bottom $ring_p_right $ring_p_top
rect nwell [expr {$ring_p_left - 0.5}] [expr {$ring_p_bottom - 0.5}] [expr {$ring_p_right + 0.5}] [expr {$ring_p_top + 0.5}]

set pmos_base 108.3
mos tail_switch p [east 15.1] $pmos_base 4 0.5
mos bias p [east 24.22] $pmos_base 4 4 3
mos bias_switch p [east 33.34] $pmos_base 4 0.5
mos drive p [east 39.1] $pmos_base 10 1 4
mos out_off p [east 44.9] $pmos_base 1 0.5
mos out1_off p [east 47.6] $pmos_base 1 0.5
mos invert_p p [east 50.3] $pmos_base 1 0.5

set pmos_below(0) 107.3
set pmos_below(1) 106.4
set pmos_below(2) 105.5
set pmos_above(vbp) 119.7
set pmos_above(en) 119.7
set pmos_above(en_b) 120.6
set pmos_above(out1) 121.5
set pmos_above(load_d) 122.4
set pmos_above(vdda) 123.3

# sources straight down to the ring, drains to the tracks below
foreach {name k} {bias 0 bias 2 drive 0 drive 2 drive 4 out_off 1 out1_off 1 invert_p 1} {
    set x [column $name $k]
    rect m1 [expr {$x - 0.115}] [expr {$ring_p_bottom + 0.3}] [expr {$x + 0.115}] $pmos_base
}

drop [column tail_switch 1] $pmos_base $pmos_below(0)
drop [column bias 1] $pmos_base $pmos_below(0)
track $pmos_below(0) [column tail_switch 1] [column bias 1]
drop [column bias 3] $pmos_base $pmos_below(0)
drop [column bias_switch 0] $pmos_base $pmos_below(0)
track $pmos_below(0) [column bias 3] [column bias_switch 0]
drop [column drive 1] $pmos_base $pmos_below(0)
drop [column drive 3] $pmos_base $pmos_below(0)
drop [column out_off 0] $pmos_base $pmos_below(0)
track $pmos_below(0) $riser_out [column out_off 0]
drop [column tail_switch 0] $pmos_base $pmos_below(1)
track $pmos_below(1) $riser_tail [column tail_switch 0]
set riser_out1_local [east 46.1]
drop [column out1_off 0] $pmos_base $pmos_below(1)
track $pmos_below(1) $riser_out1_local [column out1_off 0]
drop [column bias_switch 1] $pmos_base $pmos_below(2)
track $pmos_below(2) $riser_vcn [column bias_switch 1]
drop [column invert_p 0] $pmos_base $pmos_below(2)
track $pmos_below(2) [column invert_p 0] $riser_en_b

# gates to the tracks above, which the loads' drains share from the other side
gate_bar bias
gate_bar drive
lift [finger tail_switch 0] [gate_y tail_switch] $pmos_above(en_b)
lift [finger bias_switch 0] [gate_y bias_switch] $pmos_above(en_b)
track $pmos_above(en_b) [finger tail_switch 0] $riser_en_b
lift [finger bias 1] [gate_y bias] $pmos_above(vbp)
track $pmos_above(vbp) [finger bias 1] $riser_vbp
lift [finger drive 1] [gate_y drive] $pmos_above(out1)
foreach name {out_off out1_off invert_p} {
    lift [finger $name 0] [gate_y $name] $pmos_above(en)
}
track $pmos_above(en) [finger out_off 0] $riser_en

# loads in the order d1 o1 o2 d2, the output stack between the two halves of the diode stack
set load_base 124.3
mos load_dummy_left p [east 14.99] $load_base 10 2
mos load_stack p [east 47.46] $load_base 10 20 3
mos load_diode_2 p [east 88.93] $load_base 10 20
mos load_dummy_right p [east 101.11] $load_base 10 2
blanket load_dummy_left
blanket load_dummy_right
rect m1 [expr {$ring_p_left + 0.6}] [expr {$load_base + 2.0}] [expr {[column load_dummy_left 0] - 0.115}] [expr {$load_base + 4.0}]
rect m1 [expr {[column load_dummy_right 1] + 0.115}] [expr {$load_base + 2.0}] [expr {$ring_p_right - 0.6}] [expr {$load_base + 4.0}]

# the gates on one bar, which the mirror node's drain joins at the right end
gate_bar load_stack top load_diode_2
set bar_y [gate_y load_stack]
set x [column load_diode_2 1]
rect m1 [finger load_diode_2 0] [expr {$bar_y - 0.115}] [expr {$x + 0.115}] [expr {$bar_y + 0.115}]
rect m1 [expr {$x - 0.115}] [expr {$load_base + 9.9}] [expr {$x + 0.115}] [expr {$bar_y + 0.115}]
set mirror_y [expr {$bar_y + 0.1}]
via1 [finger load_stack 0] $mirror_y
track $mirror_y [finger load_stack 0] $riser_mirror

drop [column load_stack 0] $load_base $pmos_above(load_d)
drop [column load_diode_2 0] $load_base $pmos_above(load_d)
track $pmos_above(load_d) [column load_stack 0] [column load_diode_2 0]
drop [column load_stack 1] $load_base $pmos_above(vdda)
track $pmos_above(vdda) [expr {$ring_p_left + 0.3}] [column load_stack 1]
via1 [expr {$ring_p_left + 0.3}] $pmos_above(vdda)
drop [column load_stack 3] $load_base $pmos_above(out1)
track $pmos_above(out1) $riser_out1 [column load_stack 3] $riser_out1_local

# risers of the right column, the ports among them running up to the top edge
riser $riser_tail $row_y(lower) $pmos_below(1) $row_y(upper)
riser $riser_out1 $cascode_y(out1) $zero_top $pmos_above(out1)
riser $riser_mirror $cascode_y(mirror) $mirror_y
riser $riser_vcn $cascode_y(vcn) $nmos_below(2) $pmos_below(2)
riser $riser_out1_local $pmos_below(1) $pmos_above(out1)
riser $riser_en_b $nmos_below(0) $nmos_above(0) $pmos_below(2) $pmos_above(en_b)
riser $riser_en $nmos_above(1) $pmos_above(en)
riser $riser_vbn $nmos_above(0)
riser $riser_vbp $pmos_above(vbp)
riser $riser_out $nmos_below(1) $pmos_below(0)
rect m3 [expr {$riser_out - 0.2}] [expr {$cap_y + 39.5}] [expr {$riser_out + 0.2}] $nmos_below(1)
foreach {x y} [list $inp_x $inp_y $inn_x $inn_y $riser_en $nmos_above(1) $riser_vbn $nmos_above(0) $riser_vbp $pmos_above(vbp)] {
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $top_edge
}
rect m3 [expr {$cap_x + 40.0}] [expr {$cap_y - 2.0}] $ring_p_right [expr {$cap_y + 2.0}]

paint_vias

# ports
set pin_low [expr {$top_edge - 0.5}]
foreach {name x} [list inp $inp_x inn $inn_x vbn $riser_vbn vbp $riser_vbp en $riser_en] {
    pin $name metal3 [expr {$x - 0.2}] $pin_low [expr {$x + 0.2}] $top_edge
}
pin out metal3 [expr {$ring_p_right - 1.0}] [expr {$cap_y - 2.0}] $ring_p_right [expr {$cap_y + 2.0}]
pin vdda metal1 [expr {$ring_p_right - 0.6}] [expr {$ring_p_bottom + 1.0}] $ring_p_right [expr {$ring_p_top - 1.0}]
pin vss metal1 [expr {$cascode_ring_left + 1.0}] 0 [expr {$cascode_ring_right - 1.0}] 0.6

select top cell
gds write maeref_error_amp.gds
quit -noprompt
