# procedures of the model bench: deck assembly, parameter fits and the comparison with the transistors
# every procedure raises an error on a missing, empty or garbled input

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable boltzmann_over_q 8.617333262e-5
    variable kelvin 273.15
    variable t0_c 27.0
    variable ln8 [expr {log(8.0)}]

    # in the order the model reads them
    variable parameter_names {VBE0 VG0 ETA_M DVBE_N DVBE_N_TC VOS VOS_TC RATIO_TAP0 RATIO_STEP
        LINE_SLOPE VDDA_REF VDDA_START STARTUP_NS}
}

proc model::thermal_voltage {celsius} {
    variable boltzmann_over_q
    variable kelvin
    return [expr {$boltzmann_over_q * ($celsius + $kelvin)}]
}

# deck assembly

proc model::subckt_names {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# the shared netlist with $ROOT filled in and every include dropped whose subcircuits the cells file defines,
# as signoff does for its own decks
proc model::expand_netlist {netlist_path cells_path root} {
    set defined [subckt_names [measure::read_text $cells_path]]
    if {[llength $defined] == 0} {
        error "model: $cells_path defines no subcircuit"
    }
    set lines {}
    foreach line [split [measure::read_text $netlist_path] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            set path [string map [list {$ROOT} $root] $path]
            set names [subckt_names [measure::read_text $path]]
            if {[llength $names] == 0} {
                error "model: $path defines no subcircuit"
            }
            set dropped 0
            foreach name $names {
                if {$name in $defined} {
                    incr dropped
                }
            }
            if {$dropped == [llength $names]} {
                continue
            }
            if {$dropped > 0} {
                error "model: $path defines some subcircuits of $cells_path but not all"
            }
            lappend lines ".include $path"
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# a project deck made runnable: title, header and cells, then the deck with the shared netlist expanded in place
proc model::expand_deck {deck_text header_path cells_path root} {
    set lines [split $deck_text \n]
    if {[llength $lines] < 2 || [string trim [lindex $lines 0]] eq ""} {
        error "model: the deck has no title line"
    }
    set netlist_path [file join $root bench maeref_netlist.spice]
    set body {}
    set expanded 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+\$ROOT/bench/maeref_netlist\.spice\s*$} $line]} {
            lappend body [expand_netlist $netlist_path $cells_path $root]
            incr expanded
        } else {
            lappend body [string map [list {$ROOT} $root] $line]
        }
    }
    if {$expanded != 1} {
        error "model: the deck includes bench/maeref_netlist.spice $expanded times, expected once"
    }
    return [join [concat [list [lindex $lines 0] ".include $header_path" ".include $cells_path"] $body] \n]
}

# any ngspice error voids a run; a failed gmin step that the next method recovers is only a warning
proc model::check_log {text name} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|aborted|timestep too small} $line]} {
            error "model: $name: $line"
        }
    }
}

# linear least squares by the normal equations; rows are the basis values at each point
proc model::least_squares {rows values} {
    set count [llength $rows]
    if {$count == 0 || $count != [llength $values]} {
        error "model: least squares needs one value for each row"
    }
    set size [llength [lindex $rows 0]]
    if {$count < $size} {
        error "model: least squares needs at least $size points, got $count"
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j <= $size} {incr j} {
            lappend row 0.0
        }
        lappend matrix $row
    }
    foreach row $rows value $values {
        if {[llength $row] != $size} {
            error "model: least squares rows differ in length"
        }
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + [lindex $row $i] * $value}]
        }
    }

    # gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-300} {
            error "model: least squares basis is singular"
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

proc model::check_curve {temps values name} {
    if {[llength $temps] < 3 || [llength $temps] != [llength $values]} {
        error "model: $name needs three or more points, one value each"
    }
    foreach value [concat $temps $values] {
        if {![string is double -strict $value]} {
            error "model: $name: '$value' is not a number"
        }
    }
}

