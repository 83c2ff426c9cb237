#!/usr/bin/env tclsh
# tests of the measurement procedures in bench/measure.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench measure.tcl]

set passed 0
set failed 0
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] maeref_tests_[pid]]
file mkdir $work

proc check {name script} {
    global passed failed
    if {[catch {uplevel #0 $script} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "pass $name"
    }
}

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "wrong error: $message"
    }
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc temperatures {} {
    set temps {}
    for {set t -40} {$t <= 125} {incr t} { lappend temps $t }
    return $temps
}

# box method
check box_tc_rising_line {
    set volts {}
    foreach t [temperatures] { lappend volts [expr {1.2 * (1 + 20e-6 * ($t - 27))}] }
    near [measure::box_tc [temperatures] $volts 27] 20.0 1e-6
}
check box_tc_falling_line {
    set volts {}
    foreach t [temperatures] { lappend volts [expr {1.2 * (1 - 35e-6 * ($t - 27))}] }
    near [measure::box_tc [temperatures] $volts 27] 35.0 1e-6
}
check box_tc_bow {
    set volts {}
    foreach t [temperatures] { lappend volts [expr {1.2 - 2e-7 * ($t - 42.5) ** 2}] }
    set nominal [expr {1.2 - 2e-7 * (27 - 42.5) ** 2}]
    near [measure::box_tc [temperatures] $volts 27] [expr {2e-7 * 82.5 ** 2 / ($nominal * 165) * 1e6}] 0.05
}
check box_tc_needs_nominal_inside {
    fails { measure::box_tc {0 10 20} {1.2 1.21 1.2} 27 } "*outside*"
}

# trim search: eight levels 3.85 mV apart, target between two of them
proc ladder {order} {
    set codes {}
    set levels {}
    foreach k $order {
        lappend codes code$k
        lappend levels [expr {1.2 + 0.00385 * $k}]
    }
    return [list $codes $levels]
}
check trim_search_rising_order {
    lassign [ladder {0 1 2 3 4 5 6 7}] codes levels
    set result [measure::trim_search $codes $levels [expr {1.2 + 0.00385 * 4.3}]]
    if {[dict get $result code] ne "code4"} { error "chose [dict get $result code]" }
    near [dict get $result error] [expr {0.00385 * 0.3}] 1e-9
    near [dict get $result below] [expr {0.00385 * 1.3}] 1e-9
    near [dict get $result above] [expr {0.00385 * 0.7}] 1e-9
}
check trim_search_scrambled_order {
    lassign [ladder {5 2 7 0 4 1 6 3}] codes levels
    set result [measure::trim_search $codes $levels [expr {1.2 + 0.00385 * 4.6}]]
    if {[dict get $result code] ne "code5"} { error "chose [dict get $result code]" }
    near [dict get $result error] [expr {0.00385 * 0.4}] 1e-9
}
check trim_search_largest_step_first {
    set result [measure::trim_search {a b c d} {1.200 1.206 1.210 1.214} 1.207]
    near [dict get $result step_max] 0.006 1e-9
    near [dict get $result step_min] 0.004 1e-9
}
check trim_search_largest_step_last {
    set result [measure::trim_search {a b c d} {1.214 1.204 1.208 1.200} 1.207]
    near [dict get $result step_max] 0.006 1e-9
    near [dict get $result first_step] 0.004 1e-9
    near [dict get $result last_step] 0.006 1e-9
}
check trim_cover_formula {
    set codes {}
    set levels {}
    for {set k 0} {$k < 16} {incr k} {
        lappend codes $k
        lappend levels [expr {1.2 + 0.00385 * $k}]
    }
    set result [measure::trim_search $codes $levels 1.23]
    near [dict get $result cover] [expr {0.00385 * 8}] 1e-9
}
# sixteen codes a step apart, code 0000 (index 8) three eighths of a step above the target, moved by shift steps
proc string_levels {target step shift} {
    set levels {}
    for {set k 0} {$k < 16} {incr k} {
        lappend levels [expr {$target + $step * ($k - 8 + 0.375 + $shift)}]
    }
    return $levels
}
proc sixteen {} {
    set codes {}
    for {set k 0} {$k < 16} {incr k} { lappend codes $k }
    return $codes
}
check trim_cover_sides {
    set levels [string_levels 1.233 0.00385 0]
    set result [measure::trim_search [sixteen] $levels 1.233]
    lassign [measure::cover_sides $result [lindex $levels 8] [lindex $levels 8] 1.233] low high
    near $low 0.0303 0.0001
    near $high 0.0313 0.0001
}
check trim_cover_sides_off_centre {
    # code 0000 has moved two steps up at the typical corner, so the high side loses two steps
    set levels [string_levels 1.233 0.00385 2]
    set result [measure::trim_search [sixteen] $levels 1.233]
    lassign [measure::cover_sides $result [lindex $levels 8] [lindex $levels 8] 1.233] low high
    near $low [expr {0.0303 + 2 * 0.00385}] 0.0001
    near $high [expr {0.0313 - 2 * 0.00385}] 0.0001
}
check trim_cover_sides_at_a_corner {
    # a corner two steps low keeps the cover about the typical level, whose own offset counts once
    set levels [string_levels 1.233 0.00385 -2]
    set result [measure::trim_search [sixteen] $levels 1.233]
    lassign [measure::cover_sides $result [lindex $levels 8] [expr {1.233 + 0.375 * 0.00385}] 1.233] low high
    near $low 0.0303 0.0001
    near $high 0.0313 0.0001
}
check trim_search_needs_two_codes {
    fails { measure::trim_search {a} {1.2} 1.2 } "*two or more*"
}

# settling
check settle_exponential {
    set times {}
    set values {}
    for {set k 0} {$k <= 20000} {incr k} {
        set t [expr {$k * 1e-8}]
        lappend times $t
        lappend values [expr {$t < 10e-6 ? 0.0 : 1.2 * (1 - exp(-($t - 10e-6) / 5e-6))}]
    }
    near [measure::settle_time $times $values 10e-6 0.01] [expr {5e-6 * log(100)}] 2e-8
}
check settle_ringing_takes_last_exit {
    set times {}
    set values {}
    for {set k 0} {$k <= 20000} {incr k} {
        set t [expr {$k * 1e-8}]
        lappend times $t
        lappend values [expr {1.2 + 0.1 * exp(-$t / 20e-6) * cos(2 * acos(-1) * $t / 10e-6)}]
    }
    set settle [measure::settle_time $times $values 0 0.01]
    # the envelope falls to 12 mV at 20 us ln(0.1/0.012), and the last exit lies within a half period before it
    if {$settle > 42.5e-6 || $settle < 37e-6} { error "settled at $settle" }
}
check settle_drifting_reports_late {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend times [expr {$k * 1e-7}]
        lappend values [expr {0.5 + 0.7 * $k / 1000.0}]
    }
    # 1% of the final 1.2 V is 12 mV, reached 17 samples before the end
    near [measure::settle_time $times $values 0 0.01] [expr {(1000 - 18) * 1e-7}] 1.1e-7
}
check settle_record_too_short {
    fails { measure::settle_time {0 1 2} {1 1 1} 5 0.01 } "*ends before*"
}

