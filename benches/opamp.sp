Fusra op-amp bench

* Stand in for the bias
Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
.param asleep=0
Ibn vdda vbn {20u*(1-asleep)}
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibp vbp 0 {20u*(1-asleep)}
XBP vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsleep sleep 0 {vdd*asleep}
Vawake awake 0 {vdd*(1-asleep)}

* Clamp the stand-ins in power-down
Sbn vbn 0 sleep 0 clamp
Sbp vdda vbp sleep 0 clamp
.model clamp sw vt=0.9 vh=0.1 ron=10 roff=1g

* Hold the open loop at DC
* A 1 GH choke closes the loop at DC only, and vshift sets the output level.
Vcm inp 0 0.4 ac 1
Vshift out shifted 0
Lfeed shifted inn 1g
Cfeed inn 0 1
XDUT inp inn out vbn vbp sleep awake vdd 0 fusra_opamp
Cload out 0 2p

.control
set num_threads=1
save v(out) v(inp) v(inn) i(vdd)

* Measure the loop at mid-range
echo "opamp: open loop at 0.4 V input, 0.6 V output"
alter vshift dc = 0.2
op
let idd = -i(vdd)*1e3
echo "idd_ma = $&idd"
ac dec 40 1 10g
let gain = db(v(out))
let phase = 180/pi*cph(v(out))
meas ac dc_gain find gain at=1
meas ac gbw when gain=0
meas ac phase_unity find phase when gain=0
let gbw_mhz = gbw/1e6
let pm = 180 + phase_unity
echo "gbw_mhz = $&gbw_mhz"
echo "dc_gain_db = $&dc_gain"
echo "pm_deg = $&pm"
set peak = "$&dc_gain"

* Measure the loop at the 0.2 V baseline
echo "opamp: open loop at 0.2 V input, 0.2 V output"
alter vcm dc = 0.2
alter vshift dc = 0
op
let offset = (v(inn) - v(inp))*1e3
echo "offset_mv = $&offset"
ac dec 40 1 10g
let gain = db(v(out))
let phase = 180/pi*cph(v(out))
meas ac dc_gain_baseline find gain at=1
meas ac gbw_baseline when gain=0
meas ac phase_baseline find phase when gain=0
let gbw_baseline_mhz = gbw_baseline/1e6
let pm_baseline = 180 + phase_baseline
echo "gbw_baseline_mhz = $&gbw_baseline_mhz"
echo "dc_gain_baseline_db = $&dc_gain_baseline"
echo "pm_baseline_deg = $&pm_baseline"

* Measure the gain where the op-amp works
* The points are the delay line's range (0.15 V to 0.8 V at both pins), the high-range
* baseline and peak of the gain stage, and the vbl buffer at 0.2 V.
echo "opamp: DC gain at the working levels"
set work_in = ( 0.15 0.2 0.4 0.6 0.8 0.2 0.26 )
set work_out = ( 0.15 0.2 0.4 0.6 0.8 0.4 0.95 )
set gain_min = 999
foreach k 1 2 3 4 5 6 7
  set level_in = $work_in[$k]
  set level_out = $work_out[$k]
  alter vcm dc = $level_in
  let shift = $level_out - $level_in
  alter vshift dc = $&shift
  ac lin 1 1 1
  let gv = db(v(out))
  echo "  input $level_in V output $level_out V gain $&gv dB"
  if gv < $gain_min
    set gain_min = "$&gv"
  end
end
echo "dc_gain_min_db = $gain_min"

* Sweep input level
echo "opamp: input range sweep, output held at 0.6 V, limits where the gain falls 6 dB"
set input_low = 99
set input_high = -99
foreach level 0.0 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0.9 0.95 1.0 1.05 1.1
  alter vcm dc = $level
  alter vshift dc = 0.6 - $level
  ac lin 1 1 1
  let gv = db(v(out))
  echo "  input $level V gain $&gv dB"
  if gv > $peak - 6
    if $level < $input_low
      set input_low = $level
    end
    if $level > $input_high
      set input_high = $level
    end
  end
end
echo "input_low_v = $input_low"
echo "input_high_v = $input_high"

* Sweep output level
echo "opamp: output range sweep, input at 0.4 V, limits where the gain falls 6 dB"
alter vcm dc = 0.4
set output_low = 99
set output_high = -99
foreach level 0.1 0.12 0.15 0.18 0.2 0.22 0.25 0.28 0.3 0.6 0.9 1.1 1.2 1.25 1.3 1.35 1.4 1.5
  alter vshift dc = $level - 0.4
  ac lin 1 1 1
  let gv = db(v(out))
  echo "  output $level V gain $&gv dB"
  if gv > $peak - 6
    if $level < $output_low
      set output_low = $level
    end
    if $level > $output_high
      set output_high = $level
    end
  end
end
echo "output_low_v = $output_low"
echo "output_high_v = $output_high"

* Power down
echo "opamp: power-down"
alterparam asleep=1
reset
tran 1n 200n
let ipd = -i(vdd)*1e6
meas tran ipd_ua find ipd at=200n
meas tran out_pd find v(out) at=200n
echo "ipd_ua = $&ipd_ua"
echo "out_pd_v = $&out_pd"
.endc
.end
