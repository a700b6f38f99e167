Fusra bias testbench

* Supplies, bias core and loads apart
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* Power-down input through 50 ohm
Vpd pdsource 0 pwl(0 0 2u 0 2.0002u {vdd} 4u {vdd} 4.0002u 0)
Rpd pdsource pd 50

Xbias pd vbn vbp sleep awake vdd 0 fusra_bias

* Unit loads at mid-supply drain voltage
Vsinkn drainn 0 0.9
XMLN drainn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsinkp drainp 0 0.9
XMLP drainp vbp vload vload sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate loads of the other blocks
Cgaten vbn 0 2p
Cgatep vbp vload 20p
Csleep sleep 0 1p
Cawake awake 0 1p

.control
set num_threads=1
save vbn vbp sleep awake i(Vdd) i(Vsinkn) i(Vsinkp)
echo "bias: transient with power-down from 2 us to 4 us"
tran 1n 6u

* Measure the running state
meas tran unit_n avg i(Vsinkn) from=1.8u to=1.9u
meas tran unit_p avg i(Vsinkp) from=1.8u to=1.9u
meas tran supply avg i(Vdd) from=1.8u to=1.9u
meas tran vbn_run avg v(vbn) from=1.8u to=1.9u
meas tran vbp_run avg v(vbp) from=1.8u to=1.9u

* Measure power-down
meas tran supply_pd avg i(Vdd) from=3.8u to=3.9u
meas tran vbn_pd avg v(vbn) from=3.8u to=3.9u
meas tran vbp_pd avg v(vbp) from=3.8u to=3.9u
meas tran sleep_pd avg v(sleep) from=3.8u to=3.9u
meas tran awake_pd avg v(awake) from=3.8u to=3.9u

* Measure the wake-up after pd falls
let unit_sink = -i(Vsinkn)
meas tran unit_final avg unit_sink from=5.9u to=6u
let settle_low = unit_final*0.99
meas tran wake_at when unit_sink=settle_low rise=1 from=4u

let unit_n_ua = -unit_n*1e6
let unit_p_ua = unit_p*1e6
let idd_ua = -supply*1e6
let ipd_ua = -supply_pd*1e6
let vbn_v = vbn_run
let vbp_v = vbp_run
let vbn_pd_v = vbn_pd
let vbp_pd_v = vbp_pd
let wake_ns = (wake_at-4u)*1e9
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbn_pd_v = $&vbn_pd_v"
echo "vbp_pd_v = $&vbp_pd_v"
echo "wake_ns = $&wake_ns"
.endc
.end
