#!/usr/bin/env tclsh
# Pulse measurement tests

source [file join [file dirname [info script]] .. scripts pulse.tcl]
source [file join [file dirname [info script]] expect.tcl]

set folder [file join [pwd] build tests pulse]
file mkdir $folder

# Build a known trapezoid: 0 until 10 ns, 2 V at 12 ns, flat to 20 ns, 0 at 30 ns
set text " time v(a) v(b)\n"
for {set i 0} {$i <= 400} {incr i} {
    set t [expr {$i * 0.1e-9}]
    if {$t < 10e-9} {
        set a 0.0
    } elseif {$t < 12e-9} {
        set a [expr {($t - 10e-9) / 2e-9 * 2.0}]
    } elseif {$t < 20e-9} {
        set a 2.0
    } elseif {$t < 30e-9} {
        set a [expr {2.0 - ($t - 20e-9) / 10e-9 * 2.0}]
    } else {
        set a 0.0
    }
    set b [expr {-0.5 * $a}]
    append text [format " %.7e %.7e %.7e\n" $t $a $b]
}
write_file $folder/trapezoid.txt $text
puts "reading the trapezoid"
set waves [pulse::read_waveforms $folder/trapezoid.txt]
set times [pulse::column $waves time]
set a [pulse::column $waves v(a)]
set b [pulse::column $waves v(b)]

# Check values, extremes and both edges
expect_near "value on the rising edge" [pulse::value_at $times $a 11e-9] 1.0 1e-9
expect_near "peak value" [lindex [pulse::extreme max $times $a 0 40e-9] 1] 2.0 1e-9
expect_near "negative peak" [lindex [pulse::extreme min $times $b 0 40e-9] 1] -1.0 1e-9
expect_near "rising half-height time" [pulse::crossing $times $a 1.0 rise 0 40e-9] 11e-9 1e-12
expect_near "falling half-height time" [pulse::crossing $times $a 1.0 fall 0 40e-9] 25e-9 1e-12
expect_near "falling edge of the inverted copy" [pulse::crossing $times $b -0.5 fall 0 40e-9] 11e-9 1e-12
expect_empty "no crossing after the rise" [pulse::crossing $times $a 1.0 rise 12e-9 40e-9]

# Find the end of the trapezoid from either side of its band
expect_near "last time above a band" [pulse::last_outside $times $a 0.0 0.5 0 40e-9] 27.4e-9 1e-12
expect_near "last time below a band" [pulse::last_outside $times $b 0.0 0.5 0 40e-9] 24.9e-9 1e-12
expect_empty "never outside a wide band" [pulse::last_outside $times $a 1.0 1.5 0 40e-9]

# Pass over a short kick and find the sustained rise
set kick {}
foreach t $times v $a {
    lappend kick [expr {($t > 3e-9 && $t < 3.5e-9) ? 0.3 : $v}]
}
expect_near "departure after a kick" [pulse::sustained_departure $times $kick 0.0 0.1 1e-9 0 40e-9] 10.2e-9 1e-12
expect_near "kick alone when the hold is short" [pulse::sustained_departure $times $kick 0.0 0.1 0.2e-9 0 40e-9] 3.1e-9 1e-12
expect_near "departure of a falling copy" [pulse::sustained_departure $times $b 0.0 0.05 1e-9 0 40e-9] 10.2e-9 1e-12
expect_empty "no departure inside a wide band" [pulse::sustained_departure $times $a 1.0 1.5 1e-9 0 40e-9]

# Remove a known kick with its template, shifted to where it happened
set template_times {0 0.2e-9 0.4e-9 1.4e-9 2e-9}
set template_values {0 0.3 0.25 0.25 0}
set kicked {}
foreach t $times v $a {
    set extra 0.0
    if {$t >= 5e-9 && $t <= 7e-9} {
        set extra [pulse::value_at $template_times $template_values [expr {$t - 5e-9}]]
    }
    lappend kicked [expr {$v + $extra}]
}
expect_near "long kick taken for a departure" [pulse::sustained_departure $times $kicked 0.0 0.1 1e-9 0 40e-9] 5.1e-9 1e-12
set cleaned [pulse::subtract_template $times $kicked $template_times $template_values 5e-9]
expect_near "departure once the kick is removed" [pulse::sustained_departure $times $cleaned 0.0 0.1 1e-9 0 40e-9] 10.2e-9 1e-12
expect_near "value inside the removed kick" [pulse::value_at $times $cleaned 6e-9] 0.0 1e-9
expect_near "pulse untouched after the template" [pulse::value_at $times $cleaned 11e-9] 1.0 1e-9
set misplaced [pulse::subtract_template $times $kicked $template_times $template_values 8e-9]
expect_near "template in the wrong place leaves the kick" [pulse::sustained_departure $times $misplaced 0.0 0.1 1e-9 0 40e-9] 5.1e-9 1e-12

