Fusra range switch point testbench

.include $ROOT/benches/sipm.spice
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_window.spice

* Supply and power-down
Vdd vdd 0 {vdd}
Vpd pd 0 0

* Channel front end
Xbias pd vbn vbp sleep awake vdd 0 fusra_bias
Xref vbl vth vbusy rest vbn vbp sleep awake vdd 0 fusra_ref
Xsipm in det 0 sipm
Xbuffer in in pre sense sense_busy vbl rest vbp sleep awake vdd 0 fusra_cgbuf
Xrange sense vth hit vbn sleep awake vdd 0 fusra_disc
Xbusy sense_busy vbusy busy vbn sleep awake vdd 0 fusra_disc
Xwindow busy late vdd 0 fusra_window

* Logic input loads
Chit hit 0 10f
Cbusy busy 0 10f

* Detector pulse, set by the control section; the leading edge is centred at 20.5 ns
Isig det 0 pwl(0 0 20n 0 21n 1m 30n 1m 31n 0 200n 0)

.control
set num_threads=1
save hit busy late sense sense_busy vth vbusy rest vbl

* Static threshold above rest
op
let threshold_mv = (v(vth)-v(rest))*1e3
let busy_threshold_mv = (v(vbusy)-v(rest))*1e3
echo "threshold_mv = $&threshold_mv"
echo "busy_threshold_mv = $&busy_threshold_mv"

* Bisect the charge between 2 pC and 30 pC in a fixed number of steps
set low = 2e-12
set high = 30e-12
repeat 8
  let charge = ($low+$high)/2
  let top = charge/10n
  set charge = $&charge
  set top = $&top
  alter @Isig[pwl] = [ 0 0 20n 0 21n $top 30n $top 31n 0 200n 0 ]
  tran 20p 60n 0 50p

  * Count the pulse as setting the range only if hit rises before late refuses it
  let accepted = 0
  if vecmax(v(hit)) > 0.9
    let accepted = 1
    meas tran hit_at when v(hit)=0.9 rise=1
    if vecmax(v(late)) > 0.9
      meas tran late_at when v(late)=0.9 rise=1
      if late_at < hit_at
        let accepted = 0
      end
    end
  end
  if accepted > 0.5
    set high = $charge
  else
    set low = $charge
  end
  let charge_pc = $charge*1e12
  let hit_peak = vecmax(v(hit))
  echo "switch: $&charge_pc pC, hit peak $&hit_peak V, accepted $&accepted"
end
let switch_pc = $high*1e12
echo "switch_pc = $&switch_pc"

* Trip time at the least charge that trips
let top = $high/10n
set top = $&top
alter @Isig[pwl] = [ 0 0 20n 0 21n $top 30n $top 31n 0 200n 0 ]
tran 20p 60n 0 50p
let trip_ns = 99
if vecmax(v(hit)) > 0.9
  meas tran trip_at when v(hit)=0.9 rise=1
  let trip_ns = trip_at*1e9-20.5
end
echo "trip_ns = $&trip_ns"

* Window from busy to late at the same charge
let window_ns = 99
let busy_switch_ns = 99
if vecmax(v(late)) > 0.9
  meas tran busy_edge when v(busy)=0.9 rise=1
  meas tran late_edge when v(late)=0.9 rise=1
  let window_ns = (late_edge-busy_edge)*1e9
  let busy_switch_ns = busy_edge*1e9-20.5
end
echo "busy_switch_ns = $&busy_switch_ns"
echo "window_ns = $&window_ns"

* Busy for 0.3 pC and 10 pC, and its release 30 ns after the pulse
set released = 1
foreach charge 0.3e-12 10e-12
  let top = $charge/10n
  set top = $&top
  alter @Isig[pwl] = [ 0 0 20n 0 21n $top 30n $top 31n 0 200n 0 ]
  tran 20p 70n 0 50p
  let rise_ns = 99
  if vecmax(v(busy)) > 0.9
    meas tran busy_at when v(busy)=0.9 rise=1
    let rise_ns = busy_at*1e9-20.5
  end
  let charge_pc = $charge*1e12
  echo "switch: busy at $&charge_pc pC rises after $&rise_ns ns"
  meas tran busy_late max v(busy) from=61n to=70n
  if busy_late > 0.9
    set released = 0
  end
  if rise_ns > 98
    set released = 0
  end
  if $charge < 1e-12
    set busy_small = $&rise_ns
  else
    set busy_large = $&rise_ns
  end
end
let busy_released = $released
echo "busy_ns_small = $busy_small"
echo "busy_ns_large = $busy_large"
echo "busy_released = $&busy_released"
.endc
.end
