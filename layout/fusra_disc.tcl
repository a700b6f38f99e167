# Fusra comparator layout
#
# Every device stands in one row on a vss rail. Each terminal rises on its own metal2 lane to a
# metal3 track for its net in the channel above the transistors, so no two lanes share an x
# position. Terminals on the body net drop into the device's guard ring instead.

set root [pwd]
file mkdir $root/build/gds $root/build/layout
cd $root/build/layout

# Start from an empty cell
# load would otherwise read the last run's cell and draw over it.
foreach old [glob -nocomplain *.mag] {file delete $old}
puts "fusra_disc: drawing"

# Fixed dimensions in um
set track_pitch 0.9
set device_gap 0.6
set well_gap 1.3
set last_pmos 0
set pmos_lift 1.0

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw vias with their metal
# Each metal extends 0.03 um past the via in the lane direction, as the kit's rules ask.
proc via1 {x y {along y}} {
    if {$along eq "y"} {
        rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    } else {
        rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    }
    rect m2 [expr {$x-0.14}] [expr {$y-0.16}] [expr {$x+0.14}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.2}] [expr {$x+0.14}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}

# Record a lane from a terminal up to its net's track
proc lane {net x y} {
    global lanes
    lappend lanes [list $net $x $y]
}

# Place a generated cell with its lower left corner at x, y and return its box in um
proc generate {name device parameters x y {tall 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1
    set dx [expr {round($x/0.005)-$x1}]
    set dy [expr {round($y/0.005)-$y1}]
    if {$dx > 0} {move e [expr {$dx*0.005}]um} elseif {$dx < 0} {move w [expr {-$dx*0.005}]um}
    if {$dy > 0} {move n [expr {$dy*0.005}]um} elseif {$dy < 0} {move s [expr {-$dy*0.005}]um}
    set values [box values]
    select clear
    set box {}
    foreach value $values {lappend box [expr {$value*0.005}]}
    global row_top
    if {!$tall} {set row_top [expr {max($row_top, [lindex $box 3])}]}
    return $box
}

# Space devices apart
# Separate n-wells need 1.27 um between them, so two PMOS stand further apart.
proc gap {pmos} {
    global device_gap well_gap last_pmos
    set space [expr {$pmos && $last_pmos ? $well_gap : $device_gap}]
    set last_pmos $pmos
    return $space
}

# Place a MOSFET and route its terminals
# Even stripes carry net a, odd stripes net b. The body net drops into the ring; every other
# net gets a lane. Ring 0 leaves the ring to a group drawn round several devices.
proc mosfet {name type w l nf gate a b body x {ring 1}} {
    global pmos_lift ring_bottoms
    set pmos [string match p* $type]
    if {$ring} {set x [expr {$x+[gap $pmos]}]}
    set parameters [sky130::sky130_fd_pr__${type}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard $ring
    dict set parameters botc 0
    dict set parameters viagb 100
    set y [expr {$pmos ? $pmos_lift : 0.0}]
    if {!$ring} {set y 1.2}
    lassign [generate $name sky130_fd_pr__$type $parameters $x $y] x1 y1 x2 y2
    set cx [expr {($x1+$x2)/2.0}]
    set cy [expr {($y1+$y2)/2.0}]

    # Find stripes and gate contacts
    # The offsets are the kit generator's own, read from the cells it draws.
    set pitch [expr {$l+0.29}]
    set middle [expr {$cy+($pmos ? -0.18 : -0.155)}]
    set top [expr {$middle+$w/2.0}]
    set bottom [expr {$middle-$w/2.0}]
    set gate_low [expr {$top+($pmos ? 0.205 : 0.16)}]
    set gate_high [expr {$gate_low+0.23}]
    set pad [expr {max(0.145, $l/2.0-0.02)}]
    set first [expr {$cx-$nf*$pitch/2.0}]
    set last [expr {$cx+$nf*$pitch/2.0}]
    set ring_middle [expr {$y1+0.265}]

    # Route stripes
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$first+$i*$pitch}]
        set net [expr {$i % 2 ? $b : $a}]
        if {$net eq $body && $ring} {
            rect m1 [expr {$sx-0.115}] $ring_middle [expr {$sx+0.115}] [expr {$bottom+0.1}]
        } elseif {$net eq $body} {
            lappend ring_bottoms [list $sx $bottom]
        } else {
            via1 $sx [expr {$top-0.16}]
            lane $net $sx [expr {$top-0.16}]
        }
    }

    # Strap gates to one lane right of the stripes
    set gx [expr {$last+0.42}]
    rect m1 [expr {$first+$pitch/2.0-$pad}] $gate_low [expr {$gx+0.16}] $gate_high
    via1 $gx [expr {($gate_low+$gate_high)/2.0}] x
    lane $gate $gx [expr {($gate_low+$gate_high)/2.0}]

    # Tie a pmos ring down to the vdd rail
    if {$pmos && $ring} {
        via1 $cx $ring_middle x
        rect m2 [expr {$cx-0.14}] -1.4 [expr {$cx+0.14}] $ring_middle
    }
    return $x2
}

