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

# Build waveforms with known extremes
# out rises to 1.8 V, in stays at 0.9 V, and node is kicked to 2.3 V at 3 ns and rests at 2.1 V,
# so the p device holds 2.3 V from node to out's 0 V before out rises.
proc table {node_peak out_late} {
    set text " time a b supply x1.node\n"
    foreach t {0 1e-9 2e-9 3e-9 4e-9 5e-9} {
        set out [expr {$t >= 4e-9 ? $out_late : 0.0}]
        set node [expr {$t == 3e-9 ? $node_peak : ($t > 3e-9 ? 2.1 : 1.8)}]
        append text [format " %.3e 0.9 %.4f 1.8 %.4f\n" $t $out $node]
    }
    return $text
}
write_file $folder/kick.txt [table 2.3 1.8]
set waves [pulse::read_waveforms $folder/kick.txt]
lassign [rating::largest $waves $cell x1 {a b c supply 0}] volts device terminals at end
expect_near "largest voltage" $volts 2.3 1e-9
expect_equal "device that holds it" $device xmp
expect_equal "terminals that hold it" $terminals drain-source
expect_near "time of the largest" $at 3e-9 1e-15
expect_near "largest at the end" $end 1.8 1e-9

# Pick the worst in either order of the devices
write_file $folder/pair_swapped.spice {.subckt pair in out mid vdd vss
XMP out in node vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
}
set swapped [rating::devices $folder/pair_swapped.spice pair]
lassign [rating::largest $waves $swapped x1 {a b c supply 0}] volts device
expect_near "largest voltage, devices swapped" $volts 2.3 1e-9
expect_equal "device, devices swapped" $device xmp

# Find a standing stress when out never rises
write_file $folder/standing.txt [table 1.8 0.0]
set standing [pulse::read_waveforms $folder/standing.txt]
lassign [rating::largest $standing $cell x1 {a b c supply 0}] volts device terminals at end
expect_near "largest voltage without a kick" $volts 2.1 1e-9
expect_equal "device without a kick" $device xmp
expect_near "standing voltage at the end" $end 2.1 1e-9

# Refuse missing and garbled inputs
expect_error "missing cell file" "*missing*" {rating::devices $folder/none.spice pair}
expect_error "no such subcircuit" "*no subcircuit*" {rating::devices $folder/pair.spice other}
write_file $folder/short.spice ".subckt pair a b\nXM1 a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
expect_error "device of three terminals" "*no MOSFET of four terminals*" {rating::devices $folder/short.spice pair}
write_file $folder/open.spice ".subckt pair a b\nXM1 a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
expect_error "subcircuit without its end" "*no .ends*" {rating::devices $folder/open.spice pair}
expect_error "ports that do not match the pins" "*ports for*" {rating::columns $cell x1 {a b c}}
write_file $folder/lacking.txt " time a b supply\n 0 0.9 0 1.8\n 1e-9 0.9 0 1.8\n"
set lacking [pulse::read_waveforms $folder/lacking.txt]
expect_error "node that was not saved" "*no column x1.node*" {rating::largest $lacking $cell x1 {a b c supply 0}}

finish
