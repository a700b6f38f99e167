Fusra gain stage bench

* Bias from the channel's own generator
* The matched RC in the low range follows the kit's res_high_po and cap_mim_m3_1, and the
* high-range pole follows the op-amp's GBW, which this generator sets. The peak ratio holds only
* with the two together, so no ideal current stands in here. The generator has its own supply,
* so the supply figures are the gain stage's alone.
Vdd vdd 0 {vdd}
Vddbias vddbias 0 {vdd}
.param asleep=0
Vpd pd 0 {vdd*asleep}
xbias pd vbn vbp sleep awake vddbias 0 fusra_bias
Vvbl vbl 0 {0.2*(1-asleep)}

* Shape a pulse on a DC level
.param level=0.2 amplitude=0 low_range=0
Vpulse source 0 pulse({level} {level+amplitude} 20n 1n 1n 9n 1)
Rinput source input 1k
Cinput input 0 1p
Einput inputbuf 0 input 0 1
Rpre inputbuf prepole 1k
Cpre prepole 0 3p
Epre shaped 0 prepole 0 1
Vac dly shaped dc 0 ac 1

* Drive the range bit, with an edge at 30 ns when range_step is set
.param range_step=0
Vrange rangesource 0 pwl(0 {vdd*low_range} 30n {vdd*low_range} 30.2n {vdd*abs(low_range-range_step)})
Rrange rangesource range 50

* Load the stage
.include $ROOT/cells/fusra_gain.spice
XDUT dly vbl range out vbn vbp sleep awake vdd 0 fusra_gain
Cload out 0 2p

.control
set num_threads=1
save v(out) v(dly) v(vdd) i(vdd) v(range) v(xdut.xnetwork.select)

* Measure high range
echo "gain: high range, AC"
alterparam low_range=0
reset
op
let baseline_high = v(out)
let idd = -i(vdd)*1e3
echo "baseline_high_v = $&baseline_high"
echo "idd_ma = $&idd"
ac dec 40 100k 1g
let gain = db(v(out))
meas ac gain_high find gain at=1meg
meas ac bw_high when gain=gain_high-3 fall=1
let bw_high_mhz = bw_high/1e6
echo "gain_high_db = $&gain_high"
set high_db = "$&gain_high"
echo "bw_high_mhz = $&bw_high_mhz"

* Measure low range
echo "gain: low range, AC"
alterparam low_range=1
reset
op
let baseline_low = v(out)
echo "baseline_low_v = $&baseline_low"
ac dec 40 100k 1g
let gain = db(v(out))
meas ac gain_low find gain at=1meg
meas ac bw_low when gain=gain_low-3 fall=1
let bw_low_mhz = bw_low/1e6
let step = $high_db - gain_low
echo "gain_low_db = $&gain_low"
echo "gain_step_db = $&step"
echo "bw_low_mhz = $&bw_low_mhz"

* Compare pulse peaks
echo "gain: pulse peaks in both ranges"
alterparam low_range=0
alterparam amplitude=0.03
reset
tran 20p 80n
meas tran base_high find v(out) at=19n
meas tran top_high max v(out) from=19n to=80n
let pulse_high = (top_high - base_high)/0.03
set pulse_high = "$&pulse_high"
alterparam low_range=1
alterparam amplitude=0.3
reset
tran 20p 80n
meas tran base_low find v(out) at=19n
meas tran top_low max v(out) from=19n to=80n
let pulse_low = (top_low - base_low)/0.3
let peak_ratio = $pulse_high/pulse_low
echo "peak_ratio = $&peak_ratio"

* Shift the DC level at dly
echo "gain: high range with DC error at dly"
alterparam low_range=0
alterparam amplitude=0
alterparam level=0.215
reset
ac lin 1 1meg 1meg
let gain_plus15 = db(v(out))
echo "gain_plus15_db = $&gain_plus15"
alterparam level=0.185
reset
op
let baseline_minus15 = v(out)
echo "baseline_minus15_v = $&baseline_minus15"
ac lin 1 1meg 1meg
let gain_minus15 = db(v(out))
echo "gain_minus15_db = $&gain_minus15"

