Fusra hit and busy testbench

* Search the switch point first
.include $ROOT/benches/front.spice

.control
set num_threads=1

* Sweep 11 charges 5 fC apart across the last bracket
* Every pulse of hit above a tenth of the supply counts, so a runt shows as a low peak. Widths
* are taken at half the supply, as the logic's input bridge sees them, and the accepted width
* ends where late rises, because the range flop sets only while late is low. Results are kept
* in variables, because each tran opens a new plot.
set peak_min = 99
set width_min = 99
set accepted_min = 99
set pulses = 0
set refused = 0
let first = ($low+$high)/2-25e-15
set first = $&first
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let charge = $first+$step*5e-15
  let top = charge/10n
  set charge = $&charge
  set top = $&top
  alter @Isig[pwl] = [ 0 0 5n 0 6n $top 15n $top 16n 0 200n 0 ]
  tran 20p 60n 0 50p
  let peak = vecmax(v(hit))
  let width = 0
  let accepted_width = 0
  if peak > $half
    let hit_rise = -1
    let hit_fall = -1
    let late_rise = -1
    meas tran hit_rise when v(hit)=$half rise=1
    meas tran hit_fall when v(hit)=$half fall=1
    if hit_fall < hit_rise
      let hit_fall = 60e-9
    end
    let width = hit_fall-hit_rise
    let accepted_width = width
    if vecmax(v(late)) > $half
      meas tran late_rise when v(late)=$half rise=1
      if late_rise < hit_rise
        let refused_now = $refused+1
        set refused = $&refused_now
        let accepted_width = 99
      else
        if late_rise < hit_fall
          let accepted_width = late_rise-hit_rise
        end
      end
    end
  end
  if peak > $half/5
    let pulses_now = $pulses+1
    set pulses = $&pulses_now
    if peak < $peak_min
      set peak_min = $&peak
    end
    if width < $width_min
      set width_min = $&width
    end
    if accepted_width < $accepted_min
      set accepted_min = $&accepted_width
    end
  end
  let charge_pc = $charge*1e12
  let width_ns = width*1e9
  let accepted_ns = accepted_width*1e9
  echo "switch: sweep $&charge_pc pC, hit peak $&peak V, width $&width_ns ns, accepted $&accepted_ns ns"
end
let hit_peak_min_v = $peak_min
let hit_width_min_ns = $width_min*1e9
let hit_accepted_width_min_ns = $accepted_min*1e9
if $pulses < 0.5
  let hit_peak_min_v = 0
  let hit_width_min_ns = 0
  let hit_accepted_width_min_ns = 0
end
let hit_refused_late = $refused
echo "hit_peak_min_v = $&hit_peak_min_v"
echo "hit_width_min_ns = $&hit_width_min_ns"
echo "hit_accepted_width_min_ns = $&hit_accepted_width_min_ns"
echo "hit_refused_late = $&hit_refused_late"

* Trip time at the least charge that trips
let top = $high/10n
set top = $&top
alter @Isig[pwl] = [ 0 0 5n 0 6n $top 15n $top 16n 0 200n 0 ]
tran 20p 45n 0 50p
let trip_ns = 99
if vecmax(v(hit)) > 0.9
  meas tran trip_at when v(hit)=0.9 rise=1
  let trip_ns = trip_at*1e9-5.5
end
echo "trip_ns = $&trip_ns"

* Window from busy to late at the same charge
let window_ns = 99
let busy_switch_ns = 99
if vecmax(v(late)) > 0.9
  meas tran busy_edge when v(busy)=0.9 rise=1
  meas tran late_edge when v(late)=0.9 rise=1
  let window_ns = (late_edge-busy_edge)*1e9
  let busy_switch_ns = busy_edge*1e9-5.5
end
echo "busy_switch_ns = $&busy_switch_ns"
echo "window_ns = $&window_ns"

* Busy for 0.3 pC and 10 pC, and its release 30 ns after the pulse
set released = 1
foreach charge 0.3e-12 10e-12
  let top = $charge/10n
  set top = $&top
  alter @Isig[pwl] = [ 0 0 5n 0 6n $top 15n $top 16n 0 200n 0 ]
  tran 20p 55n 0 50p
  let rise_ns = 99
  if vecmax(v(busy)) > 0.9
    meas tran busy_at when v(busy)=0.9 rise=1
    let rise_ns = busy_at*1e9-5.5
  end
  let charge_pc = $charge*1e12
  echo "switch: busy at $&charge_pc pC rises after $&rise_ns ns"
  meas tran busy_late max v(busy) from=46n to=55n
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
