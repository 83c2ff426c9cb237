# coordinates in um, origin at the lower left corner of the nmos ring
drc off
cellname rename (UNNAMED) maeref_startup
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]

# m1 to m3 in one place
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# vertical m3 from y1 to y2
proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# m1 from a diffusion column down to y
proc drop {x from to} {
    rect m1 [expr {$x - 0.115}] $to [expr {$x + 0.115}] $from
}

# m1 from a gate contact up to a track
proc lift {x from to} {
    rect m1 [expr {$x - 0.15}] [expr {$from - 0.115}] [expr {$x + 0.15}] $to
    via1 $x $to
}

proc middle {name} {
    set m $::mos($name)
    expr {([dict get $m bottom] + [dict get $m top]) / 2.0}
}

# m1 over the gate contacts from the first finger of one device to the last of another
proc gate_bar {first last} {
    set half_first [expr {[dict get $::mos($first) l] / 2.0 - 0.02}]
    set half_last [expr {[dict get $::mos($last) l] / 2.0 - 0.02}]
    set y [gate_y $first]
    rect m1 [expr {[finger $first 0] - $half_first}] [expr {$y - 0.115}] \
        [expr {[finger $last [expr {[dict get $::mos($last) nf] - 1}]] + $half_last}] [expr {$y + 0.115}]
}

# floorplan
set right 64.36
set nmos_top 7.7
set pmos_bottom 9.7
set pmos_top 19.6

# nmos row, sources down to the ring
set nmos_base 2.0
mos kick_replica n 4.89 $nmos_base 2 6
mos kick_off n 9.94 $nmos_base 1 0.5
mos kick n 16.99 $nmos_base 0.42 10
mos pull_bias n 31.79 $nmos_base 1 16
mos pull n 43.59 $nmos_base 2 4
mos pull_diode n 49.39 $nmos_base 1 4
mos clear n 54.335 $nmos_base 1 1 2
mos invert_n n 57.54 $nmos_base 0.5 0.5
gate_bar clear clear
ring p 0 0 $right $nmos_top

# tracks below and above the nmos row
set below 1.2
set above(kick_sense) 5.1
set above(pull_gate) 5.1
set above(bias_sense) 5.8
set above(en) 5.8
set above(en_b) 6.5

foreach {name k} {kick_replica 1 kick_off 1 pull_bias 0 pull 1 pull_diode 0 clear 1 invert_n 1} {
    drop [column $name $k] $nmos_base 0.6
}

# pmos: pull-down sense row, then the kick reference chain in two rows of three
set pmos_base 11.6
mos pull_drive p 11.89 $pmos_base 0.42 20
mos pull_replica p 34.07 $pmos_base 4 20
mos pull_off p 46.5 $pmos_base 1 0.5
mos invert_p p 48.78 $pmos_base 1 0.5

# The chain's links overlap on shared diffusion and its rows sit at the poly spacing limit.
set chain_pitch 20.29
set chain_x0 11.89
set row_b [expr {$pmos_base + 4.83}]
set row_a [expr {$row_b + 1.25}]
foreach {name k bottom} [list kick_ref_1 0 $row_a kick_ref_2 1 $row_a kick_ref_3 2 $row_a \
    kick_ref_4 2 $row_b kick_ref_5 1 $row_b kick_ref_6 0 $row_b] {
    mos $name p [expr {$chain_x0 + $k * $chain_pitch}] $bottom 0.42 20
}
gate_bar kick_ref_1 kick_ref_3
gate_bar kick_ref_6 kick_ref_4
ring n 0 $pmos_bottom $right $pmos_top
rect nwell -0.5 [expr {$pmos_bottom - 0.5}] [expr {$right + 0.5}] [expr {$pmos_top + 0.5}]

foreach {name k} {pull_drive 0 pull_replica 0 pull_off 1 invert_p 0} {
    drop [column $name $k] $pmos_base [expr {$pmos_bottom + 0.6}]
}

# chain ends: vdda from the left ring, the turn at the right
rect m1 0.6 $row_a [expr {[column kick_ref_1 0] + 0.115}] [expr {$row_a + 0.42}]
set turn [column kick_ref_3 1]
foreach y [list $row_a $row_b] {
    rect m1 [expr {$turn - 0.115}] $y [expr {$turn + 0.515}] [expr {$y + 0.42}]
}
rect m1 [expr {$turn + 0.285}] $row_b [expr {$turn + 0.515}] [expr {$row_a + 0.42}]

