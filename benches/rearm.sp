* Fusra re-arm bench, pairs across the clear edge
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/cells/fusra_ctrl.spice
.include $ROOT/cells/fusra_channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/cases/rearm_train.spice

.control
set num_threads=1
save v(out) v(range) v(xchannel.xanalog.dly) v(xchannel.xanalog.xgain.xnetwork.select)
* Step at most 0.2 ns
* The default cap of 50 ps took twice as long, and the inl figures moved by 0.01 mV or less.
tran 0.05n 4.25u 0 0.2n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata rearm.txt v(out) v(range) v(xchannel.xanalog.dly) v(xchannel.xanalog.xgain.xnetwork.select)
.endc
.end
