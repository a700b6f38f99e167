# Comparator device voltage measurement
#
# Reads the waveforms of benches/rating.sp and prints the largest voltage across any two
# terminals of any MOSFET of either comparator, over the run and at its end.

source [file join [file dirname [info script]] .. scripts pulse.tcl]
source [file join [file dirname [info script]] .. scripts rating.tcl]

# Wire each comparator as benches/front_harness.spice does
set instances {
    xrange {sense vth hit busy vbn sleep awake vdd 0}
    xbusy {sense_busy vbusy busy 0 vbn sleep awake vdd 0}
}

puts "rating: reading waveforms"
set waves [pulse::read_waveforms [file join $::env(SIGNOFF_DIR) rating.txt]]
set cell [rating::devices [file join [file dirname [info script]] .. cells fusra_disc.spice] fusra_disc]
puts "rating: [llength [dict get $cell devices]] devices in each comparator"

# Measure each comparator
set largest 0
set standing 0
dict for {instance ports} $instances {
    lassign [rating::largest $waves $cell $instance $ports] volts device terminals at end
    puts [format "rating: %s %s %s %.4f V at %.2f ns, %.4f V at the end of the run" \
        $instance $device $terminals $volts [expr {$at * 1e9}] $end]
    set largest [expr {max($largest, $volts)}]
    set standing [expr {max($standing, $end)}]
}
puts "disc_device_max_v = $largest"
puts "disc_device_end_v = $standing"