# Place a resistor, net a at the top end and net b at the bottom
# Resistors reach through the channel, so their top lanes run down to the tracks.
proc resistor {name width l a b x} {
    set x [expr {$x+[gap 0]}]
    set parameters [sky130::sky130_fd_pr__res_high_po_${width}_defaults]
    dict set parameters l $l
    dict set parameters viagb 100
    lassign [generate $name sky130_fd_pr__res_high_po_$width $parameters $x 0 1] x1 y1 x2 y2
    set cx [expr {($x1+$x2)/2.0}]
    set cy [expr {($y1+$y2)/2.0}]
    set end [expr {($y2-$y1)/2.0-1.91}]
    via1 [expr {$cx+0.35}] [expr {$cy+$end}]
    rect m1 $cx [expr {$cy+$end-0.16}] [expr {$cx+0.48}] [expr {$cy+$end+0.16}]
    lane $a [expr {$cx+0.35}] [expr {$cy+$end}]
    via1 [expr {$cx-0.35}] [expr {$cy-$end}]
    rect m1 [expr {$cx-0.48}] [expr {$cy-$end-0.16}] $cx [expr {$cy-$end+0.16}]
    lane $b [expr {$cx-0.35}] [expr {$cy-$end}]
    return $x2
}

# Draw a substrate ring round a matched group
proc group_ring {x1 x2 y2} {
    set parameters [dict merge $sky130::ruleset [dict create \
        plus_diff_type psd plus_contact_type psc sub_type psub \
        viagb 100 full_metal 1]]
    set width [expr {0.02*round(($x2-$x1)/0.02)}]
    set height [expr {0.02*round(($y2-0.265)/0.02)}]
    set x2 [expr {$x1+$width}]
    box [expr {($x1+$x2)/2.0}]um [expr {0.265+$height/2.0}]um [expr {($x1+$x2)/2.0}]um [expr {0.265+$height/2.0}]um
    sky130::guard_ring $width $height $parameters
}

# Draw a matched pair
# Units of one finger alternate as given in order, with a dummy at each end, inside one ring.
proc pair {prefix type w l order nets x} {
    global ring_bottoms
    set x [expr {$x+[gap 0]}]
    set ring_bottoms {}
    set start $x
    set x [expr {$x+0.9}]
    set count 0
    foreach unit [concat D $order D] {
        if {$unit eq "D"} {
            set x [mosfet ${prefix}_dummy$count $type $w $l 1 vss vss vss vss $x 0]
        } else {
            lassign [dict get $nets $unit] gate a b
            set x [mosfet ${prefix}_$unit$count $type $w $l 1 $gate $a $b vss $x 0]
        }
        set x [expr {$x+0.6}]
        incr count
    }
    set stop [expr {$x+0.3}]
    set top [expr {1.2+$w+1.2}]
    group_ring $start $stop $top

    # Drop vss stripes into the ring
    foreach stripe $ring_bottoms {
        lassign $stripe sx bottom
        rect m1 [expr {$sx-0.115}] 0.265 [expr {$sx+0.115}] [expr {$bottom+0.1}]
    }
    return [expr {$stop+0.3}]
}

load fusra_disc
set lanes {}
set row_top 0.0
set x 2.0

# Tails and hysteresis
puts "fusra_disc: first stage"
set x [mosfet mt1 nfet_01v8 2 1 10 vbn vss tail1 vss [expr {$x-$device_gap}]]
set x [mosfet mt2 nfet_01v8 2 1 5 vbn vss tail2 vss $x]
set x [mosfet mh3 nfet_01v8 1.66 1 1 vbn vss steer vss $x]
set x [mosfet mh2 nfet_01v8 1 0.15 1 decision_bar steer vdd vss $x]
set x [mosfet mi4 pfet_01v8 2 0.18 1 decision_bar vdd decision vdd $x]
set x [mosfet mi3 nfet_01v8 1 0.15 1 decision_bar vss decision vss $x]
set x [mosfet mh1 nfet_01v8 1 0.15 1 decision steer first_n vss $x]

# First and second stage pairs with their loads
set x [resistor r1 2p85 29.5 vdd first_n $x]
set x [resistor r2 2p85 29.5 vdd first_p $x]
set x [pair m1 nfet_01v8 5 0.5 {A B A B B A B A} \
    {A {inp first_n tail1} B {inn first_p tail1}} $x]
