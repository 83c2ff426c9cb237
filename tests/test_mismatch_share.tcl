# tests of bench/mismatch_share.tcl's records on sample folders written here; sourced by tests/run_tests.tcl

# parts of each seed's flattest voltage in mV: the error amplifier's and the mirror's, every other block none
set share_error_amp {2.0 -2.0 1.0 -1.0}
set share_mirror {0.5 0.5 -0.5 -0.5}

proc share_sample {folder seed flattest offset} {
    set path [file join $folder share spec tc tt_sample_$seed]
    file mkdir $path
    write_file [file join $path post.log] [join [list \
        "tc_ppm = 22.0" \
        [format "flattest curve at tap 7.562, %.6f V at 27 C, 20.00 ppm/C" $flattest] \
        [format "loop_offset_uv = %.3f" $offset]] \n]\n
}

# the loop offset is -100 uV for each mV that the error amplifier puts on the flattest voltage
proc share_folders {base} {
    global share_error_amp share_mirror
    set variants {all error_amp mirror boost_amp pnp_array resistors bias control}
    foreach variant $variants {
        set seed 0
        foreach part_a $share_error_amp part_m $share_mirror {
            incr seed
            set a [expr {$variant eq "error_amp" ? 0.0 : $part_a}]
            set m [expr {$variant eq "mirror" ? 0.0 : $part_m}]
            share_sample [file join $base $variant] $seed [expr {1.22953 + ($a + $m) * 1e-3}] [expr {-100.0 * $a}]
        }
    }
    return $base
}

proc share_run {base} {
    global root
    return [exec tclsh [file join $root bench mismatch_share.tcl] records $base "make mismatch-share"]
}

check share_known_answer {
    set text [share_run [share_folders [file join $work share_a]]]
    set error_amp [records_row $text "Flattest-curve voltage" error_amp]
    if {[lrange $error_amp 2 end] ne {1.826 90.9}} {
        error "error_amp row: $error_amp"
    }
    set mirror [records_row $text "Flattest-curve voltage" mirror]
    if {[lrange $mirror 2 end] ne {0.577 9.1}} {
        error "mirror row: $mirror"
    }
    set bias [records_row $text "Flattest-curve voltage" bias]
    if {[lrange $bias 2 end] ne {0.000 0.0}} {
        error "bias row: $bias"
    }
    if {[lindex [records_row $text "Flattest-curve voltage" sum] 3] ne "100.0"} {
        error "sum of shares"
    }
    # a swapped sign of the offset would give +10
    if {![string match "*a sigma of 0.183 mV. Against it, the flattest-curve voltage has a slope of -10.00 and a correlation of -0.953*" $text]} {
        error "offset line: $text"
    }
    if {![string match "*does not explain has a sigma of 0.577 mV*" $text]} {
        error "residual: $text"
    }
}

check share_unpaired_sample_left_out {
    set base [share_folders [file join $work share_b]]
    file delete [file join $base bias share spec tc tt_sample_2 post.log]
    write_file [file join $base mirror share spec tc tt_sample_3 post.log] "loop_offset_uv = about 100\n"
    set text [share_run $base]
    if {![string match "*- bias, sample 2 *" $text] || ![string match "*- mirror, sample 3 *" $text]} {
        error "failed samples not listed: $text"
    }
    # seeds 1 and 4 are left: error amplifier parts 2 and -1
    set error_amp [records_row $text "Flattest-curve voltage" error_amp]
    if {[lindex $error_amp 2] ne "2.121"} {
        error "error_amp row: $error_amp"
    }
}

check share_missing_variant_fails {
    set base [share_folders [file join $work share_c]]
    file delete -force [file join $base resistors]
    fails { share_run $base } "*no sample folders*"
}

check share_bad_usage_fails {
    global root
    fails { exec tclsh [file join $root bench mismatch_share.tcl] records } "*usage*"
}
