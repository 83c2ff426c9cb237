# trim walk: direction and size of every step, settling and the lowest VREF
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] trim_walk_schedule.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) trim_walk.dat]]
set edges {}
for {set k 1} {$k < [llength $walk_offsets]} {incr k} {
    lappend edges [expr {$walk_first_edge + ($k - 1) * $walk_hold}]
}

# nominal step: one Ru at the 5 uA leg current
set walk [measure::trim_walk [measure::column $table time] [measure::column $table v(vref)] $edges $walk_offsets 3.85e-3]
puts "steps, mV: [lmap step [dict get $walk steps] {format %.3f $step}]"
puts "walk_failures = [dict get $walk failures]"
puts [format "walk_settle_us = %.3f" [expr {[dict get $walk settle_max] * 1e6}]]
puts [format "walk_vref_min_v = %.5f" [dict get $walk lowest]]
