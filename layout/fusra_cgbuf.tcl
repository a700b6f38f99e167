# Fusra input buffer layout

# Start from an empty folder, so no earlier drawing is read back
file delete -force build/mag
file mkdir build/gds build/mag
cd build/mag
drc off
snap internal
load fusra_cgbuf -force
select top cell

set metal3 {}
set stubs {}

# Draw one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw a square of a layer centred on a point
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from a metal up to metal3 at a point
proc stack {x y from} {
    if {$from eq "m1"} {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
        square via1 $x $y 0.13
        square metal2 $x $y 0.2
    }
    square metal2 $x $y 0.2
    square via2 $x $y 0.14
    square metal3 $x $y 0.21
    lappend ::metal3 [list [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]]
}

# Draw a vertical metal3 wire and remember it
proc wire3 {x y1 y2} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    lappend ::metal3 [list [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high]
}

# Drop from metal4 to metal3 at a point
proc drop {x y} {
    square via3 $x $y 0.16
    square metal4 $x $y 0.21
    square metal3 $x $y 0.21
    lappend ::metal3 [list [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]]
}

# Move a generated instance so that its own origin lands on a point
proc put {name x y} {
    set def [instance list celldef $name]
    load $def
    select top cell
    set own [box values]
    load fusra_cgbuf
    select cell $name
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] - [lindex $own 0]) * 0.005}]
    set dy [expr {$y - ([lindex $b 1] - [lindex $own 1]) * 0.005}]
    move e ${dx}um
    move n ${dy}um
    select clear
}

# Place one generated device, centred on a point
proc place {name model x y params} {
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p guard 0
    dict set p botc 0
    foreach {key value} $params { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    put $name $x $y
}

# Record a pin: a net, its metal, the span where a stub may leave and the step along it
proc pin {net layer x1 x2 y {step 0.05}} {
    lappend ::stubs [list $net $layer $x1 $x2 $y $step]
}

# Place a MOSFET and wire its fingers
# Even diffusion columns form terminal a and odd ones terminal b. Multi-finger devices get a
# metal2 bar for each terminal, a at the upper quarter and b at the lower quarter. A single
# finger gets a metal1 arm on each side. The gates are joined by a metal1 bar at the top.
proc fet {name model x y w l nf gate a b {wire 1}} {
    set finger [expr {double($w) / $nf}]
    place $name $model $x $y [list w $finger l $l nf $nf]
    set pitch [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$x + $nf * $pitch / 2.0}]
    set top [expr {$y + $finger / 2.0}]
    set bottom [expr {$y - $finger / 2.0}]

    # Join the gates
    set reach [expr {$nf == 1 ? 2.3 : 0.25 - $pitch / 2}]
    rect metal1 [expr {$first - $reach}] [expr {$top + 0.17}] [expr {$last + $reach}] [expr {$top + 0.43}]
    if {$l < 0.2 && $nf > 1} {
        rect metal1 [expr {$first + $pitch / 2 - 0.25}] [expr {$bottom - 0.43}] [expr {$last - $pitch / 2 + 0.25}] [expr {$bottom - 0.17}]
        rect metal1 [expr {$first - 0.75}] [expr {$bottom - 0.43}] [expr {$first - 0.45}] [expr {$top + 0.43}]
        rect metal1 [expr {$first - 0.75}] [expr {$bottom - 0.43}] [expr {$first}] [expr {$bottom - 0.17}]
        rect metal1 [expr {$first - 0.75}] [expr {$top + 0.17}] [expr {$first}] [expr {$top + 0.43}]
    }
    if {$wire} {
        pin $gate m1 [expr {$first - $reach + 0.2}] [expr {$last + $reach - 0.2}] [expr {$top + 0.3}]
    }

    # Join the diffusion columns
    if {$nf == 1} {
        rect metal1 [expr {$first - 2.5}] [expr {$y - 0.115}] $first [expr {$y + 0.115}]
        rect metal1 $last [expr {$y - 0.115}] [expr {$last + 2.5}] [expr {$y + 0.115}]
        if {$wire} {
            pin $a m1 [expr {$first - 2.3}] [expr {$first - 0.6}] $y
            pin $b m1 [expr {$last + 0.6}] [expr {$last + 2.3}] $y
        }
        return
    }
    foreach terminal {a b} offset {0.25 -0.25} start {0 1} {
        set bar [expr {$y + $offset * $finger}]
        for {set i $start} {$i <= $nf} {incr i 2} {
            set column [expr {$first + $i * $pitch}]
            rect metal1 [expr {$column - 0.16}] [expr {$bar - 0.25}] [expr {$column + 0.16}] [expr {$bar + 0.25}]
            square via1 $column $bar 0.13
        }
        rect metal2 [expr {$first - 0.2}] [expr {$bar - 0.25}] [expr {$last + 0.2}] [expr {$bar + 0.25}]

        # Tie a diode's drain bar to its gate line on metal2
        if {$terminal eq "a" && $gate ne "" && $gate eq $a} {
            set link [expr {$first + $pitch / 2}]
            rect metal1 [expr {$link - 0.2}] [expr {$top + 0.17}] [expr {$link + 0.2}] [expr {$top + 0.43}]
            square via1 $link [expr {$top + 0.3}] 0.13
            rect metal2 [expr {$link - 0.2}] $bar [expr {$link + 0.2}] [expr {$top + 0.43}]
            continue
        }
        if {$wire} {
            # Let a stub leave at a column of its own or halfway between two columns,
            # where its via clears the column vias
            if {$pitch < 0.7} {
                pin [set $terminal] m2 [expr {$first + $start * $pitch}] $last $bar [expr {2 * $pitch}]
            } else {
                pin [set $terminal] m2 $first $last $bar [expr {$pitch / 2}]
            }
        }
    }
}

