# Model agreement bench
#
# Measures the model's parameters from block runs of the transistors at the corner that the
# sign-off sets, runs the same automatic-range pulse train on the whole channel of transistors
# and on the model, and prints peak_error_pct, the largest peak error over the train.

source [file join [file dirname [info script]] .. scripts agreement.tcl]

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

# Write a deck into the run's folder and run it there
proc simulate {name {extra {}}} {
    global root folder map
    write_deck [file join $root benches $name.sp] [file join $folder $name.sp] [concat $map $extra]
    cd $folder
    set figures [run_spice $folder $name.sp]
    cd $root
    return $figures
}

# Return one row of a response column
proc column_at {response name row} {
    return [lindex [pulse::column $response $name] $row]
}

# Give a block's group delay from its phase at 1 MHz, the first row
proc delay_ns {response block} {
    return [agreement::group_delay_ns [expr {[column_at $response ${block}_phase 0] * 180 / acos(-1)}] 1e6]
}

# Weigh each frequency by the power that a pulse carries there after the given blocks
proc weights_after {response pulse_weights blocks} {
    set weights {}
    set count [llength $pulse_weights]
    for {set row 0} {$row < $count} {incr row} {
        set weight [lindex $pulse_weights $row]
        foreach block $blocks {
            set weight [expr {$weight * pow([column_at $response ${block}_mag $row] / [column_at $response ${block}_mag 0], 2)}]
        }
        lappend weights $weight
    }
    return $weights
}

