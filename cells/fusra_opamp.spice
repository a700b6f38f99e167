* Fusra two-stage op-amp

.subckt fusra_opamp inp inn out vbn vbp sleep awake vdd vss size=1 comp_side=22.5 zero_width=5.73

* Set size to the op-amp's width over the unit op-amp's
* Every signal device and supply header scales with it at the unit's current density, so a
* larger op-amp keeps the unit's operating point. The cascode bias legs do not scale. Currents
* beside the devices are those at size 1. comp_side and zero_width size the compensation,
* which a larger op-amp sets for its own load.

* Bias the tail
* The lvt sources leak about 1.6 nA per unit at 85 C with their gates at vdd, so the two large
* ones take their supply through standard-threshold headers that open in power-down.
XMT tail vbp tail_supply vdd sky130_fd_pr__pfet_01v8_lvt w={100*size} l=1 nf={25*size} ad={29*size} as={29*size} pd={200*size+0.58} ps={200*size+0.58} $ 25 units, 500 uA
XST tail_supply sleep vdd vdd sky130_fd_pr__pfet_01v8 w={300*size} l=0.15 nf={30*size} ad={87*size} as={87*size} pd={600*size+0.58} ps={600*size+0.58} $ opens in power-down, about 5 mV drop

* Compare the inputs
* The wells go to vdd, not to the tail. The back bias raises the threshold, so the tail stays
* high enough for the pair to work with its gates down at 0.15 V.
XM1 fold_right inp tail vdd sky130_fd_pr__pfet_01v8_lvt w={144*size} l=1 nf={16*size} ad={41.76*size} as={41.76*size} pd={288*size+0.58} ps={288*size+0.58} $ 144 um2, offset and gm
XM2 fold_left inn tail vdd sky130_fd_pr__pfet_01v8_lvt w={144*size} l=1 nf={16*size} ad={41.76*size} as={41.76*size} pd={288*size+0.58} ps={288*size+0.58} $ as XM1

* Fold into a cascoded mirror
* The pair works into low fold nodes (about 0.3 V), so it keeps its drain voltage at 0.15 V
* input. The mirror is on the NMOS side, where both branches carry the same current at nearly
* the same drain voltages, so the stage has almost no systematic offset. The mirror and the
* current sources above it set most of the random offset, so they are long.
XM3 fold_left mirror vss vss sky130_fd_pr__nfet_01v8_lvt w={40*size} l=1 nf={10*size} ad={11.6*size} as={11.6*size} pd={80*size+0.58} ps={80*size+0.58} $ 350 uA, long for matching, narrow for a fast mirror pole
XM4 fold_right mirror vss vss sky130_fd_pr__nfet_01v8_lvt w={40*size} l=1 nf={10*size} ad={11.6*size} as={11.6*size} pd={80*size+0.58} ps={80*size+0.58} $ as XM3
XMC3 mirror vcasn fold_left vss sky130_fd_pr__nfet_01v8_lvt w={24*size} l=0.25 nf={4*size} ad={6.96*size} as={6.96*size} pd={48*size+0.58} ps={48*size+0.58} $ 100 uA, small fold capacitance
XMC4 first vcasn fold_right vss sky130_fd_pr__nfet_01v8_lvt w={24*size} l=0.25 nf={4*size} ad={6.96*size} as={6.96*size} pd={48*size+0.58} ps={48*size+0.58} $ as XMC3

* Source the cascode branches
XM8L top_left vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={40*size} l=2 nf={10*size} ad={11.6*size} as={11.6*size} pd={80*size+0.58} ps={80*size+0.58} $ 5 units, 100 uA, long for matching
XM8R top_right vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={40*size} l=2 nf={10*size} ad={11.6*size} as={11.6*size} pd={80*size+0.58} ps={80*size+0.58} $ as XM8L
XM9L mirror vcasp top_left vdd sky130_fd_pr__pfet_01v8_lvt w={50*size} l=0.5 nf={5*size} ad={14.5*size} as={14.5*size} pd={100*size+0.58} ps={100*size+0.58} $ 2 uA/um, as XMB6
XM9R first vcasp top_right vdd sky130_fd_pr__pfet_01v8_lvt w={50*size} l=0.5 nf={5*size} ad={14.5*size} as={14.5*size} pd={100*size+0.58} ps={100*size+0.58} $ as XM9L

* Bias the NMOS cascodes
* A diode at the cascodes' current density plus one unit through about 23 kohm leaves the
* mirror devices under them about 0.3 V of drain voltage.
XMB3 vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 20 uA
XRB1 vcasn ncas_bottom vss sky130_fd_pr__res_high_po w=1.41 l=75 $ about 23 kohm
XMB4 ncas_bottom ncas_bottom vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.25 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ density of XMC3

* Bias the PMOS cascodes
XMB5 vcasp ncas_bottom vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.25 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ one unit, 20 uA
XRB2 pcas_top vcasp vss sky130_fd_pr__res_high_po w=1.41 l=80 $ about 24 kohm
XMB6 pcas_top pcas_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ density of XM9L

* Drive the output
XM6 out first vss vss sky130_fd_pr__nfet_01v8_lvt w={220*size} l=0.18 nf={50*size} ad={63.8*size} as={63.8*size} pd={440*size+0.58} ps={440*size+0.58} $ short for a small gate, wide for 0.15 V at the output
XM7 out vbp out_supply vdd sky130_fd_pr__pfet_01v8_lvt w={220*size} l=1 nf={55*size} ad={63.8*size} as={63.8*size} pd={440*size+0.58} ps={440*size+0.58} $ 55 units, 1.1 mA
XSO out_supply sleep vdd vdd sky130_fd_pr__pfet_01v8 w={600*size} l=0.15 nf={60*size} ad={174*size} as={174*size} pd={1200*size+0.58} ps={1200*size+0.58} $ opens in power-down, about 5 mV drop

* Compensate the loop
XRZ first comp vss sky130_fd_pr__res_high_po w={zero_width} l=6.5 $ about 0.4 kohm at the unit, zero near the output pole
XCC comp out sky130_fd_pr__cap_mim_m3_1 w={comp_side} l={comp_side} $ about 1.05 pF at the unit, 340 MHz with the pair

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
Cw6 fold_left vss 5f
Cw7 fold_right vss 5f
Cw8 top_left vss 5f
Cw9 top_right vss 5f
.ends fusra_opamp
