#!/usr/bin/env tclsh
# Range control reset test runner
#
# `tclsh tests/ctrl_reset.tcl` runs the test on the RTL. `tclsh
# tests/ctrl_reset.tcl gates` runs it on the gate netlist that
# scripts/synth.tcl writes, with the kit's functional cell models.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set level [expr {[llength $argv] ? [lindex $argv 0] : "rtl"}]
file mkdir $work
set image [file join $work ctrl_reset_$level.vvp]

# Choose the design
switch -- $level {
    rtl {
        set options {}
        set design [list \
            [file join $root rtl fusra_clock_gate.sv] \
            [file join $root rtl fusra_range_flop.sv] \
            [file join $root rtl fusra_ctrl.sv]]
    }
    gates {
        set netlist [file join $root build synth fusra_ctrl.v]
        if {![file exists $netlist]} {
            puts "ctrl_reset: no $netlist, run yosys -c scripts/synth.tcl first"
            exit 1
        }
        set options {-DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=}
        set design [list $kit/primitives.v $kit/sky130_fd_sc_hd.v $netlist]
    }
    default {
        puts "ctrl_reset: level must be rtl or gates"
        exit 1
    }
}

# Compile with Icarus
puts "ctrl_reset: compiling the $level design with iverilog -g2012"
set sources [concat $design [list [file join $root tests ctrl_reset.sv]]]
if {[catch {exec iverilog -g2012 {*}$options -o $image {*}$sources 2>@1} message]} {
    puts $message
    puts "ctrl_reset: compile failed"
    exit 1
}

# Run and echo the log
puts "ctrl_reset: running"
set log ""
set channel [open [list | vvp -n $image 2>@1] r]
while {[gets $channel line] >= 0} {
    puts $line
    append log $line \n
}
set status 0
if {[catch {close $channel}]} {
    set status 1
}

# Judge the summary line
if {![regexp -line {^(\d+) passed, (\d+) failed$} $log -> passed failed]} {
    puts "ctrl_reset: no summary line"
    exit 1
}
if {$status || $failed > 0 || $passed == 0} {
    puts "ctrl_reset: FAILED"
    exit 1
}
puts "ctrl_reset: passed"
