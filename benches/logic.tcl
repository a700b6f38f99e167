#!/usr/bin/env tclsh
# Logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Stop with no figure
proc give_up {message} {
    puts "logic: $message"
    puts "logic: could not run"
    exit 1
}

# Run a command, echo its output and return it
# The reset runner's own figure line is read here and not echoed, so the only figures in the log
# are the two printed at the end.
proc run_echo {command} {
    set log ""
    set channel [open [list | {*}$command 2>@1] r]
    while {[gets $channel line] >= 0} {
        append log $line \n
        if {[regexp {^unknown_outputs = } $line]} {
            puts "logic: [string map {"unknown_outputs = " "unknown outputs over both levels "} $line]"
        } else {
            puts $line
        }
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        if {$status < 0} {
            puts $message
        }
    }
    return [list $status $log]
}

# Compile the model, the RTL and the bench
puts "logic: compiling the channel model and the range logic with iverilog -g2012"
set image [file join $work logic_bench.vvp]
set sources [list \
    model/fusra_channel.sv \
    rtl/fusra_clock_gate.sv \
    rtl/fusra_range_flop.sv \
    rtl/fusra_ctrl.sv \
    benches/logic.sv]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    puts $message
    give_up "compile of the channel bench failed"
}

# Run the channel bench
puts "logic: running the channel bench"
lassign [run_echo [list vvp -n $image]] status log
if {$status != 0} {
    give_up "vvp stopped with status $status on the channel bench"
}
if {![regexp -line {^logic_bench: (\d+) checks, (\d+) failed, (\d+) outside the guarantee$} $log -> checks channel_failed outside]} {
    give_up "no summary line from the channel bench"
}
if {$checks == 0} {
    give_up "no check ran in the channel bench"
}

# Run the reset test at both levels
# Status 1 is a failed check with every count printed, status 2 a level that could not run.
puts "logic: running the reset test on the RTL and the gate netlist"
lassign [run_echo [list [info nameofexecutable] tests/ctrl_reset.tcl rtl gates]] status log
if {$status != 0 && $status != 1} {
    give_up "the reset test could not run"
}
set reset_failed 0
foreach level {rtl gates} {
    if {![regexp -line "^ctrl_reset: $level: (\\d+) passed, (\\d+) failed, (\\d+) unknown outputs\$" $log -> passed failed unknown]} {
        give_up "no summary of the reset test on the $level design"
    }
    incr reset_failed $failed
}
if {![regexp -line {^unknown_outputs = (\d+)$} $log -> unknown_outputs]} {
    give_up "no unknown_outputs from the reset test"
}

# Report the figures
puts "logic: channel bench, $checks checks, $channel_failed failed, $outside outside the guarantee"
puts "logic: reset test, $reset_failed failed over both levels"
puts "failures = [expr {$channel_failed + $reset_failed}]"
puts "unknown_outputs = $unknown_outputs"
