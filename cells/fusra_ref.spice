* Fusra references

.subckt fusra_ref vbl vth vbusy rest vbn vbp sleep awake vdd vss

* Divider, cut at the top in power-down
* Each tap is a fixed share of vdd, as the comparator thresholds are meant to be.
XMS1 string_top sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 0.5% of the string
XR1 string_top vth vss sky130_fd_pr__res_high_po w=0.69 l=59.85 $ vdd to vth
XR2 vth vbusy vss sky130_fd_pr__res_high_po w=0.69 l=9.77 $ vth above vbusy, sets the 9.5 pC switch point at tt
XR3 vbusy rest vss sky130_fd_pr__res_high_po w=0.69 l=1.7 $ vbusy above rest, 0.3 pC passes with passives low at ss, -20 C
XR4 rest string_bottom vss sky130_fd_pr__res_high_po w=0.69 l=94.4 $ rest above the former vbl tap
XR5 string_bottom vss vss sky130_fd_pr__res_high_po w=0.69 l=20.1

* Baseline divider, cut at the top in power-down
* Keep vbl_set on a string of its own. The AC-coupled sense currents return into rest, and a
* vbl_set tapped from the same string carried them into vbl and so into the gain stage's divider.
XMS2 baseline_top sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 0.5% of the string
XR6 baseline_top vbl_set vss sky130_fd_pr__res_high_po w=0.69 l=165.7 $ the rest of the main string, same ratio
XR7 vbl_set vss vss sky130_fd_pr__res_high_po w=0.69 l=20.1 $ 0.2 V

* Quiet the taps
XC1 vth vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.9 pF
XC2 vbusy vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 rest vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 vbl_set vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Baseline buffer
Xbuffer vbl_set vbl vbl vbn vbp sleep awake vdd vss fusra_opamp

* Wire loads
Cw1 vbl vss 20f
Cw2 string_top vss 5f
Cw3 baseline_top vss 5f
.ends fusra_ref
