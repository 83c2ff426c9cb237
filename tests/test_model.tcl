# tests of bench/model_measure.tcl and of the model itself; sourced by tests/run_tests.tcl

source [file join $root bench model_measure.tcl]

proc model_temperatures {} {
    set temps {}
    for {set t -40} {$t <= 125} {incr t 5} { lappend temps $t }
    return $temps
}

# fits with known answers
check model_fit_vbe_known_curve {
    set fit [dict create VG0 1.17 VBE0 0.65 ETA_M 3.2]
    set volts [lmap t [model_temperatures] {model::vbe_at $fit $t}]
    set result [model::fit_vbe [model_temperatures] $volts]
    near [dict get $result VG0] 1.17 1e-6
    near [dict get $result VBE0] 0.65 1e-6
    near [dict get $result ETA_M] 3.2 1e-4
    near [dict get $result residual] 0.0 1e-9
}
check model_fit_vbe_curvature_sign {
    # the kit's pnp at 5 uA: VBE falls about 1.7 mV/C and bends upward, so ETA_M is positive
    set volts [lmap t [model_temperatures] {
        set kelvin [expr {$t + 273.15}]
        expr {1.12 - (1.12 - 0.72) * $kelvin / 300.15 - 4.0 * 8.617333262e-5 * $kelvin * log($kelvin / 300.15)}
    }]
    set result [model::fit_vbe [model_temperatures] $volts]
    near [dict get $result ETA_M] 4.0 1e-4
    near [dict get $result VG0] 1.12 1e-6
}
check model_fit_dvbe_known_curve {
    set volts [lmap t [model_temperatures] {
        expr {(1.015 + 4.3e-5 * ($t - 27)) * [model::thermal_voltage $t] * log(8.0)}
    }]
    set result [model::fit_dvbe [model_temperatures] $volts]
    near [dict get $result DVBE_N] 1.015 1e-9
    near [dict get $result DVBE_N_TC] 4.3e-5 1e-10
}
check model_dvbe_is_ptat {
    # at 27 C and n = 1, dVBE is VT ln 8, 53.78 mV
    near [model::dvbe_at [dict create DVBE_N 1.0 DVBE_N_TC 0.0] 27] 0.0537846 1e-7
}
check model_fit_line_known {
    set result [model::fit_line {-40 27 125} {0.000128 0.000155 0.000196} 27]
    if {[dict get $result slope] <= 0} { error "slope [dict get $result slope] is not positive" }
    set exact [model::fit_line {-40 0 27 125} {-0.8 0.0 0.54 2.5} 0]
    near [dict get $exact slope] 0.02 1e-12
    near [dict get $exact at] 0.0 1e-12
}
check model_least_squares_singular {
    fails { model::least_squares {{1 2} {2 4} {3 6}} {1 2 3} } "*singular*"
}
check model_fit_short_input {
    fails { model::fit_vbe {-40 27} {0.83 0.72} } "*three or more*"
}
check model_fit_garbled_input {
    fails { model::fit_dvbe {-40 27 125} {0.04 0.05x 0.07} } "*not a number*"
}

# the core's balancing current: V(leg_a) - V(leg_b) = 0.0538 - I * 10.7 kohm
check model_secant_known {
    set currents [model::secant {4e-6 4e-6} {0.01100 0.01200} {6e-6 6e-6} {-0.01040 -0.00940}]
    near [lindex $currents 0] [expr {4e-6 + 2e-6 * 0.011 / 0.0214}] 1e-15
    near [lindex $currents 1] [expr {4e-6 + 2e-6 * 0.012 / 0.0214}] 1e-15
}
check model_secant_flat_fails {
    fails { model::secant {4e-6} {0.01} {6e-6} {0.01} } "*same difference*"
}
check model_secant_lengths_differ {
    fails { model::secant {4e-6 4e-6} {0.01 0.01} {6e-6} {-0.01} } "*equal length*"
}

