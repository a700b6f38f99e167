#!/usr/bin/env tclsh
# Range control co-simulation build
#
# Run from anywhere with `tclsh scripts/build_cosim.tcl`. It compiles the RTL
# with Verilator through `ngspice vlnggen` into build/cosim/fusra_ctrl_cosim.so,
# the library that the d_cosim model in cells/fusra_ctrl.spice loads.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build cosim]
set library [file join $work fusra_ctrl_cosim.so]
set sources [list \
    [file join $root rtl fusra_clock_gate.sv] \
    [file join $root rtl fusra_range_flop.sv] \
    [file join $root rtl fusra_ctrl.sv] \
    [file join $root rtl fusra_ctrl_cosim.sv]]

# Start from a clean folder
# vlnggen stops if it finds an inputs.h left by an earlier run.
file delete -force $work
file mkdir $work
cd $work

# Compile with Verilator
# vlnggen names its output after a .v source, so with .sv sources it writes
# ".so" and "_obj_dir", renamed below.
puts "build_cosim: ngspice vlnggen on [llength $sources] sources"
set start [clock milliseconds]
set channel [open [list | ngspice vlnggen -- --top-module fusra_ctrl_cosim {*}$sources 2>@1] r]
set log [open [file join $work build.log] w]
while {[gets $channel line] >= 0} {
    puts $log $line
    if {[regexp {^(%Error|%Warning|Error)} $line]} { puts $line }
}
close $log
catch {close $channel}

# Name the library
set built [glob -nocomplain -directory $work -types f {*.so} .so]
if {[llength $built] != 1} {
    puts "build_cosim: no library built, see $work/build.log"
    exit 1
}
file rename -force [lindex $built 0] $library

set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts "build_cosim: wrote $library in $seconds s"
