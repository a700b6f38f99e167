# Range control constraints

# Define the re-arm clock
create_clock -name clk -period 25.0 [get_ports clk]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# The inputs carry no driving cell, because the comparators' output gates are in
# the channel's transistor benches. range drives the gain stage's switch driver.
set_input_transition 0.1 [all_inputs]
set_load 0.005 [get_ports range]

# Launch the inputs at the clock edge
# hit, busy, late and pd come from comparators and a pin with no relation to
# clk, and force_range is static. Every path they start is cut below except hit
# to range, so the zero delay only gives the tools a reference. The clear of
# range from clk is held to a whole period, since the gain changes back long
# after the last pulse.
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [get_ports range]

# Bound the asynchronous set
# 1.15 ns is what the channel's benches count for hit to range (0.16 ns in
# the set gate, 0.99 ns from set to Q). OpenSTA times this
# path only with sta_preset_clear_arcs_enabled set, which the flow's timing
# step sets.
set_max_delay 1.15 -from [get_ports hit] -to [get_ports range]

# Cut the asynchronous inputs at the flops
# hit and busy clear the quiet chain directly, and a release near a clock edge
# moves the clear of range by one cycle at most. hit's set of the range flop
# releases with D already at 1, since the same hit has cleared the chain. late
# rises about 1 ns after the comparator's last decision, so its race with hit is
# held in the channel's transistor benches. pd and force_range change only
# between spills. The cut leaves the clock gate's enable, driven from pd alone,
# untimed, and its latch holds the enable through each high clock phase.
set_false_path -from [get_ports {busy late pd force_range[*]}]
set_false_path -from [get_ports hit] -to [all_registers -async_pins]
set_false_path -from [get_ports hit] -to [all_registers -data_pins]