# VBE(T) = VG0 - (VG0 - VBE0) T/T0 - ETA_M VT ln(T/T0), T0 at 27 C
proc model::fit_vbe {temps volts} {
    variable kelvin
    variable t0_c
    check_curve $temps $volts fit_vbe
    set t0 [expr {$t0_c + $kelvin}]
    set rows {}
    foreach celsius $temps {
        set ratio [expr {($celsius + $kelvin) / $t0}]
        lappend rows [list [expr {1.0 - $ratio}] $ratio [expr {-[thermal_voltage $celsius] * log($ratio)}]]
    }
    lassign [least_squares $rows $volts] vg0 vbe0 eta_m
    set fit [dict create VG0 $vg0 VBE0 $vbe0 ETA_M $eta_m]
    dict set fit residual [residual $temps $volts [list model::vbe_at $fit]]
    return $fit
}

proc model::vbe_at {fit celsius} {
    variable kelvin
    variable t0_c
    set ratio [expr {($celsius + $kelvin) / ($t0_c + $kelvin)}]
    return [expr {[dict get $fit VG0] - ([dict get $fit VG0] - [dict get $fit VBE0]) * $ratio
        - [dict get $fit ETA_M] * [thermal_voltage $celsius] * log($ratio)}]
}

# dVBE(T) = (DVBE_N + DVBE_N_TC (t - 27)) VT ln 8
proc model::fit_dvbe {temps volts} {
    variable ln8
    variable t0_c
    check_curve $temps $volts fit_dvbe
    set rows {}
    set factors {}
    foreach celsius $temps volt $volts {
        lappend rows [list 1.0 [expr {$celsius - $t0_c}]]
        lappend factors [expr {$volt / ([thermal_voltage $celsius] * $ln8)}]
    }
    lassign [least_squares $rows $factors] factor slope
    set fit [dict create DVBE_N $factor DVBE_N_TC $slope]
    dict set fit residual [residual $temps $volts [list model::dvbe_at $fit]]
    return $fit
}

proc model::dvbe_at {fit celsius} {
    variable ln8
    variable t0_c
    return [expr {([dict get $fit DVBE_N] + [dict get $fit DVBE_N_TC] * ($celsius - $t0_c))
        * [thermal_voltage $celsius] * $ln8}]
}

# y = at + slope (x - x0)
proc model::fit_line {xs ys x0} {
    check_curve $xs $ys fit_line
    set rows {}
    foreach x $xs {
        lappend rows [list 1.0 [expr {$x - $x0}]]
    }
    lassign [least_squares $rows $ys] at slope
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $at - $slope * ($x - $x0)))}]
    }
    return [dict create at $at slope $slope residual $worst]
}

proc model::residual {xs ys command} {
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - [{*}$command $x]))}]
    }
    return $worst
}

# leg current that balances the core, per temperature, by the secant through two runs
# the difference V(leg_a) - V(leg_b) - offset falls by about R1 for each ampere
proc model::secant {current_1 differences_1 current_2 differences_2} {
    if {[llength $differences_1] == 0 || [llength $differences_1] != [llength $differences_2]
            || [llength $current_1] != [llength $differences_1] || [llength $current_2] != [llength $differences_1]} {
        error "model: secant needs two runs of equal length"
    }
    set currents {}
    foreach i1 $current_1 d1 $differences_1 i2 $current_2 d2 $differences_2 {
        if {$d1 == $d2} {
            error "model: secant: the two runs give the same difference"
        }
        lappend currents [expr {$i1 + ($i2 - $i1) * $d1 / ($d1 - $d2)}]
    }
    return $currents
}

# the supply below which VREF leaves the band (a fraction of its value at the highest supply) for good,
# from a sweep in any order; linear between the two points about the edge
proc model::start_threshold {supplies volts tolerance} {
    if {[llength $supplies] < 2 || [llength $supplies] != [llength $volts]} {
        error "model: start_threshold needs two or more supplies, one voltage each"
    }
    set pairs {}
    foreach supply $supplies volt $volts {
        lappend pairs [list $supply $volt]
    }
    set pairs [lsort -real -decreasing -index 0 $pairs]
    set top [lindex $pairs 0 1]
    set band [expr {abs($top) * $tolerance}]
    set previous [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        lassign $pair supply volt
        set distance [expr {abs($volt - $top)}]
        if {$distance > $band} {
            lassign $previous upper upper_volt
            set upper_distance [expr {abs($upper_volt - $top)}]
            set share [expr {($band - $upper_distance) / ($distance - $upper_distance)}]
            return [expr {$upper + ($supply - $upper) * $share}]
        }
        set previous $pair
    }
    error "model: VREF stays within the band down to [lindex $pairs end 0] V, so the sweep does not find the threshold"
}

