* Fusra two-stage op-amp

.subckt fusra_opamp inp inn out vbn vbp sleep awake vdd vss

* Bias the tail
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=25 ad=29 as=29 pd=200.58 ps=200.58 $ 25 units, 500 uA

* Compare the inputs
* The wells go to vdd, not to the tail. The back bias raises the threshold, so the pair stays
* saturated with its gates down at 0.15 V, where a tail-tied pair loses over 10 dB of gain.
XM1 first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 96 um2, offset and gm
XM2 mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=16 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 96 um2, offset and gm

* Load with a mirror
XM3 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=66 l=1 nf=6 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ gate voltage of the output device, no systematic offset at 0.2 V
XM4 first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=66 l=1 nf=6 ad=19.14 as=19.14 pd=132.58 ps=132.58 $ as XM3

* Drive the output
XM6 out first vss vss sky130_fd_pr__nfet_01v8_lvt w=280 l=0.35 nf=56 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ wide for a low knee, short for a small gate
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=260 l=1 nf=65 ad=75.4 as=75.4 pd=520.58 ps=520.58 $ 65 units, 1.3 mA

* Compensate the loop
XRZ first comp vss sky130_fd_pr__res_high_po w=5.73 l=8 $ about 0.5 kohm, zero near the output pole
XCC comp out sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, 350 MHz with the pair

* Clamp in power-down
XMS1 first sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 mirror sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 out sleep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
Cw1 first vss 10f
Cw2 mirror vss 5f
Cw3 tail vss 10f
Cw4 out vss 20f
Cw5 comp vss 5f
.ends fusra_opamp
