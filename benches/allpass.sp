Fusra all-pass delay bench

* Stand in for the bias
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Ibn vdda vbn 20u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibp vbp 0 20u
XBP vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsleep sleep 0 0
Vawake awake 0 {vdd}
Vvbl vbl 0 0.2
Vrange range 0 0

* Stand in for the front end, 1 ns and 3 ns poles
.param amplitude=0.4
Vpulse source 0 pulse(0.2 {0.2+amplitude} 20n 1n 1n 9n 1)
Rinput source input 1k
Cinput input 0 1p
Einput inputbuf 0 input 0 1
Rpre inputbuf prepole 1k
Cpre prepole 0 3p
Epre pre 0 prepole 0 1

* Cascade three sections
.include $ROOT/cells/fusra_allpass.spice
X1 pre ap1 vbn vbp sleep awake vdd 0 fusra_allpass
X2 ap1 ap2 vbn vbp sleep awake vdd 0 fusra_allpass
X3 ap2 dly vbn vbp sleep awake vdd 0 fusra_allpass

* Load with the gain stage
.include $ROOT/cells/fusra_gain.spice
XGAIN dly vbl range out vbn vbp sleep awake vdd 0 fusra_gain
Cload out 0 2p

.control
set num_threads=1
save v(pre) v(dly)

* Run a 0.4 V pulse
echo "allpass: 0.4 V pulse through three sections"
tran 20p 80n
meas tran baseline find v(dly) at=19n
meas tran input_level find v(pre) at=19n
let dc_error = (baseline - input_level)*1e3
echo "dc_error_mv = $&dc_error"

* Measure delay, preshoot and first movement
* Times run from the middle of the source's leading edge (20.5 ns). The first movement is
* whichever comes first of a rise or a fall of 1% of the peak.
let rise = v(dly) - baseline
meas tran peak max rise
meas tran trough min rise from=19n to=40n
meas tran t50 when rise=peak/2 rise=1
let one_pct = peak/100
meas tran t1up when rise=one_pct cross=1
meas tran t1down when rise=-one_pct cross=1
let t_input = 20.5n
let delay = (t50 - t_input)*1e9
let preshoot = -trough/peak*100
let first = (min(t1up, t1down) - t_input)*1e9
echo "delay_ns = $&delay"
echo "preshoot_pct = $&preshoot"
echo "first_1pct_ns = $&first"
echo "peak_v = $&peak"

* Compare small and large pulses
echo "allpass: 0.06 V and 0.6 V pulses for linearity"
alterparam amplitude=0.06
reset
tran 20p 80n
meas tran base_small find v(dly) at=19n
meas tran top_small max v(dly) from=19n to=80n
let gain_small = (top_small - base_small)/0.06
set gain_small = "$&gain_small"
alterparam amplitude=0.6
reset
tran 20p 80n
meas tran base_large find v(dly) at=19n
meas tran top_large max v(dly) from=19n to=80n
let gain_large = (top_large - base_large)/0.6
let linearity = (gain_large/$gain_small - 1)*100
echo "peak_linearity_pct = $&linearity"
.endc
.end