# Read the run's corner and files
set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_HEADER
        SIGNOFF_NETLIST} {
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

# Name the files that every deck includes
set map [list {$SIGNOFF_HEADER} $::env(SIGNOFF_HEADER) {$SIGNOFF_NETLIST} $::env(SIGNOFF_NETLIST) \
    {$ROOT} $root]

# Measure the blocks' responses in the channel
set ac [simulate model_ac]
set response [pulse::read_table [file join $folder response.txt]]
set frequencies [pulse::column $response frequency]
if {abs([lindex $frequencies 0] - 1e6) > 1} {
    error "model: the response table does not start at 1 MHz"
}

# Take the baselines and the sense loads
set parameters [dict create]
foreach name {vbl_v baseline_high_v baseline_low_v} {
    dict set parameters $name [agreement::figure $ac $name]
}
set sense_ohm [agreement::figure $ac sense_ohm_1mhz]
set busy_ohm [agreement::figure $ac busy_ohm_1mhz]
dict set parameters sense_ohm $sense_ohm

# Fit the input's resonance, from the detector to the pin current
set pulse_weights {}
foreach frequency $frequencies {
    lappend pulse_weights [agreement::pulse_weight $frequency 10e-9 1e-9]
}
lassign [agreement::lowpass_fit $frequencies [pulse::column $response input_mag] \
    [pulse::column $response input_phase] $pulse_weights] tau tau2 gain
dict set parameters input_tau_ns $tau
dict set parameters input_tau2_ns2 $tau2

# Take the buffer's pole from its group delay and its gain at 1 MHz, carried to dly
set delay_gain [column_at $response delay_mag 0]
dict set parameters pre_ohm [expr {[column_at $response front_mag 0] * $delay_gain}]
dict set parameters pre_tau_ns [delay_ns $response front]

# Split the delay line into its all-pass sections and their low-passes, from 10 MHz to 80 MHz
set band_frequencies {}
set band_magnitudes {}
foreach frequency $frequencies magnitude [pulse::column $response delay_mag] {
    if {$frequency >= 10e6 && $frequency <= 80e6} {
        lappend band_frequencies $frequency
        lappend band_magnitudes [expr {$magnitude / $delay_gain}]
    }
}
set delay_ns [delay_ns $response delay]
lassign [agreement::section_fit $band_frequencies $band_magnitudes $delay_ns 3] allpass tau tau2
dict set parameters allpass_tau_ns $allpass
dict set parameters section_tau_ns $tau
dict set parameters section_tau2_ns2 $tau2

# Fit each range's gain and low-pass, weighted by the pulse as the delay line gives it
set weights [weights_after $response $pulse_weights {input front delay}]
foreach side {high low} {
    lassign [agreement::lowpass_fit $frequencies [pulse::column $response ${side}_mag] \
        [pulse::column $response ${side}_phase] $weights] tau tau2 gain
    dict set parameters gain_$side $gain
    dict set parameters ${side}_tau_ns $tau
    dict set parameters ${side}_tau2_ns2 $tau2
}

# Run the buffer on pulses from 0.1 pC to 100 pC, 80 ns apart from 40 ns
# The model's linear front end runs beside it on the same pulses.
set buffer_charges {0.1 0.2 0.5 1 2 5 10 20 50 100}
set points {0 0}
set starts {}
foreach charge $buffer_charges {
    set start [expr {40 + 80 * [llength $starts]}]
    set top [expr {$charge * 1e-12 / 10e-9}]
    lappend points ${start}n 0 [expr {$start + 1}]n $top [expr {$start + 10}]n $top [expr {$start + 11}]n 0
    lappend starts [expr {$start * 1e-9}]
}
set stop [expr {40 + 80 * [llength $starts]}]
simulate model_buffer [list {$BUFFER_PULSES} $points {$BUFFER_STOP_NS} ${stop}n \
    {$PRE_OHM} [column_at $response front_mag 0] {$INPUT_TAU_NS} [dict get $parameters input_tau_ns] \
    {$INPUT_TAU2_NS2} [dict get $parameters input_tau2_ns2] {$PRE_TAU_NS} [dict get $parameters pre_tau_ns]]

# Fit the buffer's charge gain over that of the model's linear front end
# The gain is a polynomial in the flat-top current over 10 mA. pre is read alone, not against
# vbl, since the delay line carries pre's own level.
set buffer_waves [pulse::read_waveforms [file join $folder buffer_pulses.txt]]
set buffer_times [pulse::column $buffer_waves time]
set buffer_pre [pulse::column $buffer_waves v(pre)]
set heights [agreement::pulse_heights $buffer_times $buffer_pre $starts 70e-9]
set linear_heights [agreement::pulse_heights $buffer_times [pulse::column $buffer_waves v(linear)] $starts 70e-9]
set levels {}
set relative {}
foreach charge $buffer_charges height $heights linear $linear_heights {
    if {$height <= 0 || $linear <= 0} {
        error "model: the buffer or its linear model gives no positive pulse at $charge pC"
    }
    puts [format "model: buffer at %6.1f pC, charge gain %.4f mV/pC, %.4f of the linear front end's" \
        $charge [expr {$height / $charge * 1e3}] [expr {$height / $linear}]]
    lappend levels [expr {$charge / 100.0}]
    lappend relative [expr {$height / $linear}]
}
lassign [agreement::polynomial_fit $levels $relative 2] gain bend bow
dict set parameters pre_gain $gain
dict set parameters pre_bend $bend
dict set parameters pre_bow $bow

# Copy the buffer's pulses 250 ns apart for the delay line
# Each copy runs from 20 ns ahead of its pulse to 78 ns after it, short of the next pulse.
set spacing 250e-9
lassign [agreement::spread_pulses $buffer_times $buffer_pre $starts 20e-9 78e-9 $spacing 40e-9] \
    spread_times spread_values
set channel [open [file join $folder buffer_pre.txt] w]
foreach t $spread_times v $spread_values {
    puts $channel [format "%.9e %.9e" $t $v]
}
close $channel
set delay_starts {}
foreach charge $buffer_charges {
    lappend delay_starts [expr {40e-9 + $spacing * [llength $delay_starts]}]
}

# Run the delay line and the gain stage on them
# The high range takes the pulses up to its full scale of 10 pC, the low range all of them.
set high_count [expr {[lsearch -real $buffer_charges 10] + 1}]
if {$high_count < 3} {
    error "model: the buffer's pulses hold no 10 pC pulse for the high range's full scale"
}
set high_stop [expr {round(($spacing * $high_count + 40e-9) * 1e9)}]
set low_stop [expr {round(($spacing * [llength $buffer_charges] + 40e-9) * 1e9)}]
simulate model_delay [list {$VBL_V} [dict get $parameters vbl_v] {$HIGH_STOP_NS} ${high_stop}n \
    {$LOW_STOP_NS} ${low_stop}n]

# Measure each node's pulses in both runs
foreach side {high low} {
    set waves [pulse::read_waveforms [file join $folder delay_$side.txt]]
    set side_starts [expr {$side eq "high" ? [lrange $delay_starts 0 [expr {$high_count - 1}]] : $delay_starts}]
    foreach node {pre delay1 delay2 dly out} {
        set peaks(${side}_$node) [agreement::pulse_heights [pulse::column $waves time] \
            [pulse::column $waves $node] $side_starts 100e-9]
    }
}
foreach charge $buffer_charges pre $peaks(low_pre) delay1 $peaks(low_delay1) delay2 $peaks(low_delay2) \
        dly $peaks(low_dly) out $peaks(low_out) {
    puts [format "model: delay line at %6.1f pC, peaks %.5f %.5f %.5f %.5f V, low range out %.5f V" \
        $charge $pre $delay1 $delay2 $dly $out]
}

# Fit the compression of each section, from the low range's run, and of each range
set section 0
foreach {input output} {pre delay1 delay1 delay2 delay2 dly} {
    incr section
    lassign [agreement::compression $peaks(low_$input) $peaks(low_$output)] gain bend bow
    dict set parameters section${section}_bend $bend
    dict set parameters section${section}_bow $bow
    set section_gain($section) $gain
}
foreach side {high low} {
    lassign [agreement::compression $peaks(${side}_dly) $peaks(${side}_out)] gain bend bow
    dict set parameters ${side}_bend $bend
    dict set parameters ${side}_bow $bow
}

# Measure the thresholds and the window on the front end
set front [simulate model_front]
dict set parameters range_threshold_pc [agreement::figure $front switch_pc]
dict set parameters busy_threshold_pc [agreement::figure $front busy_pc]
dict set parameters window_ns [agreement::figure $front window_ns]

# Measure the comparator's hysteresis and delay
# The hysteresis is referred to the input as the charge of a 10 ns pulse through each
# comparator's own load.
set disc [simulate model_disc]
set hysteresis_v [expr {[agreement::figure $disc hysteresis_mv] * 1e-3}]
if {$hysteresis_v <= 0} {
    error "model: the comparator shows no hysteresis ($hysteresis_v V)"
}
dict set parameters range_hysteresis_pc [expr {$hysteresis_v / $sense_ohm * 10e-9 * 1e12}]
dict set parameters busy_hysteresis_pc [expr {$hysteresis_v / $busy_ohm * 10e-9 * 1e12}]
dict set parameters disc_delay_ns [agreement::figure $disc delay_ns]

# Measure the wake-up after power-down
# The band is the wake bench's 4 mV, so the two agree.
simulate model_wake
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
foreach section {1 2 3} {
    pulse::report section${section}_peak_gain $section_gain($section)
}

# Run the pulse train on the transistors
set pulses [pulse::read_cases $pulse_list]
if {[llength $pulses] != 20} {
    error "model: $pulse_list holds [llength $pulses] pulses, not 20"
}
set last [dict get [lindex $pulses end] start_ns]
set stop_ns [expr {$last + 160}]
exec tclsh [file join $root scripts train.tcl] $pulse_list [file join $folder model_train.spice]
simulate model_channel [list {$STOP_NS} ${stop_ns}n]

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
set model_log [slurp [file join $folder model_vvp.log]]
if {![string match "*model_tb: wrote*" $model_log]} {
    error "model: the model run did not reach its end, see [file join $folder model_vvp.log]"
}

# Check that the model took every parameter
# A plusarg that the model does not know is passed over in silence.
dict for {name value} $parameters {
    if {![regexp -line "^fusra_channel: took $name = " $model_log]} {
        error "model: the model did not take parameter $name, see [file join $folder model_vvp.log]"
    }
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
