#!/usr/bin/env tclsh
# Model agreement measurement tests

source [file join [file dirname [info script]] .. scripts agreement.tcl]
source [file join [file dirname [info script]] expect.tcl]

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
set table [pulse::read_table $folder/sweep.txt]
expect_near "table value" [lindex [pulse::column $table out_rise] 1] 0.5 1e-12
write_file $folder/garbled.txt " i-sweep swept\n 0 0\n 1e-3 x\n"
expect_error "garbled table" "*no number*" {pulse::read_table $folder/garbled.txt}
write_file $folder/short.txt " i-sweep swept\n 0 0\n 1e-3\n"
expect_error "short table row" "*expected 2*" {pulse::read_table $folder/short.txt}
write_file $folder/empty.txt " i-sweep swept\n"
expect_error "table without rows" "*fewer than two*" {pulse::read_table $folder/empty.txt}

# Read a group delay: a 5 ns pole lags by atan(2 pi 1 MHz 5 ns) at 1 MHz
puts "reading group delays"
set phase [expr {-atan(2 * $pi * 1e6 * 5e-9) * 180 / $pi}]
expect_near "group delay of a 5 ns pole" [agreement::group_delay_ns $phase 1e6] 5.0 0.01
expect_near "group delay read at twice the frequency" [agreement::group_delay_ns [expr {2 * $phase}] 2e6] 5.0 0.01
expect_error "leading phase" "*no lag*" {agreement::group_delay_ns [expr {-$phase}] 1e6}
expect_error "phase of an inverted signal" "*no lag*" {agreement::group_delay_ns [expr {$phase - 180}] 1e6}
expect_error "garbled phase" "*needs numbers*" {agreement::group_delay_ns abc 1e6}

# Solve a small system, and refuse a singular one
puts "solving linear systems"
lassign [agreement::solve {{2 1} {1 3}} {3 5}] x y
expect_near "first unknown" $x 0.8 1e-12
expect_near "second unknown" $y 1.4 1e-12
lassign [agreement::solve {{0 1} {1 0}} {2 3}] x y
expect_near "solution that needs a pivot" $x 3.0 1e-12
expect_error "singular system" "*singular*" {agreement::solve {{1 2} {2 4}} {1 2}}
expect_error "too few rows for least squares" "*at least as many rows*" {agreement::least_squares {{1 2}} {1}}

# Build the response of a known low-pass, 1 / (1 + s 3.8 ns + s^2 1.3 ns^2), from 1 MHz to 100 MHz
proc response {tau tau2 gain} {
    set frequencies {}
    set magnitudes {}
    set phases {}
    for {set i 1} {$i <= 100} {incr i} {
        set omega [expr {2 * acos(-1) * $i * 1e6 * 1e-9}]
        set real [expr {1 - $omega * $omega * $tau2}]
        set imaginary [expr {$omega * $tau}]
        lappend frequencies [expr {$i * 1e6}]
        lappend magnitudes [expr {$gain / hypot($real, $imaginary)}]
        lappend phases [expr {-atan2($imaginary, $real)}]
    }
    return [list $frequencies $magnitudes $phases]
}
puts "fitting low-passes"
lassign [response 3.8 1.3 10.0] frequencies magnitudes phases
set weights {}
foreach frequency $frequencies {
    lappend weights [agreement::pulse_weight $frequency 10e-9 1e-9]
}
lassign [agreement::lowpass_fit $frequencies $magnitudes $phases $weights] tau tau2 gain
expect_near "low-pass delay" $tau 3.8 1e-6
expect_near "low-pass curvature" $tau2 1.3 1e-6
expect_near "low-pass gain" $gain 10.0 1e-6
lassign [response 7.6 2.6 1.0] frequencies magnitudes phases
lassign [agreement::lowpass_fit $frequencies $magnitudes $phases $weights] tau tau2 gain
expect_near "low-pass twice as slow" $tau 7.6 1e-6
expect_near "low-pass gain of one" $gain 1.0 1e-6
set leading {}
foreach phase $phases {
    lappend leading [expr {-$phase}]
}
expect_error "leading response" "*no positive delay*" {agreement::lowpass_fit $frequencies $magnitudes $leading $weights}
expect_error "garbled response" "*needs numbers*" {agreement::lowpass_fit $frequencies [lreplace $magnitudes 5 5 x] $phases $weights}
expect_error "short response" "*three or more*" {agreement::lowpass_fit {1e6 2e6} {1 1} {0 0} {1 1}}

