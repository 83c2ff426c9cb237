# settling of the sequencing bench, taken from the end of the vccd ramp
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) sequencing.dat]]
set times [measure::column $table time]
set vref [measure::column $table v(vref)]
set ramp_end [measure::ramp_end $times [measure::column $table v(vccd)]]
puts [format "vccd ramp ends at %.3g s" $ramp_end]
measure::print_settling $times $vref $ramp_end
