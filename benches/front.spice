* Fusra front-end switch search
* The including deck gives the title line. The search below finds the least charge whose hit
* the window accepts, in $low and $high.

.include $ROOT/benches/front_harness.spice

.control
set num_threads=1
save vdd hit busy late sense sense_busy vth vbusy rest vbl

* Static threshold above rest
op
let threshold_mv = (v(vth)-v(rest))*1e3
let busy_threshold_mv = (v(vbusy)-v(rest))*1e3
echo "threshold_mv = $&threshold_mv"
echo "busy_threshold_mv = $&busy_threshold_mv"
let half_supply = v(vdd)/2
set half = $&half_supply

* Bisect the charge between 5 pC and 17 pC in a fixed number of steps
* The bracket holds the specification's corner limits with room to spare, and nine steps
* resolve 0.023 pC. A switch point outside it reads as the bracket's end, which fails its row.
* Each run stops at 27 ns, about 15 ns after late rises at tt and 12 ns after at ss_cold. A hit
* after late is refused anyway, so a run that sees late rise decides as a longer one would; a
* run that does not leaves the switch point unprinted. A step of at most 100 ps gave the same
* switch point as 50 ps at the three corners in a quarter less time.
set low = 5e-12
set high = 17e-12
set window_open = 0
repeat 9
  let charge = ($low+$high)/2
  let top = charge/10n
  set charge = $&charge
  set top = $&top
  alter @Isig[pwl] = [ 0 0 5n 0 6n $top 15n $top 16n 0 200n 0 ]
  tran 20p 27n 0 100p

  * Check that the window closed within the run
  if vecmax(v(late)) < 0.9
    set window_open = 1
    echo "switch: late did not rise within the run at $charge C"
  end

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
if $window_open = 0
  let switch_pc = $high*1e12
  echo "switch_pc = $&switch_pc"
else
  echo "switch: no switch point, since the window stayed open in a run"
end
.endc
