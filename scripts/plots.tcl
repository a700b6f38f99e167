#!/usr/bin/env tclsh
# Datasheet plots
#
# `tclsh scripts/plots.tcl` reads the bench folders of the last whole `signoff run` of
# signoff/fusra.toml (build/signoff/fusra/spec, or the folder given) and draws the datasheet's
# four plots with gnuplot. It reads and checks every file before it draws, draws into
# build/plots/, and copies the pictures into doc/ only once all four are drawn, so no plot in
# doc/ ever comes from partial data.

source [file join [file dirname [info script]] pulse.tcl]

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_cold ff_hot}
    variable colors {tt "#000000" ss_cold "#1f5fbf" ff_hot "#c0392b"}
}

# Tell a plain finite number
# Tcl's own test takes nan and inf for numbers, which gnuplot would pass over.
proc plots::is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# Read a whole text file
proc plots::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Require a bench folder
proc plots::folder {spec_dir bench corner} {
    set path [file join $spec_dir $bench $corner]
    if {![file isdirectory $path]} {
        error "folder $path is missing"
    }
    return $path
}

# Read one figure line, name = value
# The line must stand exactly once in the file, with a number.
proc plots::read_figure {path name} {
    set found {}
    foreach line [split [plots::read_text $path] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> key value] && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] lines '$name = ...', expected one"
    }
    set value [lindex $found 0]
    if {![plots::is_number $value]} {
        error "$path gives $name as '$value', which is no number"
    }
    return $value
}

# Read one spec table of a sign-off configuration into a dict
proc plots::read_spec {path name} {
    set current {}
    set found {}
    foreach line [concat [split [plots::read_text $path] "\n"] {{[[end]]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $current name] && [dict get $current name] eq $name} {
                set found $current
            }
            set current [expr {$line eq {[[spec]]} ? {} : {skip 1}}]
            continue
        }
        if {[dict exists $current skip]} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"(.*)"$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {[dict size $found] == 0} {
        error "$path has no spec named $name"
    }
    return $found
}

# Read the pulse lines of the inl bench's log
# Each pulse of the list must stand once, in order, with its charge and forced range. Returns
# a dict of range to {charges peaks}.
proc plots::read_inl_log {path cases} {
    set rows {}
    set number 0
    foreach line [split [plots::read_text $path] "\n"] {
        incr number
        if {![string match "pulse *" $line]} {
            continue
        }
        if {![regexp {^pulse\s+(\S+) ns\s+(\S+) pC\s+(high|low)\s+peak\s+(\S+) V$} $line -> start charge side peak]
                || ![plots::is_number $start] || ![plots::is_number $charge] || ![plots::is_number $peak]} {
            error "$path line $number is no pulse line: $line"
        }
        lappend rows [list $start $charge $side $peak]
    }
    if {[llength $rows] != [llength $cases]} {
        error "$path has [llength $rows] pulse lines, the pulse list has [llength $cases] pulses"
    }
    set result [dict create high {{} {}} low {{} {}}]
    foreach row $rows case $cases {
        lassign $row start charge side peak
        if {abs($start - [dict get $case start_ns]) > 0.05 || abs($charge - [dict get $case charge_pc]) > 0.0005
                || $side ne [dict get $case force]} {
            error "$path has the pulse '$start ns $charge pC $side' where the list has\
                '[dict get $case start_ns] ns [dict get $case charge_pc] pC [dict get $case force]'"
        }
        lassign [dict get $result $side] charges peaks
        dict set result $side [list [lappend charges $charge] [lappend peaks $peak]]
    }
    return $result
}

# Give each pulse's deviation from the range's line in percent of full scale
# The line is the least-squares fit of peak against charge, and the full scale is its value at
# the range's top charge, as the inl bench takes them. Returns {full_scale deviations}.
proc plots::deviations_pct {charges peaks top} {
    lassign [pulse::line_fit $charges $peaks] slope intercept
    set full_scale [expr {$slope * $top + $intercept}]
    if {$full_scale <= 0} {
        error "the fitted full scale at $top pC is $full_scale V, not positive"
    }
    set deviations {}
    foreach charge $charges peak $peaks {
        lappend deviations [expr {100.0 * ($peak - ($slope * $charge + $intercept)) / $full_scale}]
    }
    return [list $full_scale $deviations]
}

# Find the first automatic pulse of a charge in a pulse list
proc plots::find_pulse {cases charge} {
    foreach case $cases {
        if {[dict get $case force] eq "auto" && abs([dict get $case charge_pc] - $charge) < 1e-9} {
            return [dict get $case start_ns]
        }
    }
    error "the pulse list has no automatic $charge pC pulse"
}

