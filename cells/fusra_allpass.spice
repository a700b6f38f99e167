* Fusra all-pass section

.subckt fusra_allpass in out vbn vbp sleep awake vdd vss

* Place the network and the amplifier
* They are separate subcircuits so that the stability bench can open the loop at minus with
* the very same parts.
XNETWORK in out plus minus vss fusra_allpass_network
XAMP plus minus out vbn vbp sleep awake vdd vss fusra_opamp

* Wire loads
Cw1 out vss 20f
.ends fusra_allpass

* All-pass network
.subckt fusra_allpass_network in out plus minus vss

* Invert through matched resistors
* The capacitor across the feedback resistor is the section's pole (0.8 ns). It also rolls the
* loop's feedback up to unity, so the loop is as stable as a follower.
XRI in minus vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ 4 kohm, matched to XRF, high so it does not load pre
XRF minus out vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ 4 kohm
XCF minus out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* Filter the non-inverting path
* The two-pole ladder is the all-pass lag (1.8 ns) times half the section's pole, which makes
* the section an exact all-pass times one pole. The last capacitor includes about 0.2 pF of the
* input pair.
XRA in ladder vss sky130_fd_pr__res_high_po w=1.41 l=4.88 $ 1.4 kohm, above pre's load so the ladder does not cut pre's bandwidth
XCA ladder vss sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9 $ 0.39 pF
XRB ladder plus vss sky130_fd_pr__res_high_po w=1.41 l=10.95 $ 2.8 kohm, twice XRA to ease loading
XCB plus vss sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35 $ 0.3 pF

* Wire loads
Cw1 minus vss 10f
Cw2 plus vss 5f
Cw3 ladder vss 5f
.ends fusra_allpass_network
