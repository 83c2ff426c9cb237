source [file join [file dirname [file dirname [file normalize [info script]]]] bench measure.tcl]

namespace eval flow_measure {
    # worst slack of an OpenSTA report_checks report whose paths are all of the given type (max or min)
    proc worst_slack {text type} {
        if {[regexp -line {^\s*No paths found\.} $text]} {
            error "no paths in the timing report"
        }
        set slacks {}
        set starts 0
        foreach line [split $text \n] {
            if {[regexp {^\s*Startpoint:} $line]} {
                incr starts
            } elseif {[regexp {^\s*Path Type:} $line]} {
                if {![regexp {^\s*Path Type: (\S+)\s*$} $line -> found] || $found ne $type} {
                    error "expected $type paths, read: [string trim $line]"
                }
            } elseif {[string match "*slack (*" $line]} {
                if {![regexp {^\s*(-?)([0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> sign magnitude verdict]} {
                    error "unreadable slack line: [string trim $line]"
                }
                # OpenSTA rounds a tiny negative slack to -0.0000, so the sign is taken from the text
                if {($sign eq "-") != ($verdict eq "VIOLATED")} {
                    error "slack and verdict disagree: [string trim $line]"
                }
                lappend slacks [expr {$sign eq "-" ? -$magnitude : $magnitude}]
            }
        }
        if {[llength $slacks] == 0} {
            error "no slack in the timing report"
        }
        if {$starts != [llength $slacks]} {
            error "$starts paths but [llength $slacks] slacks in the timing report"
        }
        return [tcl::mathfunc::min {*}$slacks]
    }

    # markers in the detailed router's DRC report; an empty report is a clean route
    proc drc_markers {text} {
        set count 0
        set boxes 0
        foreach line [split $text \n] {
            if {[string trim $line] eq ""} {
                continue
            }
            if {[regexp {^violation type: \S} $line]} {
                if {$boxes != $count} {
                    error "marker without a bbox before: $line"
                }
                incr count
            } elseif {[regexp {^\s+(srcs|comment):} $line]} {
                if {$count == 0} {
                    error "detail before the first marker: [string trim $line]"
                }
            } elseif {[regexp {^\s+bbox = \( *-?[0-9.]+, *-?[0-9.]+ *\) - \( *-?[0-9.]+, *-?[0-9.]+ *\) on Layer \S+\s*$} $line]} {
                incr boxes
                if {$boxes != $count} {
                    error "bbox without its marker: [string trim $line]"
                }
            } else {
                error "unreadable line in the DRC report: [string trim $line]"
            }
        }
        if {$boxes != $count} {
            error "the last marker has no bbox"
        }
        return $count
    }

    # nets that break the antenna rule, from the log of an OpenROAD session that ran check_antennas once
    proc antenna_violations {text} {
        set counts {}
        foreach line [split $text \n] {
            if {![string match "*ANT-0002*" $line]} {
                continue
            }
            if {![regexp {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.\s*$} $line -> count]} {
                error "unreadable antenna line: [string trim $line]"
            }
            lappend counts $count
        }
        if {[llength $counts] != 1} {
            error "expected one antenna summary in the log, found [llength $counts]"
        }
        return [lindex $counts 0]
    }

    # nets that design_is_routed -verbose lists, checked against its verdict printed as design_is_routed = 0 or 1
    proc unrouted_nets {text} {
        set verdicts {}
        set count 0
        foreach line [split $text \n] {
            if {[string match "*design_is_routed*" $line]} {
                if {![regexp {^design_is_routed = ([01])\s*$} $line -> verdict]} {
                    error "unreadable routing verdict: [string trim $line]"
                }
                lappend verdicts $verdict
            } elseif {[string match "*is not routed*" $line]} {
                if {![regexp {^\[WARNING ODB-[0-9]+\] Net \S+ is not routed\.\s*$} $line]} {
                    error "unreadable unrouted net line: [string trim $line]"
                }
                incr count
            }
        }
        if {[llength $verdicts] != 1} {
            error "expected one routing verdict in the log, found [llength $verdicts]"
        }
        if {[lindex $verdicts 0] != ($count == 0)} {
            error "routing verdict [lindex $verdicts 0] with $count unrouted nets listed"
        }
        return $count
    }
}