# phase margin from a synthetic two-pole loop gain
proc two_pole {gain p1 p2 freqs} {
    set reals {}
    set imags {}
    foreach f $freqs {
        set denominator [measure::cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]
        lassign [measure::cdiv [list $gain 0.0] $denominator] re im
        lappend reals $re
        lappend imags $im
    }
    return [list $reals $imags]
}
proc decades {from to per_decade} {
    set freqs {}
    for {set k 0} {$k <= round(log10($to / $from) * $per_decade)} {incr k} {
        lappend freqs [expr {$from * 10 ** ($k / double($per_decade))}]
    }
    return $freqs
}
check phase_margin_two_pole {
    set freqs [decades 1 1e8 100]
    lassign [two_pole 1000.0 10.0 1e4 $freqs] reals imags
    lassign [measure::phase_margin $freqs $reals $imags] margin frequency
    near $margin 51.90 0.1
    near $frequency 7861.5 40
}
check phase_margin_positive_feedback_fails {
    set freqs [decades 1 1e8 20]
    lassign [two_pole -1000.0 10.0 1e4 $freqs] reals imags
    fails { measure::phase_margin $freqs $reals $imags } "*not negative feedback*"
}
proc polar {points} {
    set reals {}
    set imags {}
    foreach {magnitude degrees} $points {
        set angle [expr {$degrees * acos(-1) / 180.0}]
        lappend reals [expr {$magnitude * cos($angle)}]
        lappend imags [expr {$magnitude * sin($angle)}]
    }
    return [list $reals $imags]
}
check phase_margin_worst_crossing_last {
    # three crossings, at about -23, -90 and -160 degrees
    lassign [polar {10 0 0.5 -30 2 -150 0.5 -170}] reals imags
    lassign [measure::phase_margin {1 10 100 1000} $reals $imags] margin
    near $margin 20.0 0.5
}
check phase_margin_worst_crossing_first {
    # three crossings, at about -165, -115 and -40 degrees
    lassign [polar {100 0 10 -150 0.5 -170 2 -60 0.5 -20}] reals imags
    lassign [measure::phase_margin {1 10 100 1000 10000} $reals $imags] margin
    near $margin 15.0 0.5
}

