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

# Find the sample index and weight of a time, from a starting index
proc rating::locate {times t index} {
    set last [expr {[llength $times] - 2}]
    while {$index < $last && [lindex $times [expr {$index + 1}]] <= $t} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    if {$t1 <= $t0} {
        return [list $index 0.0]
    }
    return [list $index [expr {min(1.0, max(0.0, ($t - $t0) / ($t1 - $t0)))}]]
}

# Split the starts of a sliding window into spans with the same samples inside
# Within a span the level at each end of the window is linear in the start, and the samples
# strictly inside stay the same. Each span records its two starts, where the window's ends lie
# at both starts (index and weight), and the index range of the samples inside. The spans
# depend on the times alone, so every pair of nodes shares them.
proc rating::spans {times window} {
    set end [lindex $times end]
    set starts {}
    foreach t $times {
        foreach s [list $t [expr {$t - $window}]] {
            if {$s >= [lindex $times 0] && $s <= $end - $window} {
                lappend starts $s
            }
        }
    }
    set starts [lsort -real -unique $starts]
    if {[llength $starts] == 1} {
        lappend starts [lindex $starts 0]
    }
    set spans {}
    set near 0
    set far 0
    set first 0
    set inside_last -1
    set count [llength $times]
    foreach a [lrange $starts 0 end-1] b [lrange $starts 1 end] {
        set at_a [rating::locate $times $a $near]
        set at_b [rating::locate $times $b [lindex $at_a 0]]
        set near [lindex $at_a 0]
        set at_a_end [rating::locate $times [expr {$a + $window}] $far]
        set at_b_end [rating::locate $times [expr {$b + $window}] [lindex $at_a_end 0]]
        set far [lindex $at_a_end 0]

        # Find the samples from b to a + window
        while {$first < $count && [lindex $times $first] < $b} {
            incr first
        }
        while {$inside_last + 1 < $count && [lindex $times [expr {$inside_last + 1}]] <= $a + $window} {
            incr inside_last
        }
        lappend spans [list $a $b {*}$at_a {*}$at_b {*}$at_a_end {*}$at_b_end $first $inside_last]
    }
    return $spans
}

# Find the largest level that a waveform keeps for a whole window
# The waveform is taken as linear between samples, and a window must end within it. Within a
# span the lowest level is the least of the two ends and the samples inside, so its best start
# lies at an end of the span or where the two ends cross. Returns {level start}, or {-1 ""} when
# the waveform is shorter than the window.
proc rating::held {values spans} {
    set best -1
    set best_start ""
    set queue {}
    set head 0
    set admitted -1
    foreach span $spans {
        lassign $span a b i_a w_a i_b w_b i_a_end w_a_end i_b_end w_b_end first last

        # Keep the least sample inside, the queue's values rising
        while {$admitted < $last} {
            incr admitted
            set value [lindex $values $admitted]
            while {[llength $queue] > $head && [lindex $values [lindex $queue end]] >= $value} {
                set queue [lreplace $queue end end]
            }
            lappend queue $admitted
        }
        while {[llength $queue] > $head && [lindex $queue $head] < $first} {
            incr head
        }
        set inside [expr {[llength $queue] > $head && $first <= $last ?
            [lindex $values [lindex $queue $head]] : 1e30}]

        # Take the levels at both ends of the window at both starts
        set start_a [expr {[lindex $values $i_a] + $w_a * ([lindex $values [expr {$i_a + 1}]] - [lindex $values $i_a])}]
        set start_b [expr {[lindex $values $i_b] + $w_b * ([lindex $values [expr {$i_b + 1}]] - [lindex $values $i_b])}]
        set end_a [expr {[lindex $values $i_a_end] + $w_a_end * ([lindex $values [expr {$i_a_end + 1}]] - [lindex $values $i_a_end])}]
        set end_b [expr {[lindex $values $i_b_end] + $w_b_end * ([lindex $values [expr {$i_b_end + 1}]] - [lindex $values $i_b_end])}]

        # Try both starts and the crossing of the two ends
        set candidates [list [list [expr {min($start_a, $end_a)}] $a] [list [expr {min($start_b, $end_b)}] $b]]
        set gap_a [expr {$start_a - $end_a}]
        set gap_b [expr {$start_b - $end_b}]
        if {$gap_a * $gap_b < 0} {
            set x [expr {$gap_a / ($gap_a - $gap_b)}]
            lappend candidates [list [expr {$start_a + $x * ($start_b - $start_a)}] [expr {$a + $x * ($b - $a)}]]
        }
        foreach candidate $candidates {
            lassign $candidate level start
            set level [expr {min($level, $inside)}]
            if {$level > $best} {
                set best $level
                set best_start $start
            }
        }
    }
    return [list $best $best_start]
}

# Find the largest voltage across two terminals of any device
# Returns a dict: peak and held each hold {volts device terminals time}, peak for the largest
# value at any sample and held for the largest level kept for a whole window, and end holds the
# largest voltage at the last sample.
proc rating::largest {waves cell instance ports window} {
    set names [rating::columns $cell $instance $ports]
    set times [pulse::column $waves time]
    set count [llength $times]
    set spans [rating::spans $times $window]
    if {[llength $spans] == 0 || [lindex [rating::held [lrepeat $count 0.0] $spans] 0] < 0} {
        error "the run is shorter than the window of $window s"
    }
    set pairs {{0 2 drain-source} {1 2 gate-source} {1 0 gate-drain} {3 2 body-source}
        {3 0 body-drain} {1 3 gate-body}}
    set peak [list -1 "" "" ""]
    set end -1

    # Measure each pair of nodes once, naming it after its first device
    set known [dict create]
    foreach device [dict get $cell devices] {
        foreach pair $pairs {
            lassign $pair first second terminals
            set one [dict get $names [lindex $device [expr {$first + 1}]]]
            set other [dict get $names [lindex $device [expr {$second + 1}]]]
            set key [lsort [list $one $other]]
            if {[dict exists $known $key]} {
                continue
            }
            set columns {}
            foreach node [list $one $other] {
                if {$node eq "0"} {
                    lappend columns [lrepeat $count 0.0]
                } else {
                    lappend columns [pulse::column $waves $node]
                }
            }
            lassign $columns a b
            set across {}
            set largest -1
            set at ""
            foreach t $times x $a y $b {
                set value [expr {abs($x - $y)}]
                lappend across $value
                if {$value > $largest} {
                    set largest $value
                    set at $t
                }
            }
            dict set known $key [list $largest [lindex $device 0] $terminals $across]
            if {$largest > [lindex $peak 0]} {
                set peak [list $largest [lindex $device 0] $terminals $at]
            }
            set end [expr {max($end, [lindex $across end])}]
        }
    }

    # Find the held level, largest peaks first
    # No level held for a window exceeds the pair's peak, so the search stops at the first pair
    # whose peak lies under the best level found.
    set held [list -1 "" "" ""]
    set order [lsort -real -decreasing -stride 2 -index {1 0} [dict get $known]]
    foreach {key entry} $order {
        lassign $entry largest name terminals across
        if {$largest <= [lindex $held 0]} {
            break
        }
        lassign [rating::held $across $spans] level start
        if {$level > [lindex $held 0]} {
            set held [list $level $name $terminals $start]
        }
    }
    return [dict create peak $peak held $held end $end]
}
