# Model agreement measurements
#
# The model bench takes the model's parameters from block runs of the transistors and compares
# the model's output peaks with the transistors'. Every procedure raises an error when its
# input is missing, garbled or out of range, so a parameter or a figure that cannot be read
# fails the bench.

source [file join [file dirname [info script]] pulse.tcl]

namespace eval agreement {}

# Read the "name = value" lines of a simulator log into a dict
# A name printed twice keeps its last value. The values are kept as printed, and figure
# refuses one that is no plain number, because ngspice prints a failed measure that way.
proc agreement::read_figures {path} {
    if {![file readable $path]} {
        error "log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Return one figure, failing when it is missing or no plain number
proc agreement::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name was printed"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "figure $name was printed as '$value', which is no plain number"
    }
    return $value
}

# Read a table that wrdata wrote into a dict of columns, keyed by the header's names
proc agreement::read_table {path} {
    if {![file readable $path]} {
        error "table $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "table $path has no header of two or more names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "table $path line $row has [llength $words] values, expected [llength $names]"
        }
        foreach name $names word $words {
            if {![string is double -strict $word]} {
                error "table $path line $row holds '$word', which is no number"
            }
            dict lappend columns $name $word
        }
    }
    if {$row < 3} {
        error "table $path holds fewer than two rows"
    }
    return $columns
}

# Give a group delay in ns from the phase in degrees at one low frequency
# The phase must lag by less than a quarter turn, or the frequency is too high for the
# first-order reading.
proc agreement::group_delay_ns {phase_deg frequency_hz} {
    if {![string is double -strict $phase_deg] || ![string is double -strict $frequency_hz]} {
        error "group delay needs numbers, got '$phase_deg' and '$frequency_hz'"
    }
    if {$frequency_hz <= 0} {
        error "group delay needs a positive frequency"
    }
    if {$phase_deg > 0 || $phase_deg <= -90} {
        error "phase $phase_deg deg is no lag of less than 90 deg"
    }
    return [expr {-$phase_deg / (360.0 * $frequency_hz) * 1e9}]
}

# Split the delay of a chain of equal all-pass sections into the all-pass time constant and
# the pole of each section, as {tau_ns pole_ns}
# Each section is (1 - s tau) / (1 + s tau) / (1 + s pole), whose group delay is 2 tau + pole
# and whose magnitude is set by the pole alone. magnitude is the chain's gain at frequency_hz
# over its gain at low frequency.
proc agreement::allpass_split {group_delay_ns magnitude frequency_hz sections} {
    foreach value [list $group_delay_ns $magnitude $frequency_hz $sections] {
        if {![string is double -strict $value]} {
            error "all-pass split needs numbers, got '$value'"
        }
    }
    if {$sections < 1 || $frequency_hz <= 0} {
        error "all-pass split needs one or more sections and a positive frequency"
    }
    if {$magnitude <= 0 || $magnitude > 1} {
        error "all-pass magnitude $magnitude lies outside 0 to 1"
    }
    set omega [expr {2 * acos(-1) * $frequency_hz}]
    set pole [expr {sqrt(pow($magnitude, -2.0 / $sections) - 1) / $omega * 1e9}]
    set tau [expr {($group_delay_ns / $sections - $pole) / 2}]
    if {$tau <= 0} {
        error "all-pass split leaves no all-pass delay (pole $pole ns, group delay $group_delay_ns ns)"
    }
    return [list $tau $pole]
}

# Fit y = a x + b x^2 through the origin by least squares, returning {a b}
proc agreement::quadratic_fit {xs ys} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "a quadratic fit needs two or more pairs, got [llength $xs] and [llength $ys] values"
    }
    set s2 0.0
    set s3 0.0
    set s4 0.0
    set sxy 0.0
    set sx2y 0.0
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "a quadratic fit needs numbers, got '$x' and '$y'"
        }
        set s2 [expr {$s2 + $x * $x}]
        set s3 [expr {$s3 + $x * $x * $x}]
        set s4 [expr {$s4 + $x * $x * $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        set sx2y [expr {$sx2y + $x * $x * $y}]
    }
    set determinant [expr {$s2 * $s4 - $s3 * $s3}]
    if {abs($determinant) <= 1e-30 * $s2 * $s4} {
        error "a quadratic fit needs two or more different nonzero x values"
    }
    set a [expr {($sxy * $s4 - $sx2y * $s3) / $determinant}]
    set b [expr {($s2 * $sx2y - $s3 * $sxy) / $determinant}]
    return [list $a $b]
}

# Measure one pulse of an automatic-range waveform from the baseline of its own range
# The waveform needs columns v(out) and v(range). A pulse that ends in the range it started in
# is measured from out 2 ns before it starts. A pulse that changes the range is measured from
# out at stop, where its new range must still hold. The peak is searched from 10 ns after the
# start, when the range has switched and the delayed pulse has not yet reached out, to 100 ns.
# Returns a dict of low (1 for the low range at the peak) and peak (V).
proc agreement::pulse_peak {waves start stop vdd} {
    set times [pulse::column $waves time]
    set out [pulse::column $waves v(out)]
    set range [pulse::column $waves v(range)]
    if {$stop <= $start + 100e-9} {
        error "pulse at $start s: its window ends before the peak search does"
    }

    # Find the peak and its range
    set search [expr {$start + 10e-9}]
    lassign [pulse::extreme max $times $out $search [expr {$start + 100e-9}]] peak_time top
    if {$peak_time <= $search} {
        error "pulse at $start s: out falls from the start of the search, so no peak was found"
    }
    set held [expr {[pulse::value_at $times $range [expr {$start - 2e-9}]] > $vdd / 2}]
    set low [expr {[pulse::value_at $times $range $peak_time] > $vdd / 2}]

    # Take the baseline of that range
    if {$low == $held} {
        set base [pulse::value_at $times $out [expr {$start - 2e-9}]]
    } elseif {[pulse::value_at $times $range $stop] > $vdd / 2} {
        set base [pulse::value_at $times $out $stop]
    } else {
        error "pulse at $start s: the low range ended before its baseline could be read"
    }
    return [dict create low $low peak [expr {$top - $base}]]
}

# Give the largest error of model peaks against reference peaks, in percent of each reference
proc agreement::peak_error_pct {reference model} {
    if {[llength $reference] == 0 || [llength $reference] != [llength $model]} {
        error "peak error needs as many model peaks as reference peaks, got [llength $model] and [llength $reference]"
    }
    set worst 0.0
    foreach want $reference got $model {
        if {![string is double -strict $want] || ![string is double -strict $got]} {
            error "peak error needs numbers, got '$want' and '$got'"
        }
        if {$want <= 0} {
            error "reference peak $want V is not positive"
        }
        set worst [expr {max($worst, 100.0 * abs($got - $want) / $want)}]
    }
    return $worst
}
