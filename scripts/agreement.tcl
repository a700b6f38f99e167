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

# Solve a square linear system by Gauss elimination with partial pivoting
proc agreement::solve {matrix vector} {
    set n [llength $vector]
    if {[llength $matrix] != $n} {
        error "a linear system needs as many rows as unknowns"
    }
    for {set row 0} {$row < $n} {incr row} {
        if {[llength [lindex $matrix $row]] != $n} {
            error "a linear system needs a square matrix"
        }
        lset vector $row [expr {double([lindex $vector $row])}]
        for {set column 0} {$column < $n} {incr column} {
            lset matrix $row $column [expr {double([lindex $matrix $row $column])}]
        }
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "a linear system is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Solve rows . x = targets by least squares, through the normal equations
proc agreement::least_squares {rows targets} {
    if {[llength $rows] == 0 || [llength $rows] != [llength $targets]} {
        error "least squares needs one target for each of one or more rows"
    }
    set n [llength [lindex $rows 0]]
    if {[llength $rows] < $n} {
        error "least squares needs at least as many rows as unknowns"
    }
    set normal [lrepeat $n [lrepeat $n 0.0]]
    set right [lrepeat $n 0.0]
    foreach row $rows target $targets {
        if {[llength $row] != $n} {
            error "least squares rows differ in length"
        }
        foreach value [concat $row [list $target]] {
            if {![string is double -strict $value]} {
                error "least squares needs numbers, got '$value'"
            }
        }
        for {set i 0} {$i < $n} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $target}]
            for {set k 0} {$k < $n} {incr k} {
                lset normal $i $k [expr {[lindex $normal $i $k] + [lindex $row $i] * [lindex $row $k]}]
            }
        }
    }
    return [agreement::solve $normal $right]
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

# Fit y = a x + b x^2 + c x^3 through the origin, returning {a b c}
proc agreement::cubic_fit {xs ys} {
    if {[llength $xs] < 3 || [llength $xs] != [llength $ys]} {
        error "a cubic fit needs three or more pairs, got [llength $xs] and [llength $ys] values"
    }
    set rows {}
    foreach x $xs {
        if {![string is double -strict $x]} {
            error "a cubic fit needs numbers, got '$x'"
        }
        lappend rows [list $x [expr {$x * $x}] [expr {$x * $x * $x}]]
    }
    return [agreement::least_squares $rows $ys]
}

# Fit y = c0 + c1 x + ... + cn x^n by least squares, returning {c0 c1 ... cn}
proc agreement::polynomial_fit {xs ys order} {
    if {![string is integer -strict $order] || $order < 0} {
        error "a polynomial fit needs an order of 0 or more, got '$order'"
    }
    if {[llength $xs] != [llength $ys] || [llength $xs] < $order + 1} {
        error "a polynomial fit of order $order needs [expr {$order + 1}] or more pairs, got [llength $xs] and [llength $ys] values"
    }
    set rows {}
    foreach x $xs {
        if {![string is double -strict $x]} {
            error "a polynomial fit needs numbers, got '$x'"
        }
        set row {}
        for {set power 0} {$power <= $order} {incr power} {
            lappend row [expr {pow($x, $power)}]
        }
        lappend rows $row
    }
    return [agreement::least_squares $rows $ys]
}

# Give a block's compression from its peaks at the input and the output, returning
# {gain bend bow}
# The peak gain, out / in, is fitted as gain + b in + c in^2. With y = gain in, the block's
# linear output, its output is then y (1 + bend y + bow y^2), so bend = b / gain^2 and
# bow = c / gain^3, in 1/V and 1/V^2 for peaks in V.
proc agreement::compression {inputs outputs} {
    if {[llength $inputs] < 3 || [llength $inputs] != [llength $outputs]} {
        error "a compression fit needs three or more pairs of peaks, got [llength $inputs] and [llength $outputs] values"
    }
    set gains {}
    foreach input $inputs output $outputs {
        if {![string is double -strict $input] || ![string is double -strict $output]} {
            error "a compression fit needs numbers, got '$input' and '$output'"
        }
        if {$input <= 0 || $output <= 0} {
            error "a compression fit needs positive peaks, got $input and $output"
        }
        lappend gains [expr {double($output) / $input}]
    }
    lassign [agreement::polynomial_fit $inputs $gains 2] gain linear square
    if {$gain <= 0} {
        error "a compression fit gives no positive gain ($gain)"
    }
    return [list $gain [expr {$linear / ($gain * $gain)}] [expr {$square / ($gain * $gain * $gain)}]]
}