# tian's method on a two-pole loop in ngspice
check tian_two_pole_in_ngspice {
    global root work
    set deck [file join $root tests cases tian_two_pole.sp]
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    if {$status} { error "ngspice failed: $log" }
    set voltage_run [measure::read_table [file join $work tian_two_pole_voltage.dat]]
    set current_run [measure::read_table [file join $work tian_two_pole_current.dat]]
    lassign [measure::tian_spectrum $voltage_run $current_run loop] freqs reals imags
    near [lindex $reals 0] 500.0 1.0
    lassign [measure::phase_margin $freqs $reals $imags] margin frequency
    near $margin 25.45 0.3
    near $frequency 212.7e3 2e3
}

# noise totals by device
check noise_totals_devices_and_signs {
    global root
    set devices [measure::noise_totals [file join $root tests cases noise_totals.txt]]
    if {[dict size $devices] != 4} { error "found [dict keys $devices]" }
    near [dict get $devices total] 1.2e-11 1e-20
    near [dict get $devices m.xdut.xtrim.xs0_8.msky130_fd_pr__nfet_g5v0d10v5] -1.0e-12 1e-20
}
check noise_post_counts_magnitudes {
    global root work
    file copy -force [file join $root tests cases noise_totals.txt] [file join $work noise_totals.txt]
    set output [exec env SIGNOFF_DIR=$work tclsh [file join $root bench noise_post.tcl]]
    if {![regexp {noise_uvrms = (\S+)} $output -> value]} { error "no figure in: $output" }
    near $value [expr {sqrt(14e-12) * 1e6}] 0.001
    if {![string match "*with negative noise: 1*" $output]} { error "negative switch not reported: $output" }
}
check noise_garbled_line_fails {
    global root
    fails { measure::noise_totals [file join $root tests cases noise_garbled.txt] } "*cannot read*"
}

# flattest curve between taps
check flattest_between_taps {
    set curves {}
    for {set k 0} {$k < 16} {incr k} {
        set volts {}
        foreach t [temperatures] {
            lappend volts [expr {1.2 + 0.004 * $k + ($k - 5.25) * 2e-6 * ($t - 27) - 1e-7 * ($t - 42.5) ** 2}]
        }
        lappend curves $volts
    }
    lassign [measure::flattest [temperatures] $curves 27] tap v27
    near $tap 5.25 1e-9
    near $v27 [expr {1.2 + 0.004 * 5.25 - 1e-7 * 15.5 ** 2}] 1e-9
}