# Draw a tap ring with its contacts on local interconnect and metal1
proc ring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.6}] [expr {$y1 + 0.215}] [expr {$x2 - 0.6}] [expr {$y1 + 0.385}] \
                           [expr {$x1 + 0.6}] [expr {$y2 - 0.385}] [expr {$x2 - 0.6}] [expr {$y2 - 0.215}] \
                           [expr {$x1 + 0.215}] [expr {$y1 + 0.6}] [expr {$x1 + 0.385}] [expr {$y2 - 0.6}] \
                           [expr {$x2 - 0.385}] [expr {$y1 + 0.6}] [expr {$x2 - 0.215}] [expr {$y2 - 0.6}]] {
        rect $contact $a $b $c $d
        rect viali $a $b $c $d
    }
}

# Place MOSFETs in a row from a left edge, with their wiring
proc row {x y devices} {
    foreach device $devices {
        lassign $device name model w l nf gate a b
        set pitch [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
        set span [expr {$nf * $pitch + ($nf == 1 ? 6.0 : 1.0)}]
        fet $name $model [expr {$x + $span / 2}] $y $w $l $nf $gate $a $b
        set x [expr {$x + $span + 2.0}]
    }
    return $x
}

# Matched PMOS block
# Units of four 20 um fingers, in the order below, mirrored about the centre unit. D is the
# diode, P the delay output, S the sense output, B the busy output and X a dummy.
set half {X D S D D B D D D D B D D S D}
set order [concat $half P [lreverse $half]]
set unit 4.3
set start 8.0
set mirror_y 15.0
set cascode_y 40.0
set drains {D top_diode P top_delay S top_sense B top_busy}
set outputs {D mirror P pre S sense_load B busy_load}
set tops {top_diode 26.0 top_delay 26.8 top_sense 27.6 top_busy 28.4}
set buses {mirror 51.6 pre 52.4 sense_load 53.2 busy_load 54.0}
set names {D 1 P 2 S 3 B 4}
set count {}
puts "fusra_cgbuf: matched block of [llength $order] units"
for {set i 0} {$i < [llength $order]} {incr i} {
    set kind [lindex $order $i]
    set x [expr {$start + $i * $unit}]
    if {$kind eq "X"} {
        set number "dummy$i"
    } else {
        dict incr count $kind
        set number "[dict get $names $kind]_[dict get $count $kind]"
    }
    fet xmp$number pfet_01v8_lvt $x $mirror_y 80 0.5 4 {} {} {} 0
    fet xmk$number pfet_01v8_lvt $x $cascode_y 80 0.5 4 {} {} {} 0

    # Tie a dummy's gate and drain to its source rail
    if {$kind eq "X"} {
        foreach y [list $mirror_y $cascode_y] {
            rect metal2 [expr {$x - 0.15}] [expr {$y - 5.25}] [expr {$x + 0.15}] [expr {$y + 10.5}]
            rect metal1 [expr {$x - 0.2}] [expr {$y + 10.17}] [expr {$x + 0.2}] [expr {$y + 10.43}]
            square via1 $x [expr {$y + 10.3}] 0.13
            square metal2 $x [expr {$y + 10.3}] 0.2
        }
        set side [expr {$i == 0 ? $x - 5.0 : $x + 5.0}]
        rect metal2 [expr {min($x, $side)}] [expr {$cascode_y - 5.25}] [expr {max($x, $side)}] [expr {$cascode_y - 4.75}]
        continue
    }

    # Join the mirror drain and the cascode source to their bus
    set net [dict get $drains $kind]
    set bus [dict get $tops $net]
    foreach {stubx from} [list [expr {$x - 1.58}] [expr {$mirror_y + 5.0}] [expr {$x + 0.79}] [expr {$cascode_y - 5.0}]] {
        stack $stubx $from m2
        wire3 $stubx $from $bus
        drop $stubx $bus
    }

    # Join the cascode drain to its output bus
    set net [dict get $outputs $kind]
    set bus [dict get $buses $net]
    set stubx $x
    stack $stubx [expr {$cascode_y + 5.0}] m2
    wire3 $stubx [expr {$cascode_y + 5.0}] $bus
    drop $stubx $bus
}
set first [expr {$start + $unit}]
set last [expr {$start + ([llength $order] - 2) * $unit}]
set left [expr {$start - 4.5}]
set right [expr {$start + ([llength $order] - 1) * $unit + 4.5}]

# Draw the gate lines, the supply bar and the buses
foreach y [list $mirror_y $cascode_y] {
    rect metal1 [expr {$first - 1.5}] [expr {$y + 10.17}] [expr {$last + 1.5}] [expr {$y + 10.43}]
}
rect metal2 [expr {$left}] [expr {$mirror_y - 5.25}] [expr {$right}] [expr {$mirror_y - 4.75}]
foreach {net y} [concat $tops $buses] {
    rect metal4 [expr {$first - 1.8}] [expr {$y - 0.2}] [expr {$last + 1.8}] [expr {$y + 0.2}]
}

# Join the mirror gate line to the mirror bus
set gatex [expr {$start + 15 * $unit - 0.79}]
stack $gatex [expr {$mirror_y + 10.3}] m1
wire3 $gatex [expr {$mirror_y + 10.3}] [dict get $buses mirror]
drop $gatex [dict get $buses mirror]

# Ring the matched block and tie its supply bar to the ring
# A tap stripe between the rows keeps every P-diffusion within 15 um of a well tap.
ring n $left 2.0 $right 56.0
rect nsubdiff $left 28.9 $right 29.5
rect locali $left 28.9 $right 29.5
rect nsubdiffcont [expr {$left + 0.6}] 29.115 [expr {$right - 0.6}] 29.285
rect nwell [expr {$left - 0.3}] 1.7 [expr {$right + 0.3}] 56.3
foreach x [list [expr {$left + 0.3}] [expr {$right - 0.3}]] {
    foreach y [list [expr {$mirror_y - 5.0}] [expr {$cascode_y - 5.0}]] {
        square via1 $x $y 0.13
        square metal2 $x $y 0.2
    }
}
pin vdd m1 [expr {$left + 10}] [expr {$right - 10}] 55.7
pin cascode m1 [expr {$first}] [expr {$last}] [expr {$cascode_y + 10.3}]
foreach {net y} $buses {
    pin $net m4 [expr {$first}] [expr {$last}] $y
}

# Capacitors under the matched block
# A top plate leaves on a metal4 finger that drops to metal3 above the bottom plate, and a
# bottom plate leaves straight up on its own metal3.
proc cap {name x y w l top bottom} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    put $name $x $y
    pin $top "capm4 [expr {$y + $l / 2 - 0.4}]" [expr {$x - $w / 2 + 0.5}] [expr {$x + $w / 2 - 2.0}] [expr {$y + $l / 2 + 2.2}]
    pin $bottom m3 [expr {$x - $w / 2}] [expr {$x + $w / 2 + 0.6}] [expr {$y + $l / 2 + 0.2}]
}
puts "fusra_cgbuf: capacitors"
set x 3.0
foreach {name size top bottom} {xcs 19.7 sense_load sense xcp1 14 pre vss xcp2 14 pre vss
                                xcp3 14 pre vss xcp4 14 pre vss xcb 15.6 busy_load sense_busy} {
    set x [expr {$x + $size / 2 + 1.0}]
    cap $name $x [expr {-2.5 - $size / 2}] $size $size $top $bottom
    set x [expr {$x + $size / 2 + 2.5}]
}