# Measure each pulse of a train as its peak over the mean of the 15 ns that end 2 ns ahead of
# its start, searching the peak from its start for length seconds
# Returns the heights in the order of the starts.
proc agreement::pulse_heights {times values starts length} {
    if {[llength $times] != [llength $values]} {
        error "pulse heights need a value for each time"
    }
    if {![string is double -strict $length] || $length <= 0} {
        error "pulse heights need a positive search length, got '$length'"
    }
    set heights {}
    foreach start $starts {
        if {![string is double -strict $start]} {
            error "pulse heights need numeric starts, got '$start'"
        }
        set samples {}
        for {set k 0} {$k <= 30} {incr k} {
            lappend samples [pulse::value_at $times $values [expr {$start - 17e-9 + $k * 0.5e-9}]]
        }
        set peak [lindex [pulse::extreme max $times $values $start [expr {$start + $length}]] 1]
        lappend heights [expr {$peak - [pulse::mean $samples]}]
    }
    return $heights
}

# Copy each pulse of a train onto a new time line, the pulses spacing seconds apart from first,
# returning {times values}
# Each copy runs from before ahead of its start to after past it, shifted so that it begins at
# the rest level, the value at the first time of the train. A copy then returns to rest in a
# straight line over the next 100 ns, and the waveform stays at rest until the next copy.
proc agreement::spread_pulses {times values starts before after spacing first} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "spreading pulses needs two or more times with a value each"
    }
    foreach value [list $before $after $spacing $first] {
        if {![string is double -strict $value] || $value < 0} {
            error "spreading pulses needs times of zero or more, got '$value'"
        }
    }
    if {$spacing < $before + $after + 100e-9} {
        error "pulses $spacing s apart leave no rest between copies of [expr {$before + $after}] s"
    }
    if {$first < $before} {
        error "the first copy would begin before zero"
    }
    set rest [lindex $values 0]
    set new_times [list 0.0]
    set new_values [list $rest]
    set count [llength $times]
    set place $first
    foreach start $starts {
        if {![string is double -strict $start]} {
            error "spreading pulses needs numeric starts, got '$start'"
        }
        set begin [expr {$start - $before}]
        set end [expr {$start + $after}]
        set shift [expr {[pulse::value_at $times $values $begin] - $rest}]
        set end_value [pulse::value_at $times $values $end]

        # Copy the pulse from its beginning to its end
        lappend new_times [expr {$place - $before}]
        lappend new_values $rest
        for {set i [expr {[pulse::index_before $times $begin] + 1}]} {$i < $count && [lindex $times $i] < $end} {incr i} {
            lappend new_times [expr {[lindex $times $i] - $start + $place}]
            lappend new_values [expr {[lindex $values $i] - $shift}]
        }
        lappend new_times [expr {$place + $after}]
        lappend new_values [expr {$end_value - $shift}]

        # Return to rest
        lappend new_times [expr {$place + $after + 100e-9}]
        lappend new_values $rest
        set place [expr {$place + $spacing}]
    }
    return [list $new_times $new_values]
}

# Give the power spectrum of a trapezoid pulse at a frequency, 1 at zero frequency
# The pulse is width_s at half height with edges of edge_s, as the SiPM's.
proc agreement::pulse_weight {frequency_hz width_s edge_s} {
    set weight 1.0
    foreach time [list $width_s $edge_s] {
        set x [expr {acos(-1) * $frequency_hz * $time}]
        if {abs($x) > 1e-12} {
            set weight [expr {$weight * sin($x) / $x}]
        }
    }
    return [expr {$weight * $weight}]
}

