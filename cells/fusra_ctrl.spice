* Fusra range control
* The logic runs as Verilator code through d_cosim. Build the library with
* `tclsh scripts/build_cosim.tcl` before a deck includes this cell. The sign-off
* tool puts the project's root in place of $ROOT.
.subckt fusra_ctrl clk pd hit busy late force0 force1 range vdd vss

* Input thresholds
* Each input passes one gate before the flop, so each bridge carries the
* a21oi_1 delay at the slow Liberty corner with the 5% derate (0.16 ns).
ainputs [%vd(clk vss) %vd(pd vss) %vd(hit vss) %vd(busy vss) %vd(late vss) %vd(force1 vss) %vd(force0 vss)]
+ [clk_d pd_d hit_d busy_d late_d force1_d force0_d] fusra_ctrl_input
.model fusra_ctrl_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.16n fall_delay=0.16n

* Logic
* The delay bounds the routed dfbbp_1 asynchronous set to Q at the slow Liberty
* corner (ss, -40 C, 1.60 V) with the 5% derate, so with the input bridge it is
* the 1.15 ns that the flow's constraints hold hit to range to.
alogic [clk_d pd_d hit_d busy_d late_d force1_d force0_d] [range_d] fusra_ctrl_logic
.model fusra_ctrl_logic d_cosim simulation="$ROOT/build/cosim/fusra_ctrl_cosim.so" delay=0.99n

* Output level
* The ramp is the flop's output transition at the same corner. The bridge drives
* from ground, so vss must be at 0 V.
aoutput [range_d] [range] fusra_ctrl_output
.model fusra_ctrl_output dac_bridge out_low=0 out_high={vdd} t_rise=0.12n t_fall=0.12n
.ends fusra_ctrl
