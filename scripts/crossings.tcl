#!/usr/bin/env tclsh
# Crossing-corner runs
#
# Runs each block's shortest bench once at every crossing corner of scripts/crossing_corners.toml
# with `signoff sim`, and writes doc/crossings.rst from what the runs printed. A run that
# ends in an error is recorded as such, and so is every row that signoff reports as missed.
# Given bench names, it runs those alone and takes the others from their last run under
# build/crossings, and the report names the commit of each bench's run.
# The buffer's two benches run in the core's configuration, with the buffer's wire resistance,
# and every other bench in the whole channel's.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set configs {buffer scripts/crossings_core.toml buffer_static scripts/crossings_core.toml}
set channel_config scripts/crossings.toml
set corners {ss_cold_high_supply ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high}
set benches {bias startup buffer_static buffer disc hit rating opamp allpass gain stab ac}
set parallel 3
set commit [exec git rev-parse --short HEAD]
set changed [expr {[exec git status --porcelain --untracked-files=no] ne "" ? " with uncommitted changes" : ""}]
foreach bench $argv {
    if {[lsearch -exact $benches $bench] < 0} {
        error "no crossing bench $bench (has $benches)"
    }
}
set chosen [expr {[llength $argv] > 0 ? $argv : $benches}]

# Name the figures each bench shows in the report
set shown {
    bias {unit_n_ua idd_ua ipd_ua}
    startup {bias_ratio}
    buffer_static {zin_ohm mirror_error_10ma_pct sink_share_10ma_pct busy_rest_v}
    buffer {charge_gain_spread_pct gain_1pc_from_10pc_pct delay_margin_mv side_mirror_margin_mv
        busy_excursion_0p3pc_mv}
    disc {offset_mv hysteresis_mv delay_ns area_mvns}
    hit {switch_pc trip_ns window_ns hit_accepted_width_min_ns busy_released}
    rating {disc_device_held_v disc_device_peak_v disc_device_end_v}
    opamp {dc_gain_min_db gbw_mhz pm_deg offset_mv}
    allpass {dc_error_mv delay_ns preshoot_pct peak_linearity_pct}
    gain {gain_step_db bw_high_mhz peak_ratio baseline_high_v}
    stab {pm_high_deg pm_low_deg pm_allpass_deg pm_buffer_deg dc_gain_db gbw_mhz}
    ac {gain_step_db bw_high_mhz}
}

# Start one bench at every corner in turn
proc start {bench} {
    global configs channel_config corners jobs
    set config [expr {[dict exists $configs $bench] ? [dict get $configs $bench] : $channel_config}]
    set command [list sh -c "for corner in $corners; do \
        signoff sim $config $bench --corner \$corner --samples 0 --out build/crossings/$bench/\$corner 2>&1; echo \"== \$corner \$?\"; done"]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $bench $channel]
    set jobs($bench) ""
    puts "crossings: $bench started"
}

# Collect a bench's output until it ends
# A bench's output is also kept in build/crossings/BENCH/output.txt.
proc collect {bench channel} {
    global jobs running
    append jobs($bench) [read $channel]
    if {[eof $channel]} {
        catch {close $channel}
        global commit changed
        file mkdir build/crossings/$bench
        set file [open build/crossings/$bench/output.txt w]
        puts $file "commit $commit$changed"
        puts -nonewline $file $jobs($bench)
        close $file
        incr running -1
        puts "crossings: $bench finished"
    }
}

# Run the benches, a few at a time
set queue $chosen
set running 0
while {[llength $queue] > 0 || $running > 0} {
    while {$running < $parallel && [llength $queue] > 0} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
        incr running
    }
    vwait running
}

# Read the figures of a run from its log and its measurement's log
# The last value printed under a name counts, as in signoff.
proc figures {bench corner} {
    set folder [file join build crossings $bench $corner spec $bench $corner]
    if {![file readable $folder/run.log]} {
        return {}
    }
    set text ""
    foreach log {run.log post.log} {
        if {[file readable $folder/$log]} {
            set channel [open $folder/$log r]
            append text [read $channel] "\n"
            close $channel
        }
    }
    set values {}
    foreach {- name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        dict set values $name $value
    }
    return [dict set values log 1]
}

# Write the report
set out [open doc/crossings.rst w]
puts $out "Crossing corners"
puts $out "================"
puts $out ""
puts $out "This file is written by \`\`make crossings\`\` (scripts/crossings.tcl) from one run of each"
puts $out "block bench at the crossing corners of scripts/crossing_corners.toml, with the core simulated"
puts $out "from its extracted layout and the other blocks from their schematics. The buffer's two benches"
puts $out "run in the core's configuration (scripts/crossings_core.toml), where the buffer has its"
puts $out "wire resistance, and the others with capacitance only (scripts/crossings.toml). Each"
puts $out "section lists the figures that the bench printed and every row that signoff reported as"
puts $out "missed. A run that stopped with an error says so. Each section names the commit"
puts $out "that its bench ran on. Written on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
set misses 0
foreach bench $benches {
    puts $out ""
    puts $out "$bench"
    puts $out [string repeat "-" [string length $bench]]
    puts $out ""

    # Read the bench's output from its last run
    set text ""
    set ran "No run on record."
    set saved build/crossings/$bench/output.txt
    if {[file readable $saved]} {
        set file [open $saved r]
        set text [read $file]
        close $file
        if {[regexp {^commit ([^\n]*)} $text -> commit_run]} {
            set ran "Run at commit $commit_run."
        }
    }
    puts $out $ran
    puts $out ""
    puts $out ".. list-table::"
    puts $out "   :header-rows: 1"
    puts $out ""
    puts $out "   * - Corner"
    foreach name [dict get $shown $bench] {
        puts $out "     - $name"
    }
    puts $out "     - Status"
    foreach corner $corners {
        puts $out "   * - $corner"
        set values [figures $bench $corner]
        foreach name [dict get $shown $bench] {
            if {![dict exists $values log]} {
                puts $out "     - no log"
            } elseif {[dict exists $values $name]} {
                puts $out "     - [dict get $values $name]"
            } else {
                puts $out "     - not printed"
            }
        }

        # Take signoff's own words on this run
        set start [string first "$bench $corner" $text]
        set stop [string first "== $corner " $text]
        set part [expr {$start >= 0 && $stop > $start ? [string range $text $start $stop] : ""}]
        set status "ran"
        if {$part eq ""} {
            set status "no output"
            incr misses
        } elseif {[regexp {ngspice: [^\n]*} $part message]} {
            set status "error: $message"
            incr misses
        }
        foreach {line} [regexp -all -line -inline {^row \S+, (?:missed|not measured)[^\n]*} $part] {
            append status "; $line"
            incr misses
        }
        puts $out "     - $status"
    }
}
close $out
puts "crossings: wrote doc/crossings.rst with $misses misses or errors"
