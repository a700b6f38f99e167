# Pulse measurements on ngspice waveforms
#
# The benches write their waveforms with wrdata (wr_singlescale, wr_vecnames), and these
# procedures read them and measure pulses. Every procedure raises an error when its input is
# missing, garbled or out of range, so a bench that cannot be measured fails.

namespace eval pulse {}

# Read a table that wrdata wrote into a dict of columns, keyed by the header's names
# kind names the file in errors, and first, when given, is the name the header must start with.
proc pulse::read_table {path {kind table} {first ""}} {
    if {![file readable $path]} {
        error "$kind $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    # Take the column names from the header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$first ne "" && ([llength $names] < 2 || [lindex $names 0] ne $first)} {
        error "$kind $path has no header starting with $first"
    }
    if {[llength $names] < 2} {
        error "$kind $path has no header of two or more names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    # Parse every row, refusing short rows and words that are no numbers
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "$kind $path line $row has [llength $words] values, expected [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                error "$kind $path line $row holds '$word', which is no number"
            }
            dict lappend columns $name $word
        }
    }
    if {$row < 3} {
        error "$kind $path holds fewer than two rows"
    }
    return $columns
}

# Read a wrdata file with time in its first column
proc pulse::read_waveforms {path} {
    return [pulse::read_table $path "waveform file" time]
}

