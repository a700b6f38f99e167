* Fusra switched-gain stage

.subckt fusra_gain dly vbl range out vbn vbp sleep awake vdd vss

* Place the network and the amplifier
* They are separate subcircuits so that the stability bench can open the loop at minus with
* the very same parts.
XNETWORK dly vbl range out plus minus vbn vbp sleep awake vdd vss fusra_gain_network

* Amplify at twice the unit
* The closed-loop pole sets most of the high range's bandwidth, so this op-amp is twice as wide
* as the all-pass op-amps and draws twice their current at the same operating point. Its
* compensation (1.6 pF, 0.27 kohm) keeps 63 deg or more at ratio 1 at tt, ss_cold and ff_hot
* and 54 deg or more at the crossing corners, with the loop broken by double injection.
XAMP plus minus out vbn vbp sleep awake vdd vss fusra_opamp size=2 comp_side=28 zero_width=8.6

* Wire loads
Cw1 minus vss 10f
Cw2 plus vss 10f
Cw3 out vss 20f
.ends fusra_gain

* Gain-stage network
.subckt fusra_gain_network dly vbl range out plus minus vbn vbp sleep awake vdd vss

* Buffer the range bit
XDN1 select_bar range vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four gates and XDN2/XDP2
XDP1 select_bar range vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN2 select select_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four gates
XDP2 select select_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Divide by ten
XR1 out d1 vss sky130_fd_pr__res_high_po w=1.41 l=3.6 $ unit, about 1.1 kohm
XR2 d1 d2 vss sky130_fd_pr__res_high_po w=1.41 l=3.6
XR3 d2 d3 vss sky130_fd_pr__res_high_po w=1.41 l=3.6
XR4 d3 d4 vss sky130_fd_pr__res_high_po w=1.41 l=3.6
XR5 d4 d5 vss sky130_fd_pr__res_high_po w=1.41 l=3.6
XR6 d5 d6 vss sky130_fd_pr__res_high_po w=1.41 l=3.6
XR7 d6 d7 vss sky130_fd_pr__res_high_po w=1.41 l=3.6
XR8 d7 d8 vss sky130_fd_pr__res_high_po w=1.41 l=3.6
XR9 d8 tap vss sky130_fd_pr__res_high_po w=1.41 l=3.6
XR10 tap vbl vss sky130_fd_pr__res_high_po w=1.41 l=3.6
XCT tap vss sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9 $ about 0.65 pF, gives back the high range's bandwidth and centres the peak ratio

* Lift the high-range baseline
* One bias unit drawn from the tap flows through the nine upper units and lifts the high-range
* baseline by about 0.19 V, so the output device stays saturated under a preshoot even with
* -15 mV of DC error at dly. The tap sits near 0.2 V, where a unit nfet_01v8 is in triode, so
* the unit is mirrored into a wide lvt pair instead.
XMLS lift vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 20 uA
XMLD lift lift vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a low knee
XMLO tap lift vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMLD
XMLP lift sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Match the high-range pole
XRM dly matched vss sky130_fd_pr__res_high_po w=1.41 l=6.6 $ about 1.7 kohm, peak ratio centred over the corners
XCM matched vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

* Select the input
XGN1 dly select_bar plus vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ high range
XGP1 dly select plus vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGN2 matched select plus vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low range
XGP2 matched select_bar plus vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Select the feedback
XGN3 tap select_bar minus vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high range, wide to keep its pole out of the loop
XGP3 tap select minus vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGN4 out select minus vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ low range, three times XGN3, moves its pole with the input pair's gates past the ratio-1 crossing
XGP4 out select_bar minus vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Wire loads
Cw1 select vss 10f
Cw2 select_bar vss 10f
Cw3 tap vss 10f
Cw4 matched vss 5f
Cw5 lift vss 5f
.ends fusra_gain_network
