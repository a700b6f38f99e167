#!/usr/bin/env tclsh
# Side-by-side sign-off runs
#
# `tclsh scripts/signoff_all.tcl CONFIG ...` starts `signoff run` on every configuration at
# once, writes each one's output into build/test/NAME.log, and prints a log whole as soon as
# its run ends, so the logs never interleave. It exits with 1 when any run failed. Words that
# name no .toml file, such as `--only lock`, go to every run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
# Split the configurations from the options
set configs {}
set options {}
foreach word $argv {
    if {[string match *.toml $word]} {
        lappend configs $word
    } else {
        lappend options $word
    }
}
if {[llength $configs] == 0} {
    puts stderr "usage: tclsh scripts/signoff_all.tcl \[OPTION ...\] CONFIG ..."
    exit 2
}
set folder [file join build test]
file mkdir $folder

# Start one run
proc start {config} {
    global folder logs running options
    set name [file rootname [file tail $config]]
    set path [file join $folder $name.log]
    set logs($config) [open $path w]
    set channel [open [list | signoff run $config {*}$options 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list collect $config $channel $path]
    incr running
    puts "signoff_all: signoff run $config [join $options] started, output into $path"
}

# Copy a run's output into its log, and print the log once the run ends
proc collect {config channel path} {
    global logs running failed
    puts -nonewline $logs($config) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $logs($config)
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        if {$status < 0} {
            puts "signoff_all: $config: $message"
        }
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    puts "signoff_all: signoff run $config ended with status $status, its log follows"
    puts -nonewline $text
    puts "signoff_all: end of $path"
    if {$status != 0} {
        lappend failed $config
    }
    incr running -1
}

# Run every configuration and wait for all
set running 0
set failed {}
foreach config $configs {
    if {![file isfile $config]} {
        puts "signoff_all: no configuration $config"
        exit 2
    }
}
foreach config $configs {
    start $config
}
while {$running > 0} {
    vwait running
}
if {[llength $failed] > 0} {
    puts "signoff_all: failed: [join $failed {, }]"
    exit 1
}
puts "signoff_all: every run ended with status 0"
