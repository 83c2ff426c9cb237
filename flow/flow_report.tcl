# run by openroad from run_flow.tcl, which sets MAEREF_STEP (slow, fast or routing) and the paths
set step $::env(MAEREF_STEP)
set out $::env(MAEREF_REPORT_DIR)

if {$step eq "routing"} {
    read_db $::env(MAEREF_ODB)
    check_antennas -report_file [file join $out antennas.rpt]
    puts "design_is_routed = [design_is_routed -verbose]"
    exit
}

read_liberty $::env(MAEREF_LIB)
read_db $::env(MAEREF_ODB)
set ::clock_tree_built 1
read_sdc $::env(MAEREF_SDC)

# extracted afresh with the corner's own RC rules
set spef [file join $out $step.spef]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(MAEREF_RCX)
write_spef $spef
read_spef $spef

set_cmd_units -time ns
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4 > [file join $out setup_$step.rpt]
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4 > [file join $out hold_$step.rpt]