puts "fusra_disc: second stage"
set x [pair m3 nfet_01v8_lvt 5 0.15 {A B B A} \
    {A {first_p second_n tail2} B {first_n second_p tail2}} $x]
set x [resistor r3 1p41 34 vdd second_n $x]
set x [resistor r4 1p41 34 vdd second_p $x]

# Third stage with its header
puts "fusra_disc: third stage"
set x [mosfet mt3 nfet_01v8 2 1 4 vbn vss tail3 vss $x]
foreach {name gate drain} {m5a second_n mirror_p m5b second_n mirror_p m6a second_p mirror_n m6b second_p mirror_n} {
    set x [mosfet $name nfet_01v8_lvt 4 0.15 1 $gate tail3 $drain vss $x]
}
set x [mosfet md1 pfet_01v8 0.42 0.15 1 awake third_supply mirror_p vdd $x]
foreach {name gate drain} {mp1 mirror_p mirror_p mp3a mirror_p return mp3b mirror_p return mp2 mirror_n mirror_n mp4a mirror_n decide mp4b mirror_n decide} {
    set x [mosfet $name pfet_01v8_lvt 6 0.35 1 $gate third_supply $drain vdd $x]
}
set x [mosfet md2 pfet_01v8 0.42 0.15 1 awake third_supply mirror_n vdd $x]
set x [mosfet md3 nfet_01v8 0.42 0.15 1 sleep vss return vss $x]
set x [mosfet mn1 nfet_01v8 4 0.15 1 return vss return vss $x]
set x [mosfet mn2 nfet_01v8 4 0.15 1 return vss decide vss $x]
set x [mosfet md4 nfet_01v8 0.42 0.15 1 sleep vss decide vss $x]

# Decision inverters, latch and output buffer
puts "fusra_disc: logic"
set x [mosfet mi1 nfet_01v8 3 0.15 1 decide vss decision_bar vss $x]
set x [mosfet mi2 pfet_01v8 6 0.18 1 decide vdd decision_bar vdd $x]
foreach name {ml5a ml5b} {
    set x [mosfet $name pfet_01v8 4 0.18 1 decision_bar vdd accept vdd $x]
}
foreach name {ml6a ml6b} {
    set x [mosfet $name pfet_01v8 4 0.18 1 open_bar accept latch vdd $x]
}
set x [mosfet ml11 pfet_01v8 0.42 0.18 1 decision accept latch vdd $x]
set x [mosfet ml1 nfet_01v8 2 0.15 1 decision_bar sink vss vss $x]
set x [mosfet ml2 nfet_01v8 2 0.15 1 open_bar sink vss vss $x]
set x [mosfet ml3 nfet_01v8 2 0.15 1 latch_bar latch sink vss $x]
set x [mosfet ml4 nfet_01v8 2 0.15 1 hold_bar latch sink vss $x]
set x [mosfet ml8 pfet_01v8 4 0.18 1 hold_bar vdd keep vdd $x]
set x [mosfet ml7 pfet_01v8 4 0.18 1 latch_bar keep latch vdd $x]
set x [mosfet ml12 pfet_01v8 0.42 0.18 1 hold keep latch vdd $x]
set x [mosfet ml9 nfet_01v8 2 0.15 1 latch vss latch_bar vss $x]
set x [mosfet ml10 pfet_01v8 4 0.18 1 latch vdd latch_bar vdd $x]
set x [mosfet mi5 nfet_01v8 2 0.15 1 latch vss out_bar vss $x]
set x [mosfet mi6 pfet_01v8 4 0.18 1 latch vdd out_bar vdd $x]
set x [mosfet mi7 nfet_01v8 4 0.15 1 out_bar vss out vss $x]
set x [mosfet mi8a pfet_01v8 4 0.18 1 out_bar vdd out vdd $x]
set x [mosfet mi8b pfet_01v8 4 0.18 1 out_bar vdd out vdd $x]

# Acceptance window
set x [mosfet mw1 nfet_01v8 2 0.15 1 hold vss hold_bar vss $x]
set x [mosfet mw2 pfet_01v8 4 0.18 1 hold vdd hold_bar vdd $x]
set x [mosfet mw6 pfet_01v8 2 0.18 1 ramp vdd open vdd $x]
set x [mosfet mw5 nfet_01v8 1 0.15 1 ramp vss open vss $x]
set x [mosfet mw9 nfet_01v8 2 0.15 1 open vss open_bar vss $x]
set x [mosfet mw10 pfet_01v8 4 0.18 1 open vdd open_bar vdd $x]
set x [mosfet mw4 nfet_01v8 2 0.15 1 hold_bar vss ramp vss $x]
set x [mosfet mw7 nfet_01v8 2 0.15 1 hold_bar vss ramp_drive vss $x]
set x [mosfet mw8 pfet_01v8 4 0.18 1 hold_bar vdd ramp_drive vdd $x]
set x [resistor rw 0p69 37 ramp_drive ramp $x]