# start threshold: VREF holds 1.2312 V down to 2.2 V and falls away below, in either order of the sweep
proc model_supply_sweep {} {
    set supplies {3.3 3.0 2.7 2.4 2.2 2.1 2.0 1.9}
    set volts {1.2312 1.2311 1.2311 1.2310 1.2305 1.2250 1.2100 1.1700}
    return [list $supplies $volts]
}
check model_start_threshold_known {
    lassign [model_supply_sweep] supplies volts
    # 1% of 1.2312 V is 12.312 mV, reached between 2.1 V (6.2 mV) and 2.0 V (21.2 mV)
    set expected [expr {2.1 - 0.1 * (0.012312 - 0.0062) / (0.0212 - 0.0062)}]
    near [model::start_threshold $supplies $volts 0.01] $expected 1e-9
    near [model::start_threshold [lreverse $supplies] [lreverse $volts] 0.01] $expected 1e-9
}
check model_start_threshold_not_found {
    fails { model::start_threshold {3.3 3.0 2.7} {1.2312 1.2311 1.2311} 0.01 } "*does not find*"
}

# line bench: the slope over the sweep, and no slope from a dead reference
proc model_line_sweep {slope} {
    set supplies {}
    set volts {}
    for {set step 0} {$step <= 12} {incr step} {
        set supply [expr {3.0 + 0.05 * $step}]
        lappend supplies $supply
        lappend volts [expr {1.23117 + $slope * ($supply - 3.0) + 2e-7 * sin(7.0 * $step)}]
    }
    return [list $supplies $volts]
}
check model_line_slope_known {
    set log [measure::read_text [file join $root tests cases model_line.log]]
    near [model::line_slope {*}[model_line_sweep 7e-5] $log] 7e-5 2e-6
    near [model::line_slope {*}[model_line_sweep -4e-5] $log] -4e-5 2e-6
}
check model_line_slope_dead_reference {
    set log [measure::read_text [file join $root tests cases model_line_dead.log]]
    fails { model::line_slope {*}[model_line_sweep 7e-5] $log } "*no figure dvref_mv*"
}
check model_line_slope_short_sweep {
    fails { model::line_slope {3.0 3.6} {1.2311 1.2312} "dvref_mv = 0.1\n" } "*three or more*"
}

# the worst difference, with the larger one in either dict and in either order
check model_worst_difference_both_orders {
    set first [dict create {-40 0000} 1.2260 {27 0000} 1.2312 {125 0000} 1.2280]
    set second [dict create {-40 0000} 1.2265 {27 0000} 1.2310 {125 0000} 1.2290]
    lassign [model::worst_difference $first $second [dict keys $first]] worst where
    near $worst 0.0010 1e-12
    if {$where ne {125 0000}} { error "worst at $where" }
    lassign [model::worst_difference $second $first [lreverse [dict keys $first]]] worst where
    near $worst 0.0010 1e-12
    if {$where ne {125 0000}} { error "worst at $where" }
}
check model_worst_difference_first_of_several {
    set first [dict create a 1.0 b 2.0 c 3.0]
    set second [dict create a 1.5 b 2.0 c 3.2]
    lassign [model::worst_difference $first $second {a b c}] worst where
    near $worst 0.5 1e-12
    if {$where ne "a"} { error "worst at $where" }
}
check model_worst_difference_missing_value {
    fails { model::worst_difference [dict create a 1.0 b 2.0] [dict create a 1.0] {a b} } "*no value at b*"
}

