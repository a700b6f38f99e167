* Fusra AC bench, forced ranges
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

* Drive a small signal current from each detector
Ihigh det_high 0 dc 0 ac 1u
xsipm_high in_high det_high 0 sipm
xhigh in_high out_high range_high pd hit_high busy_high late_high vdd 0 fusra_analog
Cadc_high out_high 0 2p
Ilow det_low 0 dc 0 ac 1u
xsipm_low in_low det_low 0 sipm
xlow in_low out_low range_low pd hit_low busy_low late_low vdd 0 fusra_analog
Cadc_low out_low 0 2p

.control
set num_threads=1
save out_high out_low xhigh.dly xlow.dly xhigh.vbl
ac dec 40 100k 1g

* Measure the gain step at 1 MHz
meas ac high_db find vdb(out_high) at=1e6
meas ac low_db find vdb(out_low) at=1e6
let gain_step = high_db - low_db

* Measure the bandwidths from 1 MHz
let edge = high_db - 3
meas ac bw_high when vdb(out_high)=edge fall=1 from=1e6
let stage_high = vdb(out_high) - vdb(xhigh.dly)
let stage_low = vdb(out_low) - vdb(xlow.dly)
meas ac stage_high_db find stage_high at=1e6
meas ac stage_low_db find stage_low at=1e6
let edge = stage_high_db - 3
meas ac bw_stage_high when stage_high=edge fall=1 from=1e6
let edge = stage_low_db - 3
meas ac bw_stage_low when stage_low=edge fall=1 from=1e6
let vbl_share = vm(xhigh.vbl) / vm(out_high)
meas ac vbl_share_1mhz find vbl_share at=1e6

* Report
let bw_high_mhz = bw_high / 1e6
let bw_stage_high_mhz = bw_stage_high / 1e6
let bw_stage_low_mhz = bw_stage_low / 1e6
let vbl_share_pct = 100 * vbl_share_1mhz
echo "gain_step_db = $&gain_step"
echo "bw_high_mhz = $&bw_high_mhz"
echo "gain_stage_high_db = $&stage_high_db"
echo "gain_stage_low_db = $&stage_low_db"
echo "gain_stage_bw_high_mhz = $&bw_stage_high_mhz"
echo "gain_stage_bw_low_mhz = $&bw_stage_low_mhz"
echo "vbl_share_pct = $&vbl_share_pct"
.endc
.end
