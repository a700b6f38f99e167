* Fusra input current buffer

.subckt fusra_cgbuf in in_sense pre sense sense_busy vbl rest vbp sleep awake vdd vss

* Common-gate input
XMC mirror gate in vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ saturated at 10 mA

* Regulation amplifier
* in_sense is a Kelvin wire from the pad, apart from the 10 mA path, and the loop can be broken there.
XMA gate in_sense vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ holds in near 0.6 V
XMB gate vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 units, 160 uA
XRL gate load_top vss sky130_fd_pr__res_high_po w=0.69 l=16 $ 7.7 kohm, sets the loop gain and so Zin
XMS1 load_top sleep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Quiescent sinks and their bias legs
* The pre sink carries one twentieth of the in and level-shift sinks' current together, as the
* mirror ratio is, which takes 1/17.7 of their width at its lower drain voltage. At 0.2 V it
* sits at the edge of saturation, so its output conductance loads pre (see the design notes).
XMQ1 sink_bias vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 20 uA
XMQ2 sink_bias sink_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference copy
XMQ3 in sink_bias vss vss sky130_fd_pr__nfet_01v8 w=420 l=1 nf=84 ad=121.8 as=121.8 pd=840.58 ps=840.58 $ 840 uA, most of the mirror quiescent current
XMQ4 cascode sink_bias vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=58 as=58 pd=400.58 ps=400.58 $ 400 uA, slews the cascode gates
XMQ5 pre sink_bias vss vss sky130_fd_pr__nfet_01v8 w=35 l=1 nf=7 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 65 uA, seven units of the array, 1/17.7 of the in and level-shift sinks for its lower drain voltage

* Second sink reference
* The delay cascode's regulation and the side cascode's follower move their drains with the
* pulse, so they sit on a leg of their own and leave sink_bias quiet.
XMX1 aux_bias vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
XMX2 aux_bias aux_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA per um
XCX aux_bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* Cascoded current mirror, 20 um fingers: 80 diode, 4 delay, 16 sense, 16 busy
* The wide diode keeps the mirror gate above 0.74 V at 100 pC at ss_cold, so the common-gate
* device keeps its drain voltage. Every PMOS of the mirror sits in one well at vdd, which also
* raises the cascode threshold so the diode's cascode stays saturated at rest.
XMP1 top_diode mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1600 l=0.5 nf=80 ad=464 as=464 pd=3200.58 ps=3200.58 $ 1.39 mA to 11.5 mA
XMK1 mirror cascode top_diode vdd sky130_fd_pr__pfet_01v8_lvt w=1600 l=0.5 nf=80 ad=464 as=464 pd=3200.58 ps=3200.58
XMP2 top_delay mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 1:20
XMK2 pre delay_cascode top_delay vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMP3 top_sense mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 1:5
XMP4 top_busy mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 1:5

* Cascode gate level shift
* A narrow device at 400 uA drops enough that the diode's own mirror device keeps its drain
* voltage at rest at ff_hot, where the lvt threshold is lowest.
XML1 cascode cascode mirror mirror sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=40 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ about 0.52 V at tt

* Delay cascode regulation
* The delay output's cascode works at up to 1.3 V where the diode's works at 0.2 V, and the
* lvt devices' drain-induced shift then moved its current by several percent. A level shift of
* its own follows the mirror gate through each pulse, and a two-stage loop trims that shift's
* current until top_delay sits at top_diode's level.
XML2 delay_cascode delay_cascode mirror mirror sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ about half the main shift's density
XMA11 delay_cascode aux_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 uA fixed part
XMA10 delay_cascode first vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ trimmed part, its gate near the fold's level at every corner
XMA1 vdd top_diode follow_diode vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ level shift into the pair's range
XMA2 vdd top_delay follow_delay vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA3 follow_diode aux_bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 uA
XMA4 follow_delay aux_bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 uA
XMA5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units, 40 uA
XMA6 first follow_diode tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA7 fold follow_delay tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA8 fold fold vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its gate level matches the trim device's
XMA9 first fold vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC first vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF, the loop's dominant pole

