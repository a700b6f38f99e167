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

# Fit a known polynomial, y = 1.02 - 0.05 x + 0.03 x^2, in both orders
puts "fitting polynomials"
set xs {0.001 0.002 0.005 0.01 0.02 0.05 0.1 0.2 0.5 1.0}
set ys {}
foreach x $xs {
    lappend ys [expr {1.02 - 0.05 * $x + 0.03 * $x * $x}]
}
lassign [agreement::polynomial_fit $xs $ys 2] c0 c1 c2
expect_near "polynomial constant" $c0 1.02 1e-9
expect_near "polynomial linear term, its sign kept" $c1 -0.05 1e-9
expect_near "polynomial square term" $c2 0.03 1e-9
lassign [agreement::polynomial_fit [lreverse $xs] [lreverse $ys] 2] c0 c1 c2
expect_near "polynomial in reverse order" $c1 -0.05 1e-9
lassign [agreement::polynomial_fit {1 2 3} {2 4 6} 1] c0 c1
expect_near "line through the origin" $c0 0.0 1e-9
expect_error "polynomial of too few points" "*3 or more pairs*" {agreement::polynomial_fit {1 2} {1 2} 2}
expect_error "polynomial of a negative order" "*order of 0 or more*" {agreement::polynomial_fit {1 2} {1 2} -1}
expect_error "garbled polynomial" "*needs numbers*" {agreement::polynomial_fit {1 x 3} {1 2 3} 2}

# Recover a block's compression from its peaks
# The block has a linear gain of 0.95 and gives y (1 - 0.04 y - 0.02 y^2) for y = 0.95 in.
puts "fitting compression"
set inputs {0.001 0.005 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6}
set outputs {}
foreach input $inputs {
    set y [expr {0.95 * $input}]
    lappend outputs [expr {$y * (1 - 0.04 * $y - 0.02 * $y * $y)}]
}
lassign [agreement::compression $inputs $outputs] gain bend bow
expect_near "compression, linear gain" $gain 0.95 1e-9
expect_near "compression, bend" $bend -0.04 1e-9
expect_near "compression, bow" $bow -0.02 1e-9
lassign [agreement::compression [lreverse $inputs] [lreverse $outputs]] gain bend bow
expect_near "compression in reverse order" $bow -0.02 1e-9
set expanding {}
foreach input $inputs {
    set y [expr {10.0 * $input}]
    lappend expanding [expr {$y * (1 + 0.01 * $y)}]
}
lassign [agreement::compression $inputs $expanding] gain bend bow
expect_near "gain that rises with the level" $bend 0.01 1e-9
expect_near "gain that rises, no bow" $bow 0.0 1e-9
expect_error "compression of two peaks" "*three or more*" {agreement::compression {0.1 0.2} {0.1 0.2}}
expect_error "compression of a negative peak" "*positive peaks*" {agreement::compression {0.1 0.2 0.3} {0.1 -0.2 0.3}}
expect_error "garbled compression" "*needs numbers*" {agreement::compression {0.1 0.2 0.3} {0.1 abc 0.3}}
expect_error "compression with a peak missing" "*three or more*" {agreement::compression {0.1 0.2 0.3} {0.1 0.2}}