# model output
check model_read_sweep_known {
    set levels [model::read_sweep [measure::read_text [file join $root tests cases model_sweep.txt]]]
    near [dict get $levels {27 0111}] 1.2585 1e-12
    near [dict get $levels {-40 0000}] 1.226724 1e-12
}
check model_read_sweep_garbled {
    fails { model::read_sweep [measure::read_text [file join $root tests cases model_sweep_garbled.txt]] } "*garbled*"
}
check model_read_sweep_unfinished {
    fails { model::read_sweep "vref 27 0000 1.2312\n" } "*did not reach its end*"
}
check model_read_sweep_empty {
    fails { model::read_sweep "done\n" } "*printed no VREF*"
}
check model_chosen_code_nearest {
    set levels [dict create]
    for {set index 0} {$index < 16} {incr index} {
        dict set levels [list 27 [format %04b [expr {$index ^ 8}]]] [expr {1.2000 + 0.00389 * $index}]
    }
    # 1.22953 lies 0.58 of a step above tap 7 (code 1111), so tap 8 (code 0000) is nearer
    if {[model::chosen_code $levels 1.22953] ne "0000"} { error "chose [model::chosen_code $levels 1.22953]" }
    if {[model::chosen_code $levels 1.2270] ne "1111"} { error "chose [model::chosen_code $levels 1.2270]" }
}
check model_chosen_code_missing {
    fails { model::chosen_code [model::read_sweep [measure::read_text [file join $root tests cases model_sweep.txt]]] 1.22953 } "*no VREF of code 0001*"
}
check model_read_transistor_sweep {
    set levels [model::read_transistor_sweep [file join $root tests cases model_transistors.dat] 0000]
    near [dict get $levels {-40 0000}] 1.2268500216 1e-12
    near [dict get $levels {125 0000}] 1.227794 1e-12
}

# parameter files
proc model_known_params {} {
    set params [dict create]
    foreach name $model::parameter_names value {0.72 1.1 5.0 1.015 4.3e-5 1.5e-4 4.2e-7 8.776785714 0.07142857143 6e-5 3.3 2.02 18830} {
        dict set params $name $value
    }
    return $params
}
check model_params_round_trip {
    global work
    set text [model::params_text [model_known_params] tt bench/model.tcl]
    if {![string match "// generated by bench/model.tcl from the block simulations at tt*" [lindex [split $text \n] 0]]} {
        error "first line: [lindex [split $text \n] 0]"
    }
    write_file [file join $work params.svh] $text
    set params [model::read_params [file join $work params.svh]]
    near [dict get $params VOS] 1.5e-4 1e-15
    near [dict get $params VOS_TC] 4.2e-7 1e-18
    near [dict get $params RATIO_STEP] 0.07142857143 1e-11
}
check model_params_missing {
    set params [model_known_params]
    dict unset params ETA_M
    fails { model::params_text $params tt bench/model.tcl } "*ETA_M is missing*"
}
check model_params_not_a_number {
    set params [model_known_params]
    dict set params VG0 nan
    fails { model::params_text $params tt bench/model.tcl } "*not a number*"
}
check model_read_params_incomplete {
    global work
    write_file [file join $work short.svh] "localparam real VBE0 = 0.72;\n"
    fails { model::read_params [file join $work short.svh] } "*has no VG0*"
}

# deck assembly
check model_expand_netlist_drops_defined_leaves {
    set text [model::expand_netlist [file join $root bench maeref_netlist.spice] [file join $root tests cases model_cells.spice] $root]
    foreach leaf {maeref_pnp_array maeref_resistors} {
        if {[string match "*spice/$leaf.spice*" $text]} { error "$leaf still included" }
    }
    foreach kept {maeref.spice maeref_core.spice maeref_error_amp.spice maeref_bias.spice vref_load.spice} {
        if {![string match "*.include $root/*/$kept*" $text]} { error "$kept not included" }
    }
    if {[string match {*$ROOT*} $text]} { error "\$ROOT left in the netlist" }
}
check model_expand_netlist_empty_cells {
    global work
    write_file [file join $work empty_cells.spice] "* nothing\n"
    fails { model::expand_netlist [file join $root bench maeref_netlist.spice] [file join $work empty_cells.spice] $root } "*defines no subcircuit*"
}
check model_expand_deck_startup {
    set cells [file join $root tests cases model_cells.spice]
    set deck [model::expand_deck [measure::read_text [file join $root bench startup.sp]] /h.spice $cells $root]
    set lines [split $deck \n]
    if {[lindex $lines 0] ne "maeref startup, vdda, vccd and en ramped from zero"} { error "title [lindex $lines 0]" }
    if {[lrange $lines 1 2] ne [list {.include /h.spice} ".include $cells"]} { error "header lines [lrange $lines 1 2]" }
    if {![string match "*.include $root/bench/maeref_pins.spice*" $deck]} { error "pins not included" }
}
check model_expand_deck_without_netlist {
    fails { model::expand_deck "title\nvdda vdda 0 3.3\n.end\n" /h.spice [file join $root tests cases model_cells.spice] $root } "*0 times*"
}
check model_check_log {
    model::check_log "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n" run
    fails { model::check_log "Note: ok\nError: no such vector v(vref)\n" run } "*no such vector*"
    fails { model::check_log "doAnalyses: TRAN:  Timestep too small\n" run } "*Timestep too small*"
}