* Lower dly by a full-scale preshoot
* A 7% preshoot of full scale is 28 mV at out, or 2.8 mV at dly in the high range.
alterparam level=0.1822
reset
ac lin 1 1meg 1meg
let gain_preshoot = db(v(out))
echo "gain_preshoot_db = $&gain_preshoot"

* Compare small pulses
echo "gain: 4 mV pulses at both DC errors"
alterparam amplitude=0.004
alterparam level=0.215
reset
tran 20p 80n
meas tran base_plus find v(out) at=19n
meas tran top_plus max v(out) from=19n to=80n
let pulse_plus15 = db((top_plus - base_plus)/0.004)
set pulse_plus15 = "$&pulse_plus15"
alterparam level=0.185
reset
tran 20p 80n
meas tran base_minus find v(out) at=19n
meas tran top_minus max v(out) from=19n to=80n
let pulse_minus15 = db((top_minus - base_minus)/0.004)
echo "pulse_gain_plus15_db = $pulse_plus15"
echo "pulse_gain_minus15_db = $&pulse_minus15"

* Time the switch driver
echo "gain: switch driver delay, both edges"
alterparam amplitude=0
alterparam level=0.2
alterparam range_step=1
alterparam low_range=0
reset
tran 5p 45n
meas tran supply find v(vdd) at=1n
let half_mark = supply/2
let high_mark = supply*0.9
let low_mark = supply*0.1
set half_mark = "$&half_mark"
set high_mark = "$&high_mark"
set low_mark = "$&low_mark"
meas tran range_up when v(range)=$half_mark rise=1
meas tran select_up when v(xdut.xnetwork.select)=$high_mark rise=1
let rise_delay = (select_up - range_up)*1e9
set rise_delay = "$&rise_delay"

* Time the output's move to the low-range baseline
* The band is 1% of full scale (4 mV) around the level at 44 ns.
meas tran settled find v(out) at=44n
let distance = abs(v(out) - settled)
meas tran leave when distance=0.004 cross=last
let settle = (leave - range_up)*1e9
echo "switch_settle_ns = $&settle"
alterparam low_range=1
reset
tran 5p 40n
meas tran range_down when v(range)=$half_mark fall=1
meas tran select_down when v(xdut.xnetwork.select)=$low_mark fall=1
let fall_delay = (select_down - range_down)*1e9
let driver_delay = max(fall_delay, $rise_delay)
echo "select_delay_ns = $&driver_delay"
alterparam range_step=0

* Sweep pulse size in both ranges
* The line runs through each range's own baseline and its full-scale peak. The figure is the
* worst deviation of another peak from it, in percent of the 0.4 V full scale.
echo "gain: pulse linearity in both ranges"
alterparam level=0.2
foreach range_bit 0 1
  alterparam low_range=$range_bit
  if $range_bit = 0
    set full = 0.0559
    set fractions = ( 1.0 0.1 0.3 0.5 0.7 1.4 )
  else
    set full = 0.559
    set fractions = ( 1.0 0.1 0.3 0.5 0.7 )
  end
  set worst = 0
  foreach fraction $fractions
    let size = $fraction*$full
    set size = "$&size"
    alterparam amplitude=$size
    reset
    tran 20p 80n
    meas tran base_sweep find v(out) at=19n
    meas tran top_sweep max v(out) from=19n to=80n
    let rise = top_sweep - base_sweep
    if $fraction = 1.0
      let slope = rise/$size
      set slope = "$&slope"
    end
    let deviation = abs(rise - $slope*$size)/0.4*100
    echo "  range $range_bit, $fraction FS, peak $&rise V, deviation $&deviation %"
    if deviation > $worst
      set worst = "$&deviation"
    end
  end
  if $range_bit = 0
    echo "linearity_high_pct = $worst"
  else
    echo "linearity_low_pct = $worst"
  end
end

* Power down
echo "gain: power-down"
alterparam asleep=1
alterparam level=0
alterparam amplitude=0
alterparam low_range=0
reset
tran 1n 200n
let ipd = -i(vdd)*1e6
meas tran ipd_ua find ipd at=200n
meas tran out_pd find v(out) at=200n
echo "ipd_ua = $&ipd_ua"
echo "out_pd_v = $&out_pd"
.endc
.end
