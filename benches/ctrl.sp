Fusra range control through d_cosim
* The range logic runs from its Verilator library. Pulses set the range, hold it
* and re-arm it, with a busy pulse that no clock edge samples placed 22 ns
* before a planned clear, a short hit just before one, a late hit, both forced
* ranges and power-down. Clock edges lie at 0.1 ns + k * 25 ns.

.include $ROOT/cells/fusra_ctrl.spice

* Supply
vsupply vdd 0 {vdd}

* Clock, 40 MHz
vclk clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 12.3n 25n)

* Power-down, high at power-up
vpd pd_source 0 pwl(0 {vdd} 120n {vdd} 120.2n 0
+ 3050n 0 3050.2n {vdd} 3200n {vdd} 3200.2n 0)

* Busy comparator
vbusy busy_source 0 pwl(0 0
+ 50n 0 50.2n {vdd} 65n {vdd} 65.2n 0
+ 305n 0 305.2n {vdd} 325n {vdd} 325.2n 0
+ 705n 0 705.2n {vdd} 725n {vdd} 725.2n 0
+ 903n 0 903.2n {vdd} 913n {vdd} 913.2n 0
+ 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0
+ 1905n 0 1905.2n {vdd} 1925n {vdd} 1925.2n 0
+ 2105n 0 2105.2n {vdd} 2120n {vdd} 2120.2n 0
+ 2200n 0 2200.2n {vdd} 2210n {vdd} 2210.2n 0
+ 3005n 0 3005.2n {vdd} 3020n {vdd} 3020.2n 0
+ 3305n 0 3305.2n {vdd} 3320n {vdd} 3320.2n 0)

* Range comparator
vhit hit_source 0 pwl(0 0
+ 51n 0 51.2n {vdd} 55n {vdd} 55.2n 0
+ 306n 0 306.2n {vdd} 311n {vdd} 311.2n 0
+ 706n 0 706.2n {vdd} 711n {vdd} 711.2n 0
+ 1306n 0 1306.2n {vdd} 1311n {vdd} 1311.2n 0
+ 1522.6n 0 1522.8n {vdd} 1523.6n {vdd} 1523.8n 0
+ 1912n 0 1912.2n {vdd} 1916n {vdd} 1916.2n 0
+ 2106n 0 2106.2n {vdd} 2110n {vdd} 2110.2n 0
+ 2201n 0 2201.2n {vdd} 2205n {vdd} 2205.2n 0
+ 3006n 0 3006.2n {vdd} 3010n {vdd} 3010.2n 0
+ 3306n 0 3306.2n {vdd} 3310n {vdd} 3310.2n 0)

* Late window
vlate late_source 0 pwl(0 0 1910n 0 1910.2n {vdd} 1925n {vdd} 1925.2n 0)

* Force, 01 then 10 then automatic
vforce0 force0_source 0 pwl(0 0 2150n 0 2150.2n {vdd} 2300n {vdd} 2300.2n 0)
vforce1 force1_source 0 pwl(0 0 2300n 0 2300.2n {vdd} 2840n {vdd} 2840.2n 0)

* Source impedance and pin loads
rclk clk_source clk 50
rpd pd_source pd 50
rbusy busy_source busy 50
rhit hit_source hit 50
rlate late_source late 50
rforce0 force0_source force0 50
rforce1 force1_source force1 50
cclk clk 0 10f
cpd pd 0 10f
cbusy busy 0 10f
chit hit 0 10f
clate late 0 10f
cforce0 force0 0 10f
cforce1 force1 0 10f

* Logic, loaded by the switch driver
xctrl clk pd hit busy late force0 force1 range vdd 0 fusra_ctrl
crange range 0 5f

.control
set num_threads=1
save v(vdd) v(hit) v(busy) v(range)
tran 20p 3600n

let half = vecmax(v(vdd)) / 2
let full = vecmax(v(vdd))

* Measure set delay and re-arm times
meas tran set_delay_s trig v(hit) val=$&half rise=1 td=300n targ v(range) val=$&half rise=1 td=300n
meas tran rearm_s trig v(busy) val=$&half fall=1 td=320n targ v(range) val=$&half fall=1 td=320n
meas tran rearm_unsampled_s trig v(busy) val=$&half fall=1 td=910n targ v(range) val=$&half fall=1 td=910n
let set_delay_ns = set_delay_s * 1e9
let rearm_ns = rearm_s * 1e9
let rearm_unsampled_ns = rearm_unsampled_s * 1e9
echo "set_delay_ns = $&set_delay_ns"
echo "rearm_ns = $&rearm_ns"
echo "rearm_unsampled_ns = $&rearm_unsampled_ns"

* Check range at fixed times
* Sample on a uniform grid, since a meas in a loop prints each value.
linearize v(vdd) v(range)
let half = vecmax(v(vdd)) / 2
let full = vecmax(v(vdd))
compose check_time values 60n 120n 308n 524n 530n 720n 926.5n 1124n 1130n
+ 1526.5n 1724n 1730n 1914n 1920n 2112n 2153n 2204n 2303n 2800n 2860n
+ 3012n 3053n 3150n 3312n 3524n 3530n
compose check_level values 0 0 1 1 0 1 1 1 0
+ 1 1 0 0 0 1 0 0 1 1 0
+ 1 0 0 1 1 0
let errors = 0
let k = 0
while k < length(check_time)
  let when = check_time[k]
  let level = v(range)[floor(when / 20p + 0.5)]
  if abs(level - check_level[k] * full) > half
    let errors = errors + 1
    echo "range wrong at $&when s"
  end
  let k = k + 1
end
let checks = length(check_time)

echo "checks = $&checks"
echo "errors = $&errors"
.endc
.end
