Fusra buffer large-signal testbench

.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/benches/sipm.spice

* Solve with KLU
* It runs these transients about a quarter faster with the same figures. Never in a .noise
* deck, where it gives wrong results.
.options klu

* Supplies, the buffer apart from its bias
Vdd vdd 0 {vdd}
Vbuf vddbuf 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbp sleep awake vdd 0 fusra_bias

* Reference stand-ins
Vvbl vbl 0 0.2
Vrest rest 0 1.1

* Detector with pulses of 1, 10 and 100 pC, 80 ns apart from 40 ns
* The largest pulse comes last, so no pulse follows it, and settle_mv checks that each
* baseline has settled.
Xsipm pad det 0 sipm
Isig det 0 dc 0 pwl(0 0 40n 0 41n 100u 50n 100u 51n 0 120n 0 121n 1m 130n 1m 131n 0
+ 200n 0 201n 10m 210n 10m 211n 0)
Iz 0 pad dc 0 ac 1
Vprobe pad in 0
Xdut in in pre sense sense_busy vbl rest vbp sleep awake vddbuf 0 fusra_cgbuf

* Load of pre: the first all-pass section and the channel's wire
Xdelay1 pre delay1 vbn vbp sleep awake vdd 0 fusra_allpass
Cdelay1 delay1 0 20f
Cpre pre 0 30f

* Output hold for the mirror's own ratio
* Rhold is open except in the held points, where it ties pre to Vhold.
Rhold pre hold 1g
Vhold hold 0 dc 0

* Comparator input loads
Csense sense 0 80f
Cbusy sense_busy 0 80f

.control
set num_threads=1
save v(in) v(pre) v(vbl) v(delay1) v(xdut.mirror) v(xdut.gate) i(Vvbl) i(Vprobe) i(Vbuf) i(Vhold)

* Operating point
echo "buffer: operating point"
op
let in_v = v(in)
let gate_v = v(xdut.gate)
let mirror_v = v(xdut.mirror)
let pre_offset_mv = (v(pre)-v(vbl))*1e3
let idd_ma = -i(Vbuf)*1e3
let value = i(Vvbl)
set out_0 = "$&value"
echo "in_v = $&in_v"
echo "gate_v = $&gate_v"
echo "mirror_v = $&mirror_v"
echo "pre_offset_mv = $&pre_offset_mv"
echo "idd_ma = $&idd_ma"

* Input impedance at 1 MHz
echo "buffer: input impedance"
ac lin 1 1meg 1meg
let zin_ohm = mag(v(in)/i(Vprobe))
echo "zin_ohm = $&zin_ohm"

* Static error of the pre load from the current into vbl
* The pre sink's output conductance takes part of each step from the load, so this reads
* below the mirror's own ratio.
* Each point is its own operating point, which takes a fifth of the CPU of a sweep in 1 mA
* steps: every sweep point falls back to gmin stepping. A figure outlives its analysis only
* as a variable, so each is kept with set, and the point at 0 is the first operating point.
echo "buffer: static points to 10 mA"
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
echo "in_10ma_v = $&in_10ma_v"
echo "mirror_10ma_v = $&mirror_10ma_v"
echo "gate_10ma_v = $&gate_10ma_v"
echo "pre_10ma_v = $&pre_10ma_v"
echo "allpass_10ma_mv = $&allpass_10ma_mv"

* Static mirror error with pre held where 10 mA puts it
* Both points see the same pre, so the load and the sink take the same current in each, and
* the step in the hold's current is the delay output's own step.
echo "buffer: mirror ratio with pre held at $pre_10m V"
alter Vhold dc = $pre_10m
alter Rhold = 1m
op
let value = i(Vhold)
set held_0 = "$&value"
alter Isig dc = 10m
op
let value = i(Vhold)
set held_10m = "$&value"
alter Isig dc = 0
alter Rhold = 1g
let held_0 = $held_0
let held_10m = $held_10m
let mirror_error_10ma_pct = (20*(held_10m-held_0)/10m-1)*100
echo "mirror_error_10ma_pct = $&mirror_error_10ma_pct"

* Pulses
* Each baseline is the average of pre over 15 ns ending 5 ns ahead of its pulse.
echo "buffer: pulses of 1, 10 and 100 pC"
tran 0.05n 240n 0 0.2n
meas tran base_1pc avg v(pre) from=20n to=35n
meas tran top_1pc max v(pre) from=40n to=80n
meas tran base_10pc avg v(pre) from=100n to=115n
meas tran top_10pc max v(pre) from=120n to=160n
meas tran base_100pc avg v(pre) from=180n to=195n
meas tran top_100pc max v(pre) from=200n to=240n
let gain_1pc = (top_1pc-base_1pc)*1e3/1
let gain_10pc = (top_10pc-base_10pc)*1e3/10
let gain_100pc = (top_100pc-base_100pc)*1e3/100
echo "gain_1pc = $&gain_1pc"
echo "gain_10pc = $&gain_10pc"
echo "gain_100pc = $&gain_100pc"

* Spread of the charge gain, largest over smallest
let gains = vector(3)
let gains[0] = gain_1pc
let gains[1] = gain_10pc
let gains[2] = gain_100pc
let charge_gain_spread_pct = (vecmax(gains)/vecmin(gains)-1)*100
echo "charge_gain_spread_pct = $&charge_gain_spread_pct"

* Check that each pulse starts from rest
* The baselines ahead of the later pulses lie within this of the first.
let steps = vector(2)
let steps[0] = abs(base_10pc-base_1pc)
let steps[1] = abs(base_100pc-base_1pc)
let settle_mv = vecmax(steps)*1e3
echo "settle_mv = $&settle_mv"

* Buffer nodes at 100 pC
meas tran in_100pc min v(in) from=200n to=220n
meas tran mirror_100pc min v(xdut.mirror) from=200n to=220n
meas tran gate_100pc max v(xdut.gate) from=200n to=220n
let in_100pc_v = in_100pc
let mirror_100pc_v = mirror_100pc
let gate_100pc_v = gate_100pc
let pre_max_v = top_100pc
echo "in_100pc_v = $&in_100pc_v"
echo "mirror_100pc_v = $&mirror_100pc_v"
echo "gate_100pc_v = $&gate_100pc_v"
echo "pre_max_v = $&pre_max_v"
.endc
.end
