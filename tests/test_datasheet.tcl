# tests of the procedures of bench/datasheet.tcl; sourced by tests/run_tests.tcl

source [file join $root bench datasheet.tcl]

# supply ramps from 0 to 3.6 V in 10 mV steps
proc ramp_supply {} {
    set supply {}
    for {set k 0} {$k <= 360} {incr k} { lappend supply [expr {$k * 0.01}] }
    return $supply
}

# entry into 1% of the final value
check entry_supply_from_below {
    # vref rises at half the supply up to 1.2 V, so it enters 1.188 V at 2.376 V
    set supply [ramp_supply]
    set vref [lmap volts $supply {expr {min(0.5 * $volts, 1.2)}}]
    near [datasheet::entry_supply $supply $vref 0.01] 2.376 1e-6
}
check entry_supply_from_above {
    # vref falls towards 1.2 V at a quarter of the supply, so it enters 1.212 V at 2.352 V
    set supply [ramp_supply]
    set vref [lmap volts $supply {expr {$volts < 2.4 ? 1.2 + 0.25 * (2.4 - $volts) : 1.2}}]
    near [datasheet::entry_supply $supply $vref 0.01] 2.352 1e-6
}
check entry_supply_after_a_dip {
    # a dip to 1.15 V at 3.0 V moves the entry to 1.188 V on the way back, at 3.0076 V
    set supply [ramp_supply]
    set vref [lmap volts $supply {expr {abs($volts - 3.0) < 1e-9 ? 1.15 : min(0.5 * $volts, 1.2)}}]
    near [datasheet::entry_supply $supply $vref 0.01] 3.0076 1e-6
}
check entry_supply_inside_throughout {
    near [datasheet::entry_supply {1.0 2.0 3.0} {1.2 1.201 1.2} 0.01] 1.0 0
}
check entry_supply_short_input {
    fails { datasheet::entry_supply {1.0 2.0 3.0} {1.2 1.2} 0.01 } "*one value each*"
}

# worst over corners
check worst_in_both_orders {
    set forward [dict create tt 57.6 ss_cold 53.2 ff_hot 61.6]
    set backward [dict create ff_hot 61.6 ss_cold 53.2 tt 57.6]
    foreach values [list $forward $backward] {
        if {[datasheet::worst $values lowest] ne {ss_cold 53.2}} { error "lowest: [datasheet::worst $values lowest]" }
        if {[datasheet::worst $values highest] ne {ff_hot 61.6}} { error "highest: [datasheet::worst $values highest]" }
    }
}
check worst_negative_values {
    if {[datasheet::worst {tt -3 ff_hot -1} highest] ne {ff_hot -1}} { error "wrong corner" }
    if {[datasheet::worst {ff_hot -1 tt -3} lowest] ne {tt -3}} { error "wrong corner" }
}
check worst_garbled_value {
    fails { datasheet::worst {tt 57.6 ss_cold 5x.2} lowest } "*not a number*"
}
check worst_unknown_sense {
    fails { datasheet::worst {tt 57.6} largest } "*lowest or highest*"
}
check worst_of_nothing {
    fails { datasheet::worst {} lowest } "*no values*"
}

# histogram bins
check histogram_known_bins {
    # 3.0 lies on an edge and counts above it, and the empty bin at 4 is kept
    set bins [datasheet::histogram {5.1 1.0 2.9 1.5 3.0 2.2} 1.0]
    if {$bins ne {1.0 2 2.0 2 3.0 1 4.0 0 5.0 1}} { error "bins $bins" }
}
check histogram_decimal_edge {
    # 0.3 / 0.1 rounds below 3, and must still count in the bin from 0.3
    set bins [datasheet::histogram {0.3 0.35 0.1} 0.1]
    if {[llength $bins] != 6} { error "bins $bins" }
    near [lindex $bins 4] 0.3 1e-12
    if {[lindex $bins 5] != 2 || [lindex $bins 1] != 1 || [lindex $bins 3] != 0} { error "counts $bins" }
}
check histogram_negative_values {
    set bins [datasheet::histogram {-0.5 0.5 -0.25} 1.0]
    if {$bins ne {-1.0 2 0.0 1}} { error "bins $bins" }
}
check histogram_garbled_value {
    fails { datasheet::histogram {1.0 2.x} 1.0 } "*not a number*"
}
check histogram_empty {
    fails { datasheet::histogram {} 1.0 } "*no values*"
}
check histogram_zero_width {
    fails { datasheet::histogram {1.0} 0 } "*not positive*"
}

