* Loop gain test deck
* A loop of ideal elements whose gain tests/loop_gain_test.tcl computes in closed form. The
* break sits at the amplifier's inverting input, where the amplifier loads the node with
* 100 kohm and 1 pF and the feedback network drives it from about 1 kohm, so a break that
* leaves either side unloaded reads a wrong gain. The runner sets ROOT.

* Amplifier and feedback network
* The amplifier inverts with a gain of 1000 through poles at 100 kHz and 60 MHz, and drives
* 5 pF through 100 ohm. The network halves the output, with 0.2 pF across its upper resistor.
.subckt test_loop amp network
Rin amp 0 100k
Cin amp 0 1p
Egain first 0 0 amp 1000
Rpole1 first pole1 1k
Cpole1 pole1 0 1.5915494309e-9
Ebuffer1 second 0 pole1 0 1
Rpole2 second pole2 1k
Cpole2 pole2 0 2.6525823849e-12
Ebuffer2 drive 0 pole2 0 1
Rout drive out 100
Cload out 0 5p
Rupper out network 2k
Cupper out network 0.2p
Rlower network 0 2k
.ends test_loop

* Break the loop in both copies
* Each 0 V source has its + terminal at the injection node, the amplifier's input.
xvoltage voltage_amp voltage_network test_loop
Vvoltage voltage_amp voltage_network dc 0 ac 1
xcurrent current_amp current_network test_loop
Vcurrent current_amp current_network dc 0 ac 0
Icurrent 0 current_amp dc 0 ac 1

* Open a third copy by a single voltage injection
* The source drives the amplifier's input alone and the network's side carries no input, so
* its margin must read wrong here.
xopen open_amp open_network test_loop
Vopen open_amp 0 dc 0 ac 1

.control
set num_threads=1
echo "loop_gain_test: known loop, both injections"
ac dec 40 1k 1g

* Hand the four vectors to the loop-gain arithmetic
set loop = known
let loop_v1 = v(voltage_amp)
let loop_i1 = i(vvoltage)
let loop_v2 = v(current_amp)
let loop_i2 = i(vcurrent)
.include $ROOT/benches/loop_gain.control

* Print the gain at five frequencies
let known_magnitude = mag(known_gain)
meas ac magnitude_1k find known_magnitude at=1e3
meas ac phase_1k find known_phase at=1e3
meas ac magnitude_100k find known_magnitude at=1e5
meas ac phase_100k find known_phase at=1e5
meas ac magnitude_1meg find known_magnitude at=1e6
meas ac phase_1meg find known_phase at=1e6
meas ac magnitude_10meg find known_magnitude at=1e7
meas ac phase_10meg find known_phase at=1e7
meas ac magnitude_100meg find known_magnitude at=1e8
meas ac phase_100meg find known_phase at=1e8
let unity_hz = known_unity
let pm_deg = known_pm

* Read the open copy
let open_gain = -v(open_network)/v(open_amp)
let open_db = db(open_gain)
let open_phase = 180/pi*cph(open_gain)
meas ac open_cross find open_phase when open_db=0 fall=1
let open_pm = 180 + open_cross

* Print the figures
echo "magnitude_1k = $&magnitude_1k"
echo "phase_1k = $&phase_1k"
echo "magnitude_100k = $&magnitude_100k"
echo "phase_100k = $&phase_100k"
echo "magnitude_1meg = $&magnitude_1meg"
echo "phase_1meg = $&phase_1meg"
echo "magnitude_10meg = $&magnitude_10meg"
echo "phase_10meg = $&phase_10meg"
echo "magnitude_100meg = $&magnitude_100meg"
echo "phase_100meg = $&phase_100meg"
echo "unity_hz = $&unity_hz"
echo "pm_deg = $&pm_deg"
echo "open_pm_deg = $&open_pm"
.endc
.end
