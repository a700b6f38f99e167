* Fusra model bench, transfer of each block in both ranges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/cells/fusra_channel.spice
.include $ROOT/benches/sipm.spice

* Supply and power-down
Vdd vdd 0 {vdd}
Vpd pd_source 0 0
Rpd pd_source pd 50

* Hold one channel in each range through the range pin
* The d_cosim logic does not act in an operating point, so each range bit is driven here as a
* held force would set it.
Vlow low_source 0 {vdd}
Rlow low_source range_low 50
Rhigh range_high 0 50

* Drive each detector, with a probe on the pin current
Ihigh det_high 0 dc 0 ac 1
xsipm_high pad_high det_high 0 sipm
Vpin_high pad_high in_high 0
xhigh in_high out_high range_high pd hit_high busy_high late_high vdd 0 fusra_analog
Cadc_high out_high 0 2p
Ilow det_low 0 dc 0 ac 1
xsipm_low pad_low det_low 0 sipm
Vpin_low pad_low in_low 0
xlow in_low out_low range_low pd hit_low busy_low late_low vdd 0 fusra_analog
Cadc_low out_low 0 2p

.control
set num_threads=1
save out_high out_low xhigh.pre xhigh.dly xlow.pre xlow.dly xhigh.vbl i(Vpin_high) i(Vpin_low)
save xhigh.xbuffer.sense_load xhigh.xbuffer.busy_load

* Read the baselines
echo "model_ac: operating point"
op
let vbl_v = v(xhigh.vbl)
let baseline_high_v = v(out_high)
let baseline_low_v = v(out_low)
echo "vbl_v = $&vbl_v"
echo "baseline_high_v = $&baseline_high_v"
echo "baseline_low_v = $&baseline_low_v"

* Take each block's gain and phase at 1 MHz and its gain at 50 MHz
* The pin current flows out of the pin, against the probe's own direction.
echo "model_ac: small signal"
ac lin 50 1meg 50meg
let pin = -i(Vpin_high)
let input_ratio = pin
let front = v(xhigh.pre) / pin
let sense_ratio = v(xhigh.xbuffer.sense_load) / pin
let busy_ratio = v(xhigh.xbuffer.busy_load) / pin
let delay_line = v(xhigh.dly) / v(xhigh.pre)
let stage_high = v(out_high) / v(xhigh.dly)
let stage_low = v(out_low) / v(xlow.dly)
let input_gain = mag(input_ratio)
let input_deg = cph(input_ratio) * 180 / pi
let front_deg = cph(front) * 180 / pi
let delay_deg = cph(delay_line) * 180 / pi
let high_deg = cph(stage_high) * 180 / pi
let low_deg = cph(stage_low) * 180 / pi
let front_ohm = mag(front)
let sense_ohm = mag(sense_ratio)
let busy_ohm = mag(busy_ratio)
let delay_gain = mag(delay_line)
let high_gain = mag(stage_high)
let low_gain = mag(stage_low)
meas ac input_phase_deg find input_deg at=1e6
meas ac front_phase_deg find front_deg at=1e6
meas ac delay_phase_deg find delay_deg at=1e6
meas ac high_phase_deg find high_deg at=1e6
meas ac low_phase_deg find low_deg at=1e6
meas ac input_gain_1mhz find input_gain at=1e6
meas ac input_gain_50mhz find input_gain at=50e6
meas ac front_ohm_1mhz find front_ohm at=1e6
meas ac front_ohm_50mhz find front_ohm at=50e6
meas ac sense_ohm_1mhz find sense_ohm at=1e6
meas ac busy_ohm_1mhz find busy_ohm at=1e6
meas ac delay_gain_1mhz find delay_gain at=1e6
meas ac delay_gain_50mhz find delay_gain at=50e6
meas ac gain_high_1mhz find high_gain at=1e6
meas ac gain_high_50mhz find high_gain at=50e6
meas ac gain_low_1mhz find low_gain at=1e6
meas ac gain_low_50mhz find low_gain at=50e6

echo "model_ac: done"
.endc
.end
