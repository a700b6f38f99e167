* Fusra model bench, charge gain of the buffer
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/benches/sipm.spice

* Solve with KLU at a tight tolerance
* The 0.1 pC pulse gives about 0.6 mV at pre, which the default reltol would resolve only to
* about a third.
.options klu reltol=1e-5

* Supply and power-down
Vdd vdd 0 {vdd}
Vpd pd 0 0

* Front end, as in the channel
* The comparators stay in place, since the side outputs' swing reaches pre through the mirror.
Xbias pd vbn vbp sleep awake vdd 0 fusra_bias
Xref vbl vth vbusy rest vbn vbp sleep awake vdd 0 fusra_ref
Xsipm in det 0 sipm
Xbuffer in in pre sense sense_busy vbl rest vbp sleep awake vdd 0 fusra_cgbuf
Xrange sense vth hit busy vbn sleep awake vdd 0 fusra_disc
Xbusy sense_busy vbusy busy 0 vbn sleep awake vdd 0 fusra_disc
Xwindow busy late vdd 0 fusra_window

* Loads of pre and the logic inputs, as in the channel
Xdelay1 pre delay1 vbn vbp sleep awake vdd 0 fusra_allpass
Cdelay1 delay1 0 20f
Cpre pre 0 30f
Cvbl vbl 0 50f
Chit hit 0 10f
Cbusy busy 0 10f
Clate late 0 10f

* Detector pulses, smallest first, from the model bench
* The source's volts give the current in amperes, drawn from det as by the SiPM.
Vpulses pulses 0 pwl($BUFFER_PULSES)
Gsig det 0 pulses 0 1

* Model's linear front end on the same pulses
* The pin current times the transresistance to pre, through the input's resonance
* (tau = R C, tau2 = L C) and the buffer's pole, as the model takes them from model_ac.
Elinear linear_source 0 pulses 0 $PRE_OHM
Rinput linear_source input_mid {$INPUT_TAU_NS*1e3}
Linput input_mid input_cap {$INPUT_TAU2_NS2*1e-6}
Cinput input_cap 0 1p
Einput input_copy 0 input_cap 0 1
Rbuffer input_copy linear 1k
Cbuffer linear 0 {$PRE_TAU_NS*1e-12}

.control
set num_threads=1
save v(pre) v(linear)

* Run the pulses with a short step over each peak
* At 0.05 ns the run took twice as long, and the charge gains agreed within 0.02% at tt.
echo "model_buffer: pulse train"
tran 0.05n $BUFFER_STOP_NS 0 0.1n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata buffer_pulses.txt v(pre) v(linear)
echo "model_buffer: done"
.endc
.end