# slope of VREF against vdda from the line bench's sweep, by least squares; the bench prints dvref_mv
# only for a live reference, so a run without it gives no slope
proc model::line_slope {supplies volts log_text} {
    measure::figure $log_text dvref_mv
    return [dict get [fit_line $supplies $volts 0.0] slope]
}

# parameter files
proc model::params_text {params corner command} {
    variable parameter_names
    set lines [list "// generated by $command from the block simulations at $corner, do not edit"]
    foreach name $parameter_names {
        if {![dict exists $params $name]} {
            error "model: parameter $name is missing"
        }
        set value [dict get $params $name]
        if {![string is double -strict $value] || $value != $value} {
            error "model: parameter $name is '$value', not a number"
        }
        lappend lines [format "localparam real %s = %.10g;" $name $value]
    }
    return [join $lines \n]\n
}

proc model::read_params {path} {
    variable parameter_names
    set params [dict create]
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^localparam real (\w+) = (\S+);$} $line -> name value]} {
            dict set params $name $value
        }
    }
    foreach name $parameter_names {
        if {![dict exists $params $name]} {
            error "model: $path has no $name"
        }
    }
    return $params
}

# model testbench output: "vref TEMP CODE VOLTS" lines and "done"; returns a dict "TEMP CODE" -> volts
proc model::read_sweep {text} {
    if {![regexp -line {^done$} $text]} {
        error "model: the model run did not reach its end"
    }
    set levels [dict create]
    foreach line [split $text \n] {
        if {![string match "vref *" $line]} {
            continue
        }
        if {![regexp {^vref (-?\d+) ([01]{4}) (\S+)$} $line -> celsius code volts] || ![string is double -strict $volts]} {
            error "model: garbled model output '$line'"
        }
        dict set levels [list $celsius $code] $volts
    }
    if {[dict size $levels] == 0} {
        error "model: the model run printed no VREF"
    }
    return $levels
}

# model testbench output of the supply sweep: "supply VDDA VOLTS" lines
proc model::read_supply_sweep {text} {
    if {![regexp -line {^done$} $text]} {
        error "model: the model run did not reach its end"
    }
    set points {}
    foreach line [split $text \n] {
        if {![string match "supply *" $line]} {
            continue
        }
        if {![regexp {^supply (\S+) (\S+)$} $line -> supply volts]
                || ![string is double -strict $supply] || ![string is double -strict $volts]} {
            error "model: garbled model output '$line'"
        }
        lappend points [list $supply $volts]
    }
    if {[llength $points] == 0} {
        error "model: the model run printed no supply point"
    }
    return $points
}

# the largest |a - b| over the given keys; both dicts must hold every key
# returns the difference and the key where it lies
proc model::worst_difference {first second keys} {
    if {[llength $keys] == 0} {
        error "model: worst_difference needs one or more keys"
    }
    set worst -1.0
    set where {}
    foreach key $keys {
        foreach table [list $first $second] {
            if {![dict exists $table $key]} {
                error "model: no value at $key"
            }
        }
        set difference [expr {abs([dict get $first $key] - [dict get $second $key])}]
        if {$difference > $worst} {
            set worst $difference
            set where $key
        }
    }
    return [list $worst $where]
}

# the code whose VREF at 27 C lies nearest the trim target
proc model::chosen_code {levels target} {
    set codes {}
    set volts {}
    for {set code 0} {$code < 16} {incr code} {
        set name [format %04b $code]
        if {![dict exists $levels [list 27 $name]]} {
            error "model: no VREF of code $name at 27 C"
        }
        lappend codes $name
        lappend volts [dict get $levels [list 27 $name]]
    }
    return [dict get [measure::trim_search $codes $volts $target] code]
}

# a transistor sweep written with wr_vecnames over temperature, as a dict "TEMP CODE" -> volts
proc model::read_transistor_sweep {path code} {
    set table [measure::read_table $path]
    set levels [dict create]
    foreach celsius [measure::column $table temp-sweep] volts [measure::column $table v(vref)] {
        dict set levels [list [expr {round($celsius)}] $code] $volts
    }
    return $levels
}
