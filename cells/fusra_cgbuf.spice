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

* Busy sink on its own leg
* busy_load swings by volts, and through the sink's gate-drain capacitance it would move the
* in and level-shift sinks and add a 10% peak near 20 MHz to the mirror's transfer.
XMQ7 busy_bias vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 20 uA
XMQ8 busy_bias busy_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, so the busy sink is small
XMQ6 busy_load busy_bias vss vss sky130_fd_pr__nfet_01v8 w=23.6 l=1 nf=4 ad=6.84 as=6.84 pd=47.78 ps=47.78 $ 236 uA of the 248 uA busy quiescent, 0.3 V to 1.1 V over the corners

* Cascoded current mirror, 20 um fingers: 80 diode, 4 delay, 16 sense, 16 busy
* The wide diode keeps the mirror gate above 0.74 V at 100 pC at ss_cold, so the common-gate
* device keeps its drain voltage. Every PMOS of the mirror sits in one well at vdd, which also
* raises the cascode threshold so the diode's cascode stays saturated at rest.
XMP1 top_diode mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1600 l=0.5 nf=80 ad=464 as=464 pd=3200.58 ps=3200.58 $ 1.24 mA to 11.6 mA
XMK1 mirror cascode top_diode vdd sky130_fd_pr__pfet_01v8_lvt w=1600 l=0.5 nf=80 ad=464 as=464 pd=3200.58 ps=3200.58
XMP2 top_delay mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 1:20
XMK2 pre cascode top_delay vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMP3 top_sense mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 1:5
XMK3 sense_load cascode top_sense vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58
XMP4 top_busy mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 1:5
XMK4 busy_load cascode top_busy vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58

* Cascode gate level shift
* A wide short device stays near its threshold from rest to 100 pC, and the 400 uA sink slews
* the cascode gates fast enough that the mirror devices keep their drain voltage.
XML1 cascode cascode mirror mirror sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=40 ad=232 as=232 pd=1600.58 ps=1600.58 $ near threshold, about 0.4 V at tt

* Delay output load
* The load sets the swing at pre: 100 pC peaks at about 0.77 V at every corner, inside the
* 0.8 V that the first all-pass section takes at ss_cold with 0.13 V to its pair's limit.
XRP pre vbl vss sky130_fd_pr__res_high_po w=5.73 l=22.88 $ 1.37 kohm, 0.57 V of pulse at 100 pC; wide, so its heads add 0.4%
XCP1 pre vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ four of 0.41 pF, a 3 ns pole with the first section's input
XCP2 pre vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCP3 pre vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCP4 pre vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Sense load and coupling
XRS sense_load sense_foot vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ 1 kohm, pole under 0.5 ns
XMF1 sense_foot awake vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=9 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ 9 ohm, opens in power-down
XCS sense_load sense sky130_fd_pr__cap_mim_m3_1 w=19.7 l=19.7 $ 0.8 pF, five times the comparator input
XRC sense rest vss sky130_fd_pr__res_high_po w=0.69 l=9.5 $ 5 kohm, 4 ns coupling

* Busy load and coupling
XRB busy_load busy_foot vss sky130_fd_pr__res_high_po w=0.35 l=39.24 $ 40 kohm, against the cascode's own output resistance
XMF2 busy_foot awake vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 kohm, opens in power-down
XCB busy_load sense_busy sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
XRD sense_busy rest vss sky130_fd_pr__res_high_po w=0.35 l=39.24 $ 40 kohm, 20 ns coupling with a light load on busy_load

* Power-down clamps
XMD1 in sleep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 gate sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 mirror awake vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 cascode awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD5 sink_bias sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD6 busy_bias sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fusra_cgbuf