# Header of the third stage
foreach name {ms1a ms1b ms1c ms1d ms1e ms1f} {
    set x [mosfet $name pfet_01v8 5 0.25 1 sleep vdd third_supply vdd $x]
}

set row_end [expr {$x+1.3}]

# Open the channel above the row
set channel [expr {$row_top+1.5}]
puts "fusra_disc: channel at $channel"

# Join the rails to their tracks at the left end
puts "fusra_disc: rails and channel"
rect m1 0 0.15 $row_end 0.38
rect m2 0 -1.4 $row_end -0.9
via1 0.5 0.265
lane vss 0.5 0.265
lane vdd 1.2 -1.15

# Draw the window capacitor right of the row
# The bottom plate joins the vss track in metal3 and the top plate reaches the ramp track
# through metal4.
set cap_x [expr {$row_end+3.0}]
set ramp_y $channel
set vss_y [expr {$channel+$track_pitch}]
set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set parameters w 10
dict set parameters l 10
lassign [generate cw sky130_fd_pr__cap_mim_m3_1 $parameters $cap_x [expr {$ramp_y-5.2}]] cap_x1 cap_y1 cap_x2 cap_y2
set cap_cx [expr {($cap_x1+$cap_x2)/2.0}]
set ramp_via [expr {$cap_x1-2.0}]
via3 $ramp_via $ramp_y
rect m4 $ramp_via [expr {$ramp_y-0.25}] [expr {$cap_cx-3.0}] [expr {$ramp_y+0.25}]
rect m3 [expr {$ramp_via-0.5}] [expr {$vss_y-0.2}] [expr {$cap_x1+1.0}] [expr {$vss_y+0.2}]

# Pack nets onto tracks
# ramp and vss take the two lowest tracks, which reach the capacitor.
set extent [dict create]
foreach entry $lanes {
    lassign $entry net lx ly
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] low high
        dict set extent $net [list [expr {min($low,$lx)}] [expr {max($high,$lx)}]]
    } else {
        dict set extent $net [list $lx $lx]
    }
}
dict set extent ramp [list [lindex [dict get $extent ramp] 0] $ramp_via]
dict set extent vss [list [lindex [dict get $extent vss] 0] [expr {$ramp_via-0.5}]]
set track [dict create ramp 0 vss 1]
set track_end [dict create 0 1e9 1 1e9]
set order [lsort -real -index 1 [lmap net [dict keys $extent] {list $net [lindex [dict get $extent $net] 0]}]]
foreach item $order {
    set net [lindex $item 0]
    if {[dict exists $track $net]} continue
    lassign [dict get $extent $net] low high
    set index 2
    while {[dict exists $track_end $index] && [dict get $track_end $index] > $low-1.0} {incr index}
    dict set track $net $index
    dict set track_end $index $high
}

# Draw tracks, lanes and port labels
set ports {inp inn out hold vbn sleep awake vdd vss}
dict for {net span} $extent {
    lassign $span low high
    set ty [expr {$channel+[dict get $track $net]*$track_pitch}]
    rect m3 [expr {$low-0.2}] [expr {$ty-0.2}] [expr {$high+0.2}] [expr {$ty+0.2}]
    if {[lsearch $ports $net] >= 0} {
        box [expr {$low-0.2}]um [expr {$ty-0.2}]um [expr {$low+0.2}]um [expr {$ty+0.2}]um
        label $net c metal3
        port make
    }
}
foreach entry $lanes {
    lassign $entry net lx ly
    set ty [expr {$channel+[dict get $track $net]*$track_pitch}]
    rect m2 [expr {$lx-0.14}] [expr {min($ly-0.16,$ty)}] [expr {$lx+0.14}] [expr {max($ly+0.16,$ty)}]
    via2 $lx $ty
}
set tracks [llength [lsort -unique [dict values $track]]]
puts "fusra_disc: [llength $lanes] lanes on $tracks tracks"

# Check and write
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "fusra_disc: Magic DRC errors $errors"
foreach {rule places} [drc listall why] {
    puts "fusra_disc:   $rule at [llength $places] places, first [lmap v [lindex $places 0] {expr {$v*0.005}}]"
}
writeall force
gds write $root/build/gds/fusra_disc.gds
puts "fusra_disc: wrote build/gds/fusra_disc.gds"
quit -noprompt