# NMOS rows above the channel
puts "fusra_cgbuf: NMOS rows"
set end [row 4.0 104.0 {
    {xmc nfet_01v8_lvt 240 0.15 48 gate in mirror}
    {xma nfet_01v8_lvt 32 0.5 8 in_sense vss gate}
    {xmq2 nfet_01v8 10 1 2 sink_bias sink_bias vss}
    {xmq5 nfet_01v8 33.6 1 7 sink_bias vss pre}
    {xmq8 nfet_01v8 2 1 1 busy_bias vss busy_bias}
    {xmq6 nfet_01v8 23.6 1 4 busy_bias vss busy_load}
    {xmd1 nfet_01v8 2 0.15 1 sleep vss in}
    {xmd2 nfet_01v8 1 0.15 1 sleep vss gate}
    {xmd5 nfet_01v8 1 0.15 1 sleep vss sink_bias}
    {xmd6 nfet_01v8 1 0.15 1 sleep vss busy_bias}
    {xmf1 nfet_01v8 54 0.15 9 awake vss sense_foot}
    {xmf2 nfet_01v8 2 0.15 1 awake vss busy_foot}
    {xmq4 nfet_01v8 200 1 40 sink_bias vss cascode}
}]
row 4.0 113.0 {
    {xmq3a nfet_01v8 210 1 42 sink_bias vss in}
    {xmq3b nfet_01v8 210 1 42 sink_bias vss in}
}
set nright [expr {$end - 0.5}]
ring p 1.5 99.5 $nright 118.0
pin vss m1 10.0 [expr {$nright - 10.0}] 117.7

