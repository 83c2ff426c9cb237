# tests of the flow's report readers in flow/flow_measure.tcl; sourced by tests/run_tests.tcl

source [file join $root flow flow_measure.tcl]

proc flow_case {name} {
    global root
    return [measure::read_text [file join $root tests cases $name]]
}

# the same report with its paths in the opposite order
proc flow_paths_reversed {text} {
    set blocks {}
    foreach block [split [regsub -all -line {^Startpoint:} $text "\x01Startpoint:"] \x01] {
        if {[string trim $block] ne ""} {
            set blocks [linsert $blocks 0 $block]
        }
    }
    return [join $blocks ""]
}

# slacks
check flow_setup_worst_of_two {
    near [flow_measure::worst_slack [flow_case flow_setup.rpt] max] 77.9466 1e-4
}
check flow_setup_worst_of_two_reversed {
    set text [flow_paths_reversed [flow_case flow_setup.rpt]]
    if {[string first "77.9466" $text] > [string first "79.6226" $text]} {
        error "paths not reversed"
    }
    near [flow_measure::worst_slack $text max] 77.9466 1e-4
}
check flow_hold_violated {
    near [flow_measure::worst_slack [flow_case flow_hold_violated.rpt] min] -0.0512 1e-4
}
check flow_hold_violated_reversed {
    near [flow_measure::worst_slack [flow_paths_reversed [flow_case flow_hold_violated.rpt]] min] -0.0512 1e-4
}
check flow_slack_wrong_path_type {
    fails { flow_measure::worst_slack [flow_case flow_setup.rpt] min } "*expected min*"
}
check flow_slack_missing_report {
    global work
    fails { measure::read_text [file join $work no_such.rpt] } "*cannot read*"
}
check flow_slack_garbled_number {
    set text [string map {"77.9466   slack" "77.94x6   slack"} [flow_case flow_setup.rpt]]
    fails { flow_measure::worst_slack $text max } "*unreadable slack*"
}
check flow_slack_sign_against_verdict {
    set text [string map {"-0.0512   slack (VIOLATED)" "-0.0512   slack (MET)"} [flow_case flow_hold_violated.rpt]]
    fails { flow_measure::worst_slack $text min } "*disagree*"
}
check flow_slack_truncated {
    set text [flow_case flow_setup.rpt]
    set text [string range $text 0 [string first "77.9466" $text]-1]
    fails { flow_measure::worst_slack $text max } "*2 paths but 1 slacks*"
}
check flow_slack_no_paths {
    fails { flow_measure::worst_slack "No paths found.\n" max } "*no paths*"
}
check flow_slack_empty_report {
    fails { flow_measure::worst_slack "" max } "*no slack*"
}

# detailed router's DRC report
check flow_drc_three_markers {
    near [flow_measure::drc_markers [flow_case flow_route_drc.rpt]] 3 0
}
check flow_drc_clean_route {
    near [flow_measure::drc_markers ""] 0 0
}
check flow_drc_garbled_line {
    set text [string map {"on Layer met2" "on met2"} [flow_case flow_route_drc.rpt]]
    fails { flow_measure::drc_markers $text } "*unreadable line*"
}
check flow_drc_marker_without_bbox {
    set text [regsub {\tbbox = [^\n]*met1\n} [flow_case flow_route_drc.rpt] ""]
    fails { flow_measure::drc_markers $text } "*without a bbox*"
}

# antenna and routing checks of the routing session
check flow_antenna_nets_not_pins {
    near [flow_measure::antenna_violations [flow_case flow_routing.log]] 2 0
}
check flow_antenna_summary_missing {
    set text [regsub -line {^.*ANT-0002.*$} [flow_case flow_routing.log] ""]
    fails { flow_measure::antenna_violations $text } "*found 0*"
}
check flow_antenna_garbled {
    set text [string map {"Found 2 net" "Found two net"} [flow_case flow_routing.log]]
    fails { flow_measure::antenna_violations $text } "*unreadable antenna*"
}
check flow_unrouted_three_nets {
    near [flow_measure::unrouted_nets [flow_case flow_routing.log]] 3 0
}
check flow_unrouted_clean {
    near [flow_measure::unrouted_nets "\[INFO ANT-0002\] Found 0 net violations.\ndesign_is_routed = 1\n"] 0 0
}
check flow_unrouted_verdict_disagrees {
    set text [string map {"design_is_routed = 0" "design_is_routed = 1"} [flow_case flow_routing.log]]
    fails { flow_measure::unrouted_nets $text } "*verdict 1 with 3*"
}
check flow_unrouted_verdict_missing {
    set text [string map {"design_is_routed = 0" ""} [flow_case flow_routing.log]]
    fails { flow_measure::unrouted_nets $text } "*found 0*"
}
check flow_unrouted_garbled {
    set text [string map {"design_is_routed = 0" "design_is_routed = no"} [flow_case flow_routing.log]]
    fails { flow_measure::unrouted_nets $text } "*unreadable routing verdict*"
}