# mismatch sample folders
check sample_figures_known {
    global root
    lassign [datasheet::sample_figures [file join $root tests cases datasheet_samples] run.log vref_mv] values missing
    if {$values ne {1229.0 1233.0 1231.0}} { error "values $values" }
    if {$missing ne {tt_sample_3}} { error "missing $missing" }
}
check sample_figures_garbled {
    global root
    fails { datasheet::sample_figures [file join $root tests cases datasheet_garbled] run.log vref_mv } "*not a number*"
}
check sample_figures_missing_folder {
    fails { datasheet::sample_figures /nonexistent/spec/vref run.log vref_mv } "*no sample folders*"
}
check sample_figures_none_printed {
    global root
    fails { datasheet::sample_figures [file join $root tests cases datasheet_samples] run.log tc_ppm } "*no sample*printed tc_ppm*"
}

# trimmed curve of a tc run: code 1110 is tap 6, read 0.3 mV above its tap at 27 C
check trimmed_curve_known {
    global root
    set curve [datasheet::trimmed_curve [file join $root tests cases datasheet_tc]]
    if {[dict get $curve tap] != 6 || [dict get $curve code] ne "1110"} { error "tap [dict get $curve tap]" }
    if {[dict get $curve temps] ne {-40 0 27 80 125}} { error "temps [dict get $curve temps]" }
    near [lindex [dict get $curve volts] 2] 1.2243 1e-9
    near [lindex [dict get $curve volts] end] [expr {1.2243 + 12.3e-6 * 98}] 1e-7
    near [lindex [dict get $curve volts] 0] [expr {1.2243 - 12.3e-6 * 67}] 1e-7
    near [measure::box_tc [dict get $curve temps] [dict get $curve volts] 27] [dict get $curve tc_ppm] 0.001
}
check trimmed_curve_tap_disagrees {
    global root work
    set folder [file join $work datasheet_tc_tap]
    file mkdir $folder
    file copy -force [file join $root tests cases datasheet_tc tc_sweep.dat] $folder
    write_file [file join $folder post.log] "trim target 1.22953 V, chosen code 1110 (tap 14) at 1.22430 V\ntc_ppm = 10.047\n"
    fails { datasheet::trimmed_curve $folder } "*not 6*"
}
check trimmed_curve_missing_sweep {
    global root work
    set folder [file join $work datasheet_tc_missing]
    file mkdir $folder
    file copy -force [file join $root tests cases datasheet_tc post.log] $folder
    fails { datasheet::trimmed_curve $folder } "*cannot read*"
}
check trimmed_curve_no_code {
    global work
    set folder [file join $work datasheet_tc_no_code]
    file mkdir $folder
    write_file [file join $folder post.log] "tc_ppm = 10.047\n"
    fails { datasheet::trimmed_curve $folder } "*no chosen code*"
}

# integrated noise, 20 points a decade from 10 Hz to 100 kHz
proc noise_frequencies {} {
    set freqs {}
    for {set k 0} {$k <= 80} {incr k} { lappend freqs [expr {10.0 * 10 ** ($k / 20.0)}] }
    return $freqs
}
check integrated_noise_flat {
    set freqs [noise_frequencies]
    set densities [lmap f $freqs {expr {100e-9}}]
    near [datasheet::integrated_noise $freqs $densities] [expr {100e-9 * sqrt(1e5 - 10)}] 0.02e-6
}
check integrated_noise_flicker {
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/f: 1e-12 ln(1e4) V^2
    set freqs [noise_frequencies]
    set densities [lmap f $freqs {expr {1e-6 / sqrt($f)}}]
    near [datasheet::integrated_noise $freqs $densities] [expr {1e-6 * sqrt(log(1e4))}] 1e-10
}
check integrated_noise_frequencies_fall {
    fails { datasheet::integrated_noise {10 100 50} {1e-7 1e-7 1e-7} } "*rise*"
}

# the script itself stops before any run when the mismatch samples are missing
check datasheet_needs_mismatch_folders {
    global root work
    set folder [file join $work datasheet_empty]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh [file join $root bench datasheet.tcl] draw} message]
    cd $here
    if {!$status} { error "no error raised" }
    if {![string match "*no sample folders in build/signoff/mismatch.sim.vref/spec/vref*" $message]} { error "wrong error: $message" }
    if {[file exists [file join $folder build datasheet figures.txt]]} { error "figures written" }
}
check datasheet_usage {
    global root
    fails { exec tclsh [file join $root bench datasheet.tcl] plot } "*usage*"
}
