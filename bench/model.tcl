#!/usr/bin/env tclsh
# model bench: the real-number model against the transistors, its parameters from block simulations at the corner
source [file join [file dirname [info script]] model_measure.tcl]
source [file join [file dirname [info script]] trim_target.tcl]

set root [pwd]
foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VCCD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set header $env(SIGNOFF_HEADER)
set cells $env(SIGNOFF_NETLIST)
set work [file normalize $env(SIGNOFF_DIR)]
file mkdir $work
cd $work

set temperatures {}
for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
    lappend temperatures $celsius
}
set sweep "dc temp -40 125 5"

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

write_file .spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# jobs, at most two at once; a job's follow-up script may queue more at the front
set queue {}
set running [dict create]
set failure ""

proc queue_job {name command {then {}} {front 0}} {
    global queue
    set job [list $name $command $then]
    if {$front} {
        set queue [linsert $queue 0 $job]
    } else {
        lappend queue $job
    }
}

proc start_jobs {} {
    global queue running failure
    while {$failure eq "" && [dict size $running] < 2 && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job name command then
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        dict set running $channel [dict create name $name then $then output ""]
        chan event $channel readable [list job_output $channel]
    }
    if {[dict size $running] == 0} {
        set ::jobs_idle 1
    }
}

proc job_output {channel} {
    global running failure
    dict set running $channel output "[dict get $running $channel output][read $channel]"
    if {![eof $channel]} {
        return
    }
    set job [dict get $running $channel]
    dict unset running $channel
    set name [dict get $job name]
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    write_file $name.log [dict get $job output]
    if {$failure eq ""} {
        if {$status} {
            if {[catch {model::check_log [dict get $job output] $name} reason]} {
                set message $reason
            }
            set failure "$name failed: [lindex [split [string trim $message] \n] end]"
        } elseif {[catch {uplevel #0 [dict get $job then]} message]} {
            set failure "$name: $message"
        }
    }
    if {$failure ne ""} {
        foreach other [dict keys $running] {
            catch {exec kill {*}[pid $other]}
        }
    }
    start_jobs
}

proc run_jobs {} {
    global failure
    start_jobs
    if {![info exists ::jobs_idle] || !$::jobs_idle} {
        vwait ::jobs_idle
    }
    unset ::jobs_idle
    if {$failure ne ""} {
        puts stderr "model: $failure"
        exit 1
    }
}

proc spice_job {name text {then {}} {front 0}} {
    write_file $name.sp $text
    queue_job $name [list ngspice -b $name.sp] [concat [list check_spice_log $name] \; $then] $front
}

proc check_spice_log {name} {
    model::check_log [measure::read_text $name.log] $name
}

# a block deck takes a leaf from the cells where signoff gives it, else from its schematic
set cell_names [model::subckt_names [measure::read_text $cells]]
proc block_includes {leaves} {
    global header cells cell_names root
    set lines [list ".include $header" ".include $cells"]
    foreach leaf $leaves {
        if {$leaf ni $cell_names} {
            lappend lines ".include [file join $root spice $leaf.spice]"
        }
    }
    return $lines
}

proc whole_deck {title control} {
    global header cells root
    set deck "$title\n\n.include \$ROOT/bench/maeref_netlist.spice\n\n"
    append deck "vdda vdda 0 {vdd}\nvccd vccd 0 {vccd}\nven en_drive 0 {vccd}\n\n"
    append deck "xdut vdda vccd 0 en trim3 trim2 trim1 trim0 vref maeref\n"
    append deck ".include \$ROOT/bench/maeref_pins.spice\n\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n$control\n.endc\n.end\n"
    return [model::expand_deck $deck $header $cells $root]
}

proc project_deck {name} {
    global header cells root
    return [model::expand_deck [measure::read_text [file join $root bench $name.sp]] $header $cells $root]
}

proc sweep_rows {path expected} {
    set table [measure::read_table $path]
    set temps [lmap celsius [measure::column $table temp-sweep] {expr {round($celsius)}}]
    if {$temps ne $expected} {
        error "[file tail $path] covers $temps, not $expected"
    }
    return $table
}

# core: the pnp array and the resistor array, with every leg fed the same current
# the current balancing leg_a and leg_b is found by two secant steps over the whole sweep,
# because a high-gain servo leaves the legs' KCL to the solver's tolerance
# the block decks run at reltol 1e-7: the default leaves about 10 uV of scatter between DC points
set taps {}
for {set index 0} {$index < 16} {incr index} {
    lappend taps tap$index
}
proc core_deck {name source {control {}}} {
    global sweep taps
    set saved "i(vsense) v(leg_a) v(leg_b) v(e2) v(e3) [join [lmap tap $taps {format v(%s) $tap}]]"
    return [join [list "maeref model, core legs: $name" \
        {*}[block_includes {maeref_pnp_array maeref_resistors}] \
        ".option reltol=1e-7 vntol=1e-10 abstol=1e-16" \
        "xpnp leg_a e2 e3 0 maeref_pnp_array" \
        "xres leg_b e2 leg_c e3 [join $taps] 0 maeref_resistors" \
        $source \
        "vsense sense leg_a 0" \
        "fleg_b 0 leg_b vsense 1" \
        "fleg_c 0 leg_c vsense 1" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        $sweep "wrdata $name.dat $saved" \
        {*}[lmap line $control {string map [list SAVED $saved] $line}] \
        ".endc" ".end"] \n]\n
}

proc current_source {currents} {
    global temperatures
    set points {}
    foreach celsius $temperatures current $currents {
        lappend points $celsius [format %.12e $current]
    }
    return "bleg 0 sense i = pwl(temper, [join $points {, }])"
}

proc leg_difference {table} {
    return [lmap a [measure::column $table v(leg_a)] b [measure::column $table v(leg_b)] {expr {$a - $b}}]
}

proc core_secant {first second next} {
    global temperatures
    set runs {}
    foreach name [list $first $second] {
        set table [sweep_rows $name.dat $temperatures]
        lappend runs [measure::column $table i(vsense)] [leg_difference $table]
    }
    set currents [model::secant {*}$runs]
    spice_job $next [core_deck $next [current_source $currents]] [list core_done $next] 1
}

proc core_done {name} {
    global temperatures
    if {$name eq "core_b"} {
        core_secant core_b core_6u core_c
        return
    }
    set table [sweep_rows $name.dat $temperatures]
    foreach difference [leg_difference $table] {
        if {abs($difference) > 20e-9} {
            error "the core legs still differ by [format %.3g $difference] V"
        }
    }
    amplifier_job $table
}

# error amplifier alone with the bias generator, its inputs at the core's common mode over temperature;
# the output is held near the mirror gate's level, which moves the offset by under 0.01 mV a volt
proc amplifier_job {core} {
    global sweep temperatures
    set points {}
    foreach celsius $temperatures volts [measure::column $core v(leg_a)] {
        lappend points $celsius [format %.9f $volts]
    }
    spice_job amplifier [join [list "maeref model, error amplifier offset" \
        {*}[block_includes {maeref_bias maeref_error_amp}] \
        ".option reltol=1e-7 vntol=1e-10 abstol=1e-16" \
        "vdda vdda 0 {vdd}" "ven en 0 {vdd}" \
        "xbias vdda 0 en vbn vbp vcn vcp vxref bias_sense maeref_bias" \
        "xerror vdda 0 inp inn out vbp vbn en maeref_error_amp" \
        "bcommon inp 0 v = pwl(temper, [join $points {, }])" \
        "vtarget target 0 {vdd - 1.3}" \
        "eservo inn inp out target 1" \
        ".nodeset v(bias_sense)=1.0 v(vbp)={vdd - 1.25} v(vbn)=1.0 v(out)={vdd - 1.3}" \
        ".control" "set wr_singlescale" "set wr_vecnames" \
        $sweep \
        "wrdata amplifier.dat v(inn) v(inp) v(out) v(target) v(vbp)" \
        ".endc" ".end"] \n]\n {early_choice} 1
}

# parameters of VREF from the core and the error amplifier
proc vref_parameters {} {
    global temperatures vdd fits
    set core [sweep_rows core_c.dat $temperatures]
    set vbe2 [measure::column $core v(e2)]
    set vbe3 [measure::column $core v(e3)]
    set dvbe [lmap a [measure::column $core v(leg_a)] b $vbe2 {expr {$a - $b}}]
    set vbe_fit [model::fit_vbe $temperatures $vbe3]
    set dvbe_fit [model::fit_dvbe $temperatures $dvbe]

    set r1_drop [lmap top [measure::column $core v(leg_b)] bottom $vbe2 {expr {$top - $bottom}}]
    set indices {}
    set ratios {}
    set ratio_drift 0.0
    for {set index 0} {$index < 16} {incr index} {
        set curve [lmap tap [measure::column $core v(tap$index)] bottom $vbe3 drop $r1_drop {expr {($tap - $bottom) / $drop}}]
        set at27 [measure::interpolate $temperatures $curve 27]
        lappend indices $index
        lappend ratios $at27
        foreach ratio $curve {
            set ratio_drift [expr {max($ratio_drift, abs($ratio - $at27))}]
        }
    }
    set ratio_fit [model::fit_line $indices $ratios 0]

    set amplifier [sweep_rows amplifier.dat $temperatures]
    foreach out [measure::column $amplifier v(out)] target [measure::column $amplifier v(target)] vbp [measure::column $amplifier v(vbp)] {
        if {abs($out - $target) > 1e-3 || $vbp > $vdd - 0.5} {
            error "the error amplifier's bench did not settle (out $out V, target $target V, vbp $vbp V)"
        }
    }
    set offsets [lmap inn [measure::column $amplifier v(inn)] inp [measure::column $amplifier v(inp)] {expr {$inn - $inp}}]

    set offset_fit [model::fit_line $temperatures $offsets 27]
    set fits [dict create vbe $vbe_fit dvbe $dvbe_fit ratio $ratio_fit ratio_drift $ratio_drift \
        offsets $offsets offset $offset_fit]
    return [dict create \
        VBE0 [dict get $vbe_fit VBE0] VG0 [dict get $vbe_fit VG0] ETA_M [dict get $vbe_fit ETA_M] \
        DVBE_N [dict get $dvbe_fit DVBE_N] DVBE_N_TC [dict get $dvbe_fit DVBE_N_TC] \
        VOS [dict get $offset_fit at] VOS_TC [dict get $offset_fit slope] \
        RATIO_TAP0 [dict get $ratio_fit at] RATIO_STEP [dict get $ratio_fit slope]]
}

# the model is compiled from a copy beside the parameters, so that no simulator's include search
# can reach model/maeref_model_params.svh, the tt set
proc model_sources {folder params} {
    global root corner
    file mkdir $folder
    write_file [file join $folder maeref_model_params.svh] [model::params_text $params $corner bench/model.tcl]
    file copy -force [file join $root model maeref_model.sv] $folder
    return [list [file join $root bench maeref_model_tb.sv] [file join $folder maeref_model.sv]]
}

proc simulate {name command} {
    if {[catch {exec {*}$command 2>@1} output]} {
        error "$name failed: $output"
    }
    write_file $name.log $output
    return $output
}

proc icarus_sweep {folder params} {
    global vdd
    set sources [model_sources $folder $params]
    simulate [file join $folder icarus_compile] [list iverilog -g2012 -I $folder -o [file join $folder model_tb.vvp] {*}$sources]
    return [model::read_sweep [simulate [file join $folder icarus] [list vvp -n [file join $folder model_tb.vvp] +vdda=$vdd]]]
}

# the code is chosen as soon as the VREF parameters are known, so that its transistor run starts early;
# the supply and start-up parameters do not move VREF at the corner's own supply
proc early_choice {} {
    global vdd sweep trim_target chosen
    set params [dict merge [vref_parameters] [dict create LINE_SLOPE 0.0 VDDA_REF $vdd VDDA_START 0.0 STARTUP_NS 0.0]]
    set chosen [model::chosen_code [icarus_sweep [file join [pwd] choice] $params] $trim_target]
    if {$chosen ne "0000"} {
        lassign [split $chosen ""] b3 b2 b1 b0
        spice_job transistors_$chosen [whole_deck "maeref model, whole circuit at code $chosen over temperature" \
            "alterparam bit3 = $b3\nalterparam bit2 = $b2\nalterparam bit1 = $b1\nalterparam bit0 = $b0\nreset\nsave v(vref)\n$sweep\nwrdata transistors_$chosen.dat v(vref)"] {} 1
    }
}

spice_job core_4u [core_deck core_4u "ileg 0 sense 4u" [list "alter ileg dc = 6u" $sweep "wrdata core_6u.dat SAVED"]] \
    {core_secant core_4u core_6u core_b}

spice_job transistors_0000 [whole_deck "maeref model, whole circuit at code 0000 over temperature" \
    "save v(vref)\n$sweep\nwrdata transistors_0000.dat v(vref)"]
spice_job startup [project_deck startup]
spice_job supply [whole_deck "maeref model, vdda swept down from the corner's supply" \
    "save v(vref)\ndc vdda $vdd 1.6 -0.1\nwrdata supply.dat v(vref)"]

# the line deck as it is, with its sweep also written out
set line_deck {}
foreach deck_line [split [project_deck line] \n] {
    lappend line_deck $deck_line
    if {[string match "dc vdda *" $deck_line]} {
        lappend line_deck "set wr_singlescale" "set wr_vecnames" "wrdata line.dat v(vref)"
    }
}
spice_job line [join $line_deck \n]
run_jobs

# supply and start-up
set startup [measure::read_table startup.dat]
set times [measure::column $startup time]
set ramp_end [measure::ramp_end $times [measure::column $startup v(vdda)]]
set startup_vref [measure::column $startup v(vref)]
if {[lindex $startup_vref end] < 1.19 || [lindex $startup_vref end] > 1.28} {
    puts stderr "model: the startup run ends at [lindex $startup_vref end] V, not a live reference"
    exit 1
}
set settle [measure::settle_time $times $startup_vref $ramp_end 0.01]

set supply [measure::read_table supply.dat]
set threshold [model::start_threshold [measure::column $supply v-sweep] [measure::column $supply v(vref)] 0.01]
if {$threshold >= $vdd} {
    puts stderr "model: the start threshold $threshold V is not below the corner's supply"
    exit 1
}
set line [measure::read_table line.dat]
set slope [model::line_slope [measure::column $line v-sweep] [measure::column $line v(vref)] [measure::read_text line.log]]

set params [dict merge [vref_parameters] \
    [dict create LINE_SLOPE $slope VDDA_REF $vdd VDDA_START $threshold STARTUP_NS [expr {$settle * 1e9}]]]
set params_text [model::params_text $params $corner bench/model.tcl]
write_file maeref_model_params.svh $params_text

set icarus [icarus_sweep $work $params]
if {[model::chosen_code $icarus $trim_target] ne $chosen} {
    puts stderr "model: the final model chose code [model::chosen_code $icarus $trim_target], not $chosen"
    exit 1
}
queue_job verilator_compile [list verilator --binary --timing --no-sched-zero-delay -j 1 -I$work \
    --top-module maeref_model_tb -Mdir verilator {*}[model_sources $work $params]]
run_jobs
set verilator [model::read_sweep [simulate verilator [list [file join $work verilator Vmaeref_model_tb] +vdda=$vdd]]]

# comparison
set transistors [dict create]
set keys {}
foreach code [lsort -unique [list 0000 $chosen]] {
    set transistors [dict merge $transistors [model::read_transistor_sweep transistors_$code.dat $code]]
    foreach celsius $temperatures {
        lappend keys [list $celsius $code]
    }
}
set error_worst 0.0
set error_where {}
foreach {simulator levels} [list icarus $icarus verilator $verilator] {
    lassign [model::worst_difference $levels $transistors $keys] difference where
    if {$difference > $error_worst || $error_where eq ""} {
        set error_worst $difference
        set error_where [concat $simulator $where]
    }
}
lassign [model::worst_difference $icarus $verilator [dict keys $icarus]] simulators_worst

lassign $error_where simulator celsius code
set offsets [dict get $fits offsets]
puts [format "fits at %s: VBE3 within %.2f uV, dVBE within %.2f uV, tap ratios within %.2g over the taps and %.2g over temperature" \
    $corner [expr {[dict get $fits vbe residual] * 1e6}] [expr {[dict get $fits dvbe residual] * 1e6}] \
    [dict get $fits ratio residual] [dict get $fits ratio_drift]]
puts [format "error amplifier offset %.2f to %.2f uV over temperature, a line within %.2f uV" \
    [expr {[tcl::mathfunc::min {*}$offsets] * 1e6}] [expr {[tcl::mathfunc::max {*}$offsets] * 1e6}] \
    [expr {[dict get $fits offset residual] * 1e6}]]
foreach name $model::parameter_names {
    puts [format "parameter %-10s %.7g" $name [dict get $params $name]]
}
puts [format "chosen code %s, model at 27 C %.5f V against the trim target %.5f V" \
    $chosen [dict get $icarus [list 27 $chosen]] $trim_target]
puts [format "largest difference at code %s, %d C (%s): model %.6f V, transistors %.6f V" $code $celsius $simulator \
    [dict get [set $simulator] [list $celsius $code]] [dict get $transistors [list $celsius $code]]]
if {$corner eq "tt"} {
    set committed [file join $root model maeref_model_params.svh]
    if {![file exists $committed] || [measure::read_text $committed] ne $params_text} {
        puts "note: model/maeref_model_params.svh differs from this run's tt set (make model-records writes it)"
    }
}
puts [format "error_mv = %.4f" [expr {$error_worst * 1e3}]]
puts [format "simulators_uv = %.4f" [expr {$simulators_worst * 1e6}]]
