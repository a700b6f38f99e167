* Fusra model bench, comparator hysteresis and delay
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Supplies
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbp sleep awake vdd 0 fusra_bias

* Threshold and input through 50 ohm
Vth thsource 0 1.1
Rth thsource inn 50
Vin insource 0 1.1
Rin insource inp 50

* Comparator with its hold tied low, into the logic's input load
Xdisc inp inn out 0 vbn sleep awake vdd 0 fusra_disc
Cload out 0 20f

.control
set num_threads=1
save inp out

* Ramp up and down for the static trip points
echo "model_disc: static ramp"
alter @Vin[pwl] = [ 0 1.05 0.2u 1.05 2.2u 1.15 4.2u 1.05 ]
tran 1n 4.2u
meas tran trip_up find v(inp) when v(out)=0.9 rise=1
meas tran trip_down find v(inp) when v(out)=0.9 fall=1
let hysteresis_mv = (trip_up-trip_down)*1e3
echo "hysteresis_mv = $&hysteresis_mv"
let below = trip_up-0.02
let above = trip_up+0.01
set trip = $&trip_up
set below = $&below
set above = $&above

* Step to 10 mV above the trip point
echo "model_disc: delay at 10 mV overdrive"
alter @Vin[pwl] = [ 0 $below 20n $below 20.1n $above 100n $above ]
tran 10p 60n 0 50p
meas tran delay_at trig v(inp) val=$trip rise=1 targ v(out) val=0.9 rise=1
let delay_ns = delay_at*1e9
echo "delay_ns = $&delay_ns"
echo "model_disc: done"
.endc
.end
