* Fusra hit window

.subckt fusra_window busy late vdd vss

* Invert busy
XMI1 busy_bar busy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 busy_bar busy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Charge the ramp through the kit RC while busy is high
* The delay is about 0.7 RC to the inverter threshold, and it resets at once when busy falls.
XMC ramp_top busy_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRW ramp_top ramp vss sky130_fd_pr__res_high_po w=0.69 l=52 $ 26 kohm, sets the window
XCW ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF
XMR ramp busy_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Square the ramp
XMI3 late_bar ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 late_bar ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI5 late late_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI6 late late_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
Cw1 busy_bar vss 5f
Cw2 ramp vss 5f
Cw3 late vss 10f
.ends fusra_window
