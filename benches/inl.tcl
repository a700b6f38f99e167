# Linearity bench measurement
#
# Reads the waveforms of benches/inl.sp and the pulse list that made them. Each peak is taken
# from the baseline just ahead of its pulse, and the nonlinearity is the largest deviation from
# the least-squares line through peak against charge, over the range's real full scale: the
# fitted output at 10 pC in the high range and at 100 pC in the low range. Each range's
# compression is its gain per charge at full scale against that at a tenth of full scale.

source [file join [file dirname [info script]] .. scripts pulse.tcl]

set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
puts "inl: reading pulses and waveforms"
set pulses [pulse::read_cases tests/cases/inl_pulses.txt]
set waves [pulse::read_waveforms [file join $folder inl.txt]]
set times [pulse::column $waves time]
set out [pulse::column $waves v(out)]
set range [pulse::column $waves v(range)]
set pre [pulse::column $waves v(xchannel.xanalog.pre)]

# Measure each peak and check its forced range
foreach side {high low} {
    set charges($side) {}
    set peaks($side) {}
}
set pre_top 0.0
foreach pulse $pulses {
    set start [expr {[dict get $pulse start_ns] * 1e-9}]
    set side [dict get $pulse force]
    set base [pulse::value_at $times $out [expr {$start - 2e-9}]]
    lassign [pulse::extreme max $times $out $start [expr {$start + 100e-9}]] peak_time top
    set low [expr {[pulse::value_at $times $range $peak_time] > $vdd / 2}]
    if {$low != ($side eq "low")} {
        error "pulse at [dict get $pulse start_ns] ns is not in its forced $side range"
    }
    lappend charges($side) [dict get $pulse charge_pc]
    lappend peaks($side) [expr {$top - $base}]
    set pre_top [expr {max($pre_top, [lindex [pulse::extreme max $times $pre $start [expr {$start + 100e-9}]] 1])}]
    puts [format "pulse %7.1f ns %7.3f pC  %s  peak %8.5f V" [dict get $pulse start_ns] \
        [dict get $pulse charge_pc] $side [expr {$top - $base}]]
}

# Find the gain of each range at 5 pC high and 50 pC low
foreach {side charge} {high 5.0 low 50.0} {
    set i [lsearch -real $charges($side) $charge]
    if {$i < 0} {
        error "the pulse list has no $charge pC pulse in the $side range"
    }
    set per_charge($side) [expr {[lindex $peaks($side) $i] / $charge}]
}

# Take each range's full scale from its fitted line
foreach {side top} {high 10.0 low 100.0} {
    lassign [pulse::line_fit $charges($side) $peaks($side)] slope intercept
    set full_scale($side) [expr {$slope * $top + $intercept}]
}

# Report the figures
pulse::report inl_high_pct [pulse::nonlinearity_pct $charges(high) $peaks(high) $full_scale(high)]
pulse::report inl_low_pct [pulse::nonlinearity_pct $charges(low) $peaks(low) $full_scale(low)]
pulse::report peak_ratio [expr {$per_charge(high) / $per_charge(low)}]
pulse::report compression_high_pct [pulse::compression_pct $charges(high) $peaks(high) 1.0 10.0]
pulse::report compression_low_pct [pulse::compression_pct $charges(low) $peaks(low) 10.0 100.0]
pulse::report full_scale_high_v $full_scale(high)
pulse::report full_scale_low_v $full_scale(low)
pulse::report pre_max_v $pre_top