# Other PMOS devices
puts "fusra_cgbuf: PMOS devices"
row 4.0 126.0 {
    {xmb pfet_01v8_lvt 32 1 8 vbp vdd gate}
    {xmq1 pfet_01v8_lvt 4 1 1 vbp vdd sink_bias}
    {xmq7 pfet_01v8_lvt 4 1 1 vbp vdd busy_bias}
    {xms1 pfet_01v8 2 0.15 1 sleep vdd load_top}
    {xmd3 pfet_01v8 2 0.15 1 awake vdd mirror}
    {xmd4 pfet_01v8 1 0.15 1 awake vdd cascode}
}
ring n 1.5 121.0 60.0 131.5
rect nwell 1.2 120.7 60.3 131.8
pin vdd m1 10.0 50.0 131.2

# Level shift in its own well, tied to the mirror gate
row 80.0 133.0 {{xml1 pfet_01v8_lvt 800 0.35 40 cascode mirror cascode}}
ring n 78.0 121.5 109.0 145.0
rect nwell 77.7 121.2 109.3 145.3
pin mirror m1 85.0 100.0 144.7

# Resistors
# The upper terminal steps right on metal2 before it drops, so its stub clears the lower one.
proc resistor {name width x y l top bottom} {
    set p [sky130::sky130_fd_pr__res_high_po_${width}_defaults]
    dict set p l $l
    dict set p guard 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$width $name {*}$p
    put $name $x $y
    set upper [expr {$y + $l / 2 + 1.08}]
    square metal1 $x $upper 0.2
    square via1 $x $upper 0.13
    rect metal2 [expr {$x - 0.2}] [expr {$upper - 0.2}] [expr {$x + 2.2}] [expr {$upper + 0.2}]
    pin $top m2 [expr {$x + 2.0}] [expr {$x + 2.0}] $upper
    pin $bottom m1 $x $x [expr {$y - $l / 2 - 1.08}]
}
puts "fusra_cgbuf: resistors"
set x [expr {$nright + 8.0}]
set rleft [expr {$x - 4.0}]
foreach {name width l top bottom} {xrl 0p69 16 gate load_top xrp 2p85 10.76 pre vbl
                                   xrs 2p85 7.5 sense_load sense_foot xrc 0p69 9.5 sense rest
                                   xrb 0p35 39.24 busy_load busy_foot xrd 0p35 39.24 sense_busy rest} {
    resistor $name $width $x 125.0 $l $top $bottom
    set x [expr {$x + 6.0}]
}
ring p $rleft 100.0 [expr {$x - 1.0}] 150.0
pin vss m1 [expr {$rleft + 3.0}] [expr {$x - 4.0}] 100.3

