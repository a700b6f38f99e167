#!/usr/bin/env tclsh
# Model agreement measurement tests

source [file join [file dirname [info script]] .. scripts agreement.tcl]

set passed 0
set failed 0

# Compare with a tolerance
proc expect_near {label got want tolerance} {
    global passed failed
    if {[string is double -strict $got] && abs($got - $want) <= $tolerance} {
        incr passed
        puts "pass  $label ($got)"
    } else {
        incr failed
        puts "FAIL  $label: got '$got', want $want +/- $tolerance"
    }
}

# Expect an error whose text matches a pattern
proc expect_error {label pattern script} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr passed
            puts "pass  $label ($message)"
            return
        }
        incr failed
        puts "FAIL  $label: wrong error '$message'"
        return
    }
    incr failed
    puts "FAIL  $label: no error"
}

# Write a file
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set folder [file join [pwd] build tests agreement]
file mkdir $folder
set pi [expr {acos(-1)}]

# Read figures from a log, with a failed measure among them
puts "reading figures"
write_file $folder/run.log "model_ac: operating point\nvbl_v = 2.000000e-01\ndelay_at = 1.2e-09 targ= 2.1e-08\ngain_high_1mhz           =  9.98e+00\nbroken = \nwindow_ns = nan\n"
set figures [agreement::read_figures $folder/run.log]
expect_near "figure in echo form" [agreement::figure $figures vbl_v] 0.2 1e-12
expect_near "figure in measure form" [agreement::figure $figures gain_high_1mhz] 9.98 1e-12
expect_error "figure never printed" "*no figure*" {agreement::figure $figures switch_pc}
expect_error "figure printed empty" "*no plain number*" {agreement::figure $figures broken}
expect_error "figure printed as nan" "*no plain number*" {agreement::figure $figures window_ns}
expect_error "measure with its trigger times" "*no plain number*" {agreement::figure $figures delay_at}
expect_error "missing log" "*missing*" {agreement::read_figures $folder/absent.log}

# Read a sweep table, and refuse a garbled one
puts "reading tables"
write_file $folder/sweep.txt " i-sweep swept out_rise\n 0 0 0\n 1e-3 1e-3 0.5\n"
set table [agreement::read_table $folder/sweep.txt]
expect_near "table value" [lindex [pulse::column $table out_rise] 1] 0.5 1e-12
write_file $folder/garbled.txt " i-sweep swept\n 0 0\n 1e-3 x\n"
expect_error "garbled table" "*no number*" {agreement::read_table $folder/garbled.txt}
write_file $folder/short.txt " i-sweep swept\n 0 0\n 1e-3\n"
expect_error "short table row" "*expected 2*" {agreement::read_table $folder/short.txt}
write_file $folder/empty.txt " i-sweep swept\n"
expect_error "table without rows" "*fewer than two*" {agreement::read_table $folder/empty.txt}

# Read a group delay: a 5 ns pole lags by atan(2 pi 1 MHz 5 ns) at 1 MHz
puts "reading group delays"
set phase [expr {-atan(2 * $pi * 1e6 * 5e-9) * 180 / $pi}]
expect_near "group delay of a 5 ns pole" [agreement::group_delay_ns $phase 1e6] 5.0 0.01
expect_near "group delay read at twice the frequency" [agreement::group_delay_ns [expr {2 * $phase}] 2e6] 5.0 0.01
expect_error "leading phase" "*no lag*" {agreement::group_delay_ns [expr {-$phase}] 1e6}
expect_error "phase of an inverted signal" "*no lag*" {agreement::group_delay_ns [expr {$phase - 180}] 1e6}
expect_error "garbled phase" "*needs numbers*" {agreement::group_delay_ns abc 1e6}

