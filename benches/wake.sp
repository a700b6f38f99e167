* Fusra wake-up bench
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/cells/fusra_ctrl.spice
.include $ROOT/cells/fusra_channel.spice
.include $ROOT/benches/sipm.spice

* Solve with KLU
* It runs these transients about a quarter faster with the same figures. Never in a .noise
* deck, where it gives wrong results.
.options klu

* Supply and SiPM
* One 10 pC pulse at 2.6 us, once the output has settled, gives the full scale that the
* settling band is 1% of. A wake-up of up to 2.2 us is still measured, and a longer one stops
* the measurement, so the 2 us row fails either way.
Vdd vdd 0 {vdd}
Isignal det 0 pwl(0 0 2.6u 0 2.601u 1m 2.61u 1m 2.611u 0)
xsipm in det 0 sipm

* Release power-down at 100 ns
Vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Rpd pd_source pd 50
Vclk clk_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 12.3n 25n)
Rclk clk_source clk 50

* Hold the high range for the full-scale pulse
* The channel wakes in automatic mode, so a false decision during wake-up still counts.
Vforce0 force0_source 0 pwl(0 0 2.3u 0 2.3002u {vdd})
Rforce0 force0_source force0 50
Rforce1 force1 0 50

* Channel into the ADC's sampling load
xchannel in out range pd clk force0 force1 vdd 0 fusra_channel
Cadc out 0 2p

.control
set num_threads=1
save v(out) v(range) v(xchannel.xanalog.vbl)
* Step at most 0.5 ns
* At 0.2 ns the wake-up time at ss_cold agreed within 0.04% and the full scale within 0.06%.
tran 0.5n 2.8u
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.txt v(out) v(range) v(xchannel.xanalog.vbl)
.endc
.end
