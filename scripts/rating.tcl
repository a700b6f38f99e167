# Device voltage measurements on ngspice waveforms
#
# These procedures read a cell's MOSFETs from its SPICE subcircuit and find the largest voltage
# across any two terminals of any device in a waveform table that pulse::read_waveforms read.
# Every procedure raises an error when its input is missing or garbled, so a bench that cannot
# be measured fails.

namespace eval rating {}

# Read a subcircuit's pins and MOSFETs
# Returns a dict with pins (in order) and devices, a list of {name drain gate source body}. A
# MOSFET is an instance of a kit fet, whether written as X or M.
proc rating::devices {path cell} {
    if {![file readable $path]} {
        error "cell file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines and drop comments
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Find the subcircuit and read its devices
    set pins ""
    set devices {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                set inside 1
                set pins [lsearch -all -inline -not [lrange $words 2 end] *=*]
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 2
            break
        }
        set fet [lsearch -regexp $words {^sky130_fd_pr__[np]fet}]
        if {$fet < 0} {
            continue
        }
        if {$fet != 5 || ![string match {[xm]*} [lindex $words 0]]} {
            error "cell $cell in $path: '$line' is no MOSFET of four terminals"
        }
        lappend devices [lrange $words 0 4]
    }
    if {$inside == 0} {
        error "cell file $path holds no subcircuit $cell"
    }
    if {$inside == 1} {
        error "cell $cell in $path has no .ends"
    }
    if {[llength $devices] == 0} {
        error "cell $cell in $path holds no MOSFET"
    }
    return [dict create pins $pins devices $devices]
}

# Name each node of an instance as the waveform table does
# ports gives the instance's nodes in pin order. A pin on ground maps to 0, an inner node to
# instance.node.
proc rating::columns {cell instance ports} {
    set pins [dict get $cell pins]
    if {[llength $ports] != [llength $pins]} {
        error "instance $instance has [llength $ports] ports for [llength $pins] pins"
    }
    set names [dict create]
    foreach pin $pins port $ports {
        dict set names $pin [string tolower $port]
    }
    foreach device [dict get $cell devices] {
        foreach node [lrange $device 1 4] {
            if {![dict exists $names $node]} {
                dict set names $node [string tolower $instance].$node
            }
        }
    }
    return $names
}

# Find the largest voltage across two terminals of any device
# Returns {volts device terminals time end}, where end is the largest such voltage at the last
# sample, which shows a stress that stays.
proc rating::largest {waves cell instance ports} {
    set names [rating::columns $cell $instance $ports]
    set count [llength [pulse::column $waves time]]
    set times [pulse::column $waves time]
    set worst [list -1 "" "" "" -1]
    set pairs {{0 2 drain-source} {1 2 gate-source} {1 0 gate-drain} {3 2 body-source}
        {3 0 body-drain} {1 3 gate-body}}
    foreach device [dict get $cell devices] {
        set values {}
        foreach node [lrange $device 1 4] {
            set column [dict get $names $node]
            if {$column eq "0"} {
                lappend values [lrepeat $count 0.0]
            } else {
                lappend values [pulse::column $waves $column]
            }
        }
        foreach pair $pairs {
            lassign $pair first second terminals
            set largest -1
            set at 0
            foreach t $times a [lindex $values $first] b [lindex $values $second] {
                set across [expr {abs($a - $b)}]
                if {$across > $largest} {
                    set largest $across
                    set at $t
                }
            }
            set last [expr {abs([lindex $values $first end] - [lindex $values $second end])}]
            if {$largest > [lindex $worst 0]} {
                set worst [list $largest [lindex $device 0] $terminals $at [lindex $worst 4]]
            }
            if {$last > [lindex $worst 4]} {
                lset worst 4 $last
            }
        }
    }
    return $worst
}
