* Fusra hysteretic comparator

.subckt fusra_disc inp inn out vbn sleep awake vdd vss

* First stage
XM1 first_n inp tail1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ standard threshold matches better than lvt
XM2 first_p inn tail1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XR1 vdd first_n vss sky130_fd_pr__res_high_po w=2.85 l=29.5 $ about 3.5 kohm, wide for matching
XR2 vdd first_p vss sky130_fd_pr__res_high_po w=2.85 l=29.5
XMT1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 units, 200 uA

* Hysteresis
* The steered current pulls first_n down while the output is high, so the comparator releases
* below the threshold and trips rising at it.
XMH1 first_n out steer vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2 vdd outbar steer vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH3 steer vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 20 uA

* Second stage
XM3 second_n first_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 second_p first_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR3 vdd second_n vss sky130_fd_pr__res_high_po w=1.41 l=34 $ about 8 kohm
XR4 vdd second_p vss sky130_fd_pr__res_high_po w=1.41 l=34
XMT2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 units, 100 uA

* Third stage, symmetric load for a full output swing
XM5 mirror_p second_n tail3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6 mirror_n second_p tail3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3 tail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units, 80 uA
XMP1 mirror_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2 mirror_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP3 return mirror_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP4 decide mirror_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN1 return return vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 decide return vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output inverters
XMI1 outbar decide vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 outbar decide vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3 out outbar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4 out outbar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Power-down clamps
XMD1 mirror_p awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 mirror_n awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3 return sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4 decide sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wire loads
Cw1 first_n vss 5f
Cw2 first_p vss 5f
Cw3 second_n vss 5f
Cw4 second_p vss 5f
Cw5 decide vss 5f
Cw6 out vss 10f
.ends fusra_disc
