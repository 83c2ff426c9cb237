#!/usr/bin/env tclsh
# logic bench: maeref_ctrl driving the real-number model, in Icarus Verilog
source [file join [file dirname [info script]] measure.tcl]

set root [pwd]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $work

set sources [list \
    [file join $root bench maeref_ctrl_tb.sv] \
    [file join $root rtl maeref_ctrl.sv] \
    [file join $root model maeref_model.sv]]
set image [file join $work maeref_ctrl_tb.vvp]

# a compile or run error leaves no figure, so the bench fails
if {[catch {exec iverilog -g2012 -I [file join $root model] -o $image {*}$sources 2>@1} message]} {
    puts stderr "logic: iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr "logic: vvp failed: $output"
    exit 1
}
set handle [open [file join $work logic.log] w]
puts $handle $output
close $handle

if {![regexp {\$finish called} $output]} {
    puts stderr "logic: the testbench did not reach its end"
    exit 1
}
foreach line [split $output \n] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}
puts "failures = [measure::figure $output failures]"
puts "reset_unknowns = [measure::figure $output reset_unknowns]"