# the command bench stops before any simulation without its settings
check model_bench_needs_settings {
    global root
    fails { exec env SIGNOFF_CORNER=tt SIGNOFF_VDD=3.3 SIGNOFF_VCCD=1.8 tclsh [file join $root bench model.tcl] } "*SIGNOFF_HEADER is not set*"
}

check model_bench_failed_simulation {
    global root work
    write_file [file join $work empty_header.spice] "* no models\n"
    set status [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_VDD=3.3 SIGNOFF_VCCD=1.8 \
        SIGNOFF_HEADER=[file join $work empty_header.spice] SIGNOFF_NETLIST=[file join $root tests cases model_cells.spice] \
        SIGNOFF_DIR=[file join $work bench_failed] tclsh [file join $root bench model.tcl]} output]
    if {!$status} { error "the bench passed without models" }
    # the first two jobs run side by side, so either may be the one that fails first
    if {![string match "*model: core_4u failed*" $output] && ![string match "*model: transistors_0000 failed*" $output]} {
        error "wrong message: $output"
    }
    if {[string match "*error_mv =*" $output] || [string match "*simulators_uv =*" $output]} { error "a figure was printed: $output" }
}

# the model in Icarus with known parameters, against its equation written out here
proc model_icarus {folder arguments} {
    global root
    file mkdir $folder
    file copy -force [file join $root model maeref_model.sv] [file join $root tests cases model_params.svh] $folder
    file rename -force [file join $folder model_params.svh] [file join $folder maeref_model_params.svh]
    exec iverilog -g2012 -I $folder -o [file join $folder tb.vvp] [file join $root bench maeref_model_tb.sv] [file join $folder maeref_model.sv]
    return [exec vvp -n [file join $folder tb.vvp] {*}$arguments]
}
proc model_expected {celsius tap} {
    set kelvin [expr {$celsius + 273.15}]
    set vt [model::thermal_voltage $celsius]
    set vbe3 [expr {1.1 - (1.1 - 0.72) * $kelvin / 300.15 - 5.0 * $vt * log($kelvin / 300.15)}]
    set dvbe [expr {(1.015 + 4.0e-5 * ($celsius - 27)) * $vt * log(8.0)}]
    set offset [expr {0.5e-3 + 2.0e-6 * ($celsius - 27)}]
    return [expr {$vbe3 + (8.75 + 0.0625 * $tap) * ($dvbe - $offset)}]
}
check model_icarus_known_levels {
    global work
    set levels [model::read_sweep [model_icarus [file join $work icarus] +vdda=3.3]]
    near [dict get $levels {27 0000}] [model_expected 27 8] 1e-8
    near [dict get $levels {125 0000}] [model_expected 125 8] 1e-8
    near [dict get $levels {-40 0000}] [model_expected -40 8] 1e-8
    # code 0111 is tap 15, the highest, and code 1000 tap 0, the lowest
    near [dict get $levels {27 0111}] [model_expected 27 15] 1e-8
    near [dict get $levels {27 1000}] [model_expected 27 0] 1e-8
}
check model_icarus_supply {
    global work
    set points [model::read_supply_sweep [model_icarus [file join $work icarus_supply] [list +supply_sweep +temp=27]]]
    set at [dict create]
    foreach point $points { dict set at [lindex $point 0] [lindex $point 1] }
    near [dict get $at 1.990] 0.0 0
    near [dict get $at 3.600] [expr {[dict get $at 3.300] + 0.3e-3}] 1e-9
    if {[dict get $at 2.000] < 1.0} { error "no VREF at the threshold: [dict get $at 2.000]" }
}
