#!/usr/bin/env tclsh
# Each block's share of the spread of the flattest-curve voltage under mismatch, from paired samples:
#   tclsh bench/mismatch_share.tcl run OUT_FOLDER SAMPLES JOBS
#   tclsh bench/mismatch_share.tcl records OUT_FOLDER COMMAND_TEXT > doc/mismatch_share.rst
# A variant is a copy of the project in which one block's kit devices carry mult=1e12. The kit's models
# use mult only to divide their mismatch draws, so that block draws the same random numbers and applies
# none of them, and every other device keeps its draw of the same seed.
source [file join [file dirname [info script]] measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

set variants {
    all {}
    error_amp {maeref_error_amp}
    mirror {maeref_mirror}
    boost_amp {maeref_boost_amp}
    pnp_array {maeref_pnp_array}
    resistors {maeref_resistors}
    bias {maeref_bias}
    control {maeref_startup maeref_trim_mux maeref_level_shifter maeref_vccd_detect}
}

proc quieten {path} {
    set text [measure::read_text $path]
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^x\S*\s.*\ssky130_fd_pr__\S+} $line]} {
            append line " mult=1e12"
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "mismatch_share: no kit device in $path"
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

proc run_variants {out samples jobs} {
    global root variants
    file mkdir $out
    foreach {name cells} $variants {
        set copy [file join $out $name]
        file delete -force $copy
        file mkdir $copy
        foreach item {spice bench signoff tests model rtl flow layout Makefile} {
            file copy [file join $root $item] $copy
        }
        foreach cell $cells {
            quieten [file join $copy spice $cell.spice]
        }
        puts "mismatch_share: $name"
        set status [catch {
            exec sh -c "cd '$copy' && signoff sim signoff/maeref.toml tc --corner tt --schematic --samples $samples -j $jobs --out share > share.log 2>&1"
        } message]
        if {$status} {
            puts "mismatch_share: $name failed: see [file join $copy share.log]"
        }
    }
}

# seed -> {flattest volts, loop offset uV} of every sample that printed both
proc sample_figures {folder} {
    set paths [glob -nocomplain -type d [file join $folder share spec tc tt_sample_*]]
    if {[llength $paths] == 0} {
        error "mismatch_share: no sample folders in $folder"
    }
    set figures [dict create]
    set failed {}
    foreach path $paths {
        regexp {_sample_(\d+)$} $path -> seed
        if {[catch {
            set text [measure::read_text [file join $path post.log]]
            if {![regexp -line {flattest curve at tap [-+0-9.eE]+, ([-+0-9.eE]+) V at 27 C} $text -> flattest]} {
                error "no flattest curve"
            }
            set offset [measure::figure $text loop_offset_uv]
            dict set figures $seed [list $flattest $offset]
        } message]} {
            lappend failed "$seed ($message)"
        }
    }
    return [list $figures $failed]
}

proc covariance {xs ys} {
    set count [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($x - $x_mean) * ($y - $y_mean)}]
    }
    return [expr {$sum / ($count - 1)}]
}

proc records {out command_text} {
    global variants
    set per_variant [dict create]
    set failed {}
    foreach {name cells} $variants {
        lassign [sample_figures [file join $out $name]] figures variant_failed
        dict set per_variant $name $figures
        foreach item $variant_failed {
            lappend failed "$name, sample $item"
        }
    }

    # only seeds that every variant printed can be paired
    set seeds [lsort -integer [dict keys [dict get $per_variant all]]]
    foreach {name cells} $variants {
        set seeds [lmap seed $seeds {expr {[dict exists $per_variant $name $seed] ? $seed : [continue]}}]
    }
    if {[llength $seeds] < 2} {
        error "mismatch_share: fewer than two samples printed in every variant"
    }

    set flat_all [lmap seed $seeds {expr {[lindex [dict get $per_variant all $seed] 0] * 1e3}}]
    set offsets [lmap seed $seeds {expr {[lindex [dict get $per_variant all $seed] 1] * 1e-3}}]
    set total [dict get [measure::statistics $flat_all] sigma]
    set total_variance [expr {$total ** 2}]

    set rows {}
    set share_sum 0.0
    foreach {name cells} $variants {
        if {$name eq "all"} {
            continue
        }
        set deltas {}
        foreach seed $seeds value $flat_all {
            lappend deltas [expr {$value - [lindex [dict get $per_variant $name $seed] 0] * 1e3}]
        }
        set sigma [dict get [measure::statistics $deltas] sigma]
        set share [expr {$sigma ** 2 / $total_variance}]
        set share_sum [expr {$share_sum + $share}]
        lappend rows [list $name [join $cells ", "] [format %.3f $sigma] [format %.1f [expr {100 * $share}]]]
    }
    lappend rows [list "sum" "" "" [format %.1f [expr {100 * $share_sum}]]]

    set offset_sigma [dict get [measure::statistics $offsets] sigma]
    set slope [expr {[covariance $offsets $flat_all] / $offset_sigma ** 2}]
    set correlation [expr {[covariance $offsets $flat_all] / ($offset_sigma * $total)}]
    set residuals [lmap value $flat_all offset $offsets {expr {$value - $slope * $offset}}]
    set residual [dict get [measure::statistics $residuals] sigma]

    puts "Mismatch share records"
    puts "======================"
    puts ""
    puts "Generated by bench/mismatch_share.tcl from the runs of ``$command_text``: the tc bench at tt on the schematics, with the sign-off's fixed seeds, once as built and once for each block with that block's mismatch switched off. Do not edit."
    puts ""
    puts "Flattest-curve voltage"
    puts "----------------------"
    puts ""
    puts "Each block's part of a sample's flattest-curve voltage at 27 C is the difference between the sample as built and the same seed with that block's mismatch off. Its sigma over [llength $seeds] samples, and its share of the variance as built ([format %.3f $total] mV sigma), are:"
    puts ""
    measure::rst_table {block leaves "sigma at VREF (mV)" "share of the variance (%)"} $rows
    puts "Shares that add to about 100% show that the parts add linearly."
    puts ""
    puts "Loop offset"
    puts "-----------"
    puts ""
    puts "V(leg_b) - V(leg_a) at 27 C as built has a sigma of [format %.3f $offset_sigma] mV. Against it, the flattest-curve voltage has a slope of [format %.2f $slope] and a correlation of [format %.3f $correlation], and what the offset does not explain has a sigma of [format %.3f $residual] mV."
    puts ""
    if {[llength $failed]} {
        puts "Samples that printed no figure, left out of every pairing:"
        puts ""
        foreach item $failed {
            puts "- $item"
        }
        puts ""
    }
    set seed_rows {}
    foreach seed $seeds value $flat_all offset $offsets {
        lappend seed_rows [list $seed [format %.1f [expr {$offset * 1e3}]] [format %.5f [expr {$value / 1e3}]]]
    }
    puts "Each sample as built:"
    puts ""
    measure::rst_table {seed "loop offset (uV)" "flattest curve at 27 C (V)"} $seed_rows
}

set usage "usage: mismatch_share.tcl run OUT_FOLDER SAMPLES JOBS | records OUT_FOLDER COMMAND_TEXT"
switch -- [lindex $argv 0] {
    run {
        if {[llength $argv] != 4} {
            puts stderr $usage
            exit 2
        }
        run_variants {*}[lrange $argv 1 end]
    }
    records {
        if {[llength $argv] != 3} {
            puts stderr $usage
            exit 2
        }
        records {*}[lrange $argv 1 end]
    }
    default {
        puts stderr $usage
        exit 2
    }
}
