Fusra buffer pulse testbench

.include $ROOT/benches/buffer_harness.spice

* Detector with pulses of 0.1, 0.3, 1, 10 and 100 pC, 80 ns apart from 40 ns
* The static figures, the mirror error among them, stand in benches/buffer_static.sp.
* The largest pulse comes last, so no pulse follows it. The quiet run sets scale to zero and
* repeats the same analysis, and each pulse is read as the difference of the two runs, which
* cancels the solver's own wander of a few hundred microvolts at a 0.2 V node.
.param scale=1
Isig det 0 dc 0 pwl(0 0 40n 0 41n {10u*scale} 50n {10u*scale} 51n 0
+ 120n 0 121n {30u*scale} 130n {30u*scale} 131n 0
+ 200n 0 201n {100u*scale} 210n {100u*scale} 211n 0
+ 280n 0 281n {1m*scale} 290n {1m*scale} 291n 0
+ 360n 0 361n {10m*scale} 370n {10m*scale} 371n 0)

* Threshold reference for the saturation margins
* A unit of the mirror's device type at the diode's density, with no body bias. Its threshold
* stands in for every PMOS of the mirror, which errs on the safe side for the cascodes, whose
* body bias raises their own threshold.
Xreplica replica replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Ireplica replica 0 15u

.control
set num_threads=1
save v(in) v(pre) v(xdut.mirror) v(xdut.gate) v(xdut.busy_load) v(xdut.sense_load)
+ v(xdut.top_delay) v(xdut.top_sense) v(xdut.top_busy) v(xdut.delay_cascode) v(xdut.side_cascode)

* Threshold of the replica at rest
echo "buffer: operating point"
op
let value = abs(@m.xreplica.msky130_fd_pr__pfet_01v8_lvt[vth])
set threshold = "$&value"
echo "threshold_v = $threshold"

* Pulses, and the same run without them
echo "buffer: pulses of 0.1, 0.3, 1, 10 and 100 pC"
tran 0.05n 440n 0 0.2n
linearize v(pre) v(xdut.busy_load) v(xdut.mirror) v(xdut.top_delay) v(xdut.top_sense)
+ v(xdut.top_busy) v(xdut.delay_cascode) v(xdut.side_cascode) v(xdut.sense_load) v(in) v(xdut.gate)
set pulsed = $curplot
echo "buffer: the same run without pulses"
alterparam scale = 0
reset
tran 0.05n 440n 0 0.2n
linearize v(pre) v(xdut.busy_load)
set quiet = $curplot
setplot $pulsed
let pulse_pre = v(pre) - {$quiet}.v(pre)
let pulse_busy = v(xdut.busy_load) - {$quiet}.v(xdut.busy_load)

* Charge gain at pre of each pulse
meas tran top_0p1pc max pulse_pre from=40n to=110n
meas tran top_1pc max pulse_pre from=200n to=270n
meas tran top_10pc max pulse_pre from=280n to=350n
meas tran top_100pc max pulse_pre from=360n to=440n
let gain_0p1pc = top_0p1pc*1e3/0.1
let gain_1pc = top_1pc*1e3
let gain_10pc = top_10pc*1e3/10
let gain_100pc = top_100pc*1e3/100
echo "gain_0p1pc = $&gain_0p1pc"
echo "gain_1pc = $&gain_1pc"
echo "gain_10pc = $&gain_10pc"
echo "gain_100pc = $&gain_100pc"

* Spread of the charge gain from 1 pC to 100 pC, largest over smallest
let gains = vector(3)
let gains[0] = gain_1pc
let gains[1] = gain_10pc
let gains[2] = gain_100pc
let charge_gain_spread_pct = (vecmax(gains)/vecmin(gains)-1)*100
let gain_1pc_from_10pc_pct = (gain_1pc/gain_10pc-1)*100
let gain_0p1pc_from_10pc_pct = (gain_0p1pc/gain_10pc-1)*100
echo "charge_gain_spread_pct = $&charge_gain_spread_pct"
echo "gain_1pc_from_10pc_pct = $&gain_1pc_from_10pc_pct"
echo "gain_0p1pc_from_10pc_pct = $&gain_0p1pc_from_10pc_pct"

* Check that each pulse returns to rest before the next
meas tran tail_mv max pulse_pre from=350n to=359n
let settle_mv = abs(tail_mv)*1e3
echo "settle_mv = $&settle_mv"

* Busy output's excursion at 0.3 pC
meas tran busy_top max pulse_busy from=120n to=190n
let busy_excursion_0p3pc_mv = busy_top*1e3
echo "busy_excursion_0p3pc_mv = $&busy_excursion_0p3pc_mv"

* Least saturation margin of each mirror output over the 100 pC pulse
* A mirror device is saturated while its drain lies under its gate by less than its threshold,
* and a cascode while its output lies less than a threshold over its gate.
let threshold = $threshold
let margin = v(xdut.mirror) + threshold - v(xdut.top_delay)
meas tran delay_mirror_margin min margin from=355n to=440n
let margin = v(xdut.delay_cascode) + threshold - v(pre)
meas tran delay_cascode_margin min margin from=355n to=440n
let margin = v(xdut.mirror) + threshold - v(xdut.top_sense)
meas tran sense_mirror_margin min margin from=355n to=440n
let margin = v(xdut.side_cascode) + threshold - v(xdut.sense_load)
meas tran sense_cascode_margin min margin from=355n to=440n
let margin = v(xdut.mirror) + threshold - v(xdut.top_busy)
meas tran busy_mirror_margin min margin from=355n to=440n
let margin = v(xdut.side_cascode) + threshold - v(xdut.busy_load)
meas tran busy_cascode_margin min margin from=355n to=440n
let margins = vector(2)
let margins[0] = delay_mirror_margin
let margins[1] = delay_cascode_margin
let delay_margin_mv = vecmin(margins)*1e3
let margins[0] = sense_mirror_margin
let margins[1] = sense_cascode_margin
let sense_margin_mv = vecmin(margins)*1e3
let margins[0] = busy_mirror_margin
let margins[1] = busy_cascode_margin
let busy_margin_mv = vecmin(margins)*1e3
echo "delay_margin_mv = $&delay_margin_mv"
echo "sense_margin_mv = $&sense_margin_mv"
echo "busy_margin_mv = $&busy_margin_mv"
let side_mirror_margins = vector(2)
let side_mirror_margins[0] = sense_mirror_margin
let side_mirror_margins[1] = busy_mirror_margin
let side_mirror_margin_mv = vecmin(side_mirror_margins)*1e3
echo "side_mirror_margin_mv = $&side_mirror_margin_mv"

* Buffer nodes at 100 pC
meas tran in_100pc min v(in) from=360n to=380n
meas tran mirror_100pc min v(xdut.mirror) from=360n to=380n
meas tran gate_100pc max v(xdut.gate) from=360n to=380n
meas tran pre_top max v(pre) from=360n to=440n
let in_100pc_v = in_100pc
let mirror_100pc_v = mirror_100pc
let gate_100pc_v = gate_100pc
let pre_max_v = pre_top
echo "in_100pc_v = $&in_100pc_v"
echo "mirror_100pc_v = $&mirror_100pc_v"
echo "gate_100pc_v = $&gate_100pc_v"
echo "pre_max_v = $&pre_max_v"
.endc
.end
