#!/usr/bin/env tclsh
# Loop gain measurement tests
# Runs tests/loop_gain_test.sp through benches/loop_gain.control, the arithmetic that the stab
# bench uses, and compares the loop's gain, crossing and margin with the closed form below.
# Then runs planted mistakes and checks that each one fails.

source [file join [file dirname [info script]] expect.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join [pwd] build tests loop_gain]
file mkdir $folder
set deck_text [read [set channel [open $root/tests/loop_gain_test.sp]]][close $channel]
set include_text [read [set channel [open $root/benches/loop_gain.control]]][close $channel]

# Complex arithmetic on {real imaginary} pairs
proc complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc complex_inverse {a} {
    complex_divide {1.0 0.0} $a
}
proc complex_magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
proc complex_degrees {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 45.0 / atan(1.0)}
}

# Compute the known loop gain
# Returns {magnitude phase} with the phase continuous, as the sum of the factors' phases:
#   T = 1000 / ((1 + jf/100k) (1 + jf/60M)) * Zp / (Rout + Zp) * Zx / (Zf + Zx)
#   Zx = Rlower || Rin || Cin, the network's lower arm with the amplifier's input on it
#   Zf = Rupper || Cupper
#   Zp = Cload || (Zf + Zx), the output's load
proc known_gain {frequency} {
    set pi [expr {4.0 * atan(1.0)}]
    set w [expr {2.0 * $pi * $frequency}]
    set pole1 [complex_inverse [list 1.0 [expr {$frequency / 1e5}]]]
    set pole2 [complex_inverse [list 1.0 [expr {$frequency / 60e6}]]]
    set zx [complex_inverse [list [expr {1.0 / 2e3 + 1.0 / 100e3}] [expr {$w * 1e-12}]]]
    set zf [complex_inverse [list [expr {1.0 / 2e3}] [expr {$w * 0.2e-12}]]]
    set arm [complex_add $zf $zx]
    set zp [complex_inverse [complex_add [list 0.0 [expr {$w * 5e-12}]] [complex_inverse $arm]]]
    set output [complex_divide $zp [complex_add {100.0 0.0} $zp]]
    set divider [complex_divide $zx $arm]
    set factors [list $pole1 $pole2 $output $divider]
    set magnitude 1000.0
    set phase 0.0
    foreach factor $factors {
        set magnitude [expr {$magnitude * [complex_magnitude $factor]}]
        set phase [expr {$phase + [complex_degrees $factor]}]
    }
    list $magnitude $phase
}

# Find the known crossing by bisection in log frequency
proc known_crossing {} {
    set low 3.0
    set high 9.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [known_gain [expr {10.0 ** $middle}]] 0] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set frequency [expr {10.0 ** $low}]
    list $frequency [expr {180.0 + [lindex [known_gain $frequency] 1]}]
}

# Run a deck with ROOT at a folder that holds benches/loop_gain.control
# Returns the figures as a dict, with error set to 1 when ngspice reported an error.
proc run_deck {name deck include} {
    global folder
    set run $folder/$name
    file mkdir $run/benches
    write_file $run/deck.sp $deck
    write_file $run/benches/loop_gain.control $include
    set ::env(ROOT) $run
    catch {exec ngspice -b $run/deck.sp > $run/run.log 2>@1}
    set figures [dict create error 0]
    set channel [open $run/run.log]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
        if {[string match -nocase "*error*" $line]} {
            dict set figures error 1
        }
    }
    close $channel
    return $figures
}

# List what disagrees with the known loop by more than 0.1%
set frequencies {1k 1e3 100k 1e5 1meg 1e6 10meg 1e7 100meg 1e8}
proc mismatches {figures} {
    global frequencies
    set wrong {}
    foreach {label frequency} $frequencies {
        lassign [known_gain $frequency] magnitude phase
        foreach {key want tolerance} [list magnitude_$label $magnitude [expr {1e-3 * $magnitude}] \
                phase_$label $phase 0.0573] {
            set got [expr {[dict exists $figures $key] ? [dict get $figures $key] : ""}]
            if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
                lappend wrong "$key: got '$got', want $want +/- $tolerance"
            }
        }
    }
    lassign [known_crossing] unity margin
    foreach {key want} [list unity_hz $unity pm_deg $margin] {
        set got [expr {[dict exists $figures $key] ? [dict get $figures $key] : ""}]
        if {![string is double -strict $got] || abs($got - $want) > 1e-3 * abs($want)} {
            lappend wrong "$key: got '$got', want $want +/- 0.1%"
        }
    }
    if {[dict get $figures error]} {
        lappend wrong "ngspice reported an error"
    }
    return $wrong
}