# post scripts on synthetic runs
# leg_b sits loop_offset above leg_a at 27 C, and the difference drifts by 1 uV/C
proc write_tc_run {folder offset_steps slope_of_tap {loop_offset 250e-6}} {
    source [file join $::root bench trim_target.tcl]
    set header "temp-sweep v(vref) v(xdut.leg_a) v(xdut.leg_b)"
    set tap_header ""
    for {set index 0} {$index < 16} {incr index} { append tap_header " v(xdut.tap$index)" }
    append header $tap_header
    set lines [list $header]
    set temps {}
    for {set t -40} {$t <= 125} {incr t 5} { lappend temps $t }
    foreach t $temps {
        set leg_a [expr {0.70 - 0.002 * ($t - 27)}]
        set leg_b [expr {$leg_a + $loop_offset + 1e-6 * ($t - 27)}]
        set row [list $t]
        set taps {}
        for {set index 0} {$index < 16} {incr index} {
            set level [expr {$trim_target + 0.00385 * ($index - 8 + 0.375 + $offset_steps)}]
            lappend taps [expr {$level * (1 + [dict get $slope_of_tap $index] * ($t - 27))}]
        }
        lappend row [lindex $taps 8] $leg_a $leg_b {*}$taps
        lappend lines [join $row]
    }
    write_file [file join $folder tc_sweep.dat] [join $lines \n]\n
    set header "temp-sweep v(vref)$tap_header"
    for {set index 0} {$index < 16} {incr index} {
        set code [format %04b [expr {$index ^ 8}]]
        set level [expr {$trim_target + 0.00385 * ($index - 8 + 0.375 + $offset_steps)}]
        # each code's own solution sits up to 50 uV off the sweep's, on the pin and every tap alike
        set shift [expr {50e-6 * sin(3.0 * $index)}]
        set row [list 27 [expr {$level + $shift}]]
        for {set tap 0} {$tap < 16} {incr tap} {
            lappend row [expr {$trim_target + 0.00385 * ($tap - 8 + 0.375 + $offset_steps) + $shift}]
        }
        write_file [file join $folder tc_$code.dat] "$header\n[join $row]\n"
    }
}
proc flat_slopes {} {
    set slopes [dict create]
    for {set index 0} {$index < 16} {incr index} {
        dict set slopes $index [expr {($index - 8) * 3e-6}]
    }
    return $slopes
}
check tc_post_centred {
    global root work
    set folder [file join $work tc_centred]
    file mkdir $folder
    write_tc_run $folder 0 [flat_slopes]
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt tclsh [file join $root bench tc_post.tcl]]
    if {![string match "*chosen code 0000 *" $output]} { error "wrong code: $output" }
    regexp {trim_error_mv = (\S+)} $output -> error_mv
    near $error_mv [expr {0.375 * 3.85}] 0.001
    regexp {tc_ppm = (\S+)} $output -> tc
    near $tc 0.0 0.001
    regexp {cover_mv = (\S+)} $output -> cover
    near $cover 30.8 0.01
    regexp {below_mv = (\S+)} $output -> below
    near $below [expr {0.625 * 3.85}] 0.001
}
check tc_post_tap_slope {
    global root work
    # code 0001 (tap 9) sits nearest once the string is a step low, and its own slope counts
    set folder [file join $work tc_shifted]
    file mkdir $folder
    set slopes [flat_slopes]
    write_tc_run $folder -1 $slopes
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt tclsh [file join $root bench tc_post.tcl]]
    if {![string match "*chosen code 0001 *" $output]} { error "wrong code: $output" }
    regexp {tc_ppm = (\S+)} $output -> tc
    near $tc 3.0 0.001
}
check tc_post_off_centre_has_no_cover {
    global root work
    set folder [file join $work tc_off_centre]
    file mkdir $folder
    write_tc_run $folder 2 [flat_slopes]
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt tclsh [file join $root bench tc_post.tcl]]
    if {[string match "*cover_mv =*" $output]} { error "cover printed: $output" }
}
check tc_post_corner_uses_recorded_typical {
    global root work
    # at another corner a string two steps low still covers both sides about the recorded typical level
    set folder [file join $work tc_corner]
    file mkdir $folder
    write_tc_run $folder -2 [flat_slopes]
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=ss_cold tclsh [file join $root bench tc_post.tcl]]
    if {![regexp {cover_mv = (\S+)} $output -> cover]} { error "no cover: $output" }
    near $cover 30.8 0.01
}
check tc_post_needs_corner {
    global root work
    set folder [file join $work tc_no_corner]
    file mkdir $folder
    write_tc_run $folder 0 [flat_slopes]
    fails { exec env -u SIGNOFF_CORNER SIGNOFF_DIR=$folder tclsh [file join $root bench tc_post.tcl] } "*SIGNOFF_CORNER*"
}
check tc_post_loop_offset_both_signs {
    global root work
    foreach offset {250e-6 -400e-6} expected {250.0 -400.0} {
        set folder [file join $work tc_loop_offset_$expected]
        file mkdir $folder
        write_tc_run $folder 0 [flat_slopes] $offset
        set output [exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt tclsh [file join $root bench tc_post.tcl]]
        if {![regexp {loop_offset_uv = (\S+)} $output -> value]} { error "no loop offset: $output" }
        near $value $expected 0.01
    }
}
check tc_post_without_legs_fails {
    global root work
    set folder [file join $work tc_no_legs]
    file mkdir $folder
    write_tc_run $folder 0 [flat_slopes]
    set path [file join $folder tc_sweep.dat]
    set lines [split [string trimright [measure::read_text $path] \n] \n]
    set kept {}
    foreach line $lines {
        lappend kept [join [lreplace [regexp -all -inline {\S+} $line] 3 3]]
    }
    write_file $path [join $kept \n]\n
    fails { exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt tclsh [file join $root bench tc_post.tcl] } "*no column 'v(xdut.leg_b)'*"
}
check tc_post_missing_code_fails {
    global root work
    set folder [file join $work tc_missing]
    file mkdir $folder
    write_tc_run $folder 0 [flat_slopes]
    file delete [file join $folder tc_0101.dat]
    fails { exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt tclsh [file join $root bench tc_post.tcl] } "*cannot read*"
}
proc write_startup_run {folder final} {
    set lines [list "time v(vref) v(vdda)"]
    for {set k 0} {$k <= 2100} {incr k} {
        set t [expr {$k * 1e-7}]
        set vdda [expr {$t < 10e-6 ? 3.3 * $t / 10e-6 : 3.3}]
        set vref [expr {$t < 10e-6 ? 0.0 : $final * (1 - exp(-($t - 10e-6) / 2e-6))}]
        lappend lines "$t $vref $vdda"
    }
    write_file [file join $folder startup.dat] [join $lines \n]\n
}
check startup_post_live {
    global root work
    set folder [file join $work startup_live]
    file mkdir $folder
    write_startup_run $folder 1.235
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root bench startup_post.tcl]]
    regexp {settle_us = (\S+)} $output -> settle
    near $settle [expr {2 * log(100)}] 0.11
}
check startup_post_dead_has_no_figure {
    global root work
    set folder [file join $work startup_dead]
    file mkdir $folder
    write_startup_run $folder 0.6
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root bench startup_post.tcl]]
    if {[string match "*settle_us =*" $output]} { error "figure printed: $output" }
}

