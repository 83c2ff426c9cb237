# measurement procedures shared by the post scripts
# every procedure raises an error on a missing, empty or garbled input

namespace eval measure {}

proc measure::read_text {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# read a wrdata file written with wr_vecnames and wr_singlescale
# returns a dict: column name -> list of numbers
proc measure::read_table {path} {
    set text [read_text $path]

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "measure: $path has no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $row_number has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $row_number: '$field' is not a number"
            }
            dict lappend table $name $field
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# linear interpolation of y at x on a rising x grid
proc measure::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "measure: interpolation needs two or more points of equal length"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure: $x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]
        set x1 [lindex $xs $i]
        if {$x1 <= $x0} {
            error "measure: x does not rise at point $i"
        }
        if {$x <= $x1} {
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# box method: (max - min) / (V(t_nominal) * temperature span), in ppm/C
proc measure::box_tc {temps volts t_nominal} {
    if {[llength $temps] < 2 || [llength $temps] != [llength $volts]} {
        error "measure: box_tc needs two or more temperatures, one voltage each"
    }
    set high [tcl::mathfunc::max {*}$volts]
    set low [tcl::mathfunc::min {*}$volts]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set nominal [interpolate $temps $volts $t_nominal]
    if {$nominal <= 0} {
        error "measure: nominal voltage $nominal is not positive"
    }
    return [expr {($high - $low) / ($nominal * $span) * 1e6}]
}

# trim search: codes and their VREF at the trim temperature, in any order
# returns a dict with the chosen code, its error, both neighbours' distances, the largest step and the cover
# the codes are sorted by VREF so that steps are taken between adjacent levels
proc measure::trim_search {codes levels target} {
    if {[llength $codes] < 2 || [llength $codes] != [llength $levels]} {
        error "measure: trim_search needs two or more codes, one level each"
    }
    set pairs {}
    foreach code $codes level $levels {
        lappend pairs [list $code $level]
    }
    set pairs [lsort -real -index 1 $pairs]

    set best 0
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        set distance [expr {abs([lindex $pairs $i 1] - $target)}]
        if {$distance < abs([lindex $pairs $best 1] - $target)} {
            set best $i
        }
    }

    set steps {}
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        lappend steps [expr {[lindex $pairs $i 1] - [lindex $pairs [expr {$i - 1}] 1]}]
    }
    set lowest [lindex $pairs 0 1]
    set highest [lindex $pairs end 1]

    set result [dict create \
        code [lindex $pairs $best 0] \
        level [lindex $pairs $best 1] \
        error [expr {abs([lindex $pairs $best 1] - $target)}] \
        step_max [tcl::mathfunc::max {*}$steps] \
        step_min [tcl::mathfunc::min {*}$steps] \
        cover [expr {($highest - $lowest) / 2.0 + ([lindex $steps 0] + [lindex $steps end]) / 4.0}] \
        lowest $lowest highest $highest \
        first_step [lindex $steps 0] last_step [lindex $steps end]]
    if {$best > 0} {
        dict set result below [expr {$target - [lindex $pairs [expr {$best - 1}] 1]}]
    }
    if {$best < [llength $pairs] - 1} {
        dict set result above [expr {[lindex $pairs [expr {$best + 1}] 1] - $target}]
    }
    return $result
}

# both sides of the trim cover, measured from the typical untrimmed level
# a part whose untrimmed VREF lies d below typical is corrected while
#   d <= typical - target + last_step/2 + (highest - untrimmed)
# where untrimmed is this run's code 0000 level, and likewise above
proc measure::cover_sides {search untrimmed typical target} {
    set low_side [expr {$typical - $target + [dict get $search last_step] / 2.0 + [dict get $search highest] - $untrimmed}]
    set high_side [expr {$target - $typical + [dict get $search first_step] / 2.0 + $untrimmed - [dict get $search lowest]}]
    return [list $low_side $high_side]
}

# time after t_start until the signal stays within tolerance (a fraction) of its final value
proc measure::settle_time {times values t_start tolerance} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: settle_time needs two or more samples, one value each"
    }
    if {$t_start > [lindex $times end]} {
        error "measure: the record ends before $t_start"
    }
    set final [lindex $values end]
    set band [expr {abs($final) * $tolerance}]
    set last_outside $t_start
    foreach t $times v $values {
        if {$t >= $t_start && abs($v - $final) > $band} {
            set last_outside $t
        }
    }
    return [expr {$last_outside - $t_start}]
}

# the first time a ramp reaches its final value
proc measure::ramp_end {times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: ramp_end needs two or more samples, one value each"
    }
    set final [lindex $values end]
    foreach t $times v $values {
        if {$v >= $final - 1e-6} {
            return $t
        }
    }
}

# settle_us after t_start, printed only if the final VREF lies in the live window of 1.19 to 1.28 V
proc measure::print_settling {times vref t_start} {
    set final [lindex $vref end]
    puts [format "final vref %.4f V" $final]
    if {$final < 1.19 || $final > 1.28} {
        puts "final vref outside 1.19 to 1.28 V: no settling figure"
        return
    }
    set settle [settle_time $times $vref $t_start 0.01]
    puts [format "settle_us = %.3f" [expr {$settle * 1e6}]]
}