# Measure the known loop
# The phase tolerance, 0.0573 deg, is the angle of a 0.1% error in the complex gain.
lassign [known_crossing] unity margin
puts [format "known loop: unity gain at %.6g Hz, phase margin %.6g deg" $unity $margin]
puts "running the known loop"
set figures [run_deck known $deck_text $include_text]
expect_equal "ngspice ran without an error" [dict get $figures error] 0
foreach {label frequency} $frequencies {
    lassign [known_gain $frequency] magnitude phase
    set got [expr {[dict exists $figures magnitude_$label] ? [dict get $figures magnitude_$label] : ""}]
    expect_near "magnitude at $label Hz" $got $magnitude [expr {1e-3 * $magnitude}]
    set got [expr {[dict exists $figures phase_$label] ? [dict get $figures phase_$label] : ""}]
    expect_near "phase at $label Hz" $got $phase 0.0573
}
set got [expr {[dict exists $figures unity_hz] ? [dict get $figures unity_hz] : ""}]
expect_near "unity-gain frequency" $got $unity [expr {1e-3 * $unity}]
set got [expr {[dict exists $figures pm_deg] ? [dict get $figures pm_deg] : ""}]
expect_near "phase margin" $got $margin [expr {1e-3 * $margin}]
expect_empty "no mismatch" [mismatches $figures]

# Show that this loop tells a one-sided break apart
# The open copy drives the amplifier's input alone from an ideal source.
set got [expr {[dict exists $figures open_pm_deg] ? [dict get $figures open_pm_deg] : ""}]
if {[string is double -strict $got] && abs($got - $margin) > 5.0} {
    incr passed
    puts "pass  one-sided break reads the margin more than 5 deg off ($got against $margin)"
} else {
    incr failed
    puts "FAIL  one-sided break: got '$got', want more than 5 deg off $margin"
}

# Plant mistakes and expect each to fail
# Each entry names the mistake, the text it replaces and what replaces it, in the include or
# in the deck.
set mistakes {
    "gain doubled" include
        "let {$loop}_db = db({$loop}_gain)"
        "let {$loop}_gain = 2*{$loop}_gain\nlet {$loop}_db = db({$loop}_gain)"
    "gain of the wrong sign" include
        "let {$loop}_gain = -1/(1 - 1/loop_mixed)"
        "let {$loop}_gain = 1/(1 - 1/loop_mixed)"
    "mixed term without its factor of 2" include
        "let loop_mixed = 2*("
        "let loop_mixed = ("
    "injections swapped" deck
        "let loop_v1 = v(voltage_amp)\nlet loop_i1 = i(vvoltage)\nlet loop_v2 = v(current_amp)\nlet loop_i2 = i(vcurrent)"
        "let loop_v1 = v(current_amp)\nlet loop_i1 = i(vcurrent)\nlet loop_v2 = v(voltage_amp)\nlet loop_i2 = i(vvoltage)"
    "current read with the wrong sign" deck
        "let loop_i1 = i(vvoltage)"
        "let loop_i1 = -i(vvoltage)"
    "current injected on the network's side" deck
        "Icurrent 0 current_amp"
        "Icurrent 0 current_network"
    "vector missing" deck
        "let loop_i2 = i(vcurrent)\n"
        ""
    "loop not named" deck
        "set loop = known\n"
        ""
}
set index 0
foreach {mistake where old new} $mistakes {
    incr index
    set old [subst -nocommands -novariables $old]
    set new [subst -nocommands -novariables $new]
    set deck $deck_text
    set include $include_text
    if {$where eq "include"} {
        set planted [string map [list $old $new] $include]
        set changed [expr {$planted ne $include}]
        set include $planted
    } else {
        set planted [string map [list $old $new] $deck]
        set changed [expr {$planted ne $deck}]
        set deck $planted
    }
    if {!$changed} {
        incr failed
        puts "FAIL  $mistake: the text to replace is not in the $where"
        continue
    }
    puts "running with a planted mistake: $mistake"
    set wrong [mismatches [run_deck mistake_$index $deck $include]]
    if {[llength $wrong] > 0} {
        incr passed
        puts "pass  $mistake fails ([lindex $wrong 0])"
    } else {
        incr failed
        puts "FAIL  $mistake passes"
    }
}

finish