check ramp_end_first_arrival {
    # reaches 3.0 V at 10 us, a later dip does not move it
    near [measure::ramp_end {0 5e-6 10e-6 12e-6 20e-6} {0 1.5 3.0 2.9 3.0}] 10e-6 1e-12
}
check ramp_end_short_input {
    fails { measure::ramp_end {0} {0} } "*two or more*"
}

# trim walk: 4 codes up and down with exponential settling, known steps of 3.85 mV
proc walk_record {offsets edges step tau {glitch 0}} {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-7}]
        set v [expr {1.2 + $step * [lindex $offsets 0]}]
        foreach edge $edges offset [lrange $offsets 1 end] previous [lrange $offsets 0 end-1] {
            if {$t >= $edge} {
                set v [expr {$v + $step * ($offset - $previous) * (1 - exp(-($t - $edge) / $tau))}]
            }
        }
        if {$glitch && abs($t - 201e-6) < 1e-9} { set v 1.05 }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}
check trim_walk_known_steps {
    lassign [walk_record {0 1 2 1 0} {100e-6 150e-6 200e-6 250e-6} 3.85e-3 2e-6] times values
    set walk [measure::trim_walk $times $values {100e-6 150e-6 200e-6 250e-6} {0 1 2 1 0} 3.85e-3]
    if {[dict get $walk failures] != 0} { error "failures: $walk" }
    near [lindex [dict get $walk steps] 0] 3.85 0.01
    near [lindex [dict get $walk steps] 2] -3.85 0.01
    near [dict get $walk settle_max] [expr {2e-6 * log(100)}] 2e-7
    near [dict get $walk lowest] 1.2 1e-6
}
check trim_walk_wrong_direction {
    # the record steps down where the codes step up, and the other way round
    lassign [walk_record {0 1 2 1 0} {100e-6 150e-6 200e-6 250e-6} 3.85e-3 2e-6] times values
    set walk [measure::trim_walk $times $values {100e-6 150e-6 200e-6 250e-6} {2 1 0 1 2} 3.85e-3]
    if {[dict get $walk failures] != 4} { error "failures: [dict get $walk failures]" }
}
check trim_walk_double_step {
    lassign [walk_record {0 1 2 1 0} {100e-6 150e-6 200e-6 250e-6} 7.7e-3 2e-6] times values
    set walk [measure::trim_walk $times $values {100e-6 150e-6 200e-6 250e-6} {0 1 2 1 0} 3.85e-3]
    if {[dict get $walk failures] != 4} { error "failures: [dict get $walk failures]" }
}
check trim_walk_slow_and_glitch {
    lassign [walk_record {0 1 2 1 0} {100e-6 150e-6 200e-6 250e-6} 3.85e-3 8e-6 1] times values
    set walk [measure::trim_walk $times $values {100e-6 150e-6 200e-6 250e-6} {0 1 2 1 0} 3.85e-3]
    near [dict get $walk settle_max] [expr {8e-6 * log(100)}] 4e-7
    near [dict get $walk lowest] 1.05 1e-9
}
check trim_walk_record_too_short {
    fails { measure::trim_walk {0 1e-6 2e-6} {1 1 1} {3e-6} {0 1} 3.85e-3 } "*ends before*"
}
check trim_walk_codes_and_edges_disagree {
    fails { measure::trim_walk {0 1e-6 2e-6} {1 1 1} {1e-6} {0 1 2} 3.85e-3 } "*one more code*"
}