# Return one column, failing on an unknown name
proc pulse::column {columns name} {
    if {![dict exists $columns $name]} {
        error "waveform has no column $name (has [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# Find the index of the last sample at or before a time
proc pulse::index_before {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} {
        error "time $t lies outside the waveform ([lindex $times 0] to [lindex $times $high])"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Interpolate a value at a time
proc pulse::value_at {times values t} {
    set i [pulse::index_before $times $t]
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    if {$i + 1 >= [llength $times]} {
        return $v0
    }
    set t1 [lindex $times [expr {$i + 1}]]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Find the extreme of a window as {time value}; kind is max or min
proc pulse::extreme {kind times values t_start t_stop} {
    if {$t_stop <= $t_start} {
        error "empty window $t_start to $t_stop"
    }
    set best_time $t_start
    set best [pulse::value_at $times $values $t_start]
    set i [expr {[pulse::index_before $times $t_start] + 1}]
    set count [llength $times]
    for {} {$i < $count && [lindex $times $i] <= $t_stop} {incr i} {
        set v [lindex $values $i]
        if {($kind eq "max" && $v > $best) || ($kind eq "min" && $v < $best)} {
            set best $v
            set best_time [lindex $times $i]
        }
    }
    set v [pulse::value_at $times $values $t_stop]
    if {($kind eq "max" && $v > $best) || ($kind eq "min" && $v < $best)} {
        set best $v
        set best_time $t_stop
    }
    return [list $best_time $best]
}

# Find the first crossing of a level in a window; edge is rise or fall.
# Returns an empty string when the level is not crossed.
proc pulse::crossing {times values level edge t_start t_stop} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set i [pulse::index_before $times $t_start]
    set count [llength $times]
    set previous_time $t_start
    set previous [pulse::value_at $times $values $t_start]
    for {incr i} {$i < $count} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        if {$t > $t_stop} {
            set t $t_stop
            set v [pulse::value_at $times $values $t_stop]
        }
        if {($edge eq "rise" && $previous < $level && $v >= $level)
                || ($edge eq "fall" && $previous > $level && $v <= $level)} {
            return [expr {$previous_time + ($level - $previous) * ($t - $previous_time) / ($v - $previous)}]
        }
        if {$t >= $t_stop} {
            break
        }
        set previous_time $t
        set previous $v
    }
    return ""
}

# Fit a least-squares line, returning {slope intercept}
proc pulse::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line fit needs two or more pairs, got [llength $xs] and [llength $ys] values"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "a line fit needs two different x values"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [list $slope $intercept]
}

# Give the largest deviation from the best line, in percent of full scale
proc pulse::nonlinearity_pct {xs ys full_scale} {
    if {$full_scale <= 0} {
        error "full scale must be positive"
    }
    lassign [pulse::line_fit $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs($y - ($slope * $x + $intercept))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# Give the change of gain per charge from a small charge to a large one, in percent
# Each charge must be in the list once with its peak, and the result is negative when the gain
# falls at the large charge.
proc pulse::compression_pct {charges peaks small large} {
    if {[llength $charges] != [llength $peaks]} {
        error "compression needs a peak for each charge, got [llength $charges] charges and [llength $peaks] peaks"
    }
    foreach value [concat $charges $peaks [list $small $large]] {
        if {![string is double -strict $value]} {
            error "compression needs numbers, got '$value'"
        }
    }
    if {$small <= 0 || $large <= $small} {
        error "compression needs a positive small charge under the large one, got $small and $large"
    }
    foreach charge [list $small $large] {
        set found [lsearch -all -real $charges $charge]
        if {[llength $found] != 1} {
            error "compression needs one pulse of $charge pC, found [llength $found]"
        }
        set peak [lindex $peaks [lindex $found 0]]
        if {$peak <= 0} {
            error "the $charge pC pulse has no positive peak ($peak)"
        }
        lappend gains [expr {$peak / $charge}]
    }
    lassign $gains small_gain large_gain
    return [expr {100.0 * ($large_gain / $small_gain - 1)}]
}

# Return the mean of a list
proc pulse::mean {values} {
    if {[llength $values] == 0} {
        error "the mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Print a figure in the form the sign-off reads
proc pulse::report {name value} {
    if {![string is double -strict $value]} {
        error "figure $name has no numeric value ($value)"
    }
    puts [format "%s = %.6g" $name $value]
}

# Read a pulse list of start_ns, charge_pc and force (auto, high or low)
proc pulse::read_cases {path} {
    if {![file readable $path]} {
        error "pulse list $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set pulses {}
    set row 0
    foreach line [split $text "\n"] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words start charge force
        if {[llength $words] != 3 || ![string is double -strict $start]
                || ![string is double -strict $charge] || $force ni {auto high low}} {
            error "pulse list $path line $row is not 'start_ns charge_pc auto|high|low': $line"
        }
        if {[llength $pulses] > 0 && $start <= [dict get [lindex $pulses end] start_ns] + 12} {
            error "pulse list $path line $row starts before the previous pulse has ended"
        }
        lappend pulses [dict create start_ns $start charge_pc $charge force $force]
    }
    if {[llength $pulses] == 0} {
        error "pulse list $path holds no pulse"
    }
    return $pulses
}

# Find the last time in a window at which a waveform lies outside center +/- band.
# Returns an empty string when it never does.
proc pulse::last_outside {times values center band t_start t_stop} {
    set last ""
    set i [pulse::index_before $times $t_start]
    set count [llength $times]
    for {} {$i < $count && [lindex $times $i] <= $t_stop} {incr i} {
        if {abs([lindex $values $i] - $center) > $band} {
            set last [lindex $times $i]
        }
    }
    return $last
}

# Find the start of the first stretch, at least hold seconds long, in which a waveform stays
# outside center +/- band. A shorter excursion, such as a switching kick, is passed over.
# Returns an empty string when there is no such stretch.
proc pulse::sustained_departure {times values center band hold t_start t_stop} {
    set run_start ""
    set i [pulse::index_before $times $t_start]
    set count [llength $times]
    for {} {$i < $count && [lindex $times $i] <= $t_stop} {incr i} {
        set t [lindex $times $i]
        if {abs([lindex $values $i] - $center) > $band} {
            if {$run_start eq ""} {
                set run_start $t
            }
            if {$t - $run_start >= $hold} {
                return $run_start
            }
        } else {
            set run_start ""
        }
    }
    return ""
}

# Subtract a template, shifted by a time, from a waveform and return the new values. The
# template's times count from its own origin; outside its span the waveform is unchanged.
proc pulse::subtract_template {times values template_times template_values shift} {
    if {[llength $template_times] < 2 || [llength $template_times] != [llength $template_values]} {
        error "a template needs two or more times with a value each"
    }
    if {[llength $times] != [llength $values]} {
        error "a waveform needs a value for each time"
    }
    set first [expr {$shift + [lindex $template_times 0]}]
    set last [expr {$shift + [lindex $template_times end]}]
    set result $values
    set count [llength $times]
    set i [expr {$first <= [lindex $times 0] ? 0 : [pulse::index_before $times $first]}]
    for {} {$i < $count && [lindex $times $i] <= $last} {incr i} {
        set t [lindex $times $i]
        if {$t >= $first} {
            set offset [pulse::value_at $template_times $template_values [expr {$t - $shift}]]
            lset result $i [expr {[lindex $values $i] - $offset}]
        }
    }
    return $result
}
