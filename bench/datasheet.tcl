#!/usr/bin/env tclsh
# draws the datasheet's plots into doc/ and lists their figures in build/datasheet/figures.txt
# tclsh bench/datasheet.tcl [draw]: with draw, from the runs already in build/signoff/datasheet.sim.*
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval datasheet {
    variable corners {tt ss_cold ff_hot}
    variable ramps {10u 1m}
    variable config bench/datasheet.toml
    variable benches {tc startup psrr_curve noise_density supply_ramp disabled}
}

# lowest supply from which vref stays within tolerance (a fraction) of its last value
# the band's edge is interpolated between the last sample outside it and the next
proc datasheet::entry_supply {supply vref tolerance} {
    set count [llength $supply]
    if {$count < 2 || $count != [llength $vref]} {
        error "datasheet: entry_supply needs two or more samples, one value each"
    }
    set final [lindex $vref end]
    set band [expr {abs($final) * $tolerance}]
    set outside -1
    for {set k 0} {$k < $count} {incr k} {
        if {abs([lindex $vref $k] - $final) > $band} {
            set outside $k
        }
    }
    if {$outside < 0} {
        return [lindex $supply 0]
    }
    set v0 [lindex $vref $outside]
    set v1 [lindex $vref [expr {$outside + 1}]]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    set share [expr {($edge - $v0) / ($v1 - $v0)}]
    set s0 [lindex $supply $outside]
    set s1 [lindex $supply [expr {$outside + 1}]]
    return [expr {$s0 + $share * ($s1 - $s0)}]
}

# the lowest or highest of a dict of corner -> value, as {corner value}
proc datasheet::worst {values sense} {
    if {$sense ni {lowest highest}} {
        error "datasheet: worst takes lowest or highest, not $sense"
    }
    if {[dict size $values] == 0} {
        error "datasheet: worst of no values"
    }
    set best {}
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "datasheet: $corner has '$value', not a number"
        }
        if {$best eq "" || ($sense eq "lowest" ? $value < [lindex $best 1] : $value > [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    return $best
}

# bins on multiples of width, from the lowest value's bin to the highest's, empty ones included
# returns {low count low count ...}; a value on an edge counts in the bin above it
proc datasheet::histogram {values width} {
    if {[llength $values] == 0} {
        error "datasheet: histogram of no values"
    }
    if {![string is double -strict $width] || $width <= 0} {
        error "datasheet: histogram width '$width' is not positive"
    }
    set bins [dict create]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "datasheet: histogram value '$value' is not a number"
        }
        # the tolerance keeps a value on an edge out of the bin below, which rounding would put it in
        set index [expr {int(floor($value / $width + 1e-9))}]
        dict incr bins $index
    }
    set indices [lsort -integer [dict keys $bins]]
    set result {}
    for {set index [lindex $indices 0]} {$index <= [lindex $indices end]} {incr index} {
        lappend result [expr {$index * $width}] [expr {[dict exists $bins $index] ? [dict get $bins $index] : 0}]
    }
    return $result
}

# one figure from every folder tt_sample_N under folder, as {values failed}
# a sample whose log or figure is missing is listed in failed, a garbled figure is an error
proc datasheet::sample_figures {folder log name} {
    set folders [glob -nocomplain -type d [file join $folder tt_sample_*]]
    if {[llength $folders] == 0} {
        error "datasheet: no sample folders in $folder (make mismatch writes them)"
    }
    set values {}
    set failed {}
    foreach path [lsort -dictionary $folders] {
        set file [file join $path $log]
        if {![file readable $file]} {
            lappend failed [file tail $path]
            continue
        }
        set text [measure::read_text $file]
        if {![regexp -line "^$name = (\\S+)\$" $text]} {
            lappend failed [file tail $path]
            continue
        }
        lappend values [measure::figure $text $name]
    }
    if {[llength $values] == 0} {
        error "datasheet: no sample in $folder printed $name"
    }
    return [list $values $failed]
}

