* Fusra bias generator

.subckt fusra_bias pd vbn vbp sleep awake vdd vss

* Beta-multiplier core
XMN1 core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
XMN2 core_p core_n degen vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4
XR1 degen vss vss sky130_fd_pr__res_high_po w=1.41 l=25.8 $ about 8.4 kohm, sets the 20 uA unit current
XMP1 core_n core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit
XMP2 core_p core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit

* Output legs
* The core sees none of the bias loads, so its loop settles fast. The diodes carry several
* units to charge the gates of every block (about 20 pF on vbp).
XMP3 vbn core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units
XMN3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units, diode for vbn
XMN4 vbp core_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 units
XMP4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 units, diode for vbp

* Start-up
* The weak pull-up lifts kick while the core is off, and kick then pulls core_p down. Once the
* core runs, its unit device holds kick low against the pull-up.
XMS1 kick sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, a few uA
XMS2 kick core_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
XMS3 core_p kick core_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects start current
XMS4 kick sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Power-down clamps
XMD1 vbn sleep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 vbp awake vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 core_n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4 core_p awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Buffer pd into sleep and awake
XMI1 pdbar pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 pdbar pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3 sleep pdbar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives every block
XMI4 sleep pdbar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI5 awake sleep vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives every block
XMI6 awake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Wire loads
Cw1 vbn vss 20f
Cw2 vbp vss 20f
Cw3 core_n vss 5f
Cw4 core_p vss 5f
Cw5 degen vss 5f
Cw6 kick vss 5f
Cw7 pdbar vss 5f
Cw8 sleep vss 20f
Cw9 awake vss 20f
.ends fusra_bias
