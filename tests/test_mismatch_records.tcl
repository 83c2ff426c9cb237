# tests of bench/mismatch_records.tcl on sample folders written here; sourced by tests/run_tests.tcl

# tc rows are {tc error code untrimmed ?flattest? ?offset?}, at tt unless tc_corners gives each row's corner
proc records_folders {base vref_values tc_rows {tc_corners {}}} {
    set vref_folder [file join $base vref]
    set tc_folder [file join $base tc]
    set seed 0
    foreach value $vref_values {
        incr seed
        file mkdir [file join $vref_folder tt_sample_$seed]
        if {$value ne "none"} {
            write_file [file join $vref_folder tt_sample_$seed run.log] "vref_mv = $value\n"
        }
    }
    set seeds [dict create]
    foreach row $tc_rows corner $tc_corners {
        if {$corner eq ""} {
            set corner tt
        }
        dict incr seeds $corner
        set seed [dict get $seeds $corner]
        lassign $row tc error code untrimmed flattest offset
        if {$flattest eq ""} {
            set flattest 1.22949
        }
        if {$offset eq ""} {
            set offset -150.0
        }
        file mkdir [file join $tc_folder ${corner}_sample_$seed]
        write_file [file join $tc_folder ${corner}_sample_$seed post.log] [join [list \
            "trim target 1.22953 V, chosen code $code (tap 3) at 1.22900 V" \
            "tc_ppm = $tc" "trim_error_mv = $error" \
            "typical untrimmed 1.23119 V, this run's code 0000 $untrimmed V" \
            "flattest curve at tap 7.562, $flattest V at 27 C, 20.00 ppm/C" \
            "loop_offset_uv = $offset"] \n]
    }
    return [list $vref_folder $tc_folder]
}

proc records_run {folders} {
    global root
    return [exec tclsh [file join $root bench mismatch_records.tcl] {*}$folders "make mismatch"]
}

# the cells of the first list-table row after the heading that starts with the given first cell
proc records_row {text heading first} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $heading]
    if {$start < 0} {
        error "no heading $heading"
    }
    set index [lsearch -exact -start $start $lines "   * - $first"]
    if {$index < 0} {
        error "no row $first"
    }
    set cells [list $first]
    foreach line [lrange $lines [expr {$index + 1}] end] {
        if {![regexp {^     - (.*)$} $line -> cell]} {
            break
        }
        lappend cells $cell
    }
    return $cells
}

check records_known_answer {
    # vref 1229, 1231, 1233 mV: mean 1.231 V, sample sigma 2 mV; tc 20 and 30: mean 25, worst 30
    set folders [records_folders [file join $work records_a] {1229 1233 1231} \
        {{30.0 1.5 0011 1.22500} {20.0 -0.5 1101 1.23600}}]
    set text [records_run $folders]
    set vref [records_row $text "Untrimmed VREF, code 0000, at tt" 3]
    if {[lrange $vref 1 end] ne {0 1.23100 2.000 1.22900 1.23300}} {
        error "vref row: $vref"
    }
    set tc [records_row $text "TC after trim" tt]
    if {[lrange $tc 1 end] ne {2 0 25.00 7.07 20.00 30.00 46.21}} {
        error "tc row: $tc"
    }
    # each seed keeps its own code and figures, in seed order
    set first [records_row $text "   * - seed" 1]
    if {$first ne {1 1.22500 1.22949 -150.0 0011 30.00 1.500}} {
        error "seed 1: $first"
    }
    set second [records_row $text "   * - seed" 2]
    if {$second ne {2 1.23600 1.22949 -150.0 1101 20.00 -0.500}} {
        error "seed 2: $second"
    }
}

check records_worst_in_either_order {
    set first [records_run [records_folders [file join $work records_b] {1230 1232} {{38.5 0.1 0100 1.2} {19.6 0.2 0101 1.2}}]]
    set second [records_run [records_folders [file join $work records_c] {1232 1230} {{19.6 0.2 0101 1.2} {38.5 0.1 0100 1.2}}]]
    foreach text [list $first $second] {
        set tc [lrange [records_row $text "TC after trim" tt] 5 6]
        if {$tc ne {19.60 38.50}} {
            error "best and worst: $tc"
        }
    }
}

check records_failed_sample_listed {
    set text [records_run [records_folders [file join $work records_d] {1230 none 1232} {{20 0 0000 1.2} {21 0 0000 1.2}}]]
    if {![string match "*- tt, sample 2: *" $text]} {
        error "the sample with no log is not listed"
    }
    set vref [records_row $text "Untrimmed VREF, code 0000, at tt" 3]
    if {[lindex $vref 1] ne 1} {
        error "failed count: $vref"
    }
}

check records_missing_folder {
    fails { records_run [list [file join $work no_such_vref] [file join $work no_such_tc]] } "*no sample folders*"
}

check records_garbled_figure {
    set folders [records_folders [file join $work records_e] {1230 1232 1231} {{20 0 0000 1.2} {21 0 0000 1.2}}]
    write_file [file join [lindex $folders 0] tt_sample_1 run.log] "vref_mv = about 1230\n"
    set text [records_run $folders]
    if {![string match "*- tt, sample 1: *" $text]} {
        error "a garbled figure passed as a value"
    }
}

check records_three_corners {
    # flattest 1.23053 and 1.23253 V at ss_cold: 1 and 3 mV above VT27, sigma 1.414 mV; offsets 100 and 300 uV
    set folders [records_folders [file join $work records_f] {1229 1231} \
        {{30.0 1.0 0000 1.2 1.22953 -150} {20.0 1.0 0000 1.2 1.22953 -150}
         {40.0 1.0 0001 1.2 1.23053 100} {24.0 1.0 0001 1.2 1.23253 300}
         {22.0 1.0 0010 1.2 1.22853 -50} {26.0 1.0 0010 1.2 1.22853 -50}} \
        {ff_hot ff_hot ss_cold ss_cold tt tt}]
    set text [records_run $folders]
    # corners in the order tt, ss_cold, ff_hot whatever the folders' order
    set order {}
    foreach corner {tt ss_cold ff_hot} {
        lappend order [string first "Samples at $corner" $text]
    }
    if {$order ne [lsort -integer $order] || [lindex $order 0] < 0} {
        error "corner sections out of order: $order"
    }
    set ss [records_row $text "TC after trim" ss_cold]
    if {[lrange $ss 1 end] ne {2 0 32.00 11.31 24.00 40.00 65.94}} {
        error "ss_cold row: $ss"
    }
    set flat [records_row $text "amplifier's offset as the loop holds it, V(leg_b) - V(leg_a) at 27 C:" ss_cold]
    if {[lrange $flat 1 end] ne {2.000 1.414 200.0 141.4}} {
        error "ss_cold flattest row: $flat"
    }
    set flat_tt [records_row $text "amplifier's offset as the loop holds it, V(leg_b) - V(leg_a) at 27 C:" tt]
    if {[lrange $flat_tt 1 2] ne {-1.000 0.000}} {
        error "tt flattest row: $flat_tt"
    }
}

check records_unknown_corner_fails {
    set folders [records_folders [file join $work records_g] {1229 1231} {{20 0 0000 1.2} {21 0 0000 1.2}} {tt nokit}]
    fails { records_run $folders } "*unknown corner*"
}