# Cut a pulse out of the waveforms, from its pre-pulse baseline
# The baseline is the output 2 ns before the start, as the benches take it. Returns rows of
# time from the start (ns), output from the baseline (V) and range (V).
proc plots::pulse_trace {waves start_ns before_ns after_ns} {
    set times [pulse::column $waves time]
    set out [pulse::column $waves v(out)]
    set range [pulse::column $waves v(range)]
    set start [expr {$start_ns * 1e-9}]
    set first [expr {$start - $before_ns * 1e-9}]
    set last [expr {$start + $after_ns * 1e-9}]
    if {$first < [lindex $times 0] || $last > [lindex $times end]} {
        error "the pulse at $start_ns ns and its window lie outside the waveform"
    }
    set base [pulse::value_at $times $out [expr {$start - 2e-9}]]
    set rows {}
    set i [pulse::index_before $times $first]
    set count [llength $times]
    for {} {$i < $count && [lindex $times $i] <= $last} {incr i} {
        lappend rows [list [expr {([lindex $times $i] - $start) * 1e9}] \
            [expr {[lindex $out $i] - $base}] [lindex $range $i]]
    }
    return $rows
}

# Write rows of numbers for gnuplot
proc plots::write_data {path rows} {
    set channel [open $path w]
    puts $channel "# Written by scripts/plots.tcl"
    foreach row $rows {
        set words {}
        foreach value $row {
            if {[catch {format %.7g $value} word] || ![plots::is_number $word]} {
                close $channel
                error "$path would hold '$value', which is no number"
            }
            lappend words $word
        }
        puts $channel [join $words " "]
    }
    if {[llength $rows] == 0} {
        close $channel
        error "$path would hold no data"
    }
    close $channel
}

# Run one gnuplot script and check its picture
proc plots::draw {folder name commands} {
    set script [file join $folder $name.gp]
    set picture [file join $folder $name.png]
    file delete $picture
    set channel [open $script w]
    puts $channel "# Written by scripts/plots.tcl"
    puts $channel "set terminal pngcairo size 640,400 font 'DejaVu Sans,10'"
    puts $channel "set output '$name.png'"
    puts $channel "set termoption noenhanced"
    puts $channel "set grid lc rgb '#dddddd'"
    puts $channel [string trim $commands]
    puts $channel "unset output"
    close $channel
    # Refuse any gnuplot warning, since a warning often means skipped data
    if {[catch {exec gnuplot $name.gp 2>@1} message] || [string trim $message] ne ""} {
        error "gnuplot failed on $script: $message"
    }
    if {![file isfile $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no picture $picture"
    }
    if {[file size $picture] > 100000} {
        error "$picture is [file size $picture] bytes, over 100 kB"
    }
    puts "plots: drew $name.png ([expr {[file size $picture] / 1024}] kB)"
}

# Prepare the pulse plot
proc plots::pulses {spec_dir folder} {
    variable root
    puts "plots: reading the main bench at tt"
    set cases [pulse::read_cases [file join $root tests cases main_pulses.txt]]
    set waves [pulse::read_waveforms [file join [plots::folder $spec_dir main tt] main.txt]]
    # Take the typical corner's supply
    set vdd 1.8

    # Take 6 pC and 50 pC
    # The list has no 5 pC pulse, and 6 pC is its largest charge below every corner's switch
    # point.
    set labels {}
    foreach {charge side} {6.0 high 50.0 low} {
        set start [plots::find_pulse $cases $charge]
        set rows [plots::pulse_trace $waves $start 20 260]
        # Check the range at the delayed pulse's peak, as the main bench does
        set times [pulse::column $waves time]
        set peak_time [lindex [pulse::extreme max $times [pulse::column $waves v(xchannel.xanalog.dly)] \
            [expr {$start * 1e-9}] [expr {($start + 80) * 1e-9}]] 0]
        set low [expr {[pulse::value_at $times [pulse::column $waves v(range)] $peak_time] > $vdd / 2}]
        if {$low != ($side eq "low")} {
            error "the $charge pC pulse at $start ns is not in the $side range at tt"
        }
        plots::write_data [file join $folder pulse_$side.dat] $rows
        set top [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}]]
        puts [format "plots: %g pC at %g ns, %s range, output up to %.4f V from its pre-pulse baseline" \
            $charge $start $side $top]
        dict set labels $side "[format %g $charge] pC"
    }
    set high [dict get $labels high]
    set low [dict get $labels low]
    return [subst {
set title 'One pulse in each range at tt'
set xlabel 'Time from pulse start (ns)'
set ylabel 'Output from pre-pulse baseline (V)'
set y2label 'range (V)'
set xrange \[-20:260\]
set yrange \[-0.25:0.25\]
set y2range \[-0.2:2.0\]
set ytics nomirror
set y2tics 0,0.6,1.8
set key at 220,0.17 right top
plot 'pulse_high.dat' using 1:2 with lines lw 2 lc rgb '#1f5fbf' title 'output, $high', \\
     'pulse_low.dat' using 1:2 with lines lw 2 lc rgb '#c0392b' title 'output, $low', \\
     'pulse_high.dat' using 1:3 axes x1y2 with lines dt 2 lc rgb '#1f5fbf' title 'range, $high', \\
     'pulse_low.dat' using 1:3 axes x1y2 with lines dt 2 lc rgb '#c0392b' title 'range, $low'
}]
}

