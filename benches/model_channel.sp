* Fusra model bench, whole channel in automatic ranges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include fusra_ctrl.spice
.include $ROOT/cells/fusra_channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/harness.spice
.include model_train.spice

.control
set num_threads=1
save v(out) v(range)
tran 0.05n $STOP_NS 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata channel.txt v(out) v(range)
echo "model_channel: done"
.endc
.end
