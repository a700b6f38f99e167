* Fusra noise bench, high range
.include $ROOT/cells/fusra_ref.spice
.include $ROOT/cells/fusra_allpass.spice
.include $ROOT/cells/fusra_gain.spice
.include $ROOT/cells/fusra_channel.spice
.include $ROOT/benches/sipm.spice

* Supply and a 1 pC pulse that also serves as the noise input
Vdd vdd 0 {vdd}
Isignal det 0 dc 0 ac 1 pwl(0 0 100n 0 101n 100u 110n 100u 111n 0)
xsipm in det 0 sipm

* Hold the high range through the range pin
* The d_cosim logic does not act in an operating point, so the range bit is driven here as a
* held force would set it.
Rpd pd 0 50
Rrange range 0 50
xchannel in out range pd hit busy late vdd 0 fusra_analog
Cadc out 0 2p

.control
set num_threads=1
save v(out) v(xchannel.pre) v(xchannel.delay1) v(xchannel.delay2) v(xchannel.dly)
tran 0.05n 250n

* Measure the charge gain at each node, in volts per fC
meas tran base_pre find v(xchannel.pre) at=99n
meas tran top_pre max v(xchannel.pre) from=100n to=200n
meas tran base_delay1 find v(xchannel.delay1) at=99n
meas tran top_delay1 max v(xchannel.delay1) from=100n to=200n
meas tran base_delay2 find v(xchannel.delay2) at=99n
meas tran top_delay2 max v(xchannel.delay2) from=100n to=200n
meas tran base_dly find v(xchannel.dly) at=99n
meas tran top_dly max v(xchannel.dly) from=100n to=200n
meas tran base_out find v(out) at=99n
meas tran top_out max v(out) from=100n to=200n
let gain_pre = (top_pre - base_pre) / 1000
let gain_delay1 = (top_delay1 - base_delay1) / 1000
let gain_delay2 = (top_delay2 - base_delay2) / 1000
let gain_dly = (top_dly - base_dly) / 1000
let gain_out = (top_out - base_out) / 1000

* Time the pulse-height reading
* A reading of peak minus pre-pulse baseline subtracts a sample taken 2 ns before the pulse
* from one at the peak, which weights the noise power by 4 sin^2(pi f T) for their spacing T.
let near_top = base_out + 0.999 * (top_out - base_out)
meas tran peak_at when v(out)=near_top rise=1 from=100n
let spacing = peak_at - 98n
set spacing = "$&spacing"
let spacing_ns = spacing * 1e9
echo "reading_spacing_ns = $&spacing_ns"

* Integrate the noise at each node from 1 kHz to 1 GHz
* Drop the transient's save list first, which would otherwise hold back the noise vectors.
* Each noise run makes a spectrum plot and a total plot of its own, so each figure is kept in
* a list variable. The band edge is the first point at or above 1 MHz.
delete all
set totals = ( )
set belows = ( )
set aboves = ( )
set readings = ( )
foreach node xchannel.pre xchannel.delay1 xchannel.delay2 xchannel.dly out
  echo "noise: integrating at $node"
  noise v($node) Isignal dec 20 1k 1g
  setplot previous
  let power = onoise_spectrum^2
  let whole = integ(power)
  let reading = integ(power * 4 * sin(pi * frequency * $spacing)^2)
  let last = length(whole) - 1
  let edge = 0
  while frequency[edge] < 1e6
    let edge = edge + 1
  end
  let total = sqrt(whole[last])
  let below = sqrt(whole[edge])
  let above = sqrt(whole[last] - whole[edge])
  let read = sqrt(reading[last])
  set totals = ( $totals $&total )
  set belows = ( $belows $&below )
  set aboves = ( $aboves $&above )
  set readings = ( $readings $&read )
end

* Refer each figure to the input
setplot tran1
compose gain values gain_pre gain_delay1 gain_delay2 gain_dly gain_out
compose total values $totals
compose below values $belows
compose above values $aboves
compose read values $readings
let enc_total = total / gain
let enc_below = below / gain
let enc_above = above / gain
let enc_read = read / gain
let total = enc_total[4]
let read = enc_read[4]
let below = enc_below[4]
let above = enc_above[4]
echo "enc_fc = $&total"
echo "enc_reading_fc = $&read"
echo "enc_below_1mhz_fc = $&below"
echo "enc_above_1mhz_fc = $&above"

* Split each figure into the sections' shares
* A section's share is the quadrature growth of the input-referred noise across it.
foreach kind total below above read
  let enc = enc_$kind
  let previous = 0 * enc
  let k = 1
  while k < length(enc)
    let previous[k] = enc[k - 1]
    let k = k + 1
  end
  let added = enc^2 - previous^2
  let share_$kind = sqrt(added * (added gt 0)) + 0
end
let k = 0
foreach stage buffer allpass1 allpass2 allpass3 gain_stage
  let total = share_total[k]
  let below = share_below[k]
  let above = share_above[k]
  let read = share_read[k]
  set name_total = enc_{$stage}_fc
  set name_below = enc_{$stage}_below_1mhz_fc
  set name_above = enc_{$stage}_above_1mhz_fc
  set name_read = enc_{$stage}_reading_fc
  echo "$name_total = $&total"
  echo "$name_below = $&below"
  echo "$name_above = $&above"
  echo "$name_read = $&read"
  let k = k + 1
end
.endc
.end