# kick_sense from the chain end to the replica, the off switch and the follower gate
set x [column kick_ref_6 0]
stack $x [middle kick_ref_6]
riser $x $below [middle kick_ref_6]
via2 $x $above(kick_sense)
stack $x $below
drop $x $nmos_base $below
drop [column kick_off 0] $nmos_base $below
via1 [column kick_off 0] $below
track $below $x [column kick_off 0]
lift [finger kick 0] [gate_y kick] $above(kick_sense)
track $above(kick_sense) $x [finger kick 0]

# bias_sense, out at the bottom edge
set bias_x 20.0
lift [finger kick_replica 0] [gate_y kick_replica] $above(bias_sense)
lift [finger pull_bias 0] [gate_y pull_bias] $above(bias_sense)
track $above(bias_sense) [finger kick_replica 0] [finger pull_bias 0]
drop [column kick 1] $nmos_base $below
via1 [column kick 1] $below
track $below $bias_x [column kick 1]
riser $bias_x 0.2 $above(bias_sense)
via2 $bias_x $below
via2 $bias_x $above(bias_sense)

# follower drain up to the vdda ring
set x [column kick 0]
set ring_y [expr {$pmos_bottom + 0.3}]
stack $x [middle kick]
stack $x $ring_y
riser $x [middle kick] $ring_y

# pull_sense on a track under the sense row, down to the bias sink
set sense_y [expr {$pmos_bottom + 1.2}]
set sense_x 6.0
foreach {name k} {pull_replica 1 pull_off 0} {
    drop [column $name $k] $pmos_base $sense_y
    via1 [column $name $k] $sense_y
}
track $sense_y $sense_x [column pull_off 0]
rect m2 [expr {$sense_x - 0.16}] $sense_y [expr {$sense_x + 0.16}] [gate_y pull_drive]
via1 $sense_x [gate_y pull_drive]
set x [column pull_bias 1]
stack $x [middle pull_bias]
riser $x [middle pull_bias] $sense_y
via2 $x $sense_y

# pgate from the replica gate to the pull-down drain and the bottom edge
set pgate_x [column pull 0]
stack $pgate_x [gate_y pull_replica]
stack $pgate_x [middle pull]
riser $pgate_x 0.2 [gate_y pull_replica]

# pull_gate from the drive drain to the diode and the pull-down gate
set x [column pull_drive 1]
stack $x [middle pull_drive]
riser $x $above(pull_gate) [middle pull_drive]
via2 $x $above(pull_gate)
set diode_x [column pull_diode 1]
stack $diode_x [middle pull_diode]
riser $diode_x [middle pull_diode] $above(pull_gate)
via2 $diode_x $above(pull_gate)
lift [finger pull 0] [gate_y pull] $above(pull_gate)
lift [finger pull_diode 0] [gate_y pull_diode] $above(pull_gate)
track $above(pull_gate) [column pull_drive 1] $diode_x

# en from the bottom edge to both inverter gates and the off switch
set en_x 47.64
gate_bar pull_off invert_p
stack $en_x [gate_y invert_p]
riser $en_x 0.2 [gate_y invert_p]
via2 $en_x $above(en)
lift [finger invert_n 0] [gate_y invert_n] $above(en)
track $above(en) $en_x [finger invert_n 0]

# en_b from both inverter drains to the off switch and the leg clears
set x [column invert_p 1]
stack $x [middle invert_p]
riser $x $above(en_b) [middle invert_p]
via2 $x $above(en_b)
set x [column invert_n 0]
stack $x [middle invert_n]
riser $x [middle invert_n] $above(en_b)
via2 $x $above(en_b)
lift [finger kick_off 0] [gate_y kick_off] $above(en_b)
lift [column clear 1] [gate_y clear] $above(en_b)
track $above(en_b) [finger kick_off 0] [column invert_n 0]

# chain gate spine, down across both enable tracks
set chain_gate_x 52.9
stack $chain_gate_x [gate_y kick_ref_1]
stack $chain_gate_x [gate_y kick_ref_6]
riser $chain_gate_x $above(en) [gate_y kick_ref_1]
via2 $chain_gate_x $above(en_b)

# leg clears, drains out at the bottom edge
foreach k {0 2} {
    set x [column clear $k]
    stack $x [middle clear]
    riser $x 0.2 [middle clear]
}

paint_vias

# ports in schematic order
pin vdda metal1 [expr {$right - 5.0}] [expr {$pmos_top - 0.6}] $right $pmos_top
pin vss metal1 [expr {$right - 5.0}] 0 $right 0.6
foreach {name x} [list en $en_x pgate $pgate_x bias_sense $bias_x leg_a [column clear 0] leg_b [column clear 2]] {
    pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
}

select top cell
gds write maeref_startup.gds
quit -noprompt
