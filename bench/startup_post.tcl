# settling time of the startup bench, printed only for a live reference
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.dat]]
set times [measure::column $table time]
set ramp_end [measure::ramp_end $times [measure::column $table v(vdda)]]
puts [format "ramp ends at %.3g s" $ramp_end]
measure::print_settling $times [measure::column $table v(vref)] $ramp_end