# Measure a train of pulses on a sloping baseline
# The baseline is 0.2 V rising 1 mV each 100 ns, and the pulses of 5 mV and 50 mV start at
# 40 ns and 120 ns and peak 8 ns later.
puts "measuring pulse heights"
set times {}
set values {}
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 0.1e-9}]
    set v [expr {0.2 + 1e-3 * $t / 100e-9}]
    foreach start {40e-9 120e-9} height {0.005 0.05} {
        set age [expr {$t - $start}]
        if {$age > 0 && $age < 16e-9} {
            set v [expr {$v + $height * sin(acos(-1) * $age / 16e-9)}]
        }
    }
    lappend times $t
    lappend values $v
}
lassign [agreement::pulse_heights $times $values {40e-9 120e-9} 60e-9] small large
expect_near "small pulse over its baseline" $small [expr {0.005 + 1e-3 * 17.5e-9 / 100e-9}] 1e-6
expect_near "large pulse over its baseline" $large [expr {0.05 + 1e-3 * 17.5e-9 / 100e-9}] 1e-6
lassign [agreement::pulse_heights $times $values {120e-9 40e-9} 60e-9] large small
expect_near "pulses taken in reverse order" $small [expr {0.005 + 1e-3 * 17.5e-9 / 100e-9}] 1e-6
expect_error "pulse too early for its baseline" "*outside*" {agreement::pulse_heights $times $values {10e-9} 60e-9}
expect_error "garbled start" "*numeric starts*" {agreement::pulse_heights $times $values {40e-9 abc} 60e-9}
expect_error "no search length" "*positive search length*" {agreement::pulse_heights $times $values {40e-9} 0}
expect_error "waveform with a value missing" "*value for each time*" {agreement::pulse_heights $times [lrange $values 1 end] {40e-9} 60e-9}

# Spread a train of two pulses, 80 ns apart on a baseline of 0.2 V with a 1 mV tail, to 250 ns
puts "spreading pulses"
set times {}
set values {}
for {set i 0} {$i <= 2000} {incr i} {
    set t [expr {$i * 0.1e-9}]
    set v 0.2
    foreach start {40e-9 120e-9} height {0.01 0.1} {
        set age [expr {$t - $start}]
        if {$age > 0 && $age < 16e-9} {
            set v [expr {$v + $height * sin(acos(-1) * $age / 16e-9)}]
        }
    }
    if {$t > 130e-9} {
        set v [expr {$v + 1e-3}]
    }
    lappend times $t
    lappend values $v
}
lassign [agreement::spread_pulses $times $values {40e-9 120e-9} 20e-9 60e-9 250e-9 40e-9] spread_times spread_values
expect_near "rest ahead of the first copy" [pulse::value_at $spread_times $spread_values 10e-9] 0.2 1e-12
expect_near "first copy's peak in place" [pulse::value_at $spread_times $spread_values 48e-9] 0.21 1e-9
expect_near "second copy's peak 250 ns on" [pulse::value_at $spread_times $spread_values 298e-9] 0.3 1e-9
expect_near "second copy keeps its tail" [pulse::value_at $spread_times $spread_values 320e-9] 0.201 1e-9
expect_near "back at rest after the copy" [pulse::value_at $spread_times $spread_values 450e-9] 0.2 1e-12
lassign [agreement::spread_pulses $times $values {120e-9 40e-9} 20e-9 60e-9 250e-9 40e-9] spread_times spread_values
expect_near "pulses copied in the order given" [pulse::value_at $spread_times $spread_values 48e-9] 0.3 1e-9
set heights [agreement::pulse_heights $spread_times $spread_values {40e-9 290e-9} 100e-9]
expect_near "copied pulse keeps its height" [lindex $heights 1] 0.01 1e-9
expect_error "copies that overlap" "*no rest between*" {agreement::spread_pulses $times $values {40e-9} 20e-9 60e-9 150e-9 40e-9}
expect_error "first copy before zero" "*before zero*" {agreement::spread_pulses $times $values {40e-9} 20e-9 60e-9 250e-9 10e-9}
expect_error "garbled start" "*numeric starts*" {agreement::spread_pulses $times $values {40e-9 x} 20e-9 60e-9 250e-9 40e-9}
expect_error "copy past the waveform" "*outside*" {agreement::spread_pulses $times $values {180e-9} 20e-9 60e-9 250e-9 40e-9}
expect_error "waveform with a value missing" "*a value each*" {agreement::spread_pulses $times [lrange $values 1 end] {40e-9} 20e-9 60e-9 250e-9 40e-9}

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
