# settling of the enable pulse bench after en rises again at 200 us
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) enable_pulse.dat]]
measure::print_settling [measure::column $table time] [measure::column $table v(vref)] 200e-6
