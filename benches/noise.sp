* Fusra noise bench, high range
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/cells/fusra_channel.spice
.include $ROOT/benches/sipm.spice

* Supply and a 1 pC pulse that also serves as the noise input
Vdd vdd 0 {vdd}
Isignal det 0 dc 0 ac 1 pwl(0 0 100n 0 101n 100u 110n 100u 111n 0)
xsipm in det 0 sipm

* Hold the high range through the range pin
* The d_cosim logic does not act in an operating point, so the range bit is driven here as a
* held force would set it.
Rpd pd 0 50
Rrange range 0 50
xchannel in out range pd hit busy late vdd 0 fusra_analog
Cadc out 0 2p

.control
set num_threads=1
save v(out) v(xchannel.pre) v(xchannel.delay1) v(xchannel.delay2) v(xchannel.dly)
tran 0.05n 250n

* Measure the charge gain at each node, in volts per fC
meas tran base_pre find v(xchannel.pre) at=99n
meas tran top_pre max v(xchannel.pre) from=100n to=200n
meas tran base_delay1 find v(xchannel.delay1) at=99n
meas tran top_delay1 max v(xchannel.delay1) from=100n to=200n
meas tran base_delay2 find v(xchannel.delay2) at=99n
meas tran top_delay2 max v(xchannel.delay2) from=100n to=200n
meas tran base_dly find v(xchannel.dly) at=99n
meas tran top_dly max v(xchannel.dly) from=100n to=200n
meas tran base_out find v(out) at=99n
meas tran top_out max v(out) from=100n to=200n
let gain_pre = (top_pre - base_pre) / 1000
let gain_delay1 = (top_delay1 - base_delay1) / 1000
let gain_delay2 = (top_delay2 - base_delay2) / 1000
let gain_dly = (top_dly - base_dly) / 1000
let gain_out = (top_out - base_out) / 1000

* Integrate the output noise at each node from 1 kHz to 1 GHz
* Drop the transient's save list first, which would otherwise hold back the noise vectors.
delete all
* Each noise run makes plots of its own, so its total is kept in a variable.
noise v(xchannel.pre) Isignal dec 20 1k 1g
set noise_pre = "$&onoise_total"
noise v(xchannel.delay1) Isignal dec 20 1k 1g
set noise_delay1 = "$&onoise_total"
noise v(xchannel.delay2) Isignal dec 20 1k 1g
set noise_delay2 = "$&onoise_total"
noise v(xchannel.dly) Isignal dec 20 1k 1g
set noise_dly = "$&onoise_total"
noise v(out) Isignal dec 20 1k 1g
set noise_out = "$&onoise_total"

* Refer each total to the input
setplot tran1
let enc_pre = $noise_pre / gain_pre
let enc_delay1 = $noise_delay1 / gain_delay1
let enc_delay2 = $noise_delay2 / gain_delay2
let enc_dly = $noise_dly / gain_dly
let enc_out = $noise_out / gain_out

* Split the total into each section's share
let share_buffer = enc_pre
let added = enc_delay1^2 - enc_pre^2
let share_allpass1 = sqrt(added * (added gt 0))
let added = enc_delay2^2 - enc_delay1^2
let share_allpass2 = sqrt(added * (added gt 0))
let added = enc_dly^2 - enc_delay2^2
let share_allpass3 = sqrt(added * (added gt 0))
let added = enc_out^2 - enc_dly^2
let share_gain = sqrt(added * (added gt 0))
echo "enc_fc = $&enc_out"
echo "enc_buffer_fc = $&share_buffer"
echo "enc_allpass1_fc = $&share_allpass1"
echo "enc_allpass2_fc = $&share_allpass2"
echo "enc_allpass3_fc = $&share_allpass3"
echo "enc_gain_stage_fc = $&share_gain"
.endc
.end