# trim walk: VREF against a schedule of code edges, each code held until the next edge
# offsets are the tap indices of the codes, one more than the edges; a higher tap must give a higher VREF
# a step fails if it goes the wrong way or lies outside half to one and a half nominal steps
# returns a dict: failures, the steps (mV), the longest settling to 1% of a step (s) and the lowest VREF
proc measure::trim_walk {times vref edges offsets nominal} {
    if {[llength $times] < 2 || [llength $times] != [llength $vref]} {
        error "measure: trim_walk needs two or more samples, one value each"
    }
    if {[llength $offsets] != [llength $edges] + 1} {
        error "measure: trim_walk needs one more code than edges"
    }
    if {[lindex $edges end] >= [lindex $times end]} {
        error "measure: the record ends before the last code has been held"
    }
    set ends [concat $edges [list [lindex $times end]]]

    # each code's level, averaged over the last 5 us before it ends
    set levels {}
    foreach segment_end $ends {
        set sum 0.0
        set count 0
        foreach t $times v $vref {
            if {$t > $segment_end - 5e-6 && $t <= $segment_end} {
                set sum [expr {$sum + $v}]
                incr count
            }
        }
        if {$count == 0} {
            error "measure: no sample in the 5 us before $segment_end"
        }
        lappend levels [expr {$sum / $count}]
    }

    set failures 0
    set steps {}
    set settle_max 0.0
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set step [expr {[lindex $levels $k] - [lindex $levels [expr {$k - 1}]]}]
        set expected [expr {[lindex $offsets $k] - [lindex $offsets [expr {$k - 1}]]}]
        lappend steps [expr {$step * 1e3}]
        if {$expected * $step <= 0 || abs($step) < 0.5 * $nominal * abs($expected) || abs($step) > 1.5 * $nominal * abs($expected)} {
            incr failures
        }
        set edge [lindex $edges [expr {$k - 1}]]
        set band [expr {0.01 * abs($step)}]
        set last_outside $edge
        foreach t $times v $vref {
            if {$t >= $edge && $t <= [lindex $ends $k] && abs($v - [lindex $levels $k]) > $band} {
                set last_outside $t
            }
        }
        set settle_max [expr {max($settle_max, $last_outside - $edge)}]
    }

    set lowest Inf
    foreach t $times v $vref {
        if {$t >= [lindex $edges 0] && $v < $lowest} {
            set lowest $v
        }
    }
    return [dict create failures $failures steps $steps settle_max $settle_max lowest $lowest]
}

# a figure printed as "name = number" in a log; raises an error if it is missing or not a number
proc measure::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "measure: no figure $name"
    }
    if {![string is double -strict $value]} {
        error "measure: figure $name is '$value', not a number"
    }
    return $value
}

# mean, sample standard deviation, lowest and highest of two or more values
proc measure::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "measure: statistics need two or more values"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        lowest [tcl::mathfunc::min {*}$values] highest [tcl::mathfunc::max {*}$values] count $count]
}

# the figures of one bench at one corner from the summary line of signoff sim,
# "BENCH CORNER: name=value, name=low..high"; a range gives its first value
proc measure::summary_figures {text bench corner} {
    if {![regexp -line "^$bench $corner: (.*)\$" $text -> line]} {
        error "measure: no summary of $bench at $corner"
    }
    set figures [dict create]
    foreach item [split $line ,] {
        if {![regexp {^\s*(\w+)=([^.]*\.?[^.]*?)(\.\..*)?\s*$} $item -> name value]} {
            error "measure: garbled figure '$item' in the summary of $bench at $corner"
        }
        if {![string is double -strict $value]} {
            error "measure: figure $name of $bench at $corner is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# phase margin from loop gain T (negative feedback has T(0) > 0), given as real and imaginary parts
# returns the worst margin over every unity crossing and the frequency of that crossing
proc measure::phase_margin {freqs reals imags} {
    set count [llength $freqs]
    if {$count < 2 || $count != [llength $reals] || $count != [llength $imags]} {
        error "measure: phase_margin needs two or more points, one real and one imaginary part each"
    }
    set pi [expr {acos(-1)}]
    set magnitudes {}
    set phases {}
    set previous 0.0
    set unwrap 0.0
    foreach re $reals im $imags {
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {[llength $phases] > 0} {
            while {$phase + $unwrap - $previous > 180.0} { set unwrap [expr {$unwrap - 360.0}] }
            while {$phase + $unwrap - $previous < -180.0} { set unwrap [expr {$unwrap + 360.0}] }
        }
        set previous [expr {$phase + $unwrap}]
        lappend phases $previous
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "measure: the loop gain is below one at the lowest frequency"
    }
    if {[lindex $reals 0] <= 0.0} {
        error "measure: the loop gain is not positive at the lowest frequency, so the loop is not negative feedback"
    }

    set worst {}
    for {set i 1} {$i < $count} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {($m0 - 1.0) * ($m1 - 1.0) <= 0.0 && $m0 != $m1} {
            set f0 [lindex $freqs [expr {$i - 1}]]
            set f1 [lindex $freqs $i]
            set share [expr {(log($m0)) / (log($m0) - log($m1))}]
            set frequency [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$i - 1}]]
            set p1 [lindex $phases $i]
            set margin [expr {180.0 + $p0 + $share * ($p1 - $p0)}]
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $frequency]
            }
        }
    }
    if {$worst eq ""} {
        error "measure: the loop gain never crosses one"
    }
    return $worst
}

