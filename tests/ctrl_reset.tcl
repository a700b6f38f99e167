#!/usr/bin/env tclsh
# Range control reset test runner
#
# `tclsh tests/ctrl_reset.tcl` runs the test on the RTL and then on the gate netlist that
# scripts/synth.tcl writes (`make netlist`), with the kit's functional cell models. Name one
# level, rtl or gates, to run that level alone. The runner prints unknown_outputs, the number
# of outputs that were X or Z after reset summed over the levels run. It exits with 1 when a
# check fails or an output was unknown, and with 2, printing no figure, when a level could not
# be compiled or run.

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build tests]
}
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set levels [expr {[llength $argv] ? $argv : {rtl gates}}]
file mkdir $work

# Stop with no figure
proc give_up {message} {
    puts "ctrl_reset: $message"
    puts "ctrl_reset: could not run"
    exit 2
}

# Compile and run one level, returning its three counts
proc run_level {level} {
    global root work kit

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
                give_up "no $netlist, run make netlist first"
            }
            set options {-DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=}
            set design [list $kit/primitives.v $kit/sky130_fd_sc_hd.v $netlist]
        }
        default {
            give_up "level must be rtl or gates, not $level"
        }
    }

    # Compile with Icarus
    puts "ctrl_reset: compiling the $level design with iverilog -g2012"
    set image [file join $work ctrl_reset_$level.vvp]
    set sources [concat $design [list [file join $root tests ctrl_reset.sv]]]
    if {[catch {exec iverilog -g2012 {*}$options -o $image {*}$sources 2>@1} message]} {
        puts $message
        give_up "compile of the $level design failed"
    }

    # Run and echo the log
    puts "ctrl_reset: running the $level design"
    set log ""
    set channel [open [list | vvp -n $image 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        append log $line \n
    }
    if {[catch {close $channel} message]} {
        puts $message
        give_up "vvp stopped with an error on the $level design"
    }

    # Read the summary line
    if {![regexp -line {^(\d+) passed, (\d+) failed, (\d+) unknown outputs$} $log -> passed failed unknown]} {
        give_up "no summary line from the $level design"
    }
    if {$passed == 0} {
        give_up "no check ran on the $level design"
    }
    puts "ctrl_reset: $level: $passed passed, $failed failed, $unknown unknown outputs"
    return [list $passed $failed $unknown]
}

# Run each level
set failed_total 0
set unknown_total 0
foreach level $levels {
    lassign [run_level $level] passed failed unknown
    incr failed_total $failed
    incr unknown_total $unknown
}

# Report the figure
puts "unknown_outputs = $unknown_total"
if {$failed_total > 0 || $unknown_total > 0} {
    puts "ctrl_reset: FAILED"
    exit 1
}
puts "ctrl_reset: passed"
