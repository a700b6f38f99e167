* Fusra buffer harness
* The including deck gives the title line, the detector current Isig into det and the
* analyses. The pulses' bench (benches/buffer.sp) and the static bench
* (benches/buffer_static.sp) run this one circuit.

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

* Detector and input probe
Xsipm pad det 0 sipm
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
