* Fusra model bench, static curve of the buffer
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/sipm.spice

* Supply, bias and reference stand-ins
* The whole channel takes tens of seconds for each operating point, so the buffer is swept on
* its own, with vbl at the level that the channel's own operating point gave.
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* Sweep the buffer to beyond the low range's full-scale current
echo "model_buffer: sweep"
dc Isig 0 10.5m 0.5m
let swept = i(Vpin)[0] - i(Vpin)
let rise = v(pre) - v(pre)[0]
wrdata buffer_sweep.txt swept rise
echo "model_buffer: done"
.endc
.end
