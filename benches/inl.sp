* Fusra linearity bench, forced ranges
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/cells/fusra_ctrl.spice
.include $ROOT/cells/fusra_channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/harness.spice
.include $ROOT/build/cases/inl_train.spice

.control
set num_threads=1
save v(out) v(range) v(xchannel.xanalog.pre)
* Step at most 0.2 ns
* The default cap of 50 ps took twice as long, and the inl figures moved by 0.01 mV or less.
tran 0.05n 2.65u 0 0.2n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata inl.txt v(out) v(range) v(xchannel.xanalog.pre)
.endc
.end
