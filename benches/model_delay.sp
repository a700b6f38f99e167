* Fusra model bench, compression of the delay line and the gain stage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice

* Solve at a tight tolerance
* The 0.1 pC pulse gives about 0.5 mV at each section.
.options reltol=1e-5

* Shunt every node by 1 Tohm
* Without it the low-range run stopped at ff_hot on a singular matrix at a quiet instant, in
* one process environment and not in another, with the same deck and pulses. Each node draws
* under 2 pA.
.options rshunt=1e12

* Supply, bias and baseline
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbp sleep awake vdd 0 fusra_bias
Vvbl vbl 0 $VBL_V

* Drive pre with the buffer's own pulses from model_buffer
* The model bench copies each pulse of that run 250 ns apart, so that the slow tails of the
* sections and the gain stage have settled before the next one.
.param low_range=0
Apre %v([pre]) buffer_pre
.model buffer_pre filesource (file="buffer_pre.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* Delay line and gain stage, with the channel's wire loads
X1 pre delay1 vbn vbp sleep awake vdd 0 fusra_allpass
X2 delay1 delay2 vbn vbp sleep awake vdd 0 fusra_allpass
X3 delay2 dly vbn vbp sleep awake vdd 0 fusra_allpass
Cw2 delay1 0 20f
Cw3 delay2 0 20f
Cw4 dly 0 30f
Vrange range_source 0 {vdd*low_range}
Rrange range_source range 50
Xgain dly vbl range out vbn vbp sleep awake vdd 0 fusra_gain
Cload out 0 2p

.control
set num_threads=1
save pre delay1 delay2 dly out
set wr_singlescale
set wr_vecnames
option numdgt=7

* Run the high range up to its full scale, before the larger pulses clip it
echo "model_delay: high range"
alterparam low_range=0
reset
tran 50p $HIGH_STOP_NS 0 50p
wrdata delay_high.txt pre delay1 delay2 dly out

* Run the low range on every pulse
echo "model_delay: low range"
alterparam low_range=1
reset
tran 50p $LOW_STOP_NS 0 50p
wrdata delay_low.txt pre delay1 delay2 dly out
echo "model_delay: done"
.endc
.end
