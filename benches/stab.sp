* Fusra loop stability bench
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/benches/sipm.spice

* Supply and bias
Vdd vdd 0 {vdd}
Vpd pd 0 0
xbias pd vbn vbp sleep awake vdd 0 fusra_bias
Vvbl vbl 0 0.2
Vdly dly 0 0.2

* Open each loop at its op-amp's inverting input
* A 1 GH choke closes the loop at DC and a 1 F capacitor injects the test signal, so the
* operating point is the closed-loop one. Each loop uses the cell's own network subcircuit.
Vtest test 0 0 ac 1

* Open the gain stage at ratio 10
* The op-amp's sizes are those of fusra_gain.
xhigh_network dly vbl 0 hout hplus hreturn vbn vbp sleep awake vdd 0 fusra_gain_network
xhigh_amp hplus hminus hout vbn vbp sleep awake vdd 0 fusra_opamp size=2 comp_side=25.7 zero_width=8.6
LH hreturn hminus 1g
CH test hminus 1
CHload hout 0 2p

* Open the gain stage at ratio 1
xlow_network dly vbl vdd lout lplus lreturn vbn vbp sleep awake vdd 0 fusra_gain_network
xlow_amp lplus lminus lout vbn vbp sleep awake vdd 0 fusra_opamp size=2 comp_side=25.7 zero_width=8.6
LL lreturn lminus 1g
CL test lminus 1
CLload lout 0 2p

* Open an all-pass section that drives the next one
xsection_network dly aout aplus areturn 0 fusra_allpass_network
xsection_amp aplus aminus aout vbn vbp sleep awake vdd 0 fusra_opamp
LA areturn aminus 1g
CA test aminus 1
xnext aout anext vbn vbp sleep awake vdd 0 fusra_allpass
CNEXT anext 0 0.5p

* Open the input buffer's regulation loop at its Kelvin input, with the 100 pF detector
Vrest rest 0 1.1
xsipm in idet 0 sipm
xbuffer in kelvin bpre bsense bbusy vbl rest vbp sleep awake vdd 0 fusra_cgbuf
LB in kelvin 1g
CB test kelvin 1
Cbsense bsense 0 80f
Cbbusy bbusy 0 80f

.control
set num_threads=1
save v(hreturn) v(hminus) v(lreturn) v(lminus) v(areturn) v(aminus) v(in) v(kelvin)

* Run the three loops
echo "stab: loop gains of both gain-stage ratios, one all-pass section and the input buffer"
ac dec 40 1 10g
let high = -v(hreturn)/v(hminus)
let low = -v(lreturn)/v(lminus)
let section = -v(areturn)/v(aminus)
let high_db = db(high)
let high_phase = 180/pi*cph(high)
let low_db = db(low)
let low_phase = 180/pi*cph(low)
let section_db = db(section)
let section_phase = 180/pi*cph(section)

* Read the margins
meas ac high_unity when high_db=0
meas ac high_cross find high_phase when high_db=0
meas ac low_unity when low_db=0
meas ac low_cross find low_phase when low_db=0
meas ac section_unity when section_db=0
meas ac section_cross find section_phase when section_db=0
meas ac dc_gain find low_db at=1
let buffer = -v(in)/v(kelvin)
let buffer_db = db(buffer)
let buffer_phase = 180/pi*cph(buffer)
meas ac buffer_unity when buffer_db=0 fall=1
meas ac buffer_cross find buffer_phase when buffer_db=0 fall=1
let pm_high = 180 + high_cross
let pm_low = 180 + low_cross
let pm_allpass = 180 + section_cross
let pm_buffer = 180 + buffer_cross
let buffer_unity_mhz = buffer_unity/1e6
let gbw_mhz = low_unity/1e6
let high_unity_mhz = high_unity/1e6
let section_unity_mhz = section_unity/1e6
echo "pm_high_deg = $&pm_high"
echo "pm_low_deg = $&pm_low"
echo "pm_allpass_deg = $&pm_allpass"
echo "pm_buffer_deg = $&pm_buffer"
echo "buffer_unity_mhz = $&buffer_unity_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "dc_gain_db = $&dc_gain"
echo "high_unity_mhz = $&high_unity_mhz"
echo "allpass_unity_mhz = $&section_unity_mhz"
.endc
.end
