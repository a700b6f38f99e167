Fusra bias start-up testbench

* Forced start
Vddf vddf 0 {vdd}
Vpdf pdf 0 0
Xforced pdf vbnf vbpf sleepf awakef vddf 0 fusra_bias
.nodeset v(xforced.core_n)=0.87 v(xforced.core_p)=0.93

* Fast supply ramp, 10 ns
Vdda vdda 0 pwl(0 0 1u 0 1.01u {vdd})
Vpda pda 0 0
Xfast pda vbna vbpa sleepa awakea vdda 0 fusra_bias

* Slow supply ramp, 100 us
Vdds vdds 0 pwl(0 0 1u 0 101u {vdd})
Vpds pds 0 0
Xslow pds vbns vbps sleeps awakes vdds 0 fusra_bias

* Power-down release through 50 ohm
Vddp vddp 0 {vdd}
Vpdp pdsource 0 pwl(0 {vdd} 120u {vdd} 120.0002u 0)
Rpdp pdsource pdp 50
Xrelease pdp vbnp vbpp sleepp awakep vddp 0 fusra_bias

* Unit sinks and gate loads
Vsinkf drainf 0 0.9
XMLF drainf vbnf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cnf vbnf 0 2p
Cpf vbpf vddf 20p
Vsinka draina 0 0.9
XMLA draina vbna 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cna vbna 0 2p
Cpa vbpa vdda 20p
Vsinks drains 0 0.9
XMLS drains vbns 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cns vbns 0 2p
Cps vbps vdds 20p
Vsinkp drainp 0 0.9
XMLP drainp vbnp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cnp vbnp 0 2p
Cpp vbpp vddp 20p

.control
set num_threads=1
save i(Vsinkf) i(Vsinka) i(Vsinks) i(Vsinkp)
echo "startup: forced start, 10 ns ramp, 100 us ramp and pd release at 120 us"
tran 10n 150u

* Compare each case with the forced start at the end
meas tran forced avg i(Vsinkf) from=145u to=150u
meas tran fast avg i(Vsinka) from=145u to=150u
meas tran slow avg i(Vsinks) from=145u to=150u
meas tran release avg i(Vsinkp) from=145u to=150u
let ratio_fast = fast/forced
let ratio_slow = slow/forced
let ratio_release = release/forced
let unit_forced_ua = -forced*1e6

* Pick the case farthest from one
let bias_ratio = ratio_fast
if abs(ratio_slow-1) > abs(bias_ratio-1)
  let bias_ratio = ratio_slow
end
if abs(ratio_release-1) > abs(bias_ratio-1)
  let bias_ratio = ratio_release
end
echo "unit_forced_ua = $&unit_forced_ua"
echo "ratio_fast = $&ratio_fast"
echo "ratio_slow = $&ratio_slow"
echo "ratio_release = $&ratio_release"
echo "bias_ratio = $&bias_ratio"
.endc
.end
