* Fusra supply bench
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/cells/fusra_channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/build/synth/fusra_ctrl_cells.spice

* Solve with KLU
* It runs these transients about a quarter faster with the same figures. Never in a .noise
* deck, where it gives wrong results.
.options klu

* Each channel here is its analog path with the synthesised logic on the kit's standard-cell
* transistors in place of d_cosim, which draws no supply current.

* Clock for both channels
Vclk clk_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 12.3n 25n)
Rclk clk_source clk 50

* Idle channel
Vdd_idle vdd_idle 0 {vdd}
Iidle det_idle 0 0
xsipm_idle in_idle det_idle 0 sipm
Rpd_idle pd_idle 0 50
Rforce0_idle force0_idle 0 50
Rforce1_idle force1_idle 0 50
xidle in_idle out_idle range_idle pd_idle hit_idle busy_idle late_idle vdd_idle 0 fusra_analog
xidle_logic clk pd_idle hit_idle busy_idle late_idle force0_idle force1_idle range_idle vdd_idle 0 fusra_ctrl_cells
Cadc_idle out_idle 0 2p

* Channel in power-down with the clock running
Vdd_sleep vdd_sleep 0 {vdd}
Isleep det_sleep 0 0
xsipm_sleep in_sleep det_sleep 0 sipm
Vpd pd_source 0 {vdd}
Rpd_sleep pd_source pd_sleep 50
Rforce0_sleep force0_sleep 0 50
Rforce1_sleep force1_sleep 0 50
xsleep in_sleep out_sleep range_sleep pd_sleep hit_sleep busy_sleep late_sleep vdd_sleep 0 fusra_analog
xsleep_logic clk pd_sleep hit_sleep busy_sleep late_sleep force0_sleep force1_sleep range_sleep vdd_sleep 0 fusra_ctrl_cells
Cadc_sleep out_sleep 0 2p

.control
set num_threads=1
save i(vdd_idle) i(vdd_sleep) out_sleep
* Step at most 0.5 ns
* At 0.1 ns the run took three times as long. The quiescent current at tt agreed within
* 0.01% and the power-down current at ff_hot within 0.4%.
tran 0.5n 1u

* Average over the last 200 ns, eight clock periods
meas tran idle avg i(vdd_idle) from=0.8u to=1u
meas tran sleep avg i(vdd_sleep) from=0.8u to=1u
meas tran out_sleep_v find v(out_sleep) at=1u
let idd_ma = -idle * 1e3
let ipd_ua = -sleep * 1e6
echo "idd_ma = $&idd_ma"
echo "ipd_ua = $&ipd_ua"
echo "out_in_power_down_v = $&out_sleep_v"
.endc
.end
