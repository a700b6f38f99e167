* Fusra front-end harness
* The including deck gives the title line and the analyses.

.include $ROOT/benches/sipm.spice
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_window.spice

* Solve with KLU
* It runs these transients about a quarter faster with the same figures. Never in a .noise
* deck, where it gives wrong results.
.options klu

* Supply and power-down
Vdd vdd 0 {vdd}
Vpd pd 0 0

* Channel front end
Xbias pd vbn vbp sleep awake vdd 0 fusra_bias
Xref vbl vth vbusy rest vbn vbp sleep awake vdd 0 fusra_ref
Xsipm in det 0 sipm
Xbuffer in in pre sense sense_busy vbl rest vbp sleep awake vdd 0 fusra_cgbuf
* busy holds hit, and the busy comparator's own hold is tied low
Xrange sense vth hit busy vbn sleep awake vdd 0 fusra_disc
Xbusy sense_busy vbusy busy 0 vbn sleep awake vdd 0 fusra_disc
Xwindow busy late vdd 0 fusra_window

* Logic input loads
Chit hit 0 10f
Cbusy busy 0 10f

* Detector pulse, set by the control section; the leading edge is centred at 5.5 ns
* The operating point holds the channel at rest, so the pulse needs no settling time ahead of it.
Isig det 0 pwl(0 0 5n 0 6n 1m 15n 1m 16n 0 200n 0)
