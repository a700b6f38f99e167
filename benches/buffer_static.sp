Fusra buffer static testbench

.include $ROOT/benches/buffer_harness.spice

* Detector, driven by static currents into its pin
* This bench holds the static figures apart from the pulses' bench, so the planted layout
* fault on the mirror error reruns only operating points.
Isig det 0 dc 0

.control
set num_threads=1
save v(in) v(pre) v(vbl) v(delay1) v(xdut.mirror) v(xdut.gate) v(xdut.busy_load) v(xdut.sense_load)
+ i(Vvbl) i(Vprobe) i(Vbuf) i(Vhold)

* Operating point
echo "buffer_static: operating point"
op
let in_v = v(in)
let gate_v = v(xdut.gate)
let mirror_v = v(xdut.mirror)
let pre_offset_mv = (v(pre)-v(vbl))*1e3
let idd_ma = -i(Vbuf)*1e3
let busy_rest_v = v(xdut.busy_load)
let sense_rest_v = v(xdut.sense_load)
let value = i(Vvbl)
set out_0 = "$&value"
echo "in_v = $&in_v"
echo "gate_v = $&gate_v"
echo "mirror_v = $&mirror_v"
echo "pre_offset_mv = $&pre_offset_mv"
echo "idd_ma = $&idd_ma"
echo "busy_rest_v = $&busy_rest_v"
echo "sense_rest_v = $&sense_rest_v"

* Input impedance at 1 MHz
echo "buffer_static: input impedance"
ac lin 1 1meg 1meg
let zin_ohm = mag(v(in)/i(Vprobe))
echo "zin_ohm = $&zin_ohm"

* Static error of the pre load from the current into vbl
* The pre sink's output conductance takes part of each step from the load, so this reads
* below the mirror's own ratio.
* Each point is its own operating point, which takes a fifth of the CPU of a sweep in 1 mA
* steps: every sweep point falls back to gmin stepping. A figure outlives its analysis only
* as a variable, so each is kept with set, and the point at 0 is the first operating point.
echo "buffer_static: static points to 10 mA"
alter Isig dc = 1m
op
let value = i(Vvbl)
set out_1m = "$&value"
alter Isig dc = 5m
op
let value = i(Vvbl)
set out_5m = "$&value"
alter Isig dc = 10m
op
let value = i(Vvbl)
set out_10m = "$&value"
let value = v(in)
set in_10m = "$&value"
let value = v(xdut.mirror)
set mirror_10m = "$&value"
let value = v(xdut.gate)
set gate_10m = "$&value"
let value = v(pre)
set pre_10m = "$&value"
let value = v(delay1)
set delay1_10m = "$&value"
alter Isig dc = 0
let out_0 = $out_0
let out_1m = $out_1m
let out_5m = $out_5m
let out_10m = $out_10m
let load_error_1ma_pct = (20*(out_1m-out_0)/1m-1)*100
let load_error_5ma_pct = (20*(out_5m-out_0)/5m-1)*100
let load_error_10ma_pct = (20*(out_10m-out_0)/10m-1)*100
let in_10ma_v = $in_10m
let mirror_10ma_v = $mirror_10m
let gate_10ma_v = $gate_10m
let pre_10ma_v = $pre_10m
* Check that the all-pass section follows pre, so no current of it reaches vbl
let allpass_10ma_mv = ($delay1_10m - $pre_10m)*1e3
echo "load_error_1ma_pct = $&load_error_1ma_pct"
echo "load_error_5ma_pct = $&load_error_5ma_pct"
echo "load_error_10ma_pct = $&load_error_10ma_pct"
set load_error = "$&load_error_10ma_pct"
echo "in_10ma_v = $&in_10ma_v"
echo "mirror_10ma_v = $&mirror_10ma_v"
echo "gate_10ma_v = $&gate_10ma_v"
echo "pre_10ma_v = $&pre_10ma_v"
echo "allpass_10ma_mv = $&allpass_10ma_mv"

* Static mirror error with pre held where 10 mA puts it
* Both points see the same pre, so the load and the sink take the same current in each, and
* the step in the hold's current is the delay output's own step. The load error less this is
* the share of the pre sink.
echo "buffer_static: mirror ratio with pre held at $pre_10m V"
alter Vhold dc = $pre_10m
alter Rhold = 1m
op
let value = i(Vhold)
set held_0 = "$&value"
alter Isig dc = 10m
op
let value = i(Vhold)
set held_10m = "$&value"
let held_0 = $held_0
let held_10m = $held_10m
let mirror_error_10ma_pct = (20*(held_10m-held_0)/10m-1)*100
let sink_share_10ma_pct = $load_error - mirror_error_10ma_pct
echo "mirror_error_10ma_pct = $&mirror_error_10ma_pct"
echo "sink_share_10ma_pct = $&sink_share_10ma_pct"
.endc
.end
