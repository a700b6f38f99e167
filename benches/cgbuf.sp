Fusra input buffer testbench

.include $ROOT/benches/sipm.spice

* Solve with KLU
* It runs these transients about a quarter faster with the same figures. Never in a .noise
* deck, where it gives wrong results.
.options klu

* Supplies, the buffer apart from its bias
Vdd vdd 0 {vdd}
Vbuf vddbuf 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbp sleep awake vdd 0 fusra_bias

* Reference stand-ins
Vvbl vbl 0 0.2
Vrest rest 0 1.1

* Detector with pulses of 0.3, 1, 3, 10, 30 and 100 pC, 200 ns apart from 50 ns
Xsipm pad det 0 sipm
Isig det 0 dc 0 pwl(0 0 50n 0 51n 30u 60n 30u 61n 0 250n 0 251n 100u 260n 100u 261n 0
+ 450n 0 451n 300u 460n 300u 461n 0 650n 0 651n 1m 660n 1m 661n 0
+ 850n 0 851n 3m 860n 3m 861n 0 1050n 0 1051n 10m 1060n 10m 1061n 0)
Iz 0 pad dc 0 ac 1
Vprobe pad in 0
Xdut in in pre sense sense_busy vbl rest vbp sleep awake vddbuf 0 fusra_cgbuf

* Comparator input loads
Csense sense 0 80f
Cbusy sense_busy 0 80f

* Loop broken at the Kelvin input: DC through the inductor, AC through the capacitor
Xbias2 pd vbn2 vbp2 sleep2 awake2 vdd 0 fusra_bias
Vvbl2 vbl2 0 0.2
Xsipm2 in2 det2 0 sipm
Lbreak in2 kelvin2 1g
Cinject loopsource kelvin2 1
Vloop loopsource 0 dc 0 ac 1
Xloop in2 kelvin2 pre2 sense2 busy2 vbl2 rest vbp2 sleep2 awake2 vdd 0 fusra_cgbuf

.control
set num_threads=1

* Operating point
echo "cgbuf: operating point"
op
let in_v = v(in)
let gate_v = v(xdut.gate)
echo "gate_v = $&gate_v"
let busy_dc_v = v(xdut.busy_load)
echo "busy_dc_v = $&busy_dc_v"
let pre_offset_mv = (v(pre)-v(vbl))*1e3
let idd_ma = -i(Vbuf)*1e3
echo "in_v = $&in_v"
echo "pre_offset_mv = $&pre_offset_mv"
echo "idd_ma = $&idd_ma"