# Pick the worst of unequal values in both orders
expect_near "largest in a window, peak late" [lindex [pulse::extreme max $times $a 15e-9 28e-9] 1] 2.0 1e-9
expect_near "smallest in a window, falling part" [lindex [pulse::extreme min $times $a 15e-9 28e-9] 1] 0.4 1e-9
expect_near "peak time" [lindex [pulse::extreme max $times $a 13e-9 40e-9] 0] 13e-9 1e-12

# Fit a line and a known bow: the least-squares line through y = x + 0.04 x^2 on 0..1 misses its ends by 0.04/6
set xs {}
set ys {}
for {set i 0} {$i <= 100} {incr i} {
    set x [expr {$i / 100.0}]
    lappend xs $x
    lappend ys [expr {$x + 0.04 * $x * $x}]
}
lassign [pulse::line_fit {1 2 3} {5 7 9}] slope intercept
expect_near "slope of an exact line" $slope 2.0 1e-12
expect_near "intercept of an exact line" $intercept 3.0 1e-12
expect_near "nonlinearity of a bow" [pulse::nonlinearity_pct $xs $ys 1.0] 0.6667 0.01
expect_near "nonlinearity in reverse order" [pulse::nonlinearity_pct [lreverse $xs] [lreverse $ys] 1.0] 0.6667 0.01
expect_near "nonlinearity against half the scale" [pulse::nonlinearity_pct $xs $ys 0.5] 1.3333 0.02

# Compare the gain per charge at two charges, falling and rising, in both orders
puts "measuring compression"
set charges {1.0 2.0 5.0 10.0}
expect_near "gain falling at the large charge" [pulse::compression_pct $charges {0.040 0.080 0.199 0.388} 1.0 10.0] -3.0 1e-9
expect_near "gain rising at the large charge" [pulse::compression_pct $charges {0.040 0.080 0.201 0.410} 1.0 10.0] 2.5 1e-9
expect_near "falling gain, list reversed" [pulse::compression_pct [lreverse $charges] {0.388 0.199 0.080 0.040} 1.0 10.0] -3.0 1e-9
expect_near "gain between inner charges" [pulse::compression_pct $charges {0.040 0.080 0.199 0.388} 2.0 5.0] -0.5 1e-9
expect_near "charges written as integers" [pulse::compression_pct {1 10} {0.040 0.388} 1 10] -3.0 1e-9
expect_error "charge missing from the list" "*one pulse of 20*" {pulse::compression_pct $charges {0.040 0.080 0.199 0.388} 1.0 20.0}
expect_error "charge listed twice" "*found 2*" {pulse::compression_pct {1.0 1.0 10.0} {0.04 0.04 0.388} 1.0 10.0}
expect_error "garbled peak" "*needs numbers*" {pulse::compression_pct $charges {0.040 0.080 abc 0.388} 1.0 10.0}
expect_error "peak missing" "*a peak for each*" {pulse::compression_pct $charges {0.040 0.080 0.199} 1.0 10.0}
expect_error "charges in the wrong order" "*under the large*" {pulse::compression_pct $charges {0.040 0.080 0.199 0.388} 10.0 1.0}
expect_error "pulse without a peak" "*no positive peak*" {pulse::compression_pct $charges {0.0 0.080 0.199 0.388} 1.0 10.0}

# Refuse missing and garbled input
expect_error "missing file" "*missing*" {pulse::read_waveforms $folder/absent.txt}
write_file $folder/garbled.txt " time v(a)\n 0 0\n 1e-9 abc\n"
expect_error "garbled value" "*no number*" {pulse::read_waveforms $folder/garbled.txt}
write_file $folder/short.txt " time v(a)\n 0 0\n 1e-9\n"
expect_error "short row" "*expected 2*" {pulse::read_waveforms $folder/short.txt}
write_file $folder/headless.txt " 0 0\n 1e-9 1\n"
expect_error "missing header" "*no header*" {pulse::read_waveforms $folder/headless.txt}
expect_error "unknown column" "*no column*" {pulse::column $waves v(c)}
expect_error "time outside" "*outside*" {pulse::value_at $times $a 1e-6}
expect_error "line through one point" "*two or more*" {pulse::line_fit {1} {1}}
expect_error "figure without a value" "*no numeric*" {pulse::report gain ""}
expect_error "template of one point" "*two or more*" {pulse::subtract_template $times $a {0} {1} 0}
expect_error "template without values" "*two or more*" {pulse::subtract_template $times $a {0 1e-9} {1} 0}

finish
