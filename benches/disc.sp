Fusra comparator testbench

* Supplies, the comparator apart from its bias
Vdd vdd 0 {vdd}
Vdisc vdddisc 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbp sleep awake vdd 0 fusra_bias

* Threshold and input sources, both as sources with 50 ohm
.param vthreshold=1.1
Vth thsource 0 {vthreshold}
Rth thsource inn 50
Vin insource 0 {vthreshold}
Rin insource inp 50

* Tie hold low, so the cell is a plain hysteretic comparator
Xdisc inp inn out 0 vbn sleep awake vdddisc 0 fusra_disc
Cload out 0 20f

.control
set num_threads=1
save inp out i(Vdisc)
set vth = 1.1

* Ramp up and down for the static trip points
echo "disc: static ramp"
alter @Vin[pwl] = [ 0 1.05 0.2u 1.05 2.2u 1.15 4.2u 1.05 ]
tran 1n 4.2u
meas tran trip_up find v(inp) when v(out)=0.9 rise=1
meas tran trip_down find v(inp) when v(out)=0.9 fall=1
meas tran supply avg i(Vdisc) from=0.1u to=0.2u
let offset_mv = (trip_up-$vth)*1e3
let hysteresis_mv = (trip_up-trip_down)*1e3
let idd_ma = -supply*1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "idd_ma = $&idd_ma"
let low = trip_up-0.02
let high = trip_up+0.01
set trip = $&trip_up
set low = $&low
set high = $&high

* Step to 10 mV above the trip point
echo "disc: delay at 10 mV overdrive"
alter @Vin[pwl] = [ 0 $low 20n $low 20.1n $high 100n $high ]
tran 10p 60n 0 50p
meas tran delay_at trig v(inp) val=$trip rise=1 targ v(out) val=0.9 rise=1
let delay_ns = delay_at*1e9
echo "delay_ns = $&delay_ns"

* Least overdrive area that trips, for 10 mV and 30 mV pulses
* Each pulse starts 20 mV below the trip point; the width is bisected.
set area_worst = 0
foreach od 0.01 0.03
  let high = $trip+$od
  set high = $&high
  set short = 0.05e-9
  set long = 5e-9
  repeat 9
    let width = ($short+$long)/2
    let fall_at = 20.1e-9+width
    let end_at = fall_at+0.1e-9
    set width = $&width
    set fall_at = $&fall_at
    set end_at = $&end_at
    alter @Vin[pwl] = [ 0 $low 20n $low 20.1n $high $fall_at $high $end_at $low 100n $low ]
    tran 10p 60n 0 50p
    if vecmax(v(out)) > 0.9
      set long = $width
    else
      set short = $width
    end
  end
  let area = $od*1e3*$long*1e9
  echo "disc: overdrive $od V needs $&area mV ns"
  if area > $area_worst
    set area_worst = $&area
  end
end
let area_mvns = $area_worst
echo "area_mvns = $&area_mvns"
.endc
.end
