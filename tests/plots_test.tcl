#!/usr/bin/env tclsh
# Datasheet plot data tests

source [file join [file dirname [info script]] .. scripts plots.tcl]
source [file join [file dirname [info script]] expect.tcl]

set folder [file join [pwd] build tests plots]
file delete -force $folder
file mkdir $folder

# Fit three points with a known bow
# The line through (0,0), (1,1.5), (2,2) is y = x + 1/6, so the residuals are -1/6, +1/3 and
# -1/6, and the full scale at 2 is 13/6. The middle point lies above the line.
puts "fitting a known bow"
lassign [plots::deviations_pct {0 1 2} {0 1.5 2} 2] full_scale deviations
expect_near "full scale at the top charge" $full_scale [expr {13.0 / 6}] 1e-12
expect_near "deviation above the line" [lindex $deviations 1] [expr {100.0 / 3 / (13.0 / 6)}] 1e-9
expect_near "deviation below the line" [lindex $deviations 0] [expr {-100.0 / 6 / (13.0 / 6)}] 1e-9
expect_near "deviation at the top" [lindex $deviations 2] [expr {-100.0 / 6 / (13.0 / 6)}] 1e-9
lassign [plots::deviations_pct {2 1 0} {2 1.5 0} 2] - reversed
expect_near "deviation above the line in reverse order" [lindex $reversed 1] 15.3846 1e-4

# Agree with the linearity figure of the benches
# A range of 1 pC to 10 pC at 32 mV/pC with a bow of 0.1 mV/pC^2, as the inl bench reads it.
set charges {}
set peaks {}
for {set charge 1} {$charge <= 10} {incr charge} {
    lappend charges $charge.0
    lappend peaks [expr {0.032 * $charge + 1e-4 * $charge * $charge}]
}
lassign [plots::deviations_pct $charges $peaks 10.0] full_scale deviations
set worst [tcl::mathfunc::max {*}[lmap value $deviations {expr {abs($value)}}]]
expect_near "largest deviation equals the nonlinearity" $worst [pulse::nonlinearity_pct $charges $peaks $full_scale] 1e-12
expect_near "full scale of the bowed range" $full_scale [expr {[lindex [pulse::line_fit $charges $peaks] 0] * 10 + [lindex [pulse::line_fit $charges $peaks] 1]}] 1e-12
# The line through q^2 on 1..10 is 11 q - 22, so both ends lie 12 above it: 1.2 mV over a full
# scale of 0.0331 * 10 - 0.0022 V.
expect_near "bowed range's top lies above its line" [lindex $deviations end] [expr {100 * 1.2e-3 / 0.3288}] 1e-9
expect_near "bowed range's bottom lies above its line" [lindex $deviations 0] [expr {100 * 1.2e-3 / 0.3288}] 1e-9

# Find no deviation on a straight low range
lassign [plots::deviations_pct {10 20 30 40 100} {0.032 0.064 0.096 0.128 0.32} 100] full_scale deviations
expect_near "full scale of a straight range" $full_scale 0.32 1e-12
expect_near "deviation on a straight range" [tcl::mathfunc::max {*}[lmap value $deviations {expr {abs($value)}}]] 0.0 1e-9

# Refuse a fit that cannot be made
expect_error "range of one pulse" "*two or more*" {plots::deviations_pct {5} {0.16} 10}
expect_error "falling range" "*not positive*" {plots::deviations_pct {1 2} {0.2 0.1} 10}

# Read the inl bench's pulse lines against their list
puts "reading pulse lines"
write_file $folder/pulses.txt "# start_ns charge_pc force\n100 1.0 high\n220 10.0 high\n340 10.0 low\n460 100.0 low\n"
set cases [pulse::read_cases $folder/pulses.txt]
set good "inl: reading pulses and waveforms
pulse   100.0 ns   1.000 pC  high  peak  0.03235 V
pulse   220.0 ns  10.000 pC  high  peak  0.31990 V
pulse   340.0 ns  10.000 pC  low  peak  0.03170 V
pulse   460.0 ns 100.000 pC  low  peak  0.31749 V
inl_high_pct = 0.238261
inl_low_pct = 0.33743
"
write_file $folder/good.log $good
set pulses [plots::read_inl_log $folder/good.log $cases]
expect_equal "high-range charges" [lindex [dict get $pulses high] 0] {1.000 10.000}
expect_equal "low-range peaks" [lindex [dict get $pulses low] 1] {0.03170 0.31749}
expect_near "figure line" [plots::read_figure $folder/good.log inl_low_pct] 0.33743 1e-12

