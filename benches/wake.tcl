# Wake-up bench measurement
#
# Reads the waveforms of benches/wake.sp. The final baseline is the mean of the 200 ns before
# the full-scale pulse, and the wake-up time runs from the release of power-down to the last
# moment that the output lies more than 1% of that pulse's height from the baseline.

source [file join [file dirname [info script]] .. scripts pulse.tcl]

set release 100e-9
set pulse_start 2.6e-6
puts "wake: reading waveforms"
set waves [pulse::read_waveforms [file join $::env(SIGNOFF_DIR) wake.txt]]
set times [pulse::column $waves time]
set out [pulse::column $waves v(out)]
set end [lindex $times end]

if {$end < $pulse_start + 150e-9} {
    error "the run ends before the full-scale pulse has passed"
}

# Take the final baseline
set samples {}
foreach t $times v $out {
    if {$t >= $pulse_start - 200e-9 && $t < $pulse_start} {
        lappend samples $v
    }
}
set final [pulse::mean $samples]

# Size the band from the full-scale pulse
set top [lindex [pulse::extreme max $times $out $pulse_start $end] 1]
set full_scale [expr {$top - $final}]
if {$full_scale < 0.1} {
    error "the 10 pC pulse reached only $full_scale V"
}
set band [expr {0.01 * $full_scale}]

# Find the last moment outside the band
set settled [pulse::last_outside $times $out $final $band $release $pulse_start]
if {$settled eq ""} {
    error "the output never left its final baseline, so the power-down state is suspect"
}
if {$settled > $pulse_start - 300e-9} {
    error "the output was still moving 300 ns before the full-scale pulse"
}
pulse::report wake_us [expr {($settled - $release) * 1e6}]
pulse::report baseline_v $final
pulse::report full_scale_v $full_scale
pulse::report band_mv [expr {$band * 1e3}]
pulse::report vbl_v [pulse::value_at $times [pulse::column $waves v(xchannel.xanalog.vbl)] $pulse_start]
