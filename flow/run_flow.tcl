#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow_measure.tcl]

set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set work [file join $root build flow]
set results [file join $work results sky130hd maeref_ctrl base]
set reports [file join $work reports sky130hd maeref_ctrl base]
set out [file join $work report]
set threads 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# every run starts from synthesis
foreach folder {logs objects reports results report} {
    file delete -force [file join $work $folder]
}
file mkdir $out

# stock flow, started in the work folder so that nothing is written in the kit
set make_log [file join $work flow.log]
set started [clock seconds]
if {[catch {exec make -C $work -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work FLOW_HOME=$flow_home \
        PDK_ROOT=$pdk_root NUM_CORES=$threads finish >& $make_log}]} {
    fail "the stock flow failed, see $make_log"
}
puts "flow took [expr {[clock seconds] - $started}] s"

# routed design, one corner per session
set env(MAEREF_ODB) [file join $results 6_final.odb]
set env(MAEREF_SDC) [file join $root flow constraint.sdc]
set env(MAEREF_REPORT_DIR) $out
set libraries [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
set rules [file join $pdk_root sky130A libs.tech openlane]
set steps [dict create \
    slow [list [file join $libraries sky130_fd_sc_hd__ss_100C_1v60.lib] [file join $rules rules.openrcx.sky130A.max.calibre]] \
    fast [list [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib] [file join $rules rules.openrcx.sky130A.min.calibre]] \
    routing {}]
dict for {step files} $steps {
    lassign $files env(MAEREF_LIB) env(MAEREF_RCX)
    set env(MAEREF_STEP) $step
    set log [file join $out $step.log]
    if {[catch {exec openroad -exit -no_init -threads $threads [file join $root flow flow_report.tcl] >& $log}]} {
        fail "the $step session failed, see $log"
    }
}

# figures only once every report has been read
if {[catch {
    set figures {}
    foreach corner {slow fast} {
        dict set figures setup_slack_${corner}_ns \
            [flow_measure::worst_slack [measure::read_text [file join $out setup_$corner.rpt]] max]
        dict set figures hold_slack_${corner}_ns \
            [flow_measure::worst_slack [measure::read_text [file join $out hold_$corner.rpt]] min]
    }
    set routing_log [measure::read_text [file join $out routing.log]]
    set markers [flow_measure::drc_markers [measure::read_text [file join $reports 5_route_drc.rpt]]]
    set antennas [flow_measure::antenna_violations $routing_log]
    set unrouted [flow_measure::unrouted_nets $routing_log]
} message]} {
    fail $message
}

dict for {name value} $figures {
    puts [format "%s = %.4f" $name $value]
}
puts "route_drc_markers = $markers"
puts "antenna_violations = $antennas"
puts "unrouted_nets = $unrouted"
puts "violations = [expr {$markers + $antennas + $unrouted}]"
