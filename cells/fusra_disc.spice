* Fusra hysteretic comparator

.subckt fusra_disc inp inn out hold vbn sleep awake vdd vss

* First stage
XM1 first_n inp tail1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ standard threshold matches better than lvt
XM2 first_p inn tail1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XR1 vdd first_n vss sky130_fd_pr__res_high_po w=2.85 l=29.5 $ about 3.5 kohm, wide for matching
XR2 vdd first_p vss sky130_fd_pr__res_high_po w=2.85 l=29.5
XMT1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 units, 200 uA

* Hysteresis
* The steered current pulls first_n down while the decision is high, so the comparator releases
* below the threshold and trips rising at it.
XMH1 first_n decision steer vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2 vdd decision_bar steer vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH3 steer vbn vss vss sky130_fd_pr__nfet_01v8 w=1.66 l=1 ad=0.48 as=0.48 pd=3.9 ps=3.9 $ 0.83 unit, centres 10 to 20 mV over the corners

* Second stage
XM3 second_n first_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 second_p first_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR3 vdd second_n vss sky130_fd_pr__res_high_po w=1.41 l=34 $ about 8 kohm
XR4 vdd second_p vss sky130_fd_pr__res_high_po w=1.41 l=34
XMT2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 units, 100 uA

* Third stage, symmetric load for a full output swing
* The header cuts the lvt loads in power-down. Each one off with its drain clamped to vss
* leaks about 1.2 uA at ff and 85 C.
XM5 mirror_p second_n tail3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6 mirror_n second_p tail3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3 tail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units, 80 uA
XMS1 third_supply sleep vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ header, about 50 mV at 240 uA
XMP1 mirror_p mirror_p third_supply vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2 mirror_n mirror_n third_supply vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP3 return mirror_p third_supply vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ twice the input legs, slews decide faster
XMP4 decide mirror_n third_supply vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMN1 return return vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the doubled output leg
XMN2 decide return vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Decision inverters
* Gate PMOS are 0.18 um long, because at 0.15 um they leak about 50 nA/um at ff and 85 C
* and at 0.18 um about 1.3 nA/um.
XMI1 decision_bar decide vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives decision_bar across the cell
XMI2 decision_bar decide vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMI3 decision decision_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the hysteresis switch only
XMI4 decision decision_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Acceptance window on hold
* It closes before the window cell's late, from the same edge and the same kit RC, so a
* decision that is accepted here leaves the range flop a set pulse of about 0.9 ns or more. A
* decision after it closes gives no output at all. With hold tied low it stays open.
* The drawn cell's wiring delays this path by about 0.5 ns, and at ff_hot the extracted cell
* leaves 0.44 ns. A shorter resistor would restore it but refuses decisions on the schematic
* up to 15 pC at ff_hot.
XMW1 hold_bar hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold_bar drives the ramp and the latch
XMW2 hold_bar hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW7 ramp_drive hold_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the resistor off hold
XMW8 ramp_drive hold_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRW ramp_drive ramp vss sky130_fd_pr__res_high_po w=0.69 l=37 $ 0.71 of the window cell's resistor
XCW ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ same capacitor as the window cell
XMW4 ramp hold_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW5 open ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMW6 open ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMW9 open_bar open vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a sharp edge shortens the race with a decision
XMW10 open_bar open vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Latch, latch = (decision and open) or (latch and hold), as one OAI gate
* The loop regenerates a marginal decision to full swing and holds it until hold falls. It
* takes decision_bar directly, so the path from decide to out passes four gates.
* keep and accept have a path to latch or a rail in every state, because a node that nothing
* holds keeps a switching edge's kick past the rail, and a tie joins each to latch while its
* branch is off. In the hold stack the device that the latch's own level switches sits next to
* latch, so keep follows latch down before latch_bar rises. The set stack keeps open_bar next
* to latch, so the charge on accept cannot reach latch once the window has closed. In the
* pull-down the devices of latch_bar and hold_bar sit next to latch, so sink follows latch up
* in a set and stays between the rails until the decision ends or the window closes. sink has
* no tie, since one would fight the latch's regeneration while hold is high. The ties
* are the smallest devices, since each only drains a kick.
XML3 latch latch_bar sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch wiring
XML4 latch hold_bar sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML1 sink decision_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 sink open_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML5 accept decision_bar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, two in series set the latch
XML6 latch open_bar accept vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML11 latch decision accept vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties accept to latch while decision is low
XML8 keep hold_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML7 latch latch_bar keep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML12 latch hold keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties keep to latch while hold is low
XML9 latch_bar latch vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast enough to win against a collapsing set
XML10 latch_bar latch vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output buffer
* Two more gates square a partial swing of the latch, so out shows no runt.
XMI5 out_bar latch vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI6 out_bar latch vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI7 out out_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the wire to the logic
XMI8 out out_bar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Power-down clamps
XMD1 mirror_p awake third_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 mirror_n awake third_supply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3 return sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4 decide sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends fusra_disc
