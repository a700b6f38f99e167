* Fusra model bench, pulse bend of the gain stage in both ranges
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/fusra_gain.spice

* Supply, bias and baseline
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbp sleep awake vdd 0 fusra_bias
Vvbl vbl 0 $VBL_V

* Shape a 10 ns pulse with 1 ns and 3 ns poles, as the front end does
.param amplitude=0 low_range=0
Vpulse source 0 pulse($VBL_V {$VBL_V+amplitude} 20n 1n 1n 9n 1)
Rinput source input 1k
Cinput input 0 1p
Einput inputbuf 0 input 0 1
Rpre inputbuf prepole 1k
Cpre prepole 0 3p
Epre dly 0 prepole 0 1

* Gain stage in the range that low_range selects
Vrange range_source 0 {vdd*low_range}
Rrange range_source range 50
Xgain dly vbl range out vbn vbp sleep awake vdd 0 fusra_gain
Cload out 0 2p

.control
set num_threads=1
save out

* Take the peak gain at a tenth of full scale and at full scale in each range
foreach range_bit 0 1
  alterparam low_range=$range_bit
  if $range_bit = 0
    set full = $HIGH_FULL_V
  else
    set full = $LOW_FULL_V
  end
  foreach fraction 0.1 1.0
    let size = $fraction*$full
    set size = "$&size"
    alterparam amplitude=$size
    reset
    tran 20p 80n
    meas tran base find v(out) at=19n
    meas tran top max v(out) from=19n to=80n
    let gain = (top-base)/$size
    echo "model_gain: range bit $range_bit, $fraction of full scale, peak gain $&gain"
    if $fraction = 0.1
      set small_gain = "$&gain"
    end
  end
  let bend = gain/$small_gain - 1
  let full_peak = $small_gain*$full
  if $range_bit = 0
    echo "pulse_bend_high = $&bend"
    echo "pulse_full_scale_high_v = $&full_peak"
  else
    echo "pulse_bend_low = $&bend"
    echo "pulse_full_scale_low_v = $&full_peak"
  end
end
echo "model_gain: done"
.endc
.end
