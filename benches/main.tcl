# Automatic-range bench measurement
#
# Reads the waveforms of an automatic-range bench and the pulse list that made them, and prints
# the errors figure, the least range-settling margin and both baselines. The argument names the
# bench, main (the default) or rearm, whose waveforms are NAME.txt and whose pulses are
# tests/cases/NAME_pulses.txt. An entry of 0 pC there is no pulse but a range-change probe: its
# forced low range records the kick that the gain switch gives dly.

source [file join [file dirname [info script]] .. scripts pulse.tcl]

# Judge one pulse; returns a dict of its figures and its list of faults
proc judge_pulse {waves pulse next_start vdd kick} {
    set times [pulse::column $waves time]
    set out [pulse::column $waves v(out)]
    set range [pulse::column $waves v(range)]
    set dly [pulse::column $waves v(xchannel.xanalog.dly)]
    set select [pulse::column $waves v(xchannel.xanalog.xgain.xnetwork.select)]
    set start [expr {[dict get $pulse start_ns] * 1e-9}]
    set charge [dict get $pulse charge_pc]
    set stop [expr {min($start + 150e-9, $next_start - 5e-9)}]
    set faults {}

    # Remove the gain switch's own kick from dly
    # The kick is no part of the pulse. It lasts about 2 ns and sits near 1% of a pulse just
    # above the switch point, so it is subtracted, aligned at the range's first set edge.
    set dly_base [pulse::value_at $times $dly [expr {$start - 2e-9}]]
    set first_set [pulse::crossing $times $select [expr {0.9 * $vdd}] rise [expr {$start - 2e-9}] $stop]
    if {$first_set ne "" && [dict size $kick] > 0} {
        set dly [pulse::subtract_template $times $dly [dict get $kick times] [dict get $kick values] $first_set]
    }

    # Find the delayed pulse and its quiet edges
    # The pulse has arrived once dly stays more than 1% of its peak off its baseline for 1 ns.
    lassign [pulse::extreme max $times $dly $start [expr {$start + 80e-9}]] dly_peak_time dly_top
    set dly_peak [expr {$dly_top - $dly_base}]
    set band [expr {0.01 * $dly_peak}]
    set first_move [pulse::sustained_departure $times $dly $dly_base $band 1e-9 $start $stop]
    if {$first_move eq ""} {
        error "pulse at [dict get $pulse start_ns] ns: dly never leaves its baseline"
    }
    set last_move $first_move
    set i [pulse::index_before $times $first_move]
    while {[lindex $times $i] < $stop} {
        if {abs([lindex $dly $i] - $dly_base) > $band} {
            set last_move [lindex $times $i]
        }
        incr i
    }

    # Check every range change in the pulse's window
    set held [expr {[pulse::value_at $times $range [expr {$start - 2e-9}]] > $vdd / 2}]
    set margin ""
    set cursor [expr {$start - 2e-9}]
    while {1} {
        set set_time [pulse::crossing $times $select [expr {0.9 * $vdd}] rise $cursor $stop]
        set clear_time [pulse::crossing $times $select [expr {0.1 * $vdd}] fall $cursor $stop]
        if {$set_time eq "" && $clear_time eq ""} {
            break
        }
        if {$clear_time eq "" || ($set_time ne "" && $set_time < $clear_time)} {
            set margin [expr {($first_move - $set_time) * 1e9}]
            if {$set_time >= $first_move} {
                lappend faults [format "range set %.2f ns after dly moved" [expr {-$margin}]]
            }
            set cursor [expr {$set_time + 1e-12}]
        } else {
            if {$clear_time <= $last_move && $clear_time >= $first_move} {
                lappend faults "range cleared while dly was off its baseline"
            }
            set cursor [expr {$clear_time + 1e-12}]
        }
    }

    # Check the range against the charge
    set low [expr {[pulse::value_at $times $range $dly_peak_time] > $vdd / 2}]
    if {!$held && $charge < 6.5 && $low} {
        lappend faults "low range below 6.5 pC"
    }
    if {!$held && $charge > 13.5 && !$low} {
        lappend faults "high range above 13.5 pC"
    }

    # Measure the peak from the baseline of its own range
    if {$low == $held} {
        set base [pulse::value_at $times $out [expr {$start - 2e-9}]]
    } elseif {[pulse::value_at $times $range $stop] > $vdd / 2} {
        set base [pulse::value_at $times $out $stop]
    } else {
        error "pulse at [dict get $pulse start_ns] ns: the low range ended before its baseline could be read"
    }
    set top [lindex [pulse::extreme max $times $out $first_move [expr {$start + 100e-9}]] 1]
    set peak [expr {$top - $base}]

    return [dict create start_ns [dict get $pulse start_ns] charge_pc $charge low $low held $held \
        peak $peak gain [expr {$peak / $charge}] base $base margin $margin faults $faults]
}

