* Fusra model bench, wake-up of the analog path
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/cells/fusra_channel.spice
.include $ROOT/benches/sipm.spice

* Supply and SiPM at rest
Vdd vdd 0 {vdd}
Isignal det 0 0
xsipm in det 0 sipm

* Release power-down at 100 ns, in the high range that the logic resets to
Vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Rpd pd_source pd 50
Rrange range 0 50
xanalog in out range pd hit busy late vdd 0 fusra_analog
Cadc out 0 2p

.control
set num_threads=1
save v(out)
tran 0.5n 1.6u
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.txt v(out)
echo "model_wake: done"
.endc
.end