# Refuse garbled and partial logs
write_file $folder/garbled.log [string map {0.31990 0.3I990} $good]
expect_error "garbled peak" "*no pulse line*" {plots::read_inl_log $folder/garbled.log $cases}
write_file $folder/short.log [string map {"pulse   340.0 ns  10.000 pC  low  peak  0.03170 V\n" ""} $good]
expect_error "missing pulse line" "*3 pulse lines*4 pulses*" {plots::read_inl_log $folder/short.log $cases}
write_file $folder/swapped.log [string map {"pC  low  peak  0.03170" "pC  high  peak  0.03170"} $good]
expect_error "pulse in the wrong range" "*where the list has*" {plots::read_inl_log $folder/swapped.log $cases}
write_file $folder/moved.log [string map {"pulse   220.0 ns" "pulse   230.0 ns"} $good]
expect_error "pulse at the wrong time" "*where the list has*" {plots::read_inl_log $folder/moved.log $cases}
expect_error "missing log" "*missing*" {plots::read_inl_log $folder/absent.log $cases}

# Refuse a figure that is missing, repeated or no number
expect_error "missing figure" "*0 lines*" {plots::read_figure $folder/good.log switch_pc}
write_file $folder/twice.log "switch_pc = 9.3\nswitch_pc = 9.4\n"
expect_error "repeated figure" "*2 lines*" {plots::read_figure $folder/twice.log switch_pc}
write_file $folder/word.log "switch_pc = nan(ind)\n"
expect_error "figure without a number" "*no number*" {plots::read_figure $folder/word.log switch_pc}
write_file $folder/infinite.log "switch_pc = inf\n"
expect_error "infinite figure" "*no number*" {plots::read_figure $folder/infinite.log switch_pc}
write_file $folder/nan.log [string map {0.03170 nan} $good]
expect_error "peak that is not a number" "*no pulse line*" {plots::read_inl_log $folder/nan.log $cases}
expect_error "data row that is not a number" "*no number*" {plots::write_data $folder/nan.dat {{1.0 0.5} {2.0 NaN}}}
expect_error "data file with no row" "*no data*" {plots::write_data $folder/empty.dat {}}

# Read the bands of a spec table
puts "reading spec tables"
write_file $folder/limits.toml {[[spec]]
name = "switch_mismatch"
figure = "switch.switch_pc"
min = 8.0
max = 12.0
samples = 20

[[spec]]
name = "switch_corners"
min = 6.5
max = 13.5

[[bench]]
name = "other"
min = 1.0
}
set spec [plots::read_spec $folder/limits.toml switch_mismatch]
expect_near "mismatch band's floor" [dict get $spec min] 8.0 1e-12
expect_near "sample count" [dict get $spec samples] 20 1e-12
expect_near "corner band's ceiling" [dict get [plots::read_spec $folder/limits.toml switch_corners] max] 13.5 1e-12
expect_error "unknown spec" "*no spec named*" {plots::read_spec $folder/limits.toml other}

# Cut a pulse from its pre-pulse baseline
# A 2 V trapezoid starts at 10 ns on a 0.4 V baseline; the range rises at 11 ns.
puts "cutting a known pulse"
set text " time v(out) v(range)\n"
for {set i 0} {$i <= 400} {incr i} {
    set t [expr {$i * 0.1e-9}]
    if {$t < 10e-9} {
        set a 0.0
    } elseif {$t < 12e-9} {
        set a [expr {($t - 10e-9) / 2e-9 * 2.0}]
    } elseif {$t < 20e-9} {
        set a 2.0
    } else {
        set a [expr {max(0.0, 2.0 - ($t - 20e-9) / 10e-9 * 2.0)}]
    }
    append text [format " %.7e %.7e %.7e\n" $t [expr {0.4 + $a}] [expr {$t >= 11e-9 ? 1.8 : 0.0}]]
}
write_file $folder/trapezoid.txt $text
set waves [pulse::read_waveforms $folder/trapezoid.txt]
set rows [plots::pulse_trace $waves 10 5 20]
expect_near "trace starts before the pulse" [lindex $rows 0 0] -5.0 1e-6
expect_near "trace ends after the pulse" [lindex $rows end 0] 20.0 1e-6
expect_near "baseline reads zero" [lindex $rows 0 1] 0.0 1e-9
expect_near "peak from the baseline" [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]] 2.0 1e-9
expect_near "range carried along" [lindex $rows end 2] 1.8 1e-12
expect_error "window past the waveform" "*outside the waveform*" {plots::pulse_trace $waves 30 5 20}

# Find a pulse by its charge
expect_near "pulse found by charge" [plots::find_pulse [list [dict create start_ns 700 charge_pc 6.0 force auto]] 6] 700 1e-12
expect_error "charge not in the list" "*no automatic 5.0 pC*" {plots::find_pulse $cases 5.0}
expect_error "missing bench folder" "*missing*" {plots::folder $folder inl tt}

finish