# the trimmed curve of one tc run: the chosen code's tap over temperature, moved to the level
# that the post script read through the mux at 27 C, as tc_post.tcl does
proc datasheet::trimmed_curve {folder} {
    set text [measure::read_text [file join $folder post.log]]
    if {![regexp -line {chosen code ([01]{4}) \(tap (\d+)\) at ([-+0-9.eE]+) V} $text -> code tap level]} {
        error "datasheet: no chosen code in [file join $folder post.log]"
    }
    if {$tap != ([scan $code %b] ^ 8)} {
        error "datasheet: code $code is printed with tap $tap, not [expr {[scan $code %b] ^ 8}]"
    }
    set sweep [measure::read_table [file join $folder tc_sweep.dat]]
    set temps [measure::column $sweep temp-sweep]
    set tap_curve [measure::column $sweep v(xdut.tap$tap)]
    set shift [expr {$level - [measure::interpolate $temps $tap_curve 27]}]
    return [dict create code $code tap $tap level $level temps $temps \
        volts [lmap volts $tap_curve {expr {$volts + $shift}}] tc_ppm [measure::figure $text tc_ppm]]
}

# noise in V rms from a density in V/sqrt(Hz), by trapezoids of S(f) f over ln f,
# which is exact for 1/f noise
proc datasheet::integrated_noise {freqs densities} {
    set count [llength $freqs]
    if {$count < 2 || $count != [llength $densities]} {
        error "datasheet: integrated_noise needs two or more frequencies, one density each"
    }
    set power 0.0
    for {set k 1} {$k < $count} {incr k} {
        set f0 [lindex $freqs [expr {$k - 1}]]
        set f1 [lindex $freqs $k]
        if {$f0 <= 0 || $f1 <= $f0} {
            error "datasheet: frequencies must be positive and rise, not $f0 then $f1"
        }
        set d0 [lindex $densities [expr {$k - 1}]]
        set d1 [lindex $densities $k]
        set power [expr {$power + ($d0 * $d0 * $f0 + $d1 * $d1 * $f1) / 2.0 * log($f1 / $f0)}]
    }
    return [expr {sqrt($power)}]
}

# columns of a table as rows of text for gnuplot, each column scaled
proc datasheet::write_columns {path table names scales} {
    set columns [lmap name $names {measure::column $table $name}]
    set handle [open $path w]
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        set fields {}
        foreach column $columns scale $scales {
            lappend fields [format %.8g [expr {[lindex $column $row] * $scale}]]
        }
        puts $handle [join $fields " "]
    }
    close $handle
}

proc datasheet::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# runs and plots

proc datasheet::command {bench} {
    variable config
    variable corners
    return "signoff sim -j 2 $config $bench --corner [join $corners ,]"
}

proc datasheet::simulate {bench} {
    set log [file join build datasheet $bench.log]
    puts "datasheet: [command $bench]"
    if {[catch {exec {*}[command $bench] > $log 2>@1}]} {
        error "datasheet: [command $bench] failed, see $log"
    }
}

proc datasheet::run_folder {bench corner} {
    set folder [file join build signoff datasheet.sim.$bench spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "datasheet: no run in $folder (run without draw first)"
    }
    return $folder
}

proc datasheet::plot {name title body} {
    set script [file join build datasheet $name.gp]
    set head [list \
        "set terminal pngcairo size 640,400 font 'sans,9'" \
        "set output 'doc/datasheet_$name.png'" \
        "set title \"[string map [list \" \\\" \n \\n] $title]\" noenhanced" \
        "set grid" \
        "set key bottom right" \
        "set style line 1 linecolor rgb '#1f5fa8' linewidth 1.5" \
        "set style line 2 linecolor rgb '#2c8c3c' linewidth 1.5" \
        "set style line 3 linecolor rgb '#c0392b' linewidth 1.5"]
    write_text $script [join [concat $head [list $body]] \n]\n
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "datasheet: gnuplot failed on $script: $message"
    }
}

# one plotted line for each corner, from build/datasheet/PREFIX_CORNER.dat
proc datasheet::corner_lines {prefix using {axes x1y1} {dash solid} {titled 1}} {
    variable corners
    set lines {}
    set style 0
    foreach corner $corners {
        incr style
        set title [expr {$titled ? "title '$corner' noenhanced" : "notitle"}]
        lappend lines "'build/datasheet/${prefix}_$corner.dat' using $using axes $axes with lines linestyle $style dashtype $dash $title"
    }
    return [join $lines ", \\\n    "]
}

proc datasheet::ramp_text {ramp} {
    return [string map {u " us" m " ms"} $ramp]
}

