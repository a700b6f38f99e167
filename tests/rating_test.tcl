#!/usr/bin/env tclsh
# Device voltage measurement tests

source [file join [file dirname [info script]] .. scripts pulse.tcl]
source [file join [file dirname [info script]] .. scripts rating.tcl]
source [file join [file dirname [info script]] expect.tcl]

set folder [file join [pwd] build tests rating]
file mkdir $folder

# Write a cell of two devices with a continued line and comments
write_file $folder/pair.spice {* Test pair
.subckt pair in out mid vdd vss
* first device
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ comment
XMP out in node vdd
+ sky130_fd_pr__pfet_01v8 w=2 l=0.18
R1 node vdd 1k
.ends pair
}
puts "reading the test cell"
set cell [rating::devices $folder/pair.spice pair]
expect_equal "pins in order" [dict get $cell pins] {in out mid vdd vss}
expect_equal "devices and terminals" [dict get $cell devices] \
    {{xmn out in vss vss} {xmp out in node vdd}}

# Map pins to the bench's nodes and inner nodes to the instance
set names [rating::columns $cell X1 {a b c supply 0}]
expect_equal "pin on a bench node" [dict get $names out] b
expect_equal "pin on ground" [dict get $names vss] 0
expect_equal "inner node" [dict get $names node] x1.node

# Find the level a waveform keeps for a window
# A ramp from 0 V to 2 V over 4 ns keeps 1.5 V for 1 ns from 3 ns, a triangle peaking at 2 V
# keeps 1.5 V over the 1 ns about its peak, and a spike shorter than the window counts only at
# its edges.
proc held {times values window} {
    return [rating::held $values [rating::spans $times $window]]
}
set ramp_times {0 1e-9 2e-9 3e-9 4e-9}
expect_near "level kept on a ramp" [lindex [held $ramp_times {0 0.5 1 1.5 2} 1e-9] 0] 1.5 1e-9
expect_near "start of that level" [lindex [held $ramp_times {0 0.5 1 1.5 2} 1e-9] 1] 3e-9 1e-15
expect_near "level kept on a falling ramp" [lindex [held $ramp_times {2 1.5 1 0.5 0} 1e-9] 0] 1.5 1e-9
expect_near "level kept between samples" [lindex [held $ramp_times {0 0.5 1 1.5 2} 1.5e-9] 0] 1.25 1e-9
expect_near "level kept about a peak" [lindex [held {0 2e-9 4e-9} {0 2 0} 1e-9] 0] 1.5 1e-9
expect_near "start of the level about a peak" [lindex [held {0 2e-9 4e-9} {0 2 0} 1e-9] 1] 1.5e-9 1e-15
expect_near "short spike" [lindex [held {0 1e-9 1.1e-9 1.2e-9 3e-9} {1 1 3 1 1} 1e-9] 0] 1.0 1e-9
expect_near "dip inside every window" [lindex [held {0 1e-9 1.5e-9 2e-9 2.5e-9} {2 2 0.5 2 2} 1.5e-9] 0] 0.5 1e-9
expect_near "window as long as the run" [lindex [held {0 1e-9 2e-9} {1 0.5 2} 2e-9] 0] 0.5 1e-9
expect_equal "run shorter than the window" [held {0 1e-9} {1 1} 2e-9] {-1 {}}

# Build waveforms with known extremes
# out rises to 1.8 V at 4 ns and in stays at 0.9 V. node rests at 1.8 V, is kicked to the given
# peak for 0.1 ns at 3 ns and then keeps the given level, so the p device holds node against
# out's 0 V until 4 ns.
proc table {node_peak node_after out_late} {
    set text " time a b supply x1.node\n"
    foreach t {0 1e-9 2e-9 2.95e-9 3e-9 3.05e-9 3.5e-9 4e-9 5e-9 6e-9} {
        set out [expr {$t >= 4e-9 ? $out_late : 0.0}]
        if {$t == 3e-9} {
            set node $node_peak
        } elseif {$t > 3e-9} {
            set node $node_after
        } else {
            set node 1.8
        }
        append text [format " %.4e 0.9 %.4f 1.8 %.4f\n" $t $out $node]
    }
    return $text
}
write_file $folder/kick.txt [table 2.3 1.8 1.8]
set waves [pulse::read_waveforms $folder/kick.txt]
set result [rating::largest $waves $cell x1 {a b c supply 0} 1e-9]
lassign [dict get $result peak] volts device terminals at
expect_near "largest voltage" $volts 2.3 1e-9
expect_equal "device that holds it" $device xmp
expect_equal "terminals that hold it" $terminals drain-source
expect_near "time of the largest" $at 3e-9 1e-15
lassign [dict get $result held] volts device terminals
expect_near "kick left out of the held level" $volts 1.8 1e-9
expect_near "largest at the end" [dict get $result end] 1.8 1e-9

# Pick the worst in either order of the devices
write_file $folder/pair_swapped.spice {.subckt pair in out mid vdd vss
XMP out in node vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
}
set swapped [rating::devices $folder/pair_swapped.spice pair]
lassign [dict get [rating::largest $waves $swapped x1 {a b c supply 0} 1e-9] peak] volts device
expect_near "largest voltage, devices swapped" $volts 2.3 1e-9
expect_equal "device, devices swapped" $device xmp

# Find a kick that stays while out is low
write_file $folder/standing.txt [table 2.3 2.1 1.8]
set standing [rating::largest [pulse::read_waveforms $folder/standing.txt] $cell x1 {a b c supply 0} 0.5e-9]
lassign [dict get $standing held] volts device terminals at
expect_near "held level of a kick that stays" $volts 2.1 1e-9
expect_equal "device that holds the kick" $device xmp
expect_near "start of the held level" $at 2.995e-9 0.005e-9

# Find a standing stress at the end when out never rises
write_file $folder/low.txt [table 1.8 2.1 0.0]
set low [rating::largest [pulse::read_waveforms $folder/low.txt] $cell x1 {a b c supply 0} 1e-9]
expect_near "standing voltage at the end" [dict get $low end] 2.1 1e-9
expect_near "held level at the end" [lindex [dict get $low held] 0] 2.1 1e-9

# Refuse missing and garbled inputs
expect_error "missing cell file" "*missing*" {rating::devices $folder/none.spice pair}
expect_error "no such subcircuit" "*no subcircuit*" {rating::devices $folder/pair.spice other}
write_file $folder/short.spice ".subckt pair a b\nXM1 a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
expect_error "device of three terminals" "*no MOSFET of four terminals*" {rating::devices $folder/short.spice pair}
write_file $folder/open.spice ".subckt pair a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
expect_error "subcircuit without its end" "*no .ends*" {rating::devices $folder/open.spice pair}
expect_error "ports that do not match the pins" "*ports for*" {rating::columns $cell x1 {a b c}}
write_file $folder/lacking.txt " time a b supply\n 0 0.9 0 1.8\n 1e-9 0.9 0 1.8\n 3e-9 0.9 0 1.8\n"
set lacking [pulse::read_waveforms $folder/lacking.txt]
expect_error "node that was not saved" "*no column x1.node*" {rating::largest $lacking $cell x1 {a b c supply 0} 1e-9}
expect_error "run shorter than the window" "*shorter than the window*" {rating::largest $waves $cell x1 {a b c supply 0} 10e-9}

finish