* Side cascode gate
* The sense and busy outputs take a fixed gate of their own, so their swing never reaches the
* cascode node that the diode and the delay output share. A unit current through a kit
* resistor sets it, about 0.34 V at ss_cold, 0.45 V at tt and 0.57 V at ff_hot, low enough for
* the side mirror devices' drain voltage at 100 pC.
XMV1 side_ref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
XRV side_ref side_foot vss sky130_fd_pr__res_high_po w=0.35 l=28 $ about 28 kohm
XMV2 side_foot side_foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cancels the follower's gate-source drop
XMV3 vdd side_ref side_cascode vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the diode at twice its current
XMV4 side_cascode aux_bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 uA
XCV side_cascode vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF against the side outputs' kick
XMK3 sense_load side_cascode top_sense vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=32 ad=185.6 as=185.6 pd=1280.58 ps=1280.58 $ twice the mirror device, for a low saturation voltage
XMK4 busy_load side_cascode top_busy vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58

* Side clamps
* Each clamp has the side cascode as its gate, so it conducts once its output nears the
* cascode's saturation edge and returns the excess to vss. At ff_hot the low lvt threshold
* starts the sense clamp at the switch point (see the design notes).
XMC3 vss side_cascode sense_load vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=40 ad=232 as=232 pd=1600.58 ps=1600.58 $ takes most of 2.5 mA at 100 pC
XMC4 vss side_cascode busy_load vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=20 ad=116 as=116 pd=800.58 ps=800.58 $ takes most of the busy output above 1 pC

* Sense load and coupling
* The sink takes part of the sense output's quiescent current, so the output rests at 0.17 V
* to 0.39 V over the corners. A larger sink sat in its triode region and cut the sense gain.
XMS2 sense_bias vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
XMS3 sense_bias sense_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCSB sense_bias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
XMQ9 sense_load sense_bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 uA, keeps clear of its triode region
XRS sense_load sense_foot vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ 1 kohm, pole under 0.5 ns
XMF1 sense_foot awake vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=9 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ 9 ohm, opens in power-down
XCS sense_load sense sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7 $ 0.8 pF, five times the comparator input
XRC sense rest vss sky130_fd_pr__res_high_po w=0.69 l=9.5 $ 5 kohm, 4 ns coupling

* Busy load, its held rest level and coupling
* A sink at top_busy, ahead of the cascode where its output conductance does not load the
* output, takes most of the quiescent current. The trim device at busy_load, whose gate sees
* busy_load through a 1 Mohm, 3.2 pF filter, holds the rest level near 0.5 V and takes the
* remainder, which the side outputs' drain voltage moves by tens of percent over the corners.
XMQ7 busy_bias vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
XMQ8 busy_bias busy_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBB busy_bias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
XMQ6 top_busy busy_bias vss vss sky130_fd_pr__nfet_01v8 w=130 l=1 nf=5 ad=37.7 as=37.7 pd=260.58 ps=260.58 $ 260 uA, under the busy output's quiescent at every corner
XMQ12 busy_load busy_hold vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=2 nf=4 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ the remainder, 40 uA at tt
XRH1 busy_load hold1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ ten of 100 kohm
XRH2 hold1 hold2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRH3 hold2 hold3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRH4 hold3 hold4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRH5 hold4 hold5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRH6 hold5 hold6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRH7 hold6 hold7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRH8 hold7 hold8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRH9 hold8 hold9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XRH10 hold9 busy_hold vss sky130_fd_pr__res_high_po w=0.35 l=100
XCH busy_hold vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, the hold loop closes near 1 MHz
XRB busy_load busy_foot vss sky130_fd_pr__res_high_po w=0.35 l=39.24 $ 40 kohm
XMF2 busy_foot awake vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 kohm, opens in power-down
XCB busy_load sense_busy sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
XRD sense_busy rest vss sky130_fd_pr__res_high_po w=0.35 l=39.24 $ 40 kohm, 20 ns coupling with a light load on busy_load

* Delay output load
* The load sets the swing at pre: 100 pC peaks at about 0.77 V at every corner, inside the
* 0.8 V that the first all-pass section takes at ss_cold with 0.13 V to its pair's limit.
XRP pre vbl vss sky130_fd_pr__res_high_po w=5.73 l=22.88 $ 1.37 kohm, 0.57 V of pulse at 100 pC; wide, so its heads add 0.4%
XCP1 pre vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ four of 0.41 pF, a 3 ns pole with the first section's input
XCP2 pre vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCP3 pre vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCP4 pre vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Power-down clamps
XMD1 in sleep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 gate sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 mirror awake vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 cascode awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5 sink_bias sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6 busy_hold sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD7 side_ref sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD8 delay_cascode awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD9 aux_bias sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD10 busy_bias sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD11 sense_bias sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD12 side_cascode awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fusra_cgbuf
