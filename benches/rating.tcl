# Comparator device voltage measurement
#
# Reads the waveforms of benches/rating.sp and prints, for any two terminals of any MOSFET of
# either comparator, the largest voltage that they hold for 1 ns, the largest at any sample and
# the largest at the end of the run. A kick at a switching edge decays within about 0.5 ns
# through the devices that drive the node, so the 1 ns level shows a node that nothing holds.

source [file join [file dirname [info script]] .. scripts pulse.tcl]
source [file join [file dirname [info script]] .. scripts rating.tcl]

# Wire each comparator as benches/front_harness.spice does
set instances {
    xrange {sense vth hit busy vbn sleep awake vdd 0}
    xbusy {sense_busy vbusy busy 0 vbn sleep awake vdd 0}
}
set window 1e-9

puts "rating: reading waveforms"
set waves [pulse::read_waveforms [file join $::env(SIGNOFF_DIR) rating.txt]]
set cell [rating::devices [file join [file dirname [info script]] .. cells fusra_disc.spice] fusra_disc]
puts "rating: [llength [dict get $cell devices]] devices in each comparator"

# Measure each comparator
set held 0
set peak 0
set standing 0
dict for {instance ports} $instances {
    set result [rating::largest $waves $cell $instance $ports $window]
    foreach kind {held peak} {
        lassign [dict get $result $kind] volts device terminals at
        puts [format "rating: %s %s %s %s %.4f V from %.2f ns" \
            $instance $kind $device $terminals $volts [expr {$at * 1e9}]]
    }
    set held [expr {max($held, [lindex [dict get $result held] 0])}]
    set peak [expr {max($peak, [lindex [dict get $result peak] 0])}]
    set standing [expr {max($standing, [dict get $result end])}]
}
puts "disc_device_held_v = $held"
puts "disc_device_peak_v = $peak"
puts "disc_device_end_v = $standing"
