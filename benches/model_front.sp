* Fusra model bench, range and busy thresholds of the front end
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/benches/sipm.spice

* Supply and power-down
Vdd vdd 0 {vdd}
Vpd pd 0 0

* Front end, as in the channel
Xbias pd vbn vbp sleep awake vdd 0 fusra_bias
Xref vbl vth vbusy rest vbn vbp sleep awake vdd 0 fusra_ref
Xsipm in det 0 sipm
Xbuffer in in pre sense sense_busy vbl rest vbp sleep awake vdd 0 fusra_cgbuf
Xrange sense vth hit busy vbn sleep awake vdd 0 fusra_disc
Xbusy sense_busy vbusy busy 0 vbn sleep awake vdd 0 fusra_disc
Xwindow busy late vdd 0 fusra_window

* Logic input loads
Chit hit 0 10f
Cbusy busy 0 10f
Clate late 0 10f

* Detector pulse, set by the control section; the leading edge is centred at 5.5 ns
* The operating point holds the front end at rest, so the pulse needs no settling time ahead of it.
Isig det 0 pwl(0 0 5n 0 6n 1m 15n 1m 16n 0 200n 0)

.control
set num_threads=1
save hit busy late

* Bisect the range switch point between 4 pC and 20 pC
* A pulse sets the range only if hit rises before late refuses it. Each run of the front end
* takes several seconds, so the bisection stops at 0.125 pC.
set low = 4e-12
set high = 20e-12
set window_ns = 0
repeat 7
  let charge = ($low+$high)/2
  let top = charge/10n
  set charge = $&charge
  set top = $&top
  alter @Isig[pwl] = [ 0 0 5n 0 6n $top 15n $top 16n 0 200n 0 ]
  tran 20p 30n 0 100p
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
  * Time the window from busy to late in the first run, at 12 pC
  if $window_ns = 0
    meas tran busy_edge when v(busy)=0.9 rise=1
    meas tran late_edge when v(late)=0.9 rise=1
    let window = (late_edge-busy_edge)*1e9
    set window_ns = $&window
  end
  if accepted > 0.5
    set high = $charge
  else
    set low = $charge
  end
  let charge_pc = $charge*1e12
  echo "model_front: range at $&charge_pc pC, accepted $&accepted"
end
let switch_pc = $high*1e12
echo "switch_pc = $&switch_pc"
echo "window_ns = $window_ns"

* Bisect the busy threshold between 0.05 pC and 0.8 pC
set low = 0.05e-12
set high = 0.8e-12
repeat 5
  let charge = ($low+$high)/2
  let top = charge/10n
  set charge = $&charge
  set top = $&top
  alter @Isig[pwl] = [ 0 0 5n 0 6n $top 15n $top 16n 0 200n 0 ]
  tran 20p 30n 0 100p
  if vecmax(v(busy)) > 0.9
    set high = $charge
  else
    set low = $charge
  end
  let charge_pc = $charge*1e12
  let busy_peak = vecmax(v(busy))
  echo "model_front: busy at $&charge_pc pC, peak $&busy_peak V"
end
let busy_pc = $high*1e12
echo "busy_pc = $&busy_pc"
echo "model_front: done"
.endc
.end