# Prepare the linearity plot
proc plots::linearity {spec_dir folder} {
    variable root
    variable corners
    variable colors
    set cases [pulse::read_cases [file join $root tests cases inl_pulses.txt]]
    set lines {}
    foreach corner $corners {
        puts "plots: reading the inl bench at $corner"
        set log [file join [plots::folder $spec_dir inl $corner] post.log]
        set pulses [plots::read_inl_log $log $cases]
        foreach {side top} {high 10.0 low 100.0} {
            lassign [dict get $pulses $side] charges peaks
            lassign [plots::deviations_pct $charges $peaks $top] full_scale deviations
            set worst [tcl::mathfunc::max {*}[lmap value $deviations {expr {abs($value)}}]]
            set bench [plots::read_figure $log inl_${side}_pct]
            puts [format "plots: %s %s range, full scale %.4f V, largest deviation %.4f%% (bench %.4f%%)" \
                $corner $side $full_scale $worst $bench]
            # Check the deviations against the bench's figure, within the log's rounding
            if {abs($worst - $bench) > 0.01} {
                error "the $corner $side range's largest deviation of $worst% disagrees with the bench's $bench%"
            }
            plots::write_data [file join $folder linearity_${corner}_$side.dat] \
                [lmap charge $charges deviation $deviations {list $charge $deviation}]
            set point [expr {$side eq "high" ? 7 : 9}]
            lappend lines "'linearity_${corner}_$side.dat' using 1:2 with linespoints pt $point ps 0.9\
                lc rgb '[dict get $colors $corner]' title '$corner, $side range'"
        }
    }
    return "
set title 'Deviation from the fitted line of each range'
set xlabel 'Input charge (pC)'
set ylabel 'Deviation from the line (% of full scale)'
set logscale x
set xrange \[0.08:120\]
set yrange \[-1:1.3\]
set key top center horizontal maxrows 2 width -2
plot [join $lines ", \\\n     "]
"
}