# complex numbers as {re im}
proc measure::cmul {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc measure::cdiv {x y} {
    lassign $x a b
    lassign $y c d
    set norm [expr {$c * $c + $d * $d}]
    if {$norm == 0.0} {
        error "measure: division by a complex zero"
    }
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

# loop gain by Tian's method from the two injections at one probe
# the probe is "vprobe load driver dc 0 ac vac" and "iprobe 0 driver dc 0 ac iac"
# driver and load are the node voltages of the voltage run, probe_current is i(vprobe) of the current run
proc measure::tian {driver load probe_current} {
    set voltage_gain [cdiv [list [expr {-[lindex $driver 0]}] [expr {-[lindex $driver 1]}]] $load]
    lassign $probe_current re im
    set current_gain [cdiv [list [expr {1.0 + $re}] $im] [list [expr {-$re}] [expr {-$im}]]]
    set numerator [cmul $voltage_gain $current_gain]
    lset numerator 0 [expr {[lindex $numerator 0] - 1.0}]
    set denominator [list [expr {[lindex $voltage_gain 0] + [lindex $current_gain 0] + 2.0}] \
        [expr {[lindex $voltage_gain 1] + [lindex $current_gain 1]}]]
    return [cdiv $numerator $denominator]
}

# loop gain spectra of one probe from the two runs' tables
# columns: NAME_dre NAME_dim NAME_lre NAME_lim in the voltage run, NAME_ire NAME_iim in the current run
proc measure::tian_spectrum {voltage_run current_run name} {
    set freqs [column $voltage_run frequency]
    if {$freqs ne [column $current_run frequency]} {
        error "measure: the two runs of $name have different frequencies"
    }
    set reals {}
    set imags {}
    foreach dre [column $voltage_run ${name}_dre] dim [column $voltage_run ${name}_dim] \
            lre [column $voltage_run ${name}_lre] lim [column $voltage_run ${name}_lim] \
            ire [column $current_run ${name}_ire] iim [column $current_run ${name}_iim] {
        lassign [tian [list $dre $dim] [list $lre $lim] [list $ire $iim]] re im
        lappend reals $re
        lappend imags $im
    }
    return [list $freqs $reals $imags]
}

# flattest curve between adjacent taps: tap curves in tap order, each a list of voltages over temps
# the string is linear in R_below, so a curve between taps k and k + 1 is their weighted mean
# returns the fractional tap, its VREF at t_nominal and its box TC
proc measure::flattest {temps curves t_nominal {divisions 64}} {
    if {[llength $curves] < 2} {
        error "measure: flattest needs two or more tap curves"
    }
    set best {}
    for {set k 0} {$k < [llength $curves] - 1} {incr k} {
        set lower [lindex $curves $k]
        set upper [lindex $curves [expr {$k + 1}]]
        for {set d 0} {$d <= $divisions} {incr d} {
            set share [expr {double($d) / $divisions}]
            set volts {}
            foreach a $lower b $upper {
                lappend volts [expr {$a + $share * ($b - $a)}]
            }
            set tc [box_tc $temps $volts $t_nominal]
            if {$best eq "" || $tc < [lindex $best 2]} {
                set best [list [expr {$k + $share}] [interpolate $temps $volts $t_nominal] $tc]
            }
        }
    }
    return $best
}

# integrated output noise by device from "print all" of ngspice's noise2 plot with sqrnoise set
# returns a dict: device -> signed power in V^2, and the simulator's own total under "total"
# a name is a device unless it is another listed name with a noise-kind suffix after "_" or "."
# (bsim4 devices use dots, bipolars and resistors underscores)
proc measure::noise_totals {path} {
    set text [read_text $path]

    set powers [dict create]
    set total {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "measure: $path: cannot read '$line'"
        }
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[regexp {^onoise_total[._](.+)$} $name -> device]} {
            dict set powers $device $value
        }
    }
    if {$total eq "" || [dict size $powers] == 0} {
        error "measure: $path has no onoise_total or no device"
    }

    set devices [dict create total $total]
    dict for {name value} $powers {
        set cut [expr {max([string last _ $name], [string last . $name])}]
        set parent [string range $name 0 [expr {$cut - 1}]]
        if {$parent eq "" || ![dict exists $powers $parent]} {
            dict set devices $name $value
        }
    }
    return $devices
}

# a reStructuredText list-table of a header row and data rows, on standard output
proc measure::rst_table {header rows} {
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    foreach row [concat [list $header] $rows] {
        set marker "*"
        foreach cell $row {
            puts "   $marker - $cell"
            set marker " "
        }
    }
    puts ""
}
