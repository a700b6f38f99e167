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
* Step at most 0.8 ns
* The core's run with its wire resistance took 21 CPU-minutes a corner at 0.2 ns. Against
* 0.4 ns, the whole channel's run at 0.8 ns took a fifth fewer time points, moved the
* nonlinearity by at most 0.08% of full scale, the pulse-peak ratio by at most 0.11% and each
* compression by at most 0.16% at the three corners.
tran 0.05n 2.65u 0 0.8n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata inl.txt v(out) v(range) v(xchannel.xanalog.pre)
.endc
.end
