* Fusra channel harness
* The including deck gives the pulse train (Isignal into det, Vforce0 and Vforce1).

* Solve with KLU
* It runs these transients about a quarter faster with the same figures. Never in a .noise
* deck, where it gives wrong results.
.options klu

* Supply and SiPM
Vdd vdd 0 {vdd}
xsipm in det 0 sipm

* Drive logic inputs through 50 ohm
Vpd pd_source 0 0
Rpd pd_source pd 50
Vclk clk_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 12.3n 25n)
Rclk clk_source clk 50
Rforce0 force0_source force0 50
Rforce1 force1_source force1 50

* Channel into the ADC's sampling load
xchannel in out range pd clk force0 force1 vdd 0 fusra_channel
Cadc out 0 2p
