* Fusra loop stability bench
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/benches/sipm.spice

* Solve with KLU
* It takes 30% off the analysis with the same figures. Never in a .noise deck, where it gives
* wrong results.
.options klu

* Supply and fixed levels
Vdd vdd 0 {vdd}
Vvbl vbl 0 0.2
Vdly dly 0 0.2
Vrest rest 0 1.1

* Break each loop by double injection
* Each loop is built from the cells' own parts and broken at its amplifier's input by a 0 V
* source, + terminal on the amplifier's side, so the operating point is the closed loop's and
* both sides of the break keep their loads: the network's source impedance still meets the
* input pair's gate capacitance. A first AC run puts 1 V of AC in the source, a second 1 A of
* AC into the amplifier's side, and benches/loop_gain.control combines the two. Every loop has
* its own bias cell, so no injection reaches another loop through vbn or vbp.

* Gain stage with its own bias
* The op-amp's sizes and the wire loads are those of fusra_gain, and 2 pF is the ADC.
.subckt stab_gain amp network range dly vbl vdd
xbias 0 vbn vbp sleep awake vdd 0 fusra_bias
xnetwork dly vbl range out plus network vbn vbp sleep awake vdd 0 fusra_gain_network
xamp plus amp out vbn vbp sleep awake vdd 0 fusra_opamp size=2 comp_side=28 zero_width=8.6
Cminus amp 0 10f
Cplus plus 0 10f
Cout out 0 20f
Cadc out 0 2p
.ends stab_gain

* All-pass section that drives the next one, with its own bias
* The wire load on out is that of fusra_allpass.
.subckt stab_allpass amp network dly vdd
xbias 0 vbn vbp sleep awake vdd 0 fusra_bias
xnetwork dly out plus network 0 fusra_allpass_network
xamp plus amp out vbn vbp sleep awake vdd 0 fusra_opamp
Cout out 0 20f
xnext out next vbn vbp sleep awake vdd 0 fusra_allpass
Cnext next 0 0.5p
.ends stab_allpass

* Input buffer with the 100 pF detector and its own bias
* Its regulation loop breaks at the Kelvin input, the only wire into the amplifier's gate.
.subckt stab_buffer amp network vbl rest vdd
xbias 0 vbn vbp sleep awake vdd 0 fusra_bias
xsipm network detector 0 sipm
xbuffer network amp pre sense busy vbl rest vbp sleep awake vdd 0 fusra_cgbuf
Csense sense 0 80f
Cbusy busy 0 80f
.ends stab_buffer

* Break the gain stage at ratio 10
xhigh high_amp high_network 0 dly vbl vdd stab_gain
Vhigh high_amp high_network dc 0 ac 1
Ihigh 0 high_amp dc 0 ac 0

* Break the gain stage at ratio 1
xlow low_amp low_network vdd dly vbl vdd stab_gain
Vlow low_amp low_network dc 0 ac 1
Ilow 0 low_amp dc 0 ac 0

* Break an all-pass section
xsection section_amp section_network dly vdd stab_allpass
Vsection section_amp section_network dc 0 ac 1
Isection 0 section_amp dc 0 ac 0

* Break the input buffer's regulation loop
xbuffer buffer_amp buffer_network vbl rest vdd stab_buffer
Vbuffer buffer_amp buffer_network dc 0 ac 1
Ibuffer 0 buffer_amp dc 0 ac 0

.control
set num_threads=1
save v(high_amp) vhigh#branch v(low_amp) vlow#branch
save v(section_amp) vsection#branch v(buffer_amp) vbuffer#branch

* Inject a voltage into each loop
echo "stab: loop gains of both gain-stage ratios, one all-pass section and the input buffer, by double injection"
ac dec 40 1 10g
set voltage_run = $curplot

* Inject a current into each loop
foreach loop high low section buffer
  alter @v{$loop}[acmag] = 0
  alter @i{$loop}[acmag] = 1
end
ac dec 40 1 10g

* Combine each loop's two runs
foreach loop high low section buffer
  let loop_v1 = {$voltage_run}.v({$loop}_amp)
  let loop_i1 = {$voltage_run}.v{$loop}#branch
  let loop_v2 = v({$loop}_amp)
  let loop_i2 = v{$loop}#branch
  .include $ROOT/benches/loop_gain.control
end

* Read the op-amp's DC gain in the ratio-1 loop
meas ac dc_gain find low_db at=1

* Print the figures
let buffer_unity_mhz = buffer_unity/1e6
let gbw_mhz = low_unity/1e6
let high_unity_mhz = high_unity/1e6
let section_unity_mhz = section_unity/1e6
echo "pm_high_deg = $&high_pm"
echo "pm_low_deg = $&low_pm"
echo "pm_allpass_deg = $&section_pm"
echo "pm_buffer_deg = $&buffer_pm"
echo "buffer_unity_mhz = $&buffer_unity_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "dc_gain_db = $&dc_gain"
echo "high_unity_mhz = $&high_unity_mhz"
echo "allpass_unity_mhz = $&section_unity_mhz"
.endc
.end