check statistics_known_answer {
    set result [measure::statistics {4 1 3 2}]
    near [dict get $result mean] 2.5 1e-12
    near [dict get $result sigma] [expr {sqrt(5.0 / 3)}] 1e-12
    near [dict get $result lowest] 1 0
    near [dict get $result highest] 4 0
    set reversed [measure::statistics {2 3 1 4}]
    near [dict get $reversed lowest] 1 0
    near [dict get $reversed highest] 4 0
}
check statistics_one_value {
    fails { measure::statistics {1.2} } "*two or more*"
}
check figure_found {
    near [measure::figure "vref_v = 1.23\nvref_mv = 1231.2\n" vref_mv] 1231.2 1e-9
}
check figure_missing {
    fails { measure::figure "vref_v = 1.23\n" vref_mv } "*no figure*"
}
check figure_garbled {
    fails { measure::figure "vref_mv = 12x1\n" vref_mv } "*not a number*"
}

check summary_figures_known {
    set text "legs tt: leg_a_ua=5.0745, leg_c_minus_a_na=-0.072487, x_c_minus_a_uv=-14.541\nrow line_mv, met\n"
    set figures [measure::summary_figures $text legs tt]
    near [dict get $figures leg_a_ua] 5.0745 1e-9
    near [dict get $figures leg_c_minus_a_na] -0.072487 1e-12
    near [dict get $figures x_c_minus_a_uv] -14.541 1e-9
}
check summary_figures_range_takes_first {
    set figures [measure::summary_figures "vref ss_cold: vref_v=1.2212..1.2301, vref_mv=1221.2\n" vref ss_cold]
    near [dict get $figures vref_v] 1.2212 1e-9
}
check summary_figures_other_corner_missing {
    fails { measure::summary_figures "vref tt: vref_v=1.2312\n" vref ff_hot } "*no summary*"
}
check summary_figures_garbled {
    fails { measure::summary_figures "vref tt: vref_v=1.2x12\n" vref tt } "*not a number*"
}

