Fusra comparator device voltage testbench

.include $ROOT/benches/front_harness.spice

* Integrate with Gear's method
* The trapezoidal rule rang on busy's falling edge at ff_hot, 0.1 V each side of the rail and
* one sign a step, which read as 2.06 V across the busy comparator's output inverter.
.options method=gear

.control
set num_threads=1

* Save every node of both comparators
* benches/rating.tcl refuses a device whose nodes are not all saved here.
set inner = ( first_n first_p tail1 steer second_n second_p tail2 mirror_p mirror_n tail3 third_supply return decide decision_bar decision hold_bar ramp_drive ramp open open_bar latch sink accept keep latch_bar out_bar )
set columns = ( vdd sense vth hit busy sense_busy vbusy vbn sleep awake )
foreach node $inner
  set columns = ( $columns xrange.$node xbusy.$node )
end
save $columns

* Run a 100 pC pulse and 450 ns of idle time after it
* A node that nothing holds keeps a kick for hundreds of ns at the cold corner, so the run
* reaches well past the busy comparator's release.
alter @Isig[pwl] = [ 0 0 5n 0 6n 10m 15n 10m 16n 0 500n 0 ]
tran 50p 500n 0 200p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rating.txt $columns
.endc
.end
