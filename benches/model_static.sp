* Fusra model bench, static curves of the buffer and the gain stage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/benches/sipm.spice

* Supply, bias and reference stand-ins
* The whole channel takes tens of seconds for each operating point, so each block is swept
* on its own, with vbl at the level that the channel's own operating point gave.
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbp sleep awake vdd 0 fusra_bias
Vvbl vbl 0 $VBL_V
Vrest rest 0 1.1

* Buffer, from the detector to pre
Isig det 0 dc 0
Xsipm pad det 0 sipm
Vpin pad in 0
Xbuffer in in pre sense sense_busy vbl rest vbp sleep awake vdd 0 fusra_cgbuf

* Gain stage in each range, from a level at dly
Vhigh dly_high 0 $VBL_V
Rhigh range_high 0 50
Xhigh dly_high vbl range_high out_high vbn vbp sleep awake vdd 0 fusra_gain
Chigh out_high 0 2p
Vlow dly_low 0 $VBL_V
Vselect select_source 0 {vdd}
Rselect select_source range_low 50
Xlow dly_low vbl range_low out_low vbn vbp sleep awake vdd 0 fusra_gain
Clow out_low 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Sweep the buffer to the low range's full-scale current
echo "model_static: buffer"
dc Isig 0 10.5m 0.5m
let swept = i(Vpin)[0] - i(Vpin)
let rise = v(pre) - v(pre)[0]
wrdata buffer_sweep.txt swept rise

* Sweep each range to beyond its full scale
echo "model_static: high range"
dc Vhigh $VBL_V $HIGH_TOP_V 4m
let swept = v(dly_high) - v(dly_high)[0]
let rise = v(out_high) - v(out_high)[0]
wrdata high_sweep.txt swept rise
echo "model_static: low range"
dc Vlow $VBL_V $LOW_TOP_V 40m
let swept = v(dly_low) - v(dly_low)[0]
let rise = v(out_low) - v(out_low)[0]
wrdata low_sweep.txt swept rise
echo "model_static: done"
.endc
.end