# Prepare the switch-point plot
proc plots::switch_point {spec_dir folder} {
    variable root
    variable corners
    variable colors
    set limits [file join $root signoff fusra.limits.toml]
    set mismatch [plots::read_spec $limits switch_mismatch]
    set every [plots::read_spec $limits switch_corners]
    foreach key {min max samples} {
        if {![dict exists $mismatch $key] || ![string is double -strict [dict get $mismatch $key]]} {
            error "$limits gives switch_mismatch no number for $key"
        }
    }
    foreach key {min max} {
        if {![dict exists $every $key] || ![string is double -strict [dict get $every $key]]} {
            error "$limits gives switch_corners no number for $key"
        }
    }
    set samples [dict get $mismatch samples]
    puts "plots: reading the switch bench at [llength $corners] corners and $samples samples"

    # Read the corners, then every sample
    set x 0
    foreach corner $corners {
        incr x
        set value [plots::read_figure [file join [plots::folder $spec_dir switch $corner] run.log] switch_pc]
        plots::write_data [file join $folder switch_$corner.dat] [list [list $x $value]]
        puts [format "plots: switch point %s %.3f pC" $corner $value]
    }
    set tics [list "'corners' 2"]
    set rows {}
    for {set i 1} {$i <= $samples} {incr i} {
        incr x
        set value [plots::read_figure [file join [plots::folder $spec_dir switch tt_sample_$i] run.log] switch_pc]
        lappend rows [list $x $value]
        if {$i == 1 || $i % 5 == 0} {
            lappend tics "'$i' $x"
        }
    }
    set found [glob -nocomplain -directory [file join $spec_dir switch] tt_sample_*]
    if {[llength $found] != $samples} {
        error "the switch bench has [llength $found] sample folders, the specification names $samples"
    }
    set values [lmap row $rows {lindex $row 1}]
    puts [format "plots: switch point over %d samples at tt, %.3f pC to %.3f pC" $samples \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    plots::write_data [file join $folder switch_samples.dat] $rows

    set lines {}
    foreach corner $corners {
        lappend lines "'switch_$corner.dat' using 1:2 with points pt 7 ps 1.4 lc rgb '[dict get $colors $corner]' title '$corner'"
    }
    lappend lines "'switch_samples.dat' using 1:2 with points pt 6 ps 1.1 lc rgb '#000000' title 'tt, mismatch samples'"
    set right [expr {$x + 0.5}]
    set low_corner [dict get $every min]
    set high_corner [dict get $every max]
    set low_mismatch [dict get $mismatch min]
    set high_mismatch [dict get $mismatch max]
    return "
set title 'Range switch point'
set xlabel 'Corner and mismatch sample at tt'
set ylabel 'Switch point (pC)'
set xrange \[0.5:$right\]
set yrange \[4:15\]
set xtics ([join $tics ", "])
set object 1 rect from 0.5,$low_corner to $right,$high_corner fc rgb '#e8f0e0' fs solid noborder behind
set object 2 rect from 3.5,$low_mismatch to $right,$high_mismatch fc rgb '#c8e0b8' fs solid noborder behind
set label 1 'every corner, $low_corner pC to $high_corner pC' at 0.7,[expr {$high_corner - 0.3}] font ',9'
set label 2 'mean +/- 3 sigma at tt, $low_mismatch pC to $high_mismatch pC' at 3.8,[expr {$high_mismatch - 0.3}] font ',9'
set arrow 1 from 3.5,4 to 3.5,15 nohead dt 3 lc rgb '#888888'
set key bottom right
plot [join $lines ", \\\n     "]
"
}

# Prepare the wake-up plot
proc plots::wake {spec_dir folder} {
    variable corners
    variable colors
    # Release power-down at 100 ns, as benches/wake.sp does
    set release 100e-9
    set lines {}
    foreach corner $corners {
        puts "plots: reading the wake bench at $corner"
        set waves [pulse::read_waveforms [file join [plots::folder $spec_dir wake $corner] wake.txt]]
        set times [pulse::column $waves time]
        set out [pulse::column $waves v(out)]
        if {[lindex $times end] < $release + 1.5e-6} {
            error "the wake waveform at $corner ends before 1.5 us after the release"
        }
        set rows {}
        foreach t $times v $out {
            if {$t >= $release - 50e-9 && $t <= $release + 1.5e-6} {
                lappend rows [list [expr {($t - $release) * 1e6}] $v]
            }
        }
        plots::write_data [file join $folder wake_$corner.dat] $rows
        puts [format "plots: wake %s, output %.4f V at 1.5 us" $corner [pulse::value_at $times $out [expr {$release + 1.5e-6}]]]
        lappend lines "'wake_$corner.dat' using 1:2 with lines lw 1.5 lc rgb '[dict get $colors $corner]' title '$corner'"
    }
    return "
set title 'Output after power-down is released'
set xlabel 'Time from power-down release (us)'
set ylabel 'Output (V)'
set xrange \[-0.05:1.5\]
set yrange \[-0.05:*\]
set key top right
plot [join $lines ", \\\n     "]
"
}

# Read everything, draw into build/plots and copy into doc
proc plots::main {arguments} {
    variable root
    if {[llength $arguments] > 1} {
        error "usage: tclsh scripts/plots.tcl \[SPEC_FOLDER\]"
    }
    set spec_dir [expr {[llength $arguments] ? [file normalize [lindex $arguments 0]]
        : [file join $root build signoff fusra spec]}]
    if {![file isdirectory $spec_dir]} {
        error "folder $spec_dir is missing, run make test first or name a sign-off run's spec folder"
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is missing (Debian package gnuplot-nox)"
    }
    puts "plots: reading $spec_dir"
    set folder [file join $root build plots]
    file delete -force $folder
    file mkdir $folder

    # Prepare every data file before anything is drawn
    set plots {}
    foreach {name step} {plot_pulses pulses plot_linearity linearity plot_switch_point switch_point plot_wake wake} {
        lappend plots $name [plots::$step $spec_dir $folder]
    }
    set here [pwd]
    cd $folder
    try {
        foreach {name commands} $plots {
            plots::draw $folder $name $commands
        }
    } finally {
        cd $here
    }
    foreach {name commands} $plots {
        file copy -force [file join $folder $name.png] [file join $root doc $name.png]
    }
    puts "plots: wrote [llength [dict keys $plots]] plots into [file join $root doc]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