proc datasheet::main {argv} {
    variable corners
    variable ramps
    variable benches
    if {$argv ni {{} draw}} {
        error "usage: tclsh bench/datasheet.tcl \[draw\]"
    }
    file mkdir build/datasheet
    set figures {}

    # mismatch samples first, so that a missing run stops before any simulation
    lassign [sample_figures build/signoff/mismatch.sim.vref/spec/vref run.log vref_mv] vref_samples vref_failed
    lassign [sample_figures build/signoff/mismatch.sim.tc/spec/tc post.log tc_ppm] tc_samples tc_failed
    set mismatch_date [clock format [file mtime build/signoff/mismatch.sim.vref/spec/vref] -format %Y-%m-%d]

    if {$argv ne "draw"} {
        foreach bench $benches {
            simulate $bench
        }
    }

    # temperature after trim
    foreach corner $corners {
        set curve [trimmed_curve [run_folder tc $corner]]
        set path build/datasheet/tc_$corner.dat
        write_text $path [join [lmap temp [dict get $curve temps] volts [dict get $curve volts] {format "%g %.7f" $temp $volts}] \n]\n
        dict set code $corner [dict get $curve code]
        dict set tc $corner [dict get $curve tc_ppm]
        dict set low $corner [tcl::mathfunc::min {*}[dict get $curve volts]]
        dict set high $corner [tcl::mathfunc::max {*}[dict get $curve volts]]
        dict set level $corner [dict get $curve level]
    }
    lappend figures [list "chosen trim code" "" $code ""]
    lappend figures [list "VREF after trim at 27 C" V $level ""]
    lappend figures [list "VREF after trim, lowest from -40 to 125 C" V $low [worst $low lowest]]
    lappend figures [list "VREF after trim, highest from -40 to 125 C" V $high [worst $high highest]]
    lappend figures [list "TC after trim, box method" ppm/C $tc [worst $tc highest]]
    plot tc "VREF after trim, -40 to 125 C\n[command tc]" [join [list \
        "set xlabel 'temperature (C)'" "set ylabel 'VREF (V)'" "set format y '%.4f'" "set xrange \[-40:125\]" "set key bottom center" \
        "plot [corner_lines tc 1:2]"] \n]

    # supply ramp and disabled output
    foreach corner $corners {
        set folder [run_folder supply_ramp $corner]
        set table [measure::read_table [file join $folder supply_ramp.dat]]
        set vref [measure::column $table v(vref)]
        set final [lindex $vref end]
        if {$final < 1.19 || $final > 1.28} {
            error "datasheet: supply ramp at $corner ends at $final V, outside 1.19 to 1.28 V"
        }
        write_columns build/datasheet/supply_$corner.dat $table {v(vdda) v(vref)} {1 1}
        dict set entry $corner [entry_supply [measure::column $table v(vdda)] $vref 0.01]
        dict set final_vref $corner $final
        set text [measure::read_text [file join $folder run.log]]
        dict set disabled $corner [measure::figure $text vref_disabled_uv]
        dict set idda_disabled $corner [measure::figure $text idda_disabled_na]
        dict set iccd_disabled $corner [measure::figure $text iccd_disabled_na]
    }
    lappend figures [list "VREF at 3.6 V, end of the 2 ms ramp" V $final_vref ""]
    lappend figures [list "lowest vdda with VREF within 1% of its final value, 2 ms ramp" V $entry [worst $entry highest]]
    lappend figures [list "VREF with en low, at the corner's supply" uV $disabled [worst $disabled highest]]
    lappend figures [list "vdda current with en low, at the corner's supply" nA $idda_disabled [worst $idda_disabled highest]]
    lappend figures [list "vccd current with en low" nA $iccd_disabled [worst $iccd_disabled highest]]

    # where the disabled current flows
    foreach corner $corners {
        set text [measure::read_text [file join [run_folder disabled $corner] run.log]]
        foreach name {idd_off_ua detect_ua shifters_ua rest_ua} {
            dict set disabled_split $name $corner [measure::figure $text $name]
        }
    }
    lappend figures [list "supply current with en low, settled" uA [dict get $disabled_split idd_off_ua] [worst [dict get $disabled_split idd_off_ua] highest]]
    lappend figures [list "of which the vccd detector, alone" uA [dict get $disabled_split detect_ua] ""]
    lappend figures [list "of which the five level shifters, one alone times five" uA [dict get $disabled_split shifters_ua] ""]
    lappend figures [list "of which the rest" uA [dict get $disabled_split rest_ua] ""]
    set marks {}
    set style 0
    foreach corner $corners {
        incr style
        lappend marks "set arrow from [dict get $entry $corner], graph 0 to [dict get $entry $corner], graph 1 nohead linestyle $style dashtype 2"
    }
    plot supply "VREF against vdda, 0 to 3.6 V in 2 ms, en high, dashed where VREF enters 1% of its final value\n[command supply_ramp]" [join [concat [list \
        "set xlabel 'vdda (V)'" "set ylabel 'VREF (V)'" "set xrange \[0:3.6\]" "set xtics 0.5" "set yrange \[0:1.4\]" "set key top left"] $marks [list \
        "plot [corner_lines supply 1:2]"]] \n]

    # psrr
    foreach corner $corners {
        set folder [run_folder psrr_curve $corner]
        write_columns build/datasheet/psrr_$corner.dat [measure::read_table [file join $folder psrr_curve.dat]] {frequency psrr_db} {1 1}
        set text [measure::read_text [file join $folder run.log]]
        foreach name {psrr_100_db psrr_10k_db psrr_1meg_db} {
            dict set psrr $name $corner [measure::figure $text $name]
        }
    }
    foreach name {psrr_100_db psrr_10k_db psrr_1meg_db} frequency {{100 Hz} {10 kHz} {1 MHz}} {
        lappend figures [list "PSRR at $frequency" dB [dict get $psrr $name] [worst [dict get $psrr $name] lowest]]
    }
    plot psrr "PSRR from vdda to VREF\n[command psrr_curve]" [join [list \
        "set logscale x" "set format x '10^{%T}'" "set xlabel 'frequency (Hz)'" "set ylabel 'PSRR (dB)'" "set xrange \[10:1e7\]" \
        "set key top right" "plot [corner_lines psrr 1:2]"] \n]

    # noise
    foreach corner $corners {
        set folder [run_folder noise_density $corner]
        set table [measure::read_table [file join $folder noise_density.dat]]
        write_columns build/datasheet/noise_$corner.dat $table {frequency density_nv} {1 1}
        set text [measure::read_text [file join $folder run.log]]
        dict set noise_10 $corner [measure::figure $text density_10_nv]
        dict set noise_10k $corner [measure::figure $text density_10k_nv]
        dict set noise_total $corner [measure::figure $text noise_uvrms]
        dict set noise_integrated $corner [expr {[integrated_noise [measure::column $table frequency] \
            [lmap density [measure::column $table density_nv] {expr {$density * 1e-9}}]] * 1e6}]
    }
    lappend figures [list "noise density at 10 Hz" nV/rtHz $noise_10 [worst $noise_10 highest]]
    lappend figures [list "noise density at 10 kHz" nV/rtHz $noise_10k [worst $noise_10k highest]]
    lappend figures [list "noise, 10 Hz to 100 kHz, ngspice total" uVrms $noise_total [worst $noise_total highest]]
    lappend figures [list "noise, 10 Hz to 100 kHz, from the density" uVrms $noise_integrated [worst $noise_integrated highest]]
    plot noise "VREF noise density, code 0000\n[command noise_density]" [join [list \
        "set logscale xy" "set format x '10^{%T}'" "set xlabel 'frequency (Hz)'" "set ylabel 'noise (nV/sqrt(Hz))'" \
        "set xrange \[10:1e5\]" "set key top right" "plot [corner_lines noise 1:2]"] \n]

    # start-up at both ramps
    foreach ramp $ramps {
        foreach corner $corners {
            set folder [run_folder startup ${corner}_ramp_$ramp]
            write_columns build/datasheet/startup_${ramp}_$corner.dat [measure::read_table [file join $folder startup.dat]] \
                {time v(vref) v(vdda)} {1e6 1 1}
            dict set settle $ramp $corner [measure::figure [measure::read_text [file join $folder post.log]] settle_us]
        }
        lappend figures [list "start-up after a [ramp_text $ramp] ramp to VREF within 1%" us [dict get $settle $ramp] [worst [dict get $settle $ramp] highest]]
        plot startup_$ramp "start-up, supplies and en ramped from 0 in [ramp_text $ramp], VREF solid and vdda dashed\n[command startup]" [join [list \
            "set xlabel 'time (us)'" "set ylabel 'VREF (V)'" "set y2label 'vdda (V)'" "set ytics nomirror" "set y2tics" \
            "set yrange \[0:1.4\]" "set y2range \[0:4.2\]" "set autoscale xfix" "set format x '%g'" "set key bottom right" \
            "plot [corner_lines startup_$ramp 1:2], \\\n    [corner_lines startup_$ramp 1:3 x1y2 2 0]"] \n]
    }

    # mismatch
    set vref_stats [measure::statistics $vref_samples]
    set tc_stats [measure::statistics $tc_samples]
    write_text build/datasheet/vref_histogram.dat [join [lmap {low count} [histogram $vref_samples 1.0] {format "%g %d" [expr {$low + 0.5}] $count}] \n]\n
    write_text build/datasheet/tc_histogram.dat [join [lmap {low count} [histogram $tc_samples 2.0] {format "%g %d" [expr {$low + 1.0}] $count}] \n]\n
    set vref_note "[dict get $vref_stats count] samples at tt: mean [format %.2f [dict get $vref_stats mean]] mV, sigma [format %.2f [dict get $vref_stats sigma]] mV"
    set tc_note "[dict get $tc_stats count] samples at tt: mean [format %.2f [dict get $tc_stats mean]] ppm/C, sigma [format %.2f [dict get $tc_stats sigma]] ppm/C"
    plot vref_histogram "untrimmed VREF, code 0000, $vref_note\nmake mismatch, run of $mismatch_date (bench/mismatch.toml vref --samples 300)" [join [list \
        "set xlabel 'VREF (mV)'" "set ylabel 'samples'" "set style fill solid 0.6 border -1" "set boxwidth 1.0" "set yrange \[0:*\]" \
        "plot 'build/datasheet/vref_histogram.dat' using 1:2 with boxes linestyle 1 notitle"] \n]
    plot tc_histogram "TC after trim, box method, $tc_note\nmake mismatch, run of $mismatch_date (bench/mismatch.toml tc --samples 30)" [join [list \
        "set xlabel 'TC (ppm/C)'" "set ylabel 'samples'" "set style fill solid 0.6 border -1" "set boxwidth 2.0" "set yrange \[0:*\]" \
        "plot 'build/datasheet/tc_histogram.dat' using 1:2 with boxes linestyle 1 notitle"] \n]

    # figures
    set lines [list "maeref datasheet figures, written by make datasheet on [clock format [clock seconds] -format %Y-%m-%d]" "" "runs:"]
    foreach bench $benches {
        lappend lines "  [command $bench]"
    }
    lappend lines "  make mismatch, run of $mismatch_date (build/signoff/mismatch.sim.vref and mismatch.sim.tc)" ""
    lappend lines [format "%-62s %-8s %10s %10s %10s   %s" figure unit {*}$corners worst]
    foreach row $figures {
        lassign $row name unit values worst
        set cells [lmap corner $corners {
            set value [dict get $values $corner]
            if {$unit eq ""} { set value } else { format %.5g $value }
        }]
        set worst_text [expr {$worst eq "" ? "" : "[format %.5g [lindex $worst 1]] at [lindex $worst 0]"}]
        lappend lines [format "%-62s %-8s %10s %10s %10s   %s" $name $unit {*}$cells $worst_text]
    }
    lappend lines ""
    foreach {label stats unit failed} [list "untrimmed VREF, code 0000" $vref_stats mV $vref_failed "TC after trim" $tc_stats ppm/C $tc_failed] {
        lappend lines [format "%s at tt, %d samples: mean %.3f %s, sigma %.3f %s, %.3f to %.3f %s, %d samples gave no figure%s" \
            $label [dict get $stats count] [dict get $stats mean] $unit [dict get $stats sigma] $unit \
            [dict get $stats lowest] [dict get $stats highest] $unit [llength $failed] \
            [expr {[llength $failed] ? " ([join $failed {, }])" : ""}]]
    }
    write_text build/datasheet/figures.txt [join $lines \n]\n
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
