# Wake-up bench measurement
#
# Reads the waveforms of benches/wake.sp. The final baseline is the mean of the last 200 ns,
# and the wake-up time runs from the release of power-down to the last moment that the output
# lies more than 1% of full scale (4 mV) from that baseline.

source [file join [file dirname [info script]] .. scripts pulse.tcl]

set release 100e-9
set band 0.004
puts "wake: reading waveforms"
set waves [pulse::read_waveforms [file join $::env(SIGNOFF_DIR) wake.txt]]
set times [pulse::column $waves time]
set out [pulse::column $waves v(out)]
set end [lindex $times end]

# Take the final baseline
set samples {}
foreach t $times v $out {
    if {$t >= $end - 200e-9} {
        lappend samples $v
    }
}
set final [pulse::mean $samples]

# Find the last moment outside the band
set settled [pulse::last_outside $times $out $final $band $release $end]
if {$settled eq ""} {
    error "the output never left its final baseline, so the power-down state is suspect"
}
if {$settled > $end - 300e-9} {
    error "the output was still moving 300 ns before the end of the run"
}
pulse::report wake_us [expr {($settled - $release) * 1e6}]
pulse::report baseline_v $final
pulse::report vbl_v [pulse::value_at $times [pulse::column $waves v(xchannel.xanalog.vbl)] $end]