# the stability bench must wire the blocks as the levels do
proc instances {path} {
    set lines {}
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^x\S+ } $line]} {
            lappend lines [regsub -all {\s+} [string trim $line] " "]
        }
    }
    return $lines
}
check stability_bench_matches_levels {
    global root
    set bench [instances [file join $root bench stability.sp]]
    set expected {}
    foreach {file ports} {maeref.spice {} maeref_boosted_mirror.spice {en en_h}} {
        foreach line [instances [file join $root spice $file]] {
            # the level maeref_boosted_mirror is flattened in the bench, and each amplifier drives its probe
            if {[string match "xmirror * maeref_boosted_mirror" $line]} { continue }
            set line [regsub -all { vss } $line " 0 "]
            set line [regsub {^(xerror .*) pgate (vbp vbn en_h maeref_error_amp)$} $line {\1 pgate_drive \2}]
            set line [regsub {^(xboost_core .*) cas_core } $line {\1 cas_core_drive }]
            set line [regsub {^(xboost_output .*) cas_output } $line {\1 cas_output_drive }]
            foreach {port net} $ports {
                set line [regsub -all " $port " $line " $net "]
            }
            lappend expected $line
        }
    }
    foreach line $expected {
        if {[lsearch -exact $bench $line] < 0} { error "not in the stability bench: $line" }
    }
}

# inputs that must fail
check read_missing_file {
    fails { measure::read_table /nonexistent/table.dat } "*cannot read*"
}
proc read_fails {name text pattern} {
    check $name [list apply {{text pattern} {
        set path [file join $::work table.dat]
        write_file $path $text
        fails { measure::read_table $path } $pattern
    }} $text $pattern]
}
read_fails read_garbled_number "temp vref\n-40 1.2301\n-39 1.23x1\n" "*not a number*"
read_fails read_short_row "temp vref\n-40 1.2301\n-39\n" "*fields*"
read_fails read_header_only "temp vref\n" "*no data rows*"
check missing_column {
    global work
    write_file [file join $work one.dat] "temp vref\n-40 1.2301\n-39 1.2302\n"
    fails { measure::column [measure::read_table [file join $work one.dat]] vdda } "*no column*"
}

# tests of the model's, logic's and flow's scripts, each in its own file
foreach test_file [lsort [glob -nocomplain [file join $root tests test_*.tcl]]] {
    source $test_file
}

file delete -force $work
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