# Channel tracks, one a net
# Every pin climbs or drops on a straight metal3 stub to its net's metal4 track. The channel
# runs between the matched block with the capacitors below it and the other devices above.
set heavy {vdd vss in mirror}
set nets {vdd mirror cascode pre sense_load busy_load in gate vss sink_bias busy_bias
          in_sense sense sense_busy vbl rest vbp sleep awake load_top
          sense_foot busy_foot}
set tracks {}
for {set k 0} {$k < [llength $nets]} {incr k} {
    dict set tracks [lindex $nets $k] [expr {58.0 + 2.0 * $k}]
}

# Tell whether a vertical stub at x from y1 to y2 keeps its spacing to every metal3 shape
proc free {x y1 y2} {
    set x1 [expr {$x - 0.51}]
    set x2 [expr {$x + 0.51}]
    set low [expr {min($y1, $y2) - 0.51}]
    set high [expr {max($y1, $y2) + 0.51}]
    foreach shape $::metal3 {
        lassign $shape a b c d
        if {$a < $x2 && $c > $x1 && $b < $high && $d > $low} { return 0 }
    }
    return 1
}

# Order the pins with the least choice first
proc choice {one other} {
    set a [expr {[lindex $one 3] - [lindex $one 2]}]
    set b [expr {[lindex $other 3] - [lindex $other 2]}]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}
set stubs [lsort -command choice $stubs]

# Route every pin to its track
puts "fusra_cgbuf: routing [llength $stubs] pins"
set reach {}
set missed 0
foreach stub $stubs {
    lassign $stub net layer x1 x2 y step
    set track [dict get $tracks $net]
    set found ""
    for {set x $x1} {$x <= $x2 + 0.001} {set x [expr {$x + $step}]} {
        if {[free $x $y $track]} { set found $x; break }
    }
    if {$found eq ""} {
        puts "fusra_cgbuf: no room for a stub of $net at $x1 to $x2, y $y"
        incr missed
        continue
    }
    set x $found
    switch -glob -- $layer {
        m1 { stack $x $y m1 }
        m2 { stack $x $y m2 }
        m4 { drop $x $y }
        capm4* {
            set edge [lindex $layer 1]
            rect metal4 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] $y
            drop $x $y
        }
    }
    wire3 $x $y $track
    drop $x $track
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] low high
        dict set reach $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}
foreach net $nets {
    if {![dict exists $reach $net]} { continue }
    lassign [dict get $reach $net] low high
    set y [dict get $tracks $net]
    set width [expr {$net in $heavy ? 0.6 : 0.25}]
    rect metal4 [expr {$low - 0.3}] [expr {$y - $width}] [expr {$high + 0.3}] [expr {$y + $width}]
}

# Label the ports on their tracks
set ports {in in_sense pre sense sense_busy vbl rest vbp sleep awake vdd vss}
set index 1
foreach net $ports {
    lassign [dict get $reach $net] low high
    set y [dict get $tracks $net]
    box ${low}um [expr {$y - 0.2}]um [expr {$low + 0.4}]um [expr {$y + 0.2}]um
    label $net c metal4
    port make $index
    incr index
}

# Write the cell
puts "fusra_cgbuf: writing build/gds/fusra_cgbuf.gds"
select top cell
drc on
drc check
drc catchup
puts "fusra_cgbuf: [drc list count total] Magic DRC errors"
writeall force
gds write ../gds/fusra_cgbuf.gds

# Fail the run if a pin stayed open
if {$missed > 0} {
    puts "fusra_cgbuf: $missed pins left unrouted"
    exit 1
}
quit -noprompt
