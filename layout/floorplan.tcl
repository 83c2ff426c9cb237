drc off
cellname rename (UNNAMED) maeref_floorplan
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] placement.tcl]

gds write maeref_floorplan.gds
quit -noprompt
