# trim search and box tc from the tc bench
# the chosen code's curve is its tap's curve, moved to the level read through the mux at 27 C
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] trim_target.tcl]

set sweep [measure::read_table [file join $env(SIGNOFF_DIR) tc_sweep.dat]]
set temps [measure::column $sweep temp-sweep]
if {[lindex $temps 0] > -40 || [lindex $temps end] < 125} {
    error "tc: the sweep covers [lindex $temps 0] to [lindex $temps end] C, not -40 to 125 C"
}
set tap_curves {}
for {set index 0} {$index < 16} {incr index} {
    lappend tap_curves [measure::column $sweep v(xdut.tap$index)]
}

# tap index = code xor 1000
# each code's level is its tap at 27 C in the sweep plus the pin's offset from that tap in the code's own run,
# so every level stands on the sweep's operating point
set codes {}
set mux_offset 0.0
set levels {}
for {set index 0} {$index < 16} {incr index} {
    set code [format %04b [expr {$index ^ 8}]]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) tc_$code.dat]]
    if {[measure::column $table temp-sweep] != 27} {
        error "tc: code $code was not read at 27 C"
    }
    set tap27 [measure::interpolate $temps [lindex $tap_curves $index] 27]
    set offset [expr {[lindex [measure::column $table v(vref)] 0] - [lindex [measure::column $table v(xdut.tap$index)] 0]}]
    set mux_offset [expr {max($mux_offset, abs($offset))}]
    lappend codes $code
    lappend levels [expr {$tap27 + $offset}]
}

set search [measure::trim_search $codes $levels $trim_target]
set chosen [dict get $search code]
set chosen_index [expr {[scan $chosen %b] ^ 8}]
set tap_curve [lindex $tap_curves $chosen_index]
set shift [expr {[dict get $search level] - [measure::interpolate $temps $tap_curve 27]}]
set chosen_curve [lmap volts $tap_curve {expr {$volts + $shift}}]
set tc [measure::box_tc $temps $chosen_curve 27]
# the typical untrimmed level is this run's own code 0000 at tt, so a string moved off centre
# shows, and the recorded typical value at the other corners, so a corner's own shift is not counted twice
if {![info exists env(SIGNOFF_CORNER)]} {
    error "tc: SIGNOFF_CORNER is not set"
}
set untrimmed [lindex $levels [lsearch -exact $codes 0000]]
set typical [expr {$env(SIGNOFF_CORNER) eq "tt" ? $untrimmed : $typical_untrimmed}]
lassign [measure::cover_sides $search $untrimmed $typical $trim_target] low_side high_side

# the pin against its tap at code 0000, over the whole sweep
set mux_error 0.0
foreach pin [measure::column $sweep v(vref)] tap [lindex $tap_curves 8] {
    set mux_error [expr {max($mux_error, abs($pin - $tap))}]
}

puts [format "trim target %.5f V, chosen code %s (tap %d) at %.5f V" $trim_target $chosen $chosen_index [dict get $search level]]
puts [format "code 0000 pin against tap 8, largest difference over temperature: %.2f uV" [expr {$mux_error * 1e6}]]
puts [format "pin against the selected tap at 27 C, largest over the codes: %.2f uV" [expr {$mux_offset * 1e6}]]
puts [format "tc_ppm = %.3f" $tc]
puts [format "trim_error_mv = %.4f" [expr {[dict get $search error] * 1e3}]]
puts [format "step_max_mv = %.4f" [expr {[dict get $search step_max] * 1e3}]]
puts [format "step_min_mv = %.4f" [expr {[dict get $search step_min] * 1e3}]]
if {[dict exists $search below]} {
    puts [format "below_mv = %.4f" [expr {[dict get $search below] * 1e3}]]
}
if {[dict exists $search above]} {
    puts [format "above_mv = %.4f" [expr {[dict get $search above] * 1e3}]]
}
puts [format "typical untrimmed %.5f V, this run's code 0000 %.5f V" $typical $untrimmed]
puts [format "cover_low_mv = %.3f" [expr {$low_side * 1e3}]]
puts [format "cover_high_mv = %.3f" [expr {$high_side * 1e3}]]
if {$low_side >= 0.030 && $high_side >= 0.030} {
    puts [format "cover_mv = %.3f" [expr {[dict get $search cover] * 1e3}]]
} else {
    puts "one side of the cover is under 30 mV: no cover figure"
}

lassign [measure::flattest $temps $tap_curves 27] tap v27 flat_tc
puts [format "flattest curve at tap %.3f, %.5f V at 27 C, %.2f ppm/C" $tap $v27 $flat_tc]

# the error amplifier's offset as the loop holds it
set leg_a27 [measure::interpolate $temps [measure::column $sweep v(xdut.leg_a)] 27]
set leg_b27 [measure::interpolate $temps [measure::column $sweep v(xdut.leg_b)] 27]
puts [format "loop_offset_uv = %.2f" [expr {($leg_b27 - $leg_a27) * 1e6}]]