# Split three sections of a 1.8 ns all-pass with a 0.8 ns pole
# The chain's low-frequency group delay is 3 (2 x 1.8 + 0.8) = 13.2 ns.
puts "splitting an all-pass chain"
set omega [expr {2 * $pi * 50e6}]
set magnitude [expr {pow(1 + pow($omega * 0.8e-9, 2), -1.5)}]
lassign [agreement::allpass_split 13.2 $magnitude 50e6 3] tau pole
expect_near "all-pass time constant" $tau 1.8 1e-6
expect_near "section pole" $pole 0.8 1e-6
lassign [agreement::allpass_split 13.2 [expr {$magnitude * $magnitude}] 50e6 6] tau pole
expect_near "section pole with six sections of the same chain" $pole 0.8 1e-6
expect_error "magnitude above one" "*outside 0 to 1*" {agreement::allpass_split 13.2 1.2 50e6 3}
expect_error "pole longer than the delay" "*no all-pass delay*" {agreement::allpass_split 1.0 $magnitude 50e6 3}
expect_error "garbled delay" "*needs numbers*" {agreement::allpass_split x $magnitude 50e6 3}

# Fit a known curve, y = 2 x - 0.5 x^2, in both orders
puts "fitting curves"
set xs {}
set ys {}
for {set i 0} {$i <= 10} {incr i} {
    set x [expr {$i / 10.0}]
    lappend xs $x
    lappend ys [expr {2 * $x - 0.5 * $x * $x}]
}
lassign [agreement::quadratic_fit $xs $ys] a b
expect_near "linear term" $a 2.0 1e-9
expect_near "square term, its sign kept" $b -0.5 1e-9
lassign [agreement::quadratic_fit [lreverse $xs] [lreverse $ys]] a b
expect_near "square term in reverse order" $b -0.5 1e-9
expect_error "fit of one point" "*two or more pairs*" {agreement::quadratic_fit {1} {2}}
expect_error "fit of one x value" "*different nonzero*" {agreement::quadratic_fit {1 1} {2 2}}
expect_error "garbled fit" "*needs numbers*" {agreement::quadratic_fit {1 x} {2 2}}

# Measure pulses from each range's baseline
# The waveform holds a high-range pulse of 0.1 V on 0.38 V at 100 ns, and a pulse at 400 ns that
# switches to the low range (baseline 0.2 V) at 403 ns and rises by 0.25 V.
puts "measuring pulses"
set text " time v(out) v(range)\n"
for {set i 0} {$i <= 7000} {incr i} {
    set t [expr {$i * 0.1e-9}]
    set range [expr {($t >= 403e-9 && $t < 650e-9) ? 1.8 : 0.0}]
    set base [expr {$range > 0 ? 0.2 : 0.38}]
    set out $base
    foreach start {100e-9 400e-9} height {0.1 0.25} {
        set age [expr {$t - $start - 20e-9}]
        if {$age > 0} {
            set out [expr {$out + $height * ($age / 15e-9) * exp(1 - $age / 15e-9)}]
        }
    }
    append text [format " %.7e %.7e %.7e\n" $t $out $range]
}
write_file $folder/train.txt $text
set waves [pulse::read_waveforms $folder/train.txt]
set high [agreement::pulse_peak $waves 100e-9 250e-9 1.8]
expect_near "high-range peak" [dict get $high peak] 0.1 1e-4
expect_near "high-range pulse stays high" [dict get $high low] 0 0
set low [agreement::pulse_peak $waves 400e-9 550e-9 1.8]
expect_near "low-range peak from its own baseline" [dict get $low peak] 0.25 2e-3
expect_near "low-range pulse is low" [dict get $low low] 1 0
expect_error "low range ended before its baseline" "*ended before*" {agreement::pulse_peak $waves 400e-9 660e-9 1.8}
expect_error "window too short" "*ends before*" {agreement::pulse_peak $waves 100e-9 150e-9 1.8}

# Give the largest peak error, in both orders, with a range mix-up far out
puts "comparing peaks"
expect_near "worst of two errors" [agreement::peak_error_pct {0.1 0.2} {0.101 0.206}] 3.0 1e-9
expect_near "worst of two errors, reversed" [agreement::peak_error_pct {0.2 0.1} {0.206 0.101}] 3.0 1e-9
expect_near "model peak low" [agreement::peak_error_pct {0.2} {0.19}] 5.0 1e-9
expect_near "pulse amplified in the other range" [agreement::peak_error_pct {0.025} {0.25}] 900.0 1e-6
expect_error "unequal counts" "*as many*" {agreement::peak_error_pct {0.1 0.2} {0.1}}
expect_error "negative reference" "*not positive*" {agreement::peak_error_pct {-0.1} {0.1}}
expect_error "garbled peak" "*needs numbers*" {agreement::peak_error_pct {0.1} {abc}}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