# Fit a low-pass gain / (1 + s tau + s^2 tau2) to a block's response, returning
# {tau_ns tau2_ns2 gain}
# The response is given as magnitude and phase (radians) at each frequency. The fit is Levy's
# linearised least squares, weighted by the power that a pulse carries at each frequency.
proc agreement::lowpass_fit {frequencies magnitudes phases weights} {
    set count [llength $frequencies]
    if {$count < 3 || [llength $magnitudes] != $count || [llength $phases] != $count
            || [llength $weights] != $count} {
        error "a low-pass fit needs three or more frequencies, each with a magnitude, phase and weight"
    }
    set rows {}
    set targets {}
    foreach frequency $frequencies magnitude $magnitudes phase $phases weight $weights {
        foreach value [list $frequency $magnitude $phase $weight] {
            if {![string is double -strict $value]} {
                error "a low-pass fit needs numbers, got '$value'"
            }
        }
        set omega [expr {2 * acos(-1) * $frequency * 1e-9}]
        set real [expr {$magnitude * cos($phase)}]
        set imaginary [expr {$magnitude * sin($phase)}]
        set root [expr {sqrt($weight)}]
        lappend rows [list [expr {-$root * $omega * $imaginary}] [expr {-$root * $omega * $omega * $real}] [expr {-$root}]]
        lappend targets [expr {-$root * $real}]
        lappend rows [list [expr {$root * $omega * $real}] [expr {-$root * $omega * $omega * $imaginary}] 0.0]
        lappend targets [expr {-$root * $imaginary}]
    }
    lassign [agreement::least_squares $rows $targets] tau tau2 gain
    if {$tau <= 0} {
        error "a low-pass fit gives no positive delay ($tau ns)"
    }
    if {$gain <= 0} {
        error "a low-pass fit gives no positive gain ($gain)"
    }
    return [list $tau [expr {max($tau2, 0.0)}] $gain]
}

# Split a chain of equal all-pass sections into each section's all-pass time constant and its
# low-pass, returning {allpass_ns tau_ns tau2_ns2}
# Each section is (1 - s a) / (1 + s a) / (1 + s tau + s^2 tau2). Its magnitude is set by the
# low-pass alone, |H|^(-2/sections) - 1 = (tau^2 - 2 tau2) w^2 + tau2^2 w^4, which is fitted
# over the given frequencies (magnitudes over the low-frequency gain), and the group delay,
# 2 a + tau for each section, gives a.
proc agreement::section_fit {frequencies magnitudes group_delay_ns sections} {
    if {![string is double -strict $group_delay_ns] || ![string is double -strict $sections]
            || $sections < 1} {
        error "a section fit needs a group delay and one or more sections"
    }
    set us {}
    set ys {}
    foreach frequency $frequencies magnitude $magnitudes {
        if {![string is double -strict $frequency] || ![string is double -strict $magnitude]
                || $magnitude <= 0} {
            error "a section fit needs positive magnitudes, got '$magnitude'"
        }
        lappend us [expr {pow(2 * acos(-1) * $frequency * 1e-9, 2)}]
        lappend ys [expr {pow($magnitude, -2.0 / $sections) - 1}]
    }
    lassign [agreement::quadratic_fit $us $ys] first second
    if {$second <= 0} {
        error "a section fit finds no second-order roll-off"
    }
    set tau2 [expr {sqrt($second)}]
    if {$first + 2 * $tau2 <= 0} {
        error "a section fit finds a response that no damped low-pass gives"
    }
    set tau [expr {sqrt($first + 2 * $tau2)}]
    set allpass [expr {($group_delay_ns / $sections - $tau) / 2}]
    if {$allpass <= 0} {
        error "a section fit leaves no all-pass delay (low-pass $tau ns, group delay $group_delay_ns ns)"
    }
    return [list $allpass $tau $tau2]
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
