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

* Write each block's response from 1 MHz to 100 MHz
* The pin current flows out of the pin, against the probe's own direction.
echo "model_ac: small signal"
ac lin 100 1meg 100meg
let pin = -i(Vpin_high)
let front = v(xhigh.pre) / pin
let delay_line = v(xhigh.dly) / v(xhigh.pre)
let stage_high = v(out_high) / v(xhigh.dly)
let stage_low = v(out_low) / v(xlow.dly)
let input_mag = mag(pin)
let input_phase = cph(pin)
let front_mag = mag(front)
let front_phase = cph(front)
let delay_mag = mag(delay_line)
let delay_phase = cph(delay_line)
let high_mag = mag(stage_high)
let high_phase = cph(stage_high)
let low_mag = mag(stage_low)
let low_phase = cph(stage_low)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata response.txt input_mag input_phase front_mag front_phase delay_mag delay_phase high_mag high_phase low_mag low_phase

* Take the sense loads' transresistance at 1 MHz
let sense_ohm = mag(v(xhigh.xbuffer.sense_load) / pin)
let busy_ohm = mag(v(xhigh.xbuffer.busy_load) / pin)
meas ac sense_ohm_1mhz find sense_ohm at=1e6
meas ac busy_ohm_1mhz find busy_ohm at=1e6
echo "model_ac: done"
.endc
.end