# Weigh a 10 ns pulse: no weight at 100 MHz, and sinc^2 of one half at 50 MHz
puts "weighing a pulse"
expect_near "weight at zero frequency" [agreement::pulse_weight 0 10e-9 1e-9] 1.0 1e-12
expect_near "weight at the first null" [agreement::pulse_weight 100e6 10e-9 1e-9] 0.0 1e-12
set half [expr {pow(sin(acos(-1) / 2) / (acos(-1) / 2), 2) * pow(sin(acos(-1) / 20) / (acos(-1) / 20), 2)}]
expect_near "weight at 50 MHz" [agreement::pulse_weight 50e6 10e-9 1e-9] $half 1e-12

# Split three sections of a 1.5 ns all-pass, each with a low-pass of 2.8 ns and 2.95 ns^2
# The chain's group delay at low frequency is 3 (2 x 1.5 + 2.8) = 17.4 ns.
puts "splitting an all-pass chain"
set band_frequencies {}
set band_magnitudes {}
for {set i 10} {$i <= 80} {incr i} {
    set omega [expr {2 * acos(-1) * $i * 1e6 * 1e-9}]
    lappend band_frequencies [expr {$i * 1e6}]
    lappend band_magnitudes [expr {pow(hypot(1 - $omega * $omega * 2.95, $omega * 2.8), -3)}]
}
lassign [agreement::section_fit $band_frequencies $band_magnitudes 17.4 3] allpass tau tau2
expect_near "all-pass time constant" $allpass 1.5 1e-6
expect_near "section delay" $tau 2.8 1e-6
expect_near "section curvature" $tau2 2.95 1e-6
lassign [agreement::section_fit $band_frequencies $band_magnitudes 34.8 3] allpass tau tau2
expect_near "all-pass of a chain twice as long" $allpass 4.4 1e-6
expect_error "delay shorter than the low-pass" "*no all-pass delay*" {agreement::section_fit $band_frequencies $band_magnitudes 5.0 3}
set rising {}
foreach magnitude $band_magnitudes {
    lappend rising [expr {1.0 / $magnitude}]
}
expect_error "response that rises" "*section fit finds*" {agreement::section_fit $band_frequencies $rising 17.4 3}
expect_error "garbled section" "*positive magnitudes*" {agreement::section_fit $band_frequencies [lreplace $band_magnitudes 3 3 abc] 17.4 3}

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
set cubes {}
foreach x $xs {
    lappend cubes [expr {53.0 * $x * (1 + 0.03 * $x - 0.026 * $x * $x)}]
}
lassign [agreement::cubic_fit $xs $cubes] a b c
expect_near "cubic, linear term" $a 53.0 1e-9
expect_near "cubic, square term, its sign kept" [expr {$b / $a}] 0.03 1e-9
expect_near "cubic, cube term, its sign kept" [expr {$c / $a}] -0.026 1e-9
lassign [agreement::cubic_fit [lreverse $xs] [lreverse $cubes]] a b c
expect_near "cubic in reverse order" [expr {$c / $a}] -0.026 1e-9
expect_error "cubic of two points" "*three or more*" {agreement::cubic_fit {1 2} {1 2}}
expect_error "garbled cubic" "*needs numbers*" {agreement::cubic_fit {1 2 y} {1 2 3}}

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

finish