* Input impedance and loop gain
echo "cgbuf: input impedance and loop gain"
ac dec 40 1k 10g
let zin = mag(v(in)/i(Vprobe))
meas ac zin_1m find zin at=1meg
let zin_ohm = zin_1m
echo "zin_ohm = $&zin_ohm"
let loop = -v(in2)/v(kelvin2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc find loop_db at=10k
meas ac cross_hz when loop_db=0 fall=1
meas ac cross_deg find loop_deg at=cross_hz
let pm_buffer_deg = 180+cross_deg
let cross_mhz = cross_hz/1e6
echo "loop_dc_db = $&loop_dc"
echo "cross_mhz = $&cross_mhz"
echo "pm_buffer_deg = $&pm_buffer_deg"
let sense_gain = mag(v(xdut.sense_load)/i(Vprobe))
meas ac sense_low find sense_gain at=1meg
let sense_corner = sense_low/sqrt(2)
meas ac sense_f3db when sense_gain=sense_corner fall=1
let sense_pole_ns = 1e9/(2*pi*sense_f3db)
echo "sense_pole_ns = $&sense_pole_ns"

* Mirror ratio of the delay output from the current into vbl
echo "cgbuf: mirror sweep"
dc Isig 0 10.5m 0.5m
let out_delay = i(Vvbl)
meas dc out_zero find out_delay at=0
meas dc out_1m find out_delay at=1m
meas dc out_500u find out_delay at=0.5m
meas dc out_10m find out_delay at=10m
meas dc in_10m find v(in) at=10m
meas dc gate_10m find v(xdut.gate) at=10m
meas dc mirror_10m find v(xdut.mirror) at=10m
let mirror_error_pct = (20*(out_1m-out_zero)/1m-1)*100
let ratio_500u = 20*(out_500u-out_zero)/0.5m
let ratio_10m = 20*(out_10m-out_zero)/10m
let mirror_spread_pct = (ratio_10m-ratio_500u)*100
let in_drop_mv = (v(in)[0]-in_10m)*1e3
echo "mirror_error_pct = $&mirror_error_pct"
echo "mirror_spread_pct = $&mirror_spread_pct"
echo "in_drop_mv = $&in_drop_mv"

* Pulses
echo "cgbuf: pulses of 0.3 pC to 100 pC"
save v(pre) v(sense) v(sense_busy) v(in) v(vbl) v(rest) v(vdd) v(xdut.mirror) v(xdut.gate)
tran 50p 1250n
let gain_low = 1e9
let gain_high = 0
let index = 0
foreach charge 0.3 1 3 10 30 100
  let start = 50n+200n*index
  let base_from = start-25n
  let base_to = start-5n
  let peak_to = start+60n
  meas tran base avg v(pre) from=$&base_from to=$&base_to
  meas tran top max v(pre) from=$&start to=$&peak_to
  let gain = (top-base)*1e3/$charge
  echo "cgbuf: $charge pC, pre baseline $&base V, charge gain $&gain mV/pC"
  if gain < gain_low
    let gain_low = gain
  end
  if gain > gain_high
    let gain_high = gain
  end
  let index = index+1
end
meas tran gain_03pc_base avg v(pre) from=25n to=45n
meas tran gain_03pc_top max v(pre) from=50n to=110n
meas tran gain_100pc_base avg v(pre) from=1025n to=1045n
meas tran gain_100pc_top max v(pre) from=1050n to=1110n
let gain_03pc = (gain_03pc_top-gain_03pc_base)*1e3/0.3
let gain_100pc = (gain_100pc_top-gain_100pc_base)*1e3/100
let charge_gain_spread_pct = (gain_high/gain_low-1)*100
echo "gain_03pc = $&gain_03pc"
echo "gain_100pc = $&gain_100pc"
echo "charge_gain_spread_pct = $&charge_gain_spread_pct"

* Buffer nodes at 100 pC
meas tran in_100pc min v(in) from=1050n to=1070n
meas tran mirror_100pc min v(xdut.mirror) from=1050n to=1070n
meas tran gate_100pc max v(xdut.gate) from=1050n to=1070n
echo "in_100pc_v = $&in_100pc"
echo "mirror_100pc_v = $&mirror_100pc"
echo "gate_100pc_v = $&gate_100pc"

* Sense and busy outputs
meas tran pre_low min v(pre) from=50n to=1250n
meas tran pre_top max v(pre) from=1050n to=1110n
meas tran sense_10 max v(sense) from=650n to=670n
meas tran busy_03 max v(sense_busy) from=50n to=80n
meas tran busy_low min v(sense_busy) from=60n to=120n
meas tran busy_end avg v(sense_busy) from=1230n to=1250n
let pre_max_v = pre_top
let pre_min_v = pre_low
let sense_10pc_mv = (sense_10-1.1)*1e3
let busy_03pc_mv = (busy_03-1.1)*1e3
let busy_under_mv = (busy_low-1.1)*1e3
let busy_end_mv = (busy_end-1.1)*1e3
echo "pre_max_v = $&pre_max_v"
echo "pre_min_v = $&pre_min_v"
echo "sense_10pc_mv = $&sense_10pc_mv"
echo "busy_03pc_mv = $&busy_03pc_mv"
echo "busy_under_mv = $&busy_under_mv"
echo "busy_end_mv = $&busy_end_mv"

* Power-down current of the buffer alone
echo "cgbuf: power-down"
let pd_level = vecmax(v(vdd))
alter Vpd dc = $&pd_level
save i(Vbuf) v(in)
op
let ipd_ua = -i(Vbuf)*1e6
let in_pd_v = v(in)
echo "ipd_ua = $&ipd_ua"
echo "in_pd_v = $&in_pd_v"
.endc
.end
