# Fusra input buffer layout
#
# Every wire sits at coordinates stated here. The matched PMOS array lies in the middle. Above
# it a channel of metal4 tracks (one a net) serves the signal devices, which stand in a band
# above the channel and drop straight metal3 stubs to their tracks. Below the array a second
# channel serves the sense and busy outputs: their cascodes, clamps and capacitors stand in a
# row between the array and that channel, and their loads, sinks and bias legs in a band under
# it. The two halves share only the supplies and the bias lines vbp, sleep, awake and aux_bias,
# which pass the array's left end. Inside the array the side outputs' drains leave on metal5
# over a vss plate on metal4, so no side net runs beside a signal net.
# The 10 mA path has straps of its own: vdd on metal2 to metal5 over the mirror sources, the
# mirror net on metal2 to metal5 over the diode drains and up to the common-gate device, and in
# on a metal4 plate over that device. Sheet and via figures: notes/magic-layout.md.

# Start from an empty folder, so no earlier drawing is read back
file delete -force build/mag
file mkdir build/gds build/mag
cd build/mag
drc off
snap internal
load fusra_cgbuf -force
select top cell

set stubs {}
set reach {}

# Draw one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Erase one layer over a rectangle in um
proc hole {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

# Paint metals from one level to another over a rectangle, with via arrays between them
# Each array stays inside the rectangle by the enclosure its metals need.
proc stack {from to x1 y1 x2 y2} {
    for {set m $from} {$m <= $to} {incr m} { rect metal$m $x1 $y1 $x2 $y2 }
    for {set m $from} {$m < $to} {incr m} {
        set inset [expr {$m == 4 ? 0.15 : 0.1}]
        rect via$m [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Land a stub on a point: a 0.54 um stack between two metals
proc pad {from to x y} {
    stack $from $to [expr {$x - 0.27}] [expr {$y - 0.27}] [expr {$x + 0.27}] [expr {$y + 0.27}]
}

# Paint a row of via arrays, one centred on each point, between two metals already drawn
# Separate arrays keep one node each in the resistance extraction, where one long array would
# become a single contact and send the current along the lower metal.
proc tiles {from to centres half y1 y2} {
    foreach x $centres {
        for {set m $from} {$m < $to} {incr m} {
            set inset [expr {$m == 4 ? 0.15 : 0.1}]
            rect via$m [expr {$x - $half}] [expr {$y1 + $inset}] [expr {$x + $half}] [expr {$y2 - $inset}]
        }
    }
}

# Join a diffusion column's metal1 to the metal2 above it over a span of its height
proc column {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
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

# Place one generated device on a point
proc place {name model x y params} {
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p guard 0
    dict set p botc 0
    foreach {key value} $params { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    put $name $x $y
}

# Record a stub: a metal3 wire from a point to its net's track, of a half width
# The point must already carry metal3. Stubs are drawn once the tracks are known. A net with a
# track in both channels takes the side channel's from a point under the array, unless a
# channel is named.
proc stub {net x y {half 0.15} {channel ""}} {
    lappend ::stubs [list $net $x $y $half $channel]
}

# Widen a track's reach to a span of x
proc extend {channel net low high} {
    set key [list $channel $net]
    if {[dict exists $::reach $key]} {
        lassign [dict get $::reach $key] a b
        set low [expr {min($a, $low)}]
        set high [expr {max($b, $high)}]
    }
    dict set ::reach $key [list $low $high]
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

# Draw a tap stripe across a ring
proc stripe {kind x1 x2 y1 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set mid [expr {($y1 + $y2) / 2.0}]
    rect $contact [expr {$x1 + 0.6}] [expr {$mid - 0.085}] [expr {$x2 - 0.6}] [expr {$mid + 0.085}]
    rect viali [expr {$x1 + 0.6}] [expr {$mid - 0.085}] [expr {$x2 - 0.6}] [expr {$mid + 0.085}]
}

# Draw a tap post standing across a ring
proc post {kind x y1 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diff [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect locali [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect metal1 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
}

# Tie a ring to its net with a stub from the side of the ring at a height
proc tie {net x y} {
    pad 1 3 $x $y
    stub $net $x $y
}

# Place a MOSFET of a band, wire its fingers and record its stubs
# Even diffusion columns form terminal a and odd ones terminal b. Multi-finger devices get a
# metal2 bar for each terminal, a at the upper quarter and b at the lower quarter, and stubs at
# the first gate, the centre and the last gate. Two fingers leave too little room between
# those, so their bars reach past the device and take the stubs at their ends, with the gate's
# at the centre. A single finger gets a metal1 arm on each side.
proc fet {name model x y w l nf gate a b} {
    set finger [expr {double($w) / $nf}]
    set wide [expr {$name in $::wide_devices}]
    set bar_half [expr {$wide ? $finger / 8.0 : 0.25}]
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
    set gatex [expr {$nf <= 2 ? $x : $first + $pitch / 2}]
    pad 1 3 $gatex [expr {$top + 0.44}]
    stub $gate $gatex [expr {$top + 0.44}]

    # Join the diffusion columns
    if {$nf == 1} {
        rect metal1 [expr {$first - 2.5}] [expr {$y - 0.115}] $first [expr {$y + 0.115}]
        rect metal1 $last [expr {$y - 0.115}] [expr {$last + 2.5}] [expr {$y + 0.115}]
        pad 1 3 [expr {$first - 1.6}] $y
        stub $a [expr {$first - 1.6}] $y
        pad 1 3 [expr {$last + 1.6}] $y
        stub $b [expr {$last + 1.6}] $y
        return
    }
    if {$nf == 2} {
        set ends [list [expr {$first - 1.2}] [expr {$last + 0.2}] [expr {$first - 0.2}] [expr {$last + 1.2}]]
        set stubxs [list [expr {$first - 0.9}] [expr {$last + 0.9}]]
    } else {
        set ends [list [expr {$first - 0.2}] [expr {$last + 0.2}] [expr {$first - 0.2}] [expr {$last + 0.2}]]
        set stubxs [list $x [expr {$last - $pitch / 2}]]
    }
    foreach terminal {a b} offset {0.25 -0.25} start {0 1} stubx $stubxs {from to} $ends {
        set bar [expr {$y + $offset * $finger}]
        for {set i $start} {$i <= $nf} {incr i 2} {
            column [expr {$first + $i * $pitch}] [expr {$bar - $bar_half}] [expr {$bar + $bar_half}]
        }
        rect metal2 $from [expr {$bar - $bar_half}] $to [expr {$bar + $bar_half}]

        # Tie a diode's drain bar to its gate line on metal2
        if {$terminal eq "a" && $gate eq $a} {
            set link [expr {$first + 3 * $pitch / 2}]
            rect metal1 [expr {$link - 0.2}] [expr {$top + 0.17}] [expr {$link + 0.2}] [expr {$top + 0.43}]
            rect via1 [expr {$link - 0.13}] [expr {$top + 0.17}] [expr {$link + 0.13}] [expr {$top + 0.43}]
            rect metal2 [expr {$link - 0.2}] $bar [expr {$link + 0.2}] [expr {$top + 0.43}]
            continue
        }
        if {$wide} {
            stack 2 3 [expr {$stubx - 0.6}] [expr {$bar - $bar_half}] [expr {$stubx + 0.6}] [expr {$bar + $bar_half}]
            stub [set $terminal] $stubx $bar 0.6
        } else {
            pad 2 3 $stubx $bar
            stub [set $terminal] $stubx $bar
        }
    }
}

# Devices whose bars and stubs carry a milliampere of signal: the sense footer, the sense
# output's cascode and its clamp
set wide_devices {xmf1 xmk3 xmk4 xmc3}

# Place MOSFETs in a row from a left edge, their fingers starting at one height
# A row under its channel hangs from that height, a row over its channel stands on it. A device
# with fingers over 12 um gets a tap post in the gap on each side, so no diffusion lies 15 um or
# more from a tap; the posts are drawn with the ring, except where the ring's own side stands.
proc row {x y devices {align bottom}} {
    set ::posts {}
    foreach device $devices {
        lassign $device name model w l nf gate a b
        set pitch [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
        set span [expr {$nf * $pitch + ($nf == 1 ? 6.0 : ($nf == 2 ? 3.6 : 1.0))}]
        set half [expr {double($w) / $nf / 2}]
        set centre [expr {$align eq "bottom" ? $y + $half : $y - $half}]
        fet $name $model [expr {$x + $span / 2}] $centre $w $l $nf $gate $a $b
        if {2 * $half > 12.0} { lappend ::posts [expr {round(($x - 1.0) * 200) / 200.0}] [expr {round(($x + $span + 1.0) * 200) / 200.0}] }
        set x [expr {$x + $span + 2.0}]
    }
    return $x
}

# Give the longest finger of a row
proc tallest {devices} {
    set most 0.0
    foreach device $devices {
        lassign $device name model w l nf
        set most [expr {max($most, double($w) / $nf)}]
    }
    return $most
}

# Matched PMOS array
# Units of two 20 um fingers (source, drain, source). D is the diode, P the delay output, S the
# sense output, B the busy output and X a dummy. D and P stand under their own cascodes; the
# sense and busy cascodes stand apart below the array, and dummies hold their places in the
# cascode row. The pattern is mirrored about the centre, which cancels a linear gradient. The
# two halves of P sit 16.5 units from the centre, where a drop that grows with the square of the
# distance from the centre averages to its mean over the diode's 40 units (mean square distance
# 272.25 units squared for both; S and B 301.25). From the centre outwards:
set inner {D S D B D D D B D S D D D D D D P D D B D S D D D S D B D}
set order [concat X X [lreverse $inner] $inner X X]
set unit 2.8
set x0 20.0
set mirror_y 14.0
set cascode_y 44.0
set units [llength $order]
set xunit {}
for {set i 0} {$i < $units} {incr i} { lappend xunit [expr {$x0 + $i * $unit}] }
set centre [expr {$x0 + ($units - 1) * $unit / 2.0}]
set afirst [lindex $xunit 2]
set alast [lindex $xunit end-2]
set left [expr {$x0 - 2.8}]
set right [expr {[lindex $xunit end] + 2.8}]
puts "fusra_cgbuf: matched array of $units units, centre at x [format %.2f $centre]"

# Rows inside the array
# Fingers run from y 3.82 to 23.82 (mirror) and 33.82 to 53.82 (cascode). The side buses run on
# metal5 over a vss plate on metal4, which shields them from the risers and the mirror gate's
# links below; the plate has a hole round each side unit's via stack, 0.4 um clear, since the
# plate is wider than 3 um.
set vdd_bar {4.3 13.3}
set top_piece {14.3 23.3}
set cascode_top {34.3 38.3}
set mirror_bar {39.0 47.0}
set pre_bar {47.6 48.1 51.0 52.2}
set top_buses {D {top_diode 33.6 34.8} P {top_delay 35.4 36.0}}
set side_buses {S {top_sense 25.6 28.0} B {top_busy 29.6 32.0}}
set plate {24.9 32.8}
set names {D 1 P 2 S 3 B 4}
set count {}
set side_stacks {}
set side_first {}
for {set i 0} {$i < $units} {incr i} {
    set kind [lindex $order $i]
    set x [lindex $xunit $i]
    if {$kind eq "X"} {
        set number "dummy$i"
    } else {
        dict incr count $kind
        set number "[dict get $names $kind]_[dict get $count $kind]"
    }
    place xmp$number pfet_01v8_lvt $x $mirror_y {w 20 l 0.5 nf 2}
    set cascode [expr {$kind in {S B} ? "xmkdummy$i" : "xmk$number"}]
    place $cascode pfet_01v8_lvt $x $cascode_y {w 20 l 0.5 nf 2}

    # Tie a dummy's gates and columns to the tap stripe and the vdd bar
    if {$kind eq "X"} {
        rect metal1 [expr {$x - 0.91}] 3.82 [expr {$x + 0.91}] 54.26
        rect via1 [expr {$x - 0.8}] [expr {[lindex $vdd_bar 0] + 0.1}] [expr {$x + 0.8}] [expr {[lindex $vdd_bar 1] - 0.1}]
        continue
    }

    # Join the mirror sources to the vdd bar and the drain to the top piece
    foreach column [list [expr {$x - 0.79}] [expr {$x + 0.79}]] { column $column {*}$vdd_bar }
    column $x {*}$top_piece
    rect metal2 [expr {$x - 0.5}] 14.3 [expr {$x + 0.5}] 23.3
    rect via2 [expr {$x - 0.35}] 14.45 [expr {$x + 0.35}] 23.15

    # Lift a side unit's drain to its bus, and tie the cascode dummy above it to the stripe
    if {$kind in {S B}} {
        lassign [dict get $side_buses $kind] net low high
        if {![dict exists $side_first $kind]} { dict set side_first $kind $x }
        rect metal3 [expr {$x - 0.6}] 14.3 [expr {$x + 0.6}] 23.3
        rect metal3 [expr {$x - 0.3}] 23.3 [expr {$x + 0.3}] [expr {($low + $high) / 2}]
        lappend side_stacks [list [expr {$x - 0.8}] $low [expr {$x + 0.8}] $high]

        # Shield the unit's riser and top piece from its neighbours' with vss strips in each gap
        # Each strip joins the plate above clear of the unit's own hole.
        set clear [expr {$kind eq "S" ? {28.8 32.4} : {25.1 28.8}}]
        foreach gap [list [expr {$x - $unit / 2}] [expr {$x + $unit / 2}]] {
            rect metal3 [expr {$gap - 0.25}] 14.3 [expr {$gap + 0.25}] 32.5
            rect metal2 [expr {$gap - 0.2}] 14.3 [expr {$gap + 0.2}] 23.3
            rect via2 [expr {$gap - 0.14}] 14.45 [expr {$gap + 0.14}] 23.15
            rect via3 [expr {$gap - 0.18}] [lindex $clear 0] [expr {$gap + 0.18}] [lindex $clear 1]
        }
        rect metal1 [expr {$x - 0.91}] 29.0 [expr {$x + 0.91}] 54.26
        continue
    }

    # Join the drain to the cascode sources and to its top bus
    foreach column [list [expr {$x - 0.79}] [expr {$x + 0.79}]] { column $column {*}$cascode_top }
    rect metal2 [expr {$x - 1.0}] 34.3 [expr {$x + 1.0}] 38.3
    rect via2 [expr {$x - 0.5}] 34.45 [expr {$x + 0.5}] 38.15
    rect metal3 [expr {$x - 0.6}] 14.3 [expr {$x + 0.6}] 38.3
    lassign [dict get $top_buses $kind] net low high
    rect via3 [expr {$x - 0.45}] [expr {$low + 0.1}] [expr {$x + 0.45}] [expr {$high - 0.1}]

    # Tie the cascode gates: the diode's to the cascode line on metal2, the delay output's up
    rect metal1 [expr {$x - 0.7}] 54.17 [expr {$x + 0.7}] 54.43
    if {$kind eq "D"} {
        column $x 54.0 54.6
        rect metal1 [expr {$x - 0.2}] 54.0 [expr {$x + 0.2}] 54.6
        column $x {*}$mirror_bar
        continue
    }
    pad 1 3 $x 54.3
    lappend delay_gates $x
    lassign $pre_bar low high buslow bushigh
    column $x $low $high
    rect metal2 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
    rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $bushigh
    rect via2 [expr {$x - 0.2}] [expr {$low + 0.1}] [expr {$x + 0.2}] [expr {$high - 0.1}]
    rect via3 [expr {$x - 0.2}] [expr {$buslow + 0.1}] [expr {$x + 0.2}] [expr {$bushigh - 0.1}]
}

# Draw the vdd strap over the mirror sources, from metal2 to metal5 with a via array at
# every unit, so every unit sees the same source resistance
lassign $vdd_bar low high
foreach m {2 3 4 5} { rect metal$m $left $low $right $high }
tiles 2 5 $xunit 1.1 $low $high
foreach side [list $left [expr {$right - 0.6}]] {
    rect via1 [expr {$side + 0.1}] [expr {$low + 0.1}] [expr {$side + 0.5}] [expr {$high - 0.1}]
}
rect metal5 $left 2.0 $right 24.0

# Draw the mirror strap over the diode drains in the same way
set sfirst [expr {$afirst - 1.4}]
set slast [expr {$alast + 1.4}]
lassign $mirror_bar low high
foreach m {2 3 4 5} { rect metal$m $sfirst $low $slast $high }
tiles 2 5 [lrange $xunit 2 end-2] 1.1 $low $high

# Draw the pre bus and the signal top buses, which leave past the array's left end
# top_delay's stub stands inside top_diode's, so neither crosses the other's bus.
lassign $pre_bar low high buslow bushigh
rect metal4 [expr {$afirst - 0.6}] $buslow [expr {$alast + 0.6}] $bushigh
set leave {top_diode 21.4 top_delay 23.4}
foreach {kind spec} $top_buses {
    lassign $spec net low high
    set x [dict get $leave $net]
    rect metal4 [expr {$x - 0.3}] $low [expr {$alast + 0.6}] $high
    pad 3 4 $x [expr {($low + $high) / 2}]
    stub $net $x [expr {($low + $high) / 2}]
}

# Draw the mirror gate line on metal1 and metal2, tied at every gap between units
# Seven metal3 links join it to the mirror strap, at the centre and in symmetric pairs, each in
# a gap that no shield strip takes.
rect metal1 [expr {$afirst - 0.7}] 24.17 [expr {$alast + 0.7}] 24.43
rect metal2 [expr {$afirst - 0.7}] 24.0 [expr {$alast + 0.7}] 24.6
for {set i 2} {$i < $units - 3} {incr i} {
    set gap [expr {[lindex $xunit $i] + $unit / 2}]
    rect metal1 [expr {$gap - 0.2}] 24.0 [expr {$gap + 0.2}] 24.6
    rect via1 [expr {$gap - 0.13}] 24.1 [expr {$gap + 0.13}] 24.5
}
foreach i {6 14 24 30 36 46 54} {
    set gap [expr {[lindex $xunit $i] + $unit / 2}]
    rect metal3 [expr {$gap - 0.3}] 24.0 [expr {$gap + 0.3}] 39.5
    rect via2 [expr {$gap - 0.2}] 24.1 [expr {$gap + 0.2}] 24.5
}

# Draw the cascode gate line on metal2, broken round the delay output's gates
# Each of its three pieces has a stub to the cascode track. The delay output's gates leave on
# their own stubs; the left one steps past the sink array's straps above it.
set cascode_x [expr {$alast + $unit / 2}]
lassign $delay_gates p1 p2
foreach {from to at} [list [expr {$afirst - 0.7}] [expr {$p1 - 1.2}] [expr {[lindex $xunit 3] + $unit / 2}] \
                          [expr {$p1 + 1.2}] [expr {$p2 - 1.2}] $centre \
                          [expr {$p2 + 1.2}] [expr {$cascode_x + 0.27}] $cascode_x] {
    rect metal2 $from 54.0 $to 54.6
    pad 2 3 $at 54.3
    stub cascode $at 54.3
}
rect metal3 [expr {$p1 - 2.85}] 54.03 $p1 54.57
stub delay_cascode [expr {$p1 - 2.7}] 54.3
stub delay_cascode $p2 54.3

# Leave the pre bus on a stub between the last units
set x [expr {[lindex $xunit 57] + $unit / 2}]
set y [expr {($buslow + $bushigh) / 2}]
pad 3 4 $x $y
stub pre $x $y

# Ring the array with a tap stripe between its rows
ring n $left 2.0 $right 56.0
stripe n $left $right 29.0 29.6
rect nwell [expr {$left - 0.3}] 1.7 [expr {$right + 0.3}] 56.3

# Channel tracks, from the edge nearest the array outwards: a net, its width
# The upper channel serves the signal devices and the lower channel the side outputs. The
# shared nets have a track in each, joined past the array's left end.
set signal_channel {pre 1.2 cascode 0.5 delay_cascode 0.5 top_diode 0.5 top_delay 0.5 vss 3.0
                    gate 0.5 sink_bias 0.5 in_sense 0.5 vbl 1.2 vbp 0.5 sleep 0.5 awake 0.5
                    load_top 0.5 aux_bias 0.5 follow_diode 0.5 follow_delay 0.5 tail 0.5
                    first 0.5 fold 0.5 in 1.4 mirror 1.6 vdd 1.6}
set side_channel {top_sense 1.6 top_busy 1.6 side_cascode 0.8 sense_load 1.2 busy_load 0.5
                  sense 0.5 sense_busy 0.5 busy_hold 0.5 sense_bias 0.5 busy_bias 0.5
                  side_ref 0.5 side_foot 0.5 rest 0.5 sense_foot 1.6 busy_foot 0.5
                  aux_bias 0.5 vbp 0.5 sleep 0.5 awake 0.5 vdd 1.6 vss 3.0}
set tracks {}
set y 58.0
foreach {net width} $signal_channel {
    dict set tracks [list signal $net] [list [expr {$y + $width / 2}] $width]
    set y [expr {$y + $width + 0.8}]
}
set signal_top $y
set side_top -47.5
set y $side_top
foreach {net width} $side_channel {
    dict set tracks [list side $net] [list [expr {$y - $width / 2}] $width]
    set y [expr {$y - $width - 0.8}]
}
set side_bottom $y
puts "fusra_cgbuf: signal tracks from y 58 to [format %.2f $signal_top], side tracks from y $side_top to [format %.2f $side_bottom]"
proc track {net {channel signal}} { return [lindex [dict get $::tracks [list $channel $net]] 0] }

# Find the channel of a stub
proc channel_of {net y named} {
    if {$named ne ""} { return $named }
    set signal [dict exists $::tracks [list signal $net]]
    set side [dict exists $::tracks [list side $net]]
    if {$signal && $side} { return [expr {$y < 0 ? "side" : "signal"}] }
    return [expr {$side ? "side" : "signal"}]
}

# Join the vdd tracks and the vdd strap on a metal5 riser left of the array
set vdd_y [track vdd]
set vdd_low [track vdd side]
rect metal5 4.0 2.0 $left 24.0
rect metal5 4.0 [expr {$vdd_low - 0.8}] 8.0 [expr {$vdd_y + 0.8}]
stack 4 5 4.0 [expr {$vdd_y - 0.8}] 8.0 [expr {$vdd_y + 0.8}]
stack 4 5 4.0 [expr {$vdd_low - 0.8}] 8.0 [expr {$vdd_low + 0.8}]
extend signal vdd 4.0 8.0
extend side vdd 4.0 8.0

# Join the vss tracks on a metal5 riser left of every other track
set vss_y [track vss]
set vss_low [track vss side]
rect metal5 -4.0 [expr {$vss_low - 1.5}] 2.0 [expr {$vss_y + 1.5}]
stack 4 5 -4.0 [expr {$vss_y - 1.5}] 2.0 [expr {$vss_y + 1.5}]
stack 4 5 -4.0 [expr {$vss_low - 1.5}] 2.0 [expr {$vss_low + 1.5}]
extend signal vss -4.0 2.0
extend side vss -4.0 2.0

# Join the shared bias lines on metal3 risers between the vdd riser and the array
foreach net {vbp sleep awake aux_bias} x {10.0 11.5 13.0 14.5} {
    stub $net $x 0.0 0.15 side
    stub $net $x 0.0 0.15 signal
}

# Capacitors
# A top plate leaves on a metal4 finger that drops to metal3 past the plate's edge, and a bottom
# plate leaves on its own metal3 from the plate's right side. Capacitors over a channel face it
# with their upper edge, capacitors under one with their lower edge.
proc cap {name x y w top bottom {face up}} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $w
    dict set p wmax [expr {max($w, 30.0)}]
    dict set p lmax [expr {max($w, 30.0)}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    put $name $x $y
    set sign [expr {$face eq "up" ? 1 : -1}]
    set edge [expr {$y + $sign * $w / 2.0}]
    set fx [expr {$x - $w / 2.0 + 1.0}]
    set tip [expr {$edge + $sign * 2.2}]
    rect metal4 [expr {$fx - 0.3}] [expr {min($edge - $sign * 0.6, $tip)}] [expr {$fx + 0.3}] [expr {max($edge - $sign * 0.6, $tip)}]
    pad 3 4 $fx $tip
    stub $top $fx $tip
    set bx [expr {$x + $w / 2.0 + 0.4}]
    rect metal3 [expr {$bx - 0.15}] [expr {$edge - 0.5}] [expr {$bx + 0.15}] [expr {$edge + 0.5}]
    stub $bottom $bx $edge
}

# Signal capacitors right of the array
puts "fusra_cgbuf: capacitors"
set x 205.0
foreach {name size top bottom} {xcp1 14 pre vss xcp2 14 pre vss xcp3 14 pre vss xcp4 14 pre vss
                                xcx 20 aux_bias vss xcc 12 first vss} {
    set x [expr {$x + $size / 2.0 + 1.0}]
    cap $name $x [expr {50.0 - $size / 2.0}] $size $top $bottom
    set x [expr {$x + $size / 2.0 + 2.5}]
}

# Signal band above the upper channel
set band [expr {$signal_top + 1.0}]

# Quiescent sinks and their reference, one interdigitated array
# Units of one 5 um finger in 7 rows of 19, with a dummy at each row end. The pattern is
# point-symmetric about the centre unit, which is the pre sink's, and each sink's pairs are
# spread evenly over the distance from the centre. Each row carries a metal2 bar a drain net,
# joined at both ends by metal3 straps that drop to the tracks, and a vss bar under a metal3
# plate with via arrays along every row.
puts "fusra_cgbuf: sink array"
set srows 7
set scols 19
set spitch 2.4
set sx0 8.0
set sy0 [expr {$band + 4.5}]
set srow_pitch 8.0
set quota {xmq3 42 xmq4 20 xmq5 3 xmq2 1}
set drain {xmq2 sink_bias xmq3 in xmq4 cascode xmq5 pre}
set sbars {sink_bias {1.75 2.25} cascode {0.95 1.45} pre {0.15 0.65} in {-0.65 -0.15}}
set straps {in {6.0 58.0} pre {5.0 59.0} cascode {4.0 60.0} sink_bias {3.0 61.0}}
set cells {}
set half [expr {($srows * $scols - 1) / 2}]
for {set k 0} {$k < $half} {incr k} {
    set r [expr {$k / $scols}]
    set c [expr {$k % $scols}]
    set dx [expr {($c - ($scols - 1) / 2) * $spitch}]
    set dy [expr {($r - ($srows - 1) / 2) * $srow_pitch}]
    lappend cells [list $k [expr {$dx * $dx + $dy * $dy}]]
}
set cells [lsort -real -index 1 $cells]
set share {}
foreach {device n} $quota { dict set share $device 0.0 }
set owner {}
dict set owner $half xmq5
foreach cell $cells {
    foreach {device n} $quota { dict set share $device [expr {[dict get $share $device] + double($n) / $half}] }
    set pick ""
    foreach {device n} $quota {
        if {$pick eq "" || [dict get $share $device] > [dict get $share $pick]} { set pick $device }
    }
    dict set share $pick [expr {[dict get $share $pick] - 1.0}]
    set k [lindex $cell 0]
    dict set owner $k $pick
    dict set owner [expr {$srows * $scols - 1 - $k}] $pick
}
set sxlast [expr {$sx0 + ($scols + 1) * $spitch}]
set scount {}
for {set r 0} {$r < $srows} {incr r} {
    set yr [expr {$sy0 + $r * $srow_pitch}]
    for {set c 0} {$c <= $scols + 1} {incr c} {
        set x [expr {$sx0 + $c * $spitch}]
        if {$c == 0 || $c == $scols + 1} {
            place xmqdummy${r}_$c nfet_01v8 $x $yr {w 5 l 1 nf 1}
            rect metal1 [expr {$x - 0.76}] [expr {$yr - 2.655}] [expr {$x + 0.76}] [expr {$yr + 2.735}]
            rect via1 [expr {$x - 0.66}] [expr {$yr - 2.45}] [expr {$x + 0.66}] [expr {$yr - 1.05}]
            continue
        }
        set device [dict get $owner [expr {$r * $scols + $c - 1}]]
        dict incr scount $device
        place ${device}_[dict get $scount $device] nfet_01v8 $x $yr {w 5 l 1 nf 1}
        column [expr {$x - 0.645}] [expr {$yr - 2.55}] [expr {$yr - 0.95}]
        lassign [dict get $sbars [dict get $drain $device]] low high
        column [expr {$x + 0.645}] [expr {$yr + $low}] [expr {$yr + $high}]
    }

    # Draw the row's bars, its gate line and the gate line's tie to the sink_bias bar
    rect metal2 [expr {$sx0 - 1.2}] [expr {$yr - 2.55}] [expr {$sxlast + 1.2}] [expr {$yr - 0.95}]
    set centres {}
    for {set c 0} {$c <= $scols + 1} {incr c} { lappend centres [expr {$sx0 + $c * $spitch}] }
    tiles 2 3 $centres 0.9 [expr {$yr - 2.55}] [expr {$yr - 0.95}]
    foreach {net bar} $sbars {
        lassign $bar low high
        rect metal2 2.75 [expr {$yr + $low}] 61.25 [expr {$yr + $high}]
        foreach sx [dict get $straps $net] {
            rect via2 [expr {$sx - 0.15}] [expr {$yr + $low + 0.1}] [expr {$sx + 0.15}] [expr {$yr + $high - 0.1}]
        }
    }
    set g1 [expr {$sx0 + $spitch - 1.47}]
    rect metal1 $g1 [expr {$yr + 2.62}] [expr {$sx0 + $scols * $spitch + 0.6}] [expr {$yr + 2.88}]
    rect metal1 $g1 [expr {$yr + 1.75}] [expr {$g1 + 0.54}] [expr {$yr + 2.88}]
    rect via1 [expr {$g1 + 0.1}] [expr {$yr + 1.85}] [expr {$g1 + 0.44}] [expr {$yr + 2.15}]
    if {$r < $srows - 1} {
        stripe p 1.8 62.8 [expr {$yr + 3.4}] [expr {$yr + 4.0}]
    }
}
set stop [expr {$sy0 + ($srows - 1) * $srow_pitch}]
foreach {net pair} $straps {
    foreach sx $pair {
        rect metal3 [expr {$sx - 0.25}] [expr {$stop + 0.2}] [expr {$sx + 0.25}] [expr {$stop + 2.3}]
        stub $net $sx [expr {$stop + 2.3}] 0.25
    }
}
ring p 1.8 [expr {$band + 0.5}] 62.8 [expr {$stop + 4.0}]
rect metal3 6.9 [expr {$sy0 - 2.6}] 57.1 [expr {$stop - 0.9}]
stack 1 3 20.0 [expr {$band + 0.5}] 40.0 [expr {$band + 1.1}]
rect metal3 20.0 [expr {$vss_y - 1.0}] 40.0 [expr {$sy0 - 2.0}]
stack 3 4 20.0 [expr {$vss_y - 0.9}] 40.0 [expr {$vss_y + 0.9}]
extend signal vss 20.0 40.0
puts "fusra_cgbuf: sink units $scount"

# Resistors
# Each head gets a via stack over its width. The head far from the channel steps aside on
# metal3 before it turns, so its stub clears the near head. The pre and sense resistors' stubs
# are wide, since their loads' currents pass them.
proc resistor {name width x y l top bottom {face down}} {
    set p [sky130::sky130_fd_pr__res_high_po_${width}_defaults]
    dict set p l $l
    dict set p guard 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$width $name {*}$p
    put $name $x $y
    set half [expr {max(0.27, [dict get $p w] / 2.0 - 0.05)}]
    set upper [expr {$y + $l / 2.0 + 1.08}]
    set lower [expr {$y - $l / 2.0 - 1.08}]
    set wide [expr {$top in {pre sense_load} || $bottom in {sense_foot} ? 0.6 : 0.15}]
    stack 1 3 [expr {$x - $half}] [expr {$upper - 0.5}] [expr {$x + $half}] [expr {$upper + 0.5}]
    stack 1 3 [expr {$x - $half}] [expr {$lower - 0.5}] [expr {$x + $half}] [expr {$lower + 0.5}]
    set drop [expr {$x + $half + 0.6 + 2 * $wide}]
    if {$face eq "down"} {
        rect metal3 $x [expr {$upper - 0.5}] [expr {$drop + $wide}] [expr {$upper + 0.5}]
        stub $top $drop $upper $wide
        stub $bottom $x $lower $wide
    } else {
        rect metal3 $x [expr {$lower - 0.5}] [expr {$drop + $wide}] [expr {$lower + 0.5}]
        stub $top $x $upper $wide
        stub $bottom $drop $lower $wide
    }
    dict set ::heads $name [list $x $upper $lower]
}

# Signal resistors between the sink array and the common-gate device
puts "fusra_cgbuf: signal resistors"
set rleft 64.8
set x [expr {$rleft + 4.0}]
foreach {name width l top bottom} {xrl 0p69 16 gate load_top xrp 5p73 22.88 pre vbl} {
    resistor $name $width $x [expr {$band + 23.5}] $l $top $bottom
    set x [expr {$x + 7.0}]
}
set rright [expr {$x + 1.0}]
ring p $rleft [expr {$band + 0.5}] $rright [expr {$band + 46.5}]
tie vss [expr {$rleft + 0.6}] [expr {$band + 0.8}]

# Common-gate device over the array's centre
# Drain bar (mirror) in the lower half and source bar (in) in the upper half, each with a via1
# array on every column and via arrays up to metal4. The mirror strap comes up on metal5 from
# the array and lands on the drain bar through via4; in leaves on a metal4 plate above.
puts "fusra_cgbuf: common-gate device"
set cg_y [expr {$band + 5.5}]
set cg_first [expr {$centre - 24 * 0.48}]
set cg_last [expr {$centre + 24 * 0.48}]
place xmc nfet_01v8_lvt $centre $cg_y {w 5 l 0.15 nf 48}
set top [expr {$cg_y + 2.5}]
set bottom [expr {$cg_y - 2.5}]
rect metal1 [expr {$cg_first - 0.01}] [expr {$top + 0.17}] [expr {$cg_last + 0.01}] [expr {$top + 0.43}]
rect metal1 [expr {$cg_first - 0.01}] [expr {$bottom - 0.43}] [expr {$cg_last + 0.01}] [expr {$bottom - 0.17}]
rect metal1 [expr {$cg_first - 0.75}] [expr {$bottom - 0.43}] [expr {$cg_first - 0.45}] [expr {$top + 0.43}]
rect metal1 [expr {$cg_first - 0.75}] [expr {$bottom - 0.43}] $cg_first [expr {$bottom - 0.17}]
rect metal1 [expr {$cg_first - 0.75}] [expr {$top + 0.17}] $cg_first [expr {$top + 0.43}]
for {set i 0} {$i <= 48} {incr i} {
    set x [expr {$cg_first + $i * 0.48}]
    if {$i % 2 == 0} {
        column $x [expr {$cg_y + 0.3}] [expr {$cg_y + 2.3}]
    } else {
        column $x [expr {$cg_y - 2.3}] [expr {$cg_y - 0.3}]
    }
}
set cg_tiles {}
for {set k 0} {$k < 10} {incr k} { lappend cg_tiles [expr {$cg_first + 0.72 + 2.4 * $k}] }
foreach {low high} [list [expr {$cg_y - 2.3}] [expr {$cg_y - 0.3}] [expr {$cg_y + 0.3}] [expr {$cg_y + 2.3}]] {
    foreach m {2 3 4} { rect metal$m [expr {$cg_first - 0.3}] $low [expr {$cg_last + 0.3}] $high }
    tiles 2 4 $cg_tiles 0.9 $low $high
}
tiles 4 5 $cg_tiles 0.9 [expr {$cg_y - 2.3}] [expr {$cg_y - 0.3}]
rect metal5 [expr {$cg_first - 0.3}] [lindex $mirror_bar 0] [expr {$cg_last + 0.3}] [expr {$cg_y - 0.3}]
rect metal4 [expr {$cg_first - 0.3}] [expr {$cg_y + 0.3}] [expr {$cg_last + 0.3}] [expr {$cg_y + 12.0}]
set mirror_track [track mirror]
rect metal4 [expr {$cg_first - 0.3}] [expr {$mirror_track - 0.8}] [expr {$cg_last + 0.3}] [expr {$mirror_track + 0.8}]
tiles 4 5 $cg_tiles 0.9 [expr {$mirror_track - 0.8}] [expr {$mirror_track + 0.8}]
extend signal mirror [expr {$cg_first - 0.3}] [expr {$cg_last + 0.3}]

# Leave in to its track past the gate's side bar, and the gate below its lower bar
rect metal3 [expr {$cg_first - 3.0}] [expr {$cg_y + 0.3}] [expr {$cg_first - 0.3}] [expr {$cg_y + 2.3}]
stub in [expr {$cg_first - 2.5}] [expr {$cg_y + 1.3}]
set gatex [expr {$cg_first + 2.16}]
rect metal1 [expr {$gatex - 0.27}] [expr {$bottom - 1.27}] [expr {$gatex + 0.27}] [expr {$bottom - 0.17}]
pad 1 3 $gatex [expr {$bottom - 1.0}]
stub gate $gatex [expr {$bottom - 1.0}]
ring p [expr {$cg_first - 4.0}] [expr {$band + 0.5}] [expr {$cg_last + 1.6}] [expr {$band + 10.5}]
tie vss [expr {$cg_first - 3.6}] [expr {$band + 0.8}]

# Other signal NMOS devices, the delay cascode's regulation among them
puts "fusra_cgbuf: signal NMOS row"
set nmos {
    {xma nfet_01v8_lvt 32 0.5 8 in_sense vss gate}
    {xmd1 nfet_01v8 2 0.15 1 sleep vss in}
    {xmd2 nfet_01v8 1 0.15 1 sleep vss gate}
    {xmd5 nfet_01v8 1 0.15 1 sleep vss sink_bias}
    {xmd9 nfet_01v8 1 0.15 1 sleep vss aux_bias}
    {xmx2 nfet_01v8 10 1 2 aux_bias aux_bias vss}
    {xma3 nfet_01v8 20 1 2 aux_bias follow_diode vss}
    {xma1 nfet_01v8_lvt 10 0.5 2 top_diode follow_diode vdd}
    {xma2 nfet_01v8_lvt 10 0.5 2 top_delay follow_delay vdd}
    {xma4 nfet_01v8 20 1 2 aux_bias follow_delay vss}
    {xma8 nfet_01v8 4 2 2 fold fold vss}
    {xma9 nfet_01v8 4 2 2 fold first vss}
    {xma10 nfet_01v8 20 2 2 first delay_cascode vss}
    {xma11 nfet_01v8 40 1 2 aux_bias delay_cascode vss}
}
set nleft [expr {$cg_last + 4.0}]
set base [expr {$band + 3.0}]
set end [row [expr {$nleft + 2.0}] $base $nmos]
set nright [expr {$end - 0.5}]
set ntop [expr {$base + [tallest $nmos] + 2.5}]
ring p $nleft [expr {$band + 0.5}] $nright $ntop
foreach x [lsort -unique -real $posts] {
    if {$x < $nright - 1.5} { post p $x [expr {$band + 0.5}] $ntop }
}
tie vss [expr {$nleft + 0.6}] [expr {$band + 0.8}]

# Other signal PMOS devices
puts "fusra_cgbuf: signal PMOS row"
set pmos {
    {xmb pfet_01v8_lvt 32 1 8 vbp vdd gate}
    {xmq1 pfet_01v8_lvt 4 1 1 vbp vdd sink_bias}
    {xmx1 pfet_01v8_lvt 4 1 1 vbp vdd aux_bias}
    {xma5 pfet_01v8_lvt 8 1 2 vbp tail vdd}
    {xma6 pfet_01v8_lvt 20 1 2 follow_diode tail first}
    {xma7 pfet_01v8_lvt 20 1 2 follow_delay tail fold}
    {xms1 pfet_01v8 2 0.15 1 sleep vdd load_top}
    {xmd3 pfet_01v8 2 0.15 1 awake vdd mirror}
    {xmd4 pfet_01v8 1 0.15 1 awake vdd cascode}
    {xmd8 pfet_01v8 1 0.15 1 awake vdd delay_cascode}
}
set pleft [expr {$nright + 3.0}]
set end [row [expr {$pleft + 2.0}] $base $pmos]
set pright [expr {$end - 0.5}]
set ptop [expr {$base + [tallest $pmos] + 2.5}]
ring n $pleft [expr {$band + 0.5}] $pright $ptop
rect nwell [expr {$pleft - 0.3}] [expr {$band + 0.2}] [expr {$pright + 0.3}] [expr {$ptop + 0.3}]
tie vdd [expr {$pleft + 0.6}] [expr {$band + 0.8}]

# Level shifts in their own well, tied to the mirror gate
puts "fusra_cgbuf: level shifts"
set shifts {
    {xml1 pfet_01v8_lvt 120 0.35 40 cascode mirror cascode}
    {xml2 pfet_01v8_lvt 80 0.35 10 delay_cascode mirror delay_cascode}
}
set lleft [expr {$pright + 3.0}]
set end [row [expr {$lleft + 2.0}] $base $shifts]
set lright [expr {$end - 0.5}]
set ltop [expr {$base + [tallest $shifts] + 2.5}]
ring n $lleft [expr {$band + 0.5}] $lright $ltop
rect nwell [expr {$lleft - 0.3}] [expr {$band + 0.2}] [expr {$lright + 0.3}] [expr {$ltop + 0.3}]
tie mirror [expr {$lleft + 0.6}] [expr {$band + 0.8}]
puts "fusra_cgbuf: signal band ends at x [format %.2f $lright]"

# Side band under the lower channel
set side_band [expr {$side_bottom - 1.0}]
set hang [expr {$side_band - 3.0}]

# Side NMOS devices: sinks, bias legs, the side cascode's follower and the power-down clamps
puts "fusra_cgbuf: side NMOS row"
set side_nmos {
    {xmd7 nfet_01v8 1 0.15 1 sleep vss side_ref}
    {xmv2 nfet_01v8 4 1 1 side_foot vss side_foot}
    {xmv3 nfet_01v8 8 1 2 side_ref side_cascode vdd}
    {xmv4 nfet_01v8 20 1 4 aux_bias side_cascode vss}
    {xmd11 nfet_01v8 1 0.15 1 sleep vss sense_bias}
    {xms3 nfet_01v8 10 1 2 sense_bias sense_bias vss}
    {xmq9 nfet_01v8 40 1 2 sense_bias sense_load vss}
    {xmf1 nfet_01v8 54 0.15 9 awake vss sense_foot}
    {xmd10 nfet_01v8 1 0.15 1 sleep vss busy_bias}
    {xmq8 nfet_01v8 10 1 2 busy_bias busy_bias vss}
    {xmq6 nfet_01v8 130 1 5 busy_bias vss top_busy}
    {xmq12 nfet_01v8_lvt 120 2 4 busy_hold vss busy_load}
    {xmd6 nfet_01v8 1 0.15 1 sleep vss busy_hold}
    {xmf2 nfet_01v8 2 0.15 1 awake vss busy_foot}
}
set snleft 18.0
set end [row [expr {$snleft + 2.0}] $hang $side_nmos top]
set snright [expr {$end - 0.5}]
set snbottom [expr {$hang - [tallest $side_nmos] - 2.0}]
ring p $snleft $snbottom $snright $side_band
foreach x [lsort -unique -real $posts] {
    if {$x < $snright - 1.5} { post p $x $snbottom $side_band }
}
tie vss [expr {$snleft + 0.6}] [expr {$side_band - 0.3}]

# Side PMOS devices: the unit currents of the side bias legs
puts "fusra_cgbuf: side PMOS row"
set side_pmos {
    {xmd12 pfet_01v8 1 0.15 1 awake vdd side_cascode}
    {xmv1 pfet_01v8_lvt 4 1 1 vbp vdd side_ref}
    {xms2 pfet_01v8_lvt 4 1 1 vbp vdd sense_bias}
    {xmq7 pfet_01v8_lvt 4 1 1 vbp vdd busy_bias}
}
set spleft [expr {$snright + 3.0}]
set end [row [expr {$spleft + 2.0}] $hang $side_pmos top]
set spright [expr {$end - 0.5}]
set spbottom [expr {$hang - [tallest $side_pmos] - 2.0}]
ring n $spleft $spbottom $spright $side_band
rect nwell [expr {$spleft - 0.3}] [expr {$spbottom - 0.3}] [expr {$spright + 0.3}] [expr {$side_band + 0.3}]
tie vdd [expr {$spleft + 0.6}] [expr {$side_band - 0.3}]

# Side resistors, standing
puts "fusra_cgbuf: side resistors"
set rsleft [expr {$spright + 3.0}]
set x [expr {$rsleft + 3.0}]
set rsbottom $side_band
foreach {name width l top bottom} {xrs 2p85 7.5 sense_load sense_foot xrc 0p69 9.5 sense rest
                                   xrv 0p35 28 side_ref side_foot xrb 0p35 39.24 busy_load busy_foot
                                   xrd 0p35 39.24 sense_busy rest} {
    set y [expr {$hang - 0.5 - $l / 2.0 - 1.08}]
    resistor $name $width $x $y $l $top $bottom up
    set rsbottom [expr {min($rsbottom, $y - $l / 2.0 - 3.5)}]
    set x [expr {$x + 7.0}]
}

# Hold filter: ten resistors lying in a serpentine, joined head to head on metal1
# Both ends sit at the left. The last resistor's stub steps left of the heads above it.
puts "fusra_cgbuf: hold filter"
set hl 100.0
set hx [expr {$x + $hl / 2 + 2.0}]
set heads_left [expr {$hx - $hl / 2 - 1.08}]
set heads_right [expr {$hx + $hl / 2 + 1.08}]
for {set k 1} {$k <= 10} {incr k} {
    set name xrh$k
    set yk [expr {$hang - 0.5 - ($k - 1) * 2.5}]
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $hl
    dict set p guard 0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$p
    select cell $name
    rotate 90
    select cell $name
    set b [box values]
    move e [expr {$hx - ([lindex $b 0] + [lindex $b 2]) * 0.0025}]um
    move n [expr {$yk - ([lindex $b 1] + [lindex $b 3]) * 0.0025}]um
    select clear
    if {$k < 10} {
        set hxk [expr {$k % 2 == 1 ? $heads_right : $heads_left}]
        rect metal1 [expr {$hxk - 0.3}] [expr {$yk - 2.5 - 0.125}] [expr {$hxk + 0.3}] [expr {$yk + 0.125}]
    }
    set ylast $yk
}
set hy [expr {$hang - 0.5}]
stack 1 3 [expr {$heads_left - 0.5}] [expr {$hy - 0.27}] [expr {$heads_left + 0.5}] [expr {$hy + 0.27}]
stub busy_load $heads_left $hy
stack 1 3 [expr {$heads_left - 0.5}] [expr {$ylast - 0.27}] [expr {$heads_left + 0.5}] [expr {$ylast + 0.27}]
rect metal3 [expr {$heads_left - 1.65}] [expr {$ylast - 0.27}] $heads_left [expr {$ylast + 0.27}]
stub busy_hold [expr {$heads_left - 1.5}] $ylast
set rsright [expr {$heads_right + 3.0}]
set rsbottom [expr {min($rsbottom, $ylast - 2.5)}]
ring p $rsleft $rsbottom $rsright $side_band
tie vss [expr {$rsleft + 0.6}] [expr {$side_band - 0.3}]
puts "fusra_cgbuf: side band ends at x [format %.2f $rsright]"

# Side capacitors under the array
# They are placed once the band under the channel is drawn: each moves right in steps of
# 0.25 um until its two stubs clear the band's stubs.
proc clear {x {half 0.27}} {
    foreach s $::stubs {
        lassign $s net sx sy other
        if {$sy < $::side_band && abs($sx - $x) < max($other, 0.27) + $half + 0.3} { return 0 }
    }
    return 1
}
set x 20.0
foreach {name size top bottom} {xch 40 busy_hold vss xcsb 15 sense_bias vss xcbb 15 busy_bias vss
                                xcb 15.6 busy_load sense_busy xcs 19.7 sense_load sense
                                xcv 30 side_cascode vss} {
    set x [expr {$x + $size / 2.0 + 1.0}]
    while {![clear [expr {$x - $size / 2.0 + 1.0}]] || ![clear [expr {$x + $size / 2.0 + 0.4}]]} {
        set x [expr {$x + 0.25}]
    }
    cap $name $x [expr {-3.0 - $size / 2.0}] $size $top $bottom down
    set x [expr {$x + $size / 2.0 + 2.5}]
}
puts "fusra_cgbuf: side capacitors end at x [format %.2f $x]"

# Draw the vss plate and the side buses, which drop past the array's right end
# Each side bus drops on metal3 to the lower channel past the side capacitors, with the
# plate's own stub beside them, each where it clears the band's stubs.
set x [expr {$x + 1.0}]
set drops {}
foreach net {top_sense top_busy vss} {
    while {![clear $x 0.8]} { set x [expr {$x + 0.25}] }
    dict set drops $net $x
    set x [expr {$x + 3.0}]
}
set plate_stub [dict get $drops vss]
lassign $plate low high
rect metal4 [expr {$afirst - 1.4}] $low [expr {$plate_stub + 0.8}] $high
foreach {kind spec} $side_buses {
    lassign $spec net low high
    set x [dict get $drops $net]
    rect metal5 [expr {[dict get $side_first $kind] - 0.8}] $low [expr {$x + 0.8}] $high
    lappend side_stacks [list [expr {$x - 0.8}] $low [expr {$x + 0.8}] $high]
    stub $net $x [expr {($low + $high) / 2}] 0.8
}
foreach s $side_stacks {
    lassign $s x1 y1 x2 y2
    hole metal4 [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
}
foreach s $side_stacks { stack 3 5 {*}$s }
stack 3 4 [expr {$plate_stub - 0.5}] 27.6 [expr {$plate_stub + 0.5}] 28.6
stub vss $plate_stub 28.1 0.5 side

# Side cascodes and clamps right of the side capacitors, in a well of their own
puts "fusra_cgbuf: side cascodes"
set side_devices {
    {xmk3 pfet_01v8_lvt 640 0.5 32 side_cascode top_sense sense_load}
    {xmk4 pfet_01v8_lvt 320 0.5 16 side_cascode top_busy busy_load}
    {xmc3 pfet_01v8_lvt 800 0.35 40 side_cascode sense_load vss}
    {xmc4 pfet_01v8_lvt 400 0.35 20 side_cascode busy_load vss}
}
set kleft [expr {$plate_stub + 3.5}]
set ktop -3.0
set end [row [expr {$kleft + 2.0}] [expr {$ktop - 2.5}] $side_devices top]
set kright [expr {$end - 0.5}]
set kbottom [expr {$ktop - 2.5 - [tallest $side_devices] - 2.0}]
ring n $kleft $kbottom $kright $ktop
rect nwell [expr {$kleft - 0.3}] [expr {$kbottom - 0.3}] [expr {$kright + 0.3}] [expr {$ktop + 0.3}]
tie vdd [expr {$kright - 0.6}] [expr {$kbottom + 0.3}]

# Check that no two stubs of different nets meet
# Each stub is a vertical metal3 wire with a 0.54 um pad at each end and 0.3 um of spacing.
puts "fusra_cgbuf: [llength $stubs] stubs"
set spans {}
foreach s $stubs {
    lassign $s net x y half named
    set channel [channel_of $net $y $named]
    set t [track $net $channel]
    lappend spans [list $net $x [expr {min($y, $t)}] [expr {max($y, $t)}] [expr {max($half, 0.27)}]]
}
set clashes 0
for {set i 0} {$i < [llength $spans]} {incr i} {
    lassign [lindex $spans $i] n1 x1 a1 b1 h1
    for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
        lassign [lindex $spans $j] n2 x2 a2 b2 h2
        if {$n1 eq $n2} { continue }
        if {abs($x1 - $x2) < $h1 + $h2 + 0.3 && $a1 < $b2 + 0.6 && $a2 < $b1 + 0.6} {
            puts "fusra_cgbuf: stub of $n1 at x $x1 meets stub of $n2 at x $x2"
            incr clashes
        }
    }
}

# Draw the stubs and the tracks
foreach s $stubs {
    lassign $s net x y half named
    set channel [channel_of $net $y $named]
    set t [track $net $channel]
    rect metal3 [expr {$x - $half}] [expr {min($y, $t)}] [expr {$x + $half}] [expr {max($y, $t)}]
    pad 3 4 $x $t
    if {$half > 0.27} {
        stack 3 4 [expr {$x - $half}] [expr {$t - 0.27}] [expr {$x + $half}] [expr {$t + 0.27}]
    }
    extend $channel $net [expr {$x - $half}] [expr {$x + $half}]
}
foreach channel {signal side} {
    foreach {net width} [set ${channel}_channel] {
        lassign [dict get $reach [list $channel $net]] low high
        set t [track $net $channel]
        rect metal4 [expr {$low - 0.3}] [expr {$t - $width / 2}] [expr {$high + 0.3}] [expr {$t + $width / 2}]
    }
}

# Label the ports
# in sits on the plate over the common-gate device, vdd at the centre of the strap over the
# mirror sources, pre and vbl on the pre resistor's heads, where the load's voltage is defined,
# and the others at their tracks' left ends, in the upper channel where a net has two.
proc label_at {net layer x y} {
    box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $net c $layer
}
set ports {in in_sense pre sense sense_busy vbl rest vbp sleep awake vdd vss}
set index 1
foreach net $ports {
    switch -- $net {
        in { label_at in metal4 $centre [expr {$cg_y + 8.0}] }
        vdd { label_at vdd metal5 $centre 13.0 }
        pre - vbl {
            lassign [dict get $heads xrp] hx upper lower
            label_at $net metal3 $hx [expr {$net eq "pre" ? $upper : $lower}]
        }
        default {
            set channel [expr {[dict exists $tracks [list signal $net]] ? "signal" : "side"}]
            label_at $net metal4 [expr {[lindex [dict get $reach [list $channel $net]] 0] + 0.2}] [track $net $channel]
        }
    }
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

# Fail the run if two stubs meet
if {$clashes > 0} {
    puts "fusra_cgbuf: $clashes stubs meet"
    exit 1
}
quit -noprompt
