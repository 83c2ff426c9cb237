drc off
cellname rename (UNNAMED) maeref_bias
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]

# m3 runs up and down
proc spine {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}

# tap ring 0.6 wide outside the given inner edges, n for an n-well tie and p for a substrate tie
proc tap_rect {kind x1 y1 x2 y2} {
    foreach layer [list mv${kind}sd li m1] {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer [list mv${kind}sc viali] {
        rect $layer [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    }
}

proc ring {kind x1 y1 x2 y2} {
    set width 0.6
    tap_rect $kind [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1
    tap_rect $kind [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]
    tap_rect $kind [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 [expr {$y2 + $width}]
    tap_rect $kind $x2 [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]
}

# m1 over the gate contacts from the first finger of one device to the last of another
proc gate_bar {name {last_name ""}} {
    if {$last_name eq ""} {
        set last_name $name
    }
    set last [expr {[dict get $::mos($last_name) nf] - 1}]
    set y [gate_y $name]
    rect m1 [expr {[finger $name 0] - [dict get $::mos($name) l] / 2.0 + 0.02}] [expr {$y - 0.115}] \
        [expr {[finger $last_name $last] + [dict get $::mos($last_name) l] / 2.0 - 0.02}] [expr {$y + 0.115}]
}

# a diode's drain column up into its gate contact
proc strap {name k} {
    set x [column $name $k]
    set y [gate_y $name]
    set edge [expr {$x < [dict get $::mos($name) x] ? $x - 0.115 : $x + 0.115}]
    set inner [expr {$x < [dict get $::mos($name) x] ? $x + 0.4 : $x - 0.4}]
    rect m1 [expr {$x - 0.115}] [top $name] [expr {$x + 0.115}] [expr {$y + 0.115}]
    rect m1 $edge [expr {$y - 0.115}] $inner [expr {$y + 0.115}]
}

# m1 over a dummy's diffusion and gate ties every terminal together
proc blanket {name} {
    rect m1 [expr {[column $name 0] - 0.115}] [bottom $name] \
        [expr {[column $name [dict get $::mos($name) nf]] + 0.115}] [expr {[gate_y $name] + 0.115}]
}

# floorplan
set left 0.0
set right 37.0
set edge_bottom -1.1
set spine_bottom [expr {$edge_bottom + 0.2}]
set pmos_ring_top 8.6
set nmos_ring_bottom 10.9
set tap_bottom 23.1
set tap_top 23.7
set array_top 124.3

# pmos row
# the mirror and the load share their vdda source, the enable inverter shares its with the vbp pull-up
set pmos_bottom 2.2
mos vcp_diode p 1.99 $pmos_bottom 2 1
mos off_vcp p 4.22 $pmos_bottom 1 0.5
mos vbn_source p 9.7 $pmos_bottom 4 7.5
mos mirror_load p 19.075 $pmos_bottom 4 4 2
mos vcn_source p 28.7 $pmos_bottom 4 8
mos inverter_off p 34.825 $pmos_bottom 1 0.5 2
ring n $left 0 $right $pmos_ring_top
rect nwell [expr {$left - 1.1}] -1.1 [expr {$right + 1.1}] [expr {$pmos_ring_top + 1.1}]

# nmos rows
# the vbn diode and the vcp sink share a source, as do the bias_sense and vbn switches
set misc_bottom 13.6
mos vbn_vcp n 9.195 $misc_bottom 2 8 2
mos vcn_diode n 24.42 $misc_bottom 0.5 12
mos off_pair n 32.145 $misc_bottom 1 0.5 2
mos off_vcn n 34.12 $misc_bottom 1 0.5
mos inverter_n n 35.7 $misc_bottom 0.5 0.5

# beta multiplier, dummy a b diode c d dummy
# a and b share their degen source, as do c and d, so the ratio side is symmetric about the diode
set centre 18.5
set cc_bottom 20.1
mos dummy_left n [expr {$centre - 14.45}] $cc_bottom 2 4
mos ratio_ab n [expr {$centre - 7.225}] $cc_bottom 2 4 2
mos diode n $centre $cc_bottom 2 4
mos ratio_cd n [expr {$centre + 7.225}] $cc_bottom 2 4 2
mos dummy_right n [expr {$centre + 14.45}] $cc_bottom 2 4

ring p $left $nmos_ring_bottom $right $array_top
tap_rect p $left $tap_bottom $right $tap_top

# resistor array, one row of 26 strips
# dummy, eleven vxref units, the degen pair, eleven vxref units, dummy
# The degen pair sits in the middle, over the diode, so both resistors share one centroid.
set strip_def [generate sky130_fd_pr__res_high_po_0p69 l 94 guard 0]
set strip_pitch 1.17
set strip_count 26
set strip_y 73.98
for {set i 0} {$i < $strip_count} {incr i} {
    set strip_x($i) [expr {$centre + ($i - 12.5) * $strip_pitch}]
    place $strip_def strip$i $strip_x($i) $strip_y
}
set pad_low [expr {$strip_y - 48.0}]
set pad_high [expr {$strip_y + 48.0}]
set pad_half 1.05

# the vxref string runs from vdda at strip 24 to vxref at strip 1
proc link {i j y} {
    rect m1 [expr {$::strip_x($i) - 0.295}] [expr {$y - $::pad_half}] [expr {$::strip_x($j) + 0.295}] [expr {$y + $::pad_half}]
}
foreach i {1 3 5 7 9 12 15 17 19 21 23} {
    link $i [expr {$i + 1}] $pad_high
}
foreach i {2 4 6 8 10 14 16 18 20 22} {
    link $i [expr {$i + 1}] $pad_low
}

# string jumps over the degen pair on m2
via1 $strip_x(11) $pad_high
via1 $strip_x(14) $pad_high
track $pad_high $strip_x(11) $strip_x(14)

# dummies and the degen pair's foot to vss
foreach i {0 13 25} {
    rect m1 [expr {$strip_x($i) - 0.295}] $tap_top [expr {$strip_x($i) + 0.295}] $pad_low
}
foreach i {0 25} {
    rect m1 [expr {$strip_x($i) - 0.295}] $pad_high [expr {$strip_x($i) + 0.295}] $array_top
}

# spines, most of them straight over a pmos drain
set spine_x(vxref) [column vcp_diode 0]
set spine_x(vcp) [column vcp_diode 1]
set spine_x(vbn) [column vbn_source 1]
set spine_x(bias_sense) [column mirror_load 0]
set spine_x(vbp) 22.3
set spine_x(vcn) [column vcn_source 1]
set spine_x(en_b) 35.0
set spine_x(en) 36.4
set spine_x(vdda) [expr {$right + 0.3}]

# track levels
set level(pmos_vbp) 0.7
set level(pmos_drain) 1.5
set level(pmos_en) 7.3
set level(pmos_gate) 8.0
set level(vbn_drain) 11.5
set level(sense_drain) 12.2
set level(misc_drain) 12.9
set level(vcn_gate) 16.6
set level(en_gate) 17.3
set level(cc_vss) 18.0
set level(cc_vbp) 18.7
set level(cc_degen) 19.4

# pmos sources to the ring
foreach {name k} {off_vcp 1 vbn_source 0 mirror_load 1 vcn_source 0 inverter_off 1} {
    set x [column $name $k]
    rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $pmos_bottom
}

# pmos drains
set y $level(pmos_drain)
drop [column vcp_diode 0] $pmos_bottom $y
via2 $spine_x(vxref) $y
strap vcp_diode 1
drop [column vcp_diode 1] $pmos_bottom $y
drop [column off_vcp 0] $pmos_bottom $y
track $y [column vcp_diode 1] [column off_vcp 0]
via2 $spine_x(vcp) $y
drop [column vbn_source 1] $pmos_bottom $y
via2 $spine_x(vbn) $y
drop [column mirror_load 0] $pmos_bottom $y
via2 $spine_x(bias_sense) $y
drop [column vcn_source 1] $pmos_bottom $y
via2 $spine_x(vcn) $y
drop [column inverter_off 2] $pmos_bottom $y
track $y [column inverter_off 2] $spine_x(en_b)
via2 $spine_x(en_b) $y
set y $level(pmos_vbp)
drop [column inverter_off 0] $pmos_bottom $y
track $y [column inverter_off 0] $spine_x(vbp)
via2 $spine_x(vbp) $y

# pmos gates
gate_bar vbn_source vcn_source
strap mirror_load 2
lift $spine_x(vbp) [expr {[gate_y vbn_source] - 0.115}] $level(pmos_gate)
via2 $spine_x(vbp) $level(pmos_gate)
gate_bar inverter_off
set y $level(pmos_en)
lift [finger off_vcp 0] [expr {[gate_y off_vcp] - 0.115}] $y
lift [column inverter_off 1] [expr {[gate_y inverter_off] - 0.115}] $y
track $y [finger off_vcp 0] $spine_x(en)
via2 $spine_x(en) $y

# nmos sources to the ring
foreach {name k} {vbn_vcp 1 vcn_diode 1 off_pair 1 off_vcn 1 inverter_n 1} {
    set x [column $name $k]
    rect m1 [expr {$x - 0.115}] $nmos_ring_bottom [expr {$x + 0.115}] $misc_bottom
}

# nmos drains below the row
set y $level(misc_drain)
drop [column vbn_vcp 2] $misc_bottom $y
track $y $spine_x(vcp) [column vbn_vcp 2]
via2 $spine_x(vcp) $y
drop [column off_vcn 0] $misc_bottom $y
track $y $spine_x(vcn) [column off_vcn 0]
via2 $spine_x(vcn) $y
drop [column inverter_n 0] $misc_bottom $y
track $y $spine_x(en_b) [column inverter_n 0]
via2 $spine_x(en_b) $y
set y $level(sense_drain)
drop [column off_pair 0] $misc_bottom $y
track $y $spine_x(bias_sense) [column off_pair 0]
via2 $spine_x(bias_sense) $y
set y $level(vbn_drain)
drop [column off_pair 2] $misc_bottom $y
track $y $spine_x(vbn) [column off_pair 2]
via2 $spine_x(vbn) $y

# nmos gates above the row
gate_bar vbn_vcp
strap vbn_vcp 0
strap vcn_diode 0
gate_bar off_pair
set y $level(vcn_gate)
lift $spine_x(vbn) [expr {[gate_y vbn_vcp] - 0.115}] $y
via2 $spine_x(vbn) $y
lift [finger vcn_diode 0] [expr {[gate_y vcn_diode] - 0.115}] $y
track $y [finger vcn_diode 0] $spine_x(vcn)
via2 $spine_x(vcn) $y
set y $level(en_gate)
lift [column off_pair 1] [expr {[gate_y off_pair] - 0.115}] $y
lift [finger off_vcn 0] [expr {[gate_y off_vcn] - 0.115}] $y
track $y [column off_pair 1] $spine_x(en_b)
via2 $spine_x(en_b) $y
lift [finger inverter_n 0] [expr {[gate_y inverter_n] - 0.115}] $y
track $y [finger inverter_n 0] $spine_x(en)
via2 $spine_x(en) $y

# beta multiplier wiring
blanket dummy_left
blanket dummy_right
set dummy_y [expr {$cc_bottom + 1.0}]
rect m1 $left [expr {$dummy_y - 0.5}] [column dummy_left 0] [expr {$dummy_y + 0.5}]
rect m1 [column dummy_right 1] [expr {$dummy_y - 0.5}] $right [expr {$dummy_y + 0.5}]
gate_bar ratio_ab ratio_cd
strap diode 0
via1 $spine_x(bias_sense) [gate_y diode]
via2 $spine_x(bias_sense) [gate_y diode]

set y $level(cc_degen)
foreach name {ratio_ab ratio_cd} {
    drop [column $name 1] $cc_bottom $y
}
track $y [column ratio_ab 1] [column ratio_cd 1]
via1 $strip_x(12) $pad_low
rect m2 [expr {$strip_x(12) - 0.2}] $y [expr {$strip_x(12) + 0.2}] $pad_low

set y $level(cc_vbp)
foreach name {ratio_ab ratio_cd} {
    drop [column $name 0] $cc_bottom $y
    drop [column $name 2] $cc_bottom $y
}
track $y [column ratio_ab 0] [column ratio_cd 2]
via2 $spine_x(vbp) $y

set y $level(cc_vss)
drop [column diode 1] $cc_bottom $y
via1 [expr {$left - 0.3}] $y
track $y [expr {$left - 0.3}] [column diode 1]

# string ends
via1 $strip_x(1) $pad_low
track $pad_low $spine_x(vxref) $strip_x(1)
via2 $spine_x(vxref) $pad_low
via1 $strip_x(24) $pad_low
track $pad_low $strip_x(24) $spine_x(vdda)
via2 $spine_x(vdda) $pad_low
set vdda_y [expr {$pmos_ring_top + 0.3}]
via1 $spine_x(vdda) $vdda_y
via2 $spine_x(vdda) $vdda_y

# spines, the ports among them from the bottom edge
spine $spine_x(vxref) $spine_bottom $pad_low
spine $spine_x(vcp) $spine_bottom $level(misc_drain)
spine $spine_x(vbn) $spine_bottom $level(vcn_gate)
spine $spine_x(bias_sense) $spine_bottom [gate_y diode]
spine $spine_x(vbp) $spine_bottom $level(cc_vbp)
spine $spine_x(vcn) $spine_bottom $level(vcn_gate)
spine $spine_x(en_b) $level(pmos_drain) $level(en_gate)
spine $spine_x(en) $spine_bottom $level(en_gate)
spine $spine_x(vdda) $vdda_y $pad_low

paint_vias

# ports in schematic order
pin vdda metal1 [expr {$left - 0.6}] -0.6 [expr {$left + 0.8}] 0
pin vss metal1 [expr {$left - 0.6}] [expr {$nmos_ring_bottom - 0.6}] [expr {$left + 0.8}] $nmos_ring_bottom
foreach name {en vbn vbp vcn vcp vxref bias_sense} {
    set x $spine_x($name)
    pin $name metal3 [expr {$x - 0.2}] $edge_bottom [expr {$x + 0.2}] [expr {$edge_bottom + 0.5}]
}

select top cell
gds write maeref_bias.gds
quit -noprompt
