* Fusra baseline bench, both ranges
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/cells/fusra_channel.spice
.include $ROOT/benches/sipm.spice

* Supply and SiPM at rest
Vdd vdd 0 {vdd}
Isignal det 0 0
xsipm in det 0 sipm

* Drive the range pin as a held force would
* The d_cosim logic does not act in an operating point.
Vpd pd_source 0 0
Rpd pd_source pd 50
Vrange range_source 0 0
Rrange range_source range 50
xchannel in out range pd hit busy late vdd 0 fusra_analog
Cadc out 0 2p

.control
set num_threads=1
save vdd out xchannel.pre xchannel.dly xchannel.vbl

* Read the high range
* Each operating point is a plot of its own, so its figures are kept in variables.
echo "baseline: operating point in the high range"
op
let dly_error_mv = (v(xchannel.dly) - v(xchannel.vbl)) * 1e3
let pre_error_mv = (v(xchannel.pre) - v(xchannel.vbl)) * 1e3
set baseline_high_v = "$&v(out)"
echo "dly_error_mv = $&dly_error_mv"
echo "pre_error_mv = $&pre_error_mv"
echo "baseline_high_v = $baseline_high_v"

* Read the low range
echo "baseline: operating point in the low range"
let supply = v(vdd)
alter Vrange dc = $&supply
op
let baseline_step_mv = (v(out) - $baseline_high_v) * 1e3
echo "baseline_low_v = $&v(out)"
echo "baseline_step_mv = $&baseline_step_mv"
.endc
.end
