# Model agreement bench
#
# Measures the model's parameters from block runs of the transistors at the corner that the
# sign-off sets, runs the same automatic-range pulse train on the whole channel of transistors
# and on the model, and prints peak_error_pct, the largest peak error over the train.

source [file join [file dirname [info script]] .. scripts agreement.tcl]

set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set; run the bench through signoff"
    }
}
set folder $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set vdd $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
set cells {fusra_bias fusra_cgbuf fusra_disc fusra_opamp fusra_window}
set pulse_list [file join $root tests cases model_pulses.txt]
puts "model: corner $corner, $vdd V, $temp C, in $folder"

# Read a whole file
proc slurp {path} {
    if {![file readable $path]} {
        error "model: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Check that the header is this corner's and that every block is transistors
set header [slurp $::env(SIGNOFF_HEADER)]
if {![regexp -line "^\\.temp\\s+$temp\\s*$" $header]
        || ![regexp -line "^\\.param\\s+vdd=$vdd\\s*$" $header]
        || ![regexp -line {^\.include .*/corners/([a-z]+)\.spice} $header -> process]
        || $process ne $::env(SIGNOFF_PROCESS)} {
    error "model: the header does not set the $corner corner ($vdd V, $temp C, $::env(SIGNOFF_PROCESS))"
}
set netlist [slurp $::env(SIGNOFF_NETLIST)]
foreach cell $cells {
    set pattern "(?s)\\.subckt $cell (.*?)\\.ends"
    if {![regexp -nocase $pattern $netlist -> body]} {
        error "model: the netlist has no subcircuit $cell"
    }
    set devices [regexp -all -line {^X\S*\s.*sky130_fd_pr__[np]fet_01v8} $body]
    if {$devices < 4} {
        error "model: $cell holds $devices transistors, so it is no transistor netlist"
    }
}
puts "model: header and netlist hold the corner and [llength $cells] transistor blocks"

# Write a deck from a template, naming the run's own files
proc write_deck {template target map} {
    set text [string map $map [slurp $template]]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}

# Run ngspice on a deck in the run's folder and return its figures
# Any error line, a simulation that aborts or a non-zero exit fails the bench.
proc run_spice {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    set start [clock milliseconds]
    puts "model: ngspice $deck"
    set failed [catch {exec ngspice -b [file join $folder $deck] > $log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [slurp $log]
    if {$failed} {
        error "model: ngspice failed on $deck ($message), see $log"
    }
    foreach pattern {{(?i)^\s*error} {(?i)simulation\(s\) aborted} {(?i)timestep too small}
            {(?i)no such vector} {(?i)failed!}} {
        if {[regexp -line $pattern $text line]} {
            error "model: $deck: '[string trim $line]', see $log"
        }
    }
    if {![string match "*: done*" $text]} {
        error "model: $deck did not reach its end, see $log"
    }
    puts [format "model: %s ran in %.1f s" $deck $seconds]
    return [agreement::read_figures $log]
}

# Stage the run's own copy of the logic cell
# The cell names the co-simulation library through $ROOT, which a plain ngspice run does not
# expand.
set library [file join $root build cosim fusra_ctrl_cosim.so]
if {![file exists $library]} {
    error "model: $library is missing; run make cosim first"
}
set channel [open [file join $folder fusra_ctrl.spice] w]
puts -nonewline $channel [string map [list {$ROOT} $root] [slurp [file join $root cells fusra_ctrl.spice]]]
close $channel

set map [list {$SIGNOFF_HEADER} $::env(SIGNOFF_HEADER) {$SIGNOFF_NETLIST} $::env(SIGNOFF_NETLIST) \
    {$ROOT} $root]

# Measure the blocks' transfers in the channel
write_deck [file join $root benches model_ac.sp] [file join $folder model_ac.sp] $map
cd $folder
set ac [run_spice $folder model_ac.sp]
cd $root

set parameters [dict create]
foreach name {vbl_v baseline_high_v baseline_low_v} {
    dict set parameters $name [agreement::figure $ac $name]
}
dict set parameters input_tau_ns [agreement::group_delay_ns [agreement::figure $ac input_phase_deg] 1e6]
dict set parameters pre_tau_ns [agreement::group_delay_ns [agreement::figure $ac front_phase_deg] 1e6]
set sense_ohm [agreement::figure $ac sense_ohm_1mhz]
set busy_ohm [agreement::figure $ac busy_ohm_1mhz]
dict set parameters sense_ohm $sense_ohm

# Split the delay line's group delay into its all-pass and pole parts
set delay_gain [agreement::figure $ac delay_gain_1mhz]
set delay_ns [agreement::group_delay_ns [agreement::figure $ac delay_phase_deg] 1e6]
set droop [expr {[agreement::figure $ac delay_gain_50mhz] / $delay_gain}]
lassign [agreement::allpass_split $delay_ns $droop 50e6 3] allpass_tau allpass_pole
dict set parameters allpass_tau_ns $allpass_tau
dict set parameters allpass_pole_ns $allpass_pole

# Take each range's gain and pole
foreach side {high low} {
    dict set parameters gain_$side [agreement::figure $ac gain_${side}_1mhz]
    dict set parameters pole_${side}_ns [agreement::group_delay_ns [agreement::figure $ac ${side}_phase_deg] 1e6]
}

# Sweep the buffer and the gain stage for their static curves
set vbl [dict get $parameters vbl_v]
write_deck [file join $root benches model_static.sp] [file join $folder model_static.sp] [concat $map \
    [list {$VBL_V} $vbl {$HIGH_TOP_V} [expr {$vbl + 0.08}] {$LOW_TOP_V} [expr {$vbl + 0.6}]]]
cd $folder
run_spice $folder model_static.sp
cd $root

# Fit the buffer's curve from the pin to pre, carried to dly by the delay line's gain
# The full-scale currents are the flat tops of 10 pC and 100 pC pulses.
set buffer_sweep [agreement::read_table [file join $folder buffer_sweep.txt]]
set currents [pulse::column $buffer_sweep swept]
set rises [pulse::column $buffer_sweep rise]
lassign [agreement::quadratic_fit $currents $rises] slope curve
dict set parameters pre_ohm [expr {$slope * $delay_gain}]
dict set parameters pre_bend [expr {$curve * 10e-3 / $slope}]

# Fit each range's curve from dly to out
# The bend is the fraction by which the gain has changed at the range's full scale, the static
# output at its full-scale current.
foreach side {high low} full_current {1e-3 10e-3} {
    set sweep [agreement::read_table [file join $folder ${side}_sweep.txt]]
    set inputs [pulse::column $sweep swept]
    set outputs [pulse::column $sweep rise]
    set full_input [expr {[pulse::value_at $currents $rises $full_current] * $delay_gain}]
    lassign [agreement::quadratic_fit $inputs $outputs] slope curve
    dict set parameters bend_$side [expr {$curve / $slope * $full_input}]
    dict set parameters full_scale_${side}_v [pulse::value_at $inputs $outputs $full_input]
}

# Measure the thresholds and the window on the front end
write_deck [file join $root benches model_front.sp] [file join $folder model_front.sp] $map
cd $folder
set front [run_spice $folder model_front.sp]
cd $root
dict set parameters range_threshold_pc [agreement::figure $front switch_pc]
dict set parameters busy_threshold_pc [agreement::figure $front busy_pc]
dict set parameters window_ns [agreement::figure $front window_ns]

# Measure the comparator's hysteresis and delay
# The hysteresis is referred to the input as the charge of a 10 ns pulse through each
# comparator's own load.
write_deck [file join $root benches model_disc.sp] [file join $folder model_disc.sp] $map
cd $folder
set disc [run_spice $folder model_disc.sp]
cd $root
set hysteresis_v [expr {[agreement::figure $disc hysteresis_mv] * 1e-3}]
if {$hysteresis_v <= 0} {
    error "model: the comparator shows no hysteresis ($hysteresis_v V)"
}
dict set parameters range_hysteresis_pc [expr {$hysteresis_v / $sense_ohm * 10e-9 * 1e12}]
dict set parameters busy_hysteresis_pc [expr {$hysteresis_v / $busy_ohm * 10e-9 * 1e12}]
dict set parameters disc_delay_ns [agreement::figure $disc delay_ns]

# Measure the wake-up after power-down
# The band is the wake bench's 4 mV, so the two agree.
write_deck [file join $root benches model_wake.sp] [file join $folder model_wake.sp] $map
cd $folder
run_spice $folder model_wake.sp
cd $root
set waves [pulse::read_waveforms [file join $folder wake.txt]]
set times [pulse::column $waves time]
set out [pulse::column $waves v(out)]
set end [lindex $times end]
set tail {}
foreach t $times v $out {
    if {$t >= $end - 200e-9} {
        lappend tail $v
    }
}
set final [pulse::mean $tail]
set settled [pulse::last_outside $times $out $final 0.004 100e-9 $end]
if {$settled eq "" || $settled > $end - 300e-9} {
    error "model: the wake-up run shows no settling from power-down (last outside the band at '$settled')"
}
dict set parameters wake_us [expr {($settled - 100e-9) * 1e6}]

# Print the parameters
dict for {name value} $parameters {
    if {![string is double -strict $value]} {
        error "model: parameter $name has no numeric value ($value)"
    }
    pulse::report $name $value
}
pulse::report delay_ns $delay_ns

# Run the pulse train on the transistors
set pulses [pulse::read_cases $pulse_list]
if {[llength $pulses] != 20} {
    error "model: $pulse_list holds [llength $pulses] pulses, not 20"
}
set last [dict get [lindex $pulses end] start_ns]
set stop_ns [expr {$last + 160}]
exec tclsh [file join $root scripts train.tcl] $pulse_list [file join $folder model_train.spice]
write_deck [file join $root benches model_channel.sp] [file join $folder model_channel.sp] \
    [concat $map [list {$STOP_NS} ${stop_ns}n]]
cd $folder
run_spice $folder model_channel.sp
cd $root

# Run the same train on the model
set train [open [file join $folder model_pulses.txt] w]
foreach pulse $pulses {
    if {[dict get $pulse force] ne "auto"} {
        error "model: every pulse of the train must be automatic"
    }
    puts $train "[dict get $pulse start_ns] [dict get $pulse charge_pc]"
}
close $train
set sources [list [file join $root benches model_tb.sv] [file join $root model fusra_channel.sv] \
    [file join $root rtl fusra_ctrl.sv] [file join $root rtl fusra_clock_gate.sv] \
    [file join $root rtl fusra_range_flop.sv]]
puts "model: iverilog on [llength $sources] sources"
if {[catch {exec iverilog -g2012 -o [file join $folder model.vvp] {*}$sources 2>@1} message]} {
    error "model: iverilog failed: $message"
}
set plusargs [list +pulses=[file join $folder model_pulses.txt] +waves=[file join $folder model.txt] \
    +stop_ns=$stop_ns +vdd=$vdd]
dict for {name value} $parameters {
    lappend plusargs +$name=$value
}
if {[catch {exec vvp -n [file join $folder model.vvp] {*}$plusargs > [file join $folder model_vvp.log] 2>@1} message]} {
    error "model: vvp failed: $message, see [file join $folder model_vvp.log]"
}
if {![string match "*model_tb: wrote*" [slurp [file join $folder model_vvp.log]]]} {
    error "model: the model run did not reach its end, see [file join $folder model_vvp.log]"
}

# Measure every pulse in both
set transistor_waves [pulse::read_waveforms [file join $folder channel.txt]]
set model_waves [pulse::read_waveforms [file join $folder model.txt]]
set reference {}
set modelled {}
set count [llength $pulses]
for {set i 0} {$i < $count} {incr i} {
    set pulse [lindex $pulses $i]
    set start [expr {[dict get $pulse start_ns] * 1e-9}]
    if {$i + 1 < $count} {
        set stop [expr {min($start + 150e-9, [dict get [lindex $pulses [expr {$i + 1}]] start_ns] * 1e-9 - 5e-9)}]
    } else {
        set stop [expr {$start + 150e-9}]
    }
    set transistor [agreement::pulse_peak $transistor_waves $start $stop $vdd]
    set model [agreement::pulse_peak $model_waves $start $stop $vdd]
    lappend reference [dict get $transistor peak]
    lappend modelled [dict get $model peak]
    set error_pct [agreement::peak_error_pct [list [dict get $transistor peak]] [list [dict get $model peak]]]
    puts [format "model: pulse %7.1f ns %6.2f pC  transistors %s %8.5f V  model %s %8.5f V  error %5.2f%%" \
        [dict get $pulse start_ns] [dict get $pulse charge_pc] \
        [expr {[dict get $transistor low] ? "low " : "high"}] [dict get $transistor peak] \
        [expr {[dict get $model low] ? "low " : "high"}] [dict get $model peak] $error_pct]
    if {[dict get $transistor low] != [dict get $model low]} {
        puts "model: pulse at [dict get $pulse start_ns] ns took another range in the model"
    }
}

# Report the figure
pulse::report peak_error_pct [agreement::peak_error_pct $reference $modelled]