set bench [expr {$argc ? [lindex $argv 0] : "main"}]
set folder $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
puts "$bench: reading pulses and waveforms"
set entries [pulse::read_cases tests/cases/${bench}_pulses.txt]
set waves [pulse::read_waveforms [file join $folder $bench.txt]]
set times [pulse::column $waves time]
set end [lindex $times end]

# Record the gain switch's kick at the first forced range change
# The force pins change 50 ns ahead of the probe's start, and the kick is taken from 0.5 ns
# before the select edge to 6 ns after it.
set kick {}
set kick_mv 0.0
foreach entry $entries {
    if {[dict get $entry charge_pc] != 0 || [dict get $entry force] ne "low"} {
        continue
    }
    set probe [expr {[dict get $entry start_ns] * 1e-9}]
    set select [pulse::column $waves v(xchannel.xanalog.xgain.xnetwork.select)]
    set edge [pulse::crossing $times $select [expr {0.9 * $vdd}] rise [expr {$probe - 60e-9}] $probe]
    if {$edge eq ""} {
        error "the range-change probe at [dict get $entry start_ns] ns did not switch the range"
    }
    set dly [pulse::column $waves v(xchannel.xanalog.dly)]
    set before [pulse::value_at $times $dly [expr {$edge - 1e-9}]]
    set kick_times {}
    set kick_values {}
    for {set t -0.5e-9} {$t <= 6e-9} {set t [expr {$t + 0.05e-9}]} {
        lappend kick_times $t
        lappend kick_values [expr {[pulse::value_at $times $dly [expr {$edge + $t}]] - $before}]
    }
    set kick [dict create times $kick_times values $kick_values]
    set kick_mv [expr {1000 * max(abs([tcl::mathfunc::max {*}$kick_values]), abs([tcl::mathfunc::min {*}$kick_values]))}]
    break
}

# Judge each pulse
set pulses {}
foreach entry $entries {
    if {[dict get $entry charge_pc] > 0} {
        lappend pulses $entry
    }
}
set results {}
set count [llength $pulses]
for {set i 0} {$i < $count} {incr i} {
    if {$i + 1 < $count} {
        set next_start [expr {[dict get [lindex $pulses [expr {$i + 1}]] start_ns] * 1e-9}]
    } else {
        set next_start $end
    }
    lappend results [judge_pulse $waves [lindex $pulses $i] $next_start $vdd $kick]
}

# Compare each gain with the mean of its range
foreach side {0 1} {
    set gains {}
    foreach result $results {
        if {[dict get $result low] == $side} {
            lappend gains [dict get $result gain]
        }
    }
    set mean_gain($side) [expr {[llength $gains] ? [pulse::mean $gains] : 0}]
}
set errors 0
set margins {}
set low_base ""
foreach result $results {
    set side [dict get $result low]
    set faults [dict get $result faults]
    set deviation [expr {100.0 * ([dict get $result gain] / $mean_gain($side) - 1)}]
    if {abs($deviation) > 3.0} {
        lappend faults [format "peak %.2f%% from the mean of its range" $deviation]
    }
    if {[llength $faults] > 0} {
        incr errors
    }
    if {[dict get $result margin] ne ""} {
        lappend margins [dict get $result margin]
    }
    if {$side && $low_base eq "" && ![dict get $result held]} {
        set low_base [dict get $result base]
    }
    puts [format "pulse %7.1f ns %7.3f pC  range %s  peak %8.5f V  gain dev %6.2f%%  margin %s  %s" \
        [dict get $result start_ns] [dict get $result charge_pc] [expr {$side ? "low " : "high"}] \
        [dict get $result peak] $deviation [dict get $result margin] [join $faults "; "]]
}
if {[llength $margins] == 0} {
    error "no pulse set the range, so the settling margin is unknown"
}
if {$low_base eq ""} {
    error "no pulse switched to the low range, so its baseline is unknown"
}

# Report the figures
set high_base [pulse::value_at [pulse::column $waves time] [pulse::column $waves v(out)] \
    [expr {([dict get [lindex $pulses 0] start_ns] - 10) * 1e-9}]]
pulse::report errors $errors
pulse::report settle_margin_ns [tcl::mathfunc::min {*}$margins]
pulse::report baseline_high_v $high_base
pulse::report baseline_low_v $low_base
pulse::report baseline_step_mv [expr {1000 * ($low_base - $high_base)}]
pulse::report gain_high_v_per_pc $mean_gain(0)
pulse::report gain_low_v_per_pc $mean_gain(1)
pulse::report switch_kick_mv $kick_mv
