* Fusra channel

.subckt fusra_channel in out range pd clk force0 force1 vdd vss

* Analog path and range logic
xanalog in out range pd hit busy late vdd vss fusra_analog
xctrl clk pd hit busy late force0 force1 range vdd vss fusra_ctrl

* Wire loads
Cw1 hit vss 10f
Cw2 busy vss 10f
Cw3 late vss 10f
Cw4 range vss 20f
.ends fusra_channel

* Analog path of the channel
* The AC and noise benches drive its range pin directly, because d_cosim does not act in an
* operating point.
.subckt fusra_analog in out range pd hit busy late vdd vss

* Bias and references
xbias pd vbn vbp sleep awake vdd vss fusra_bias
xref vbl vth vbusy rest vbn vbp sleep awake vdd vss fusra_ref

* Input buffer
* in_sense is the regulation amplifier's own wire from the pad.
xbuffer in in pre sense sense_busy vbl rest vbp sleep awake vdd vss fusra_cgbuf

* Discriminators
* busy holds the range decision until the pulse has passed. The busy comparator's own hold is
* tied low, so it stays a plain hysteretic comparator.
xrange sense vth hit busy vbn sleep awake vdd vss fusra_disc
xbusy sense_busy vbusy busy vss vbn sleep awake vdd vss fusra_disc
xwindow busy late vdd vss fusra_window

* Delay line
xdelay1 pre delay1 vbn vbp sleep awake vdd vss fusra_allpass
xdelay2 delay1 delay2 vbn vbp sleep awake vdd vss fusra_allpass
xdelay3 delay2 dly vbn vbp sleep awake vdd vss fusra_allpass

* Switched-gain stage
xgain dly vbl range out vbn vbp sleep awake vdd vss fusra_gain

* Wire loads
Cw1 pre vss 30f
Cw2 delay1 vss 20f
Cw3 delay2 vss 20f
Cw4 dly vss 30f
Cw5 vbl vss 50f
.ends fusra_analog
