# Range control flow

set root [file normalize [file join [file dirname [info script]] ..]]

# Time the routed block inside OpenROAD
# The stock flow runs this same file through its `run` target, which sets every
# flow variable, so the second half below never starts in tclsh.
if {[info commands ord::get_db] ne ""} {
    # Keep extraction's scratch files out of the flow's own folder
    cd $::env(OBJECTS_DIR)

    # Trace the asynchronous set to Q
    # Without it OpenSTA drops the flop's set arc, and hit to range is not timed.
    set ::sta_preset_clear_arcs_enabled 1

    # Load the routed block at both Liberty corners
    source $::env(SCRIPTS_DIR)/load.tcl
    load_design 5_route.odb 5_route.sdc
    set_propagated_clock [all_clocks]
    puts "flow: extracting the routed wires"
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(RCX_RULES)
    write_spef $::env(RESULTS_DIR)/5_route.spef
    read_spef $::env(RESULTS_DIR)/5_route.spef

    # Check the hand-placed cells
    set block [ord::get_db_block]
    foreach {name master} {
        clock_gate.kit_gate     sky130_fd_sc_hd__dlclkp_1
        range_flop.kit_set_gate sky130_fd_sc_hd__a21oi_1
        range_flop.kit_flop     sky130_fd_sc_hd__dfbbp_1
    } {
        set instance [$block findInst $name]
        if {$instance eq "NULL" || [[$instance getMaster] getName] ne $master} {
            error "flow: $name is no longer a $master in the routed block"
        }
    }

    # Report each corner's worst setup and hold
    foreach corner $::env(CORNERS) {
        set setup [sta::worst_slack -max -scene $corner]
        set hold [sta::worst_slack -min -scene $corner]
        set paths [find_timing_paths -from [get_ports hit] -to [get_ports range] -scenes $corner]
        if {[llength $paths] == 0} {
            error "flow: no timed path from hit to range at the $corner corner"
        }
        set arrival [sta::format_time [[lindex $paths 0] data_arrival_time] 3]
        puts [format "flow: %s corner, setup %.3f ns, hold %.3f ns, hit to range %s ns" \
            $corner $setup $hold $arrival]
        set report [file join $::env(REPORTS_DIR) 6_timing_$corner.rpt]
        report_checks -path_delay max -scenes $corner -group_path_count 5 > $report
        report_checks -path_delay min -scenes $corner -group_path_count 5 >> $report
        report_checks -from [get_ports hit] -to [get_ports range] -scenes $corner >> $report
        puts "timing figure slack_${corner}_ns [expr {min($setup, $hold)}]"
    }
    exit 0
}

# Start from an empty work folder
set work [file join $root build flow]
file delete -force $work
file mkdir $work
set design flow/config.mk
set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root $design] \
    WORK_HOME=$work NUM_CORES=2]
set start [clock seconds]

# Run one make target, printing each stage as it starts
proc run_make {arguments log_name} {
    global work start
    set log [open [file join $work $log_name] w]
    set lines {}
    set channel [open [list | {*}$arguments 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $log $line
        lappend lines $line
        set elapsed [expr {[clock seconds] - $start}]
        if {[regexp {^Running (\S+)\.tcl, stage (\S+)} $line -> script stage]} {
            puts "flow: $stage ($script) at $elapsed s"
        } elseif {[regexp {scripts/synth\.sh \S+/(\S+)\.tcl} $line -> script]} {
            puts "flow: yosys $script at $elapsed s"
        } elseif {[string match "flow: *" $line]} {
            puts $line
        }
    }
    close $log
    if {[catch {close $channel}]} {
        puts "flow: make [lindex $arguments end] failed, see [file join $work $log_name]"
        exit 1
    }
    return $lines
}

# Synthesise, place and route
puts "flow: $design on sky130hd, work in $work"
run_make [concat $make route] flow.log

# Time the routed block
set lines [run_make [concat $make run RUN_SCRIPT=[file join $root scripts flow.tcl] \
    RUN_LOG_NAME_STEM=6_timing] timing.log]
set figures [dict create]
foreach line $lines {
    if {[regexp {^timing figure (\w+) (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}

# Count the router's violations
# An empty report is a clean route, so the router's own last count must agree.
set reports [file join $work reports sky130hd fusra_ctrl base]
set logs [file join $work logs sky130hd fusra_ctrl base]
set drc_report [file join $reports 5_route_drc.rpt]
if {[file exists $drc_report]} {
    set handle [open $drc_report r]
    set violations [regexp -all -line {^\s*violation type:} [read $handle]]
    close $handle
    set handle [open [file join $logs 5_2_route.log] r]
    set counts [regexp -all -inline {Number of violations = (\d+)} [read $handle]]
    close $handle
    if {[llength $counts] == 0 || [lindex $counts end] != $violations} {
        puts "flow: $drc_report lists $violations violations, the router's log disagrees"
    } else {
        dict set figures route_violations $violations
    }
} else {
    puts "flow: no router report at $drc_report"
}

# Print the figures
set status 0
foreach name {slack_slow_ns slack_fast_ns route_violations} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]
            || abs([dict get $figures $name]) > 1e6} {
        puts "flow: $name could not be read"
        set status 1
        continue
    }
    set value [dict get $figures $name]
    if {$name ne "route_violations"} {
        set value [format %.4f $value]
    }
    puts "$name = $value"
}
puts "flow: done in [expr {[clock seconds] - $start}] s"
exit $status
