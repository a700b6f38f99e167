# Fusra

Fusra is a hard-macro SiPM readout channel for a calorimeter sensor chip on SKY130, built from
1.8 V devices. It takes 10 ns current pulses of 100 fC to 100 pC from a SiPM and gives a voltage
pulse into a 2 pF ADC sampling load, amplified at 20 dB (high range) or 0 dB (low range), with a
range bit that says which. The range is chosen on chip for each pulse. A discriminator looks at
the undelayed pulse while a delay line of three first-order all-pass sections holds the signal
back, so the gain is set before the pulse reaches the switched-gain stage. The channel can be
powered down between spills.

```
         +--------------+ pre  +---------+   +---------+   +---------+ dly +------------+
 in ---->| fusra_cgbuf  |----->| allpass |-->| allpass |-->| allpass |---->| fusra_gain |----> out
 (SiPM)  | RGC + mirror |      +---------+   +---------+   +---------+     | x10 / x1   |     (2 pF)
         |              | sense  +------------+ hit  +------------+ range  |            |
         |              |------->| fusra_disc |----->| fusra_ctrl |------->| tap switch |
         |              |        |  (range)   |      | SV: latch, |------------------------> range
         |              | busy   +------------+ busy | re-arm,    |
         |              |------->| fusra_disc |--+-->| clock gate |
         +--------------+        |  (busy)    |  |   +------------+
                                 +------------+  |        ^ late
                                                 +--> fusra_window
 fusra_bias: beta multiplier, start-up, power-down buffer
 fusra_ref:  vbl (buffered 0.2 V), vth, vbusy and the sense rest level
```

## Results

Every figure below comes from one whole run of `.ci/run` (`make test`) on a clean clone of
commit 8c42498 with an empty HOME, which took 35.1 minutes of wall time and 228.5 CPU-minutes
(226.4 user and 2.1 system) on 8 cores, against a budget of 40 minutes and 180 CPU-minutes,
so the CPU budget is missed by 48.5 CPU-minutes (see below).
Both configurations run side by side, at tt, ss_cold and ff_hot. `signoff/fusra.toml`
simulates `fusra_cgbuf` and `fusra_disc` from their layout extracted for capacitance only and
every other block from its schematic, and `signoff/fusra_core.toml` extracts `fusra_cgbuf`
with its wire resistance, and the Status column says which. The model row compares the
behavioural model with that channel, the logic rows run the model and the RTL in Icarus, and
the slack and routing rows come from the logic placed and routed by the stock OpenROAD flow.
Worst is the worst corner or sample, and rows marked missed stand in `signoff/pending` with
their reason. `signoff/fusra.toml` ended SIGNOFF OPEN with its three faults caught. The core's
configuration ended SIGNOFF OPEN with zero DRC errors, LVS matched and both layout faults
caught (`mirror_finger_open` by LVS, `source_strap_narrow` by the static mirror error, which
it moves to -4.25% at ss_cold). The buffer's own rows with its wire resistance (small-pulse
gain, the `pre` sink's share, the saturation margins and the charge-gain spread) are missed,
and the design notes give what was found and tried for each. The stretch ENC figure integrates the output
noise from 1 kHz to 1 GHz with no baseline subtraction, and the `noise` bench also prints the
reading of peak minus pre-pulse baseline (about 1.4 times larger). The rows marked with a
finding in parentheses are the project's own, beside the locked rows. The datasheet's figure
table gives every row of the channel at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain step between ranges at 1 MHz | at least 19.5, at most 20.5 | 20.071 | dB | ff_hot | 20.037 | 20.071 | met, core capacitance only |
| Integral nonlinearity, high range, of full scale | at most 2 | 0.15204 | % | ff_hot | 0.050765 | 0.15204 | met, core capacitance only |
| Integral nonlinearity, low range, of full scale | at most 2 | 0.638 | % | ss_cold | 0.15308 | 0.638 | met, core capacitance only |
| -3 dB bandwidth, high range | at least 15 | 15.805 | MHz | ss_cold | 15.805 | 29.07 | met, core capacitance only |
| Range switch point under mismatch, mean +/- 3 sigma, typical corner | at least 8, at most 12 | 8.6482 | pC | tt, 3sigma of 20 samples | 8.6482 | 11.074 | met, core capacitance only |
| Range switch point at every corner | at least 6.5, at most 13.5 | 11.68 | pC | ff_hot | 8.8906 | 11.68 | met, core capacitance only |
| Wake-up from power-down release to baseline within 1% of full scale | at most 2 | 0.7447 | us | ss_cold | 0.2637 | 0.7447 | met, core capacitance only |
| Quiescent supply current | at most 18 | 14.726 | mA | tt | 14.726 | 14.726 | met, core capacitance only |
| Power-down supply current | at most 10 | 4.8277 | uA | ff_hot | 4.8277 | 4.8277 | met, core capacitance only |
| Equivalent noise charge, high range, estimated from .noise on the schematic | at most 15 | 95.849 | fC | ff_hot | 74.922 | 95.849 | missed, core capacitance only (stretch) |
| Integral nonlinearity, high range (stretch) | at most 1 | 0.15204 | % | ff_hot | 0.050765 | 0.15204 | met, core capacitance only (stretch) |
| Integral nonlinearity, low range (stretch) | at most 1 | 0.638 | % | ss_cold | 0.15308 | 0.638 | met, core capacitance only (stretch) |
| Whole channel, auto-ranging pulse train: wrong ranges, peaks or invariants | at most 0 | 0 |  | tt | 0 | 0 | met, core capacitance only |
| Whole channel, auto-ranging pulse train, every corner | at most 0 | 0 |  | tt | 0 | 0 | met, core capacitance only |
| Range settled before the delayed pulse reaches the gain stage | at least 0 | 3.3867 | ns | ff_hot | 3.3867 | 5.1887 | met, core capacitance only |
| Phase margin, gain stage at ratio 10 | at least 45 | 67.114 | deg | ff_hot | 67.114 | 73.248 | met, core capacitance only |
| Phase margin, gain stage at ratio 1 | at least 45 | 63.788 | deg | ff_hot | 63.788 | 66.674 | met, core capacitance only |
| Phase margin, worst all-pass section | at least 45 | 68.272 | deg | ff_hot | 68.272 | 80.291 | met, core capacitance only |
| Phase margin, current buffer regulation loop with 100 pF detector | at least 45 | 58.454 | deg | tt | 58.454 | 63.2 | met, core capacitance only |
| Bias current after a supply ramp over its forced-start value | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met, core capacitance only |
| Behavioural model against transistors, output peak over 20 charges | at most 3 | 1.6597 | % | ss_cold | 0.46528 | 1.6597 | met, model against the channel, core capacitance only |
| Self-checking bench around the behavioural model | at most 0 | 0 |  | tt | 0 | 0 | met, model and RTL |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met, RTL and gates |
| Worst slack, slow corner | at least 0 | 0.047 | ns | tt | 0.047 | 0.047 | met, routed logic |
| Worst slack, fast corner | at least 0 | 0.1928 | ns | tt | 0.1928 | 0.1928 | met, routed logic |
| Violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met, routed logic |
| Op-amp DC gain in the gain stage's loop (B-3) | at least 60 | 66.439 | dB | ff_hot | 66.439 | 77.299 | met, core capacitance only |
| Op-amp unity-gain bandwidth into the gain stage's load (DR-1) | at least 250 | 300.45 | MHz | ss_cold | 300.45 | 348.48 | met, core capacitance only |
| Op-amp unity-gain bandwidth at the typical corner (DR-1) | at least 300 | 338.5 | MHz | tt | 338.5 | 338.5 | met, core capacitance only |
| DC error at dly under mismatch, mean +/- 3 sigma (B-4, DR-5) | at least -15, at most 15 | 28.855 | mV | tt, 3sigma of 20 samples | -21.846 | 28.855 | missed, core capacitance only |
| High-range output baseline, above the output device's knee and a preshoot (R2-4, B-4) | at least 0.25 | 0.34867 | V | ss_cold | 0.34867 | 0.4983 | met, core capacitance only |
| High-range output baseline under mismatch, mean - 3 sigma (R2-4, B-4) | at least 0.25 | 0.17814 | V | tt, 3sigma of 20 samples | 0.17814 | 0.66941 | missed, core capacitance only |
| High-range gain at 1 MHz with -15 mV of DC error at dly (R2-4) | at least 19.5, at most 20.5 | 20.113 | dB | ff_hot | 20.034 | 20.113 | met, core capacitance only |
| Pulse-peak ratio between ranges, 5 pC high against 50 pC low (DR-6) | at least 9.7, at most 10.3 | 10.21 |  | ff_hot | 9.8041 | 10.21 | met, core capacitance only |
| High-range gain per charge at 10 pC against 1 pC (D-4) | at least -1.5, at most 1.5 | -0.47815 | % | ss_cold | -0.47815 | 0.44275 | met, core capacitance only |
| Low-range gain per charge at 100 pC against 10 pC (D-4) | at least -1.5, at most 1.5 | -2.8776 | % | ss_cold | -2.8776 | -0.65916 | missed, core capacitance only |
| Narrowest accepted hit near the switch point, against the range flop's slow-corner set width (B-7) | at least 0.62 | 0.93672 | ns | ff_hot | 0.93672 | 2.2289 | met, core capacitance only |
| Busy falls after a 0.3 pC and a 10 pC pulse (R2-2) | at least 1 | 1 |  | tt | 1 | 1 | met, core capacitance only |
| Largest voltage held for 1 ns across two terminals of a comparator device over a 100 pC pulse and 450 ns after it, against the 1.8 V devices' rating (E-1) | at most 1.95 | 1.9031 | V | ff_hot | 1.7237 | 1.9031 | met, core capacitance only |
| Re-arm pairs at eight phases of a clock period: wrong ranges, peaks or invariants (R2-1) | at most 0 | 0 |  | tt | 0 | 0 | met, core capacitance only |
| Range switch point at every corner, current buffer and discriminator drawn and extracted (core configuration) | at least 6.5, at most 13.5 | 11.516 | pC | ff_hot | 8.7969 | 11.516 | met, core with wire resistance |
| Integral nonlinearity, high range, of full scale, with the core's wire resistance (core configuration) | at most 2 | 0.13645 | % | ff_hot | 0.094911 | 0.13645 | met, core with wire resistance |
| Integral nonlinearity, low range, of full scale, with the core's wire resistance (core configuration) | at most 2 | 0.63058 | % | ss_cold | 0.13169 | 0.63058 | met, core with wire resistance |
| Pulse-peak ratio between ranges, 5 pC high against 50 pC low, with the core's wire resistance (DR-6, C-1) (core configuration) | at least 9.7, at most 10.3 | 10.222 |  | ff_hot | 9.8024 | 10.222 | met, core with wire resistance |
| Charge gain at pre from 1 pC to 100 pC, largest over smallest, with the buffer's wire resistance (B-1, C-1) (core configuration) | at most 1 | 1.6755 | % | tt | 0.69323 | 1.6755 | missed, core with wire resistance |
| Input impedance at rest, with the buffer's wire resistance (DR-2, DR-8, C-1) (core configuration) | at least 4, at most 6 | 7.7951 | ohm | ss_cold | 3.35 | 7.7951 | missed, core with wire resistance |
| Static mirror error of the delay output at 10 mA, at the output level that 10 mA gives, with the buffer's wire resistance (C-1) (core configuration) | at least -1, at most 1 | 0.61323 | % | ff_hot | -0.23298 | 0.61323 | met, core with wire resistance |
| Charge gain at pre at 1 pC against 10 pC, each read against a run without pulses, with the buffer's wire resistance (D-1, Q-5) (core configuration) | at least -0.3, at most 0.3 | -1.5302 | % | ff_hot | -1.5302 | -0.092652 | missed, core with wire resistance |
| Share of the pre sink in a static 10 mA step, load error less mirror error, with the buffer's wire resistance (D-2) (core configuration) | at least -0.3, at most 0.3 | -1.5187 | % | ff_hot | -1.5187 | -0.4183 | missed, core with wire resistance |
| Least saturation margin of the delay output's devices over a 100 pC pulse, with the buffer's wire resistance (D-1, D-3) (core configuration) | at least 50 | -259.57 | mV | ff_hot | -259.57 | 55.311 | missed, core with wire resistance |
| Least saturation margin of the sense and busy outputs' mirror devices over a 100 pC pulse, with the buffer's wire resistance (D-1, Q-2) (core configuration) | at least 50 | -276.84 | mV | ff_hot | -276.84 | -64.919 | missed, core with wire resistance |
| Least saturation margin of the sense output's mirror device and cascode over a 100 pC pulse, with the buffer's wire resistance (D-1, Q-2) (core configuration) | at least 50 | -182.36 | mV | ff_hot | -182.36 | -62.533 | missed, core with wire resistance |
| Least saturation margin of the busy output's mirror device and cascode over a 100 pC pulse, with the buffer's wire resistance (D-1, Q-1) (core configuration) | at least 50 | -276.84 | mV | ff_hot | -276.84 | -132.46 | missed, core with wire resistance |
| Busy output's rest level, held by its trim loop, with the buffer's wire resistance (Q-1) (core configuration) | at least 0.3, at most 0.7 | 0.44859 | V | ss_cold | 0.44859 | 0.5291 | met, core with wire resistance |

The crossing corners (slow and cold at 1.9 V, fast and hot at 1.7 V, and each process corner
with the passives at the other extreme) are run outside CI by `make crossings`, and
`doc/crossings.rst` records that run, misses included. It was run on commit a6c409e. At
ss, -20 C, 1.7 V with the passives low it misses busy on a 0.3 pC pulse, the mirror error at
10 mA (-1.14%) and the switch point (14.68 pC against 6.5 pC to 13.5 pC), all three listed in
`signoff/pending`, besides the buffer's rows that miss at the sign-off corners too. The gain
stage's ratio-1 loop keeps 54.8 deg there. At ff, 85 C, 1.9 V with the passives high the
op-amp's bandwidth into the gain stage's load is 270 MHz, which meets the 250 MHz bound of
every corner and misses the 300 MHz bound of the typical corner, and that stands in
`signoff/pending` as well.

The run took 228.5 CPU-minutes against 180, where the run of c37957e took 186.4. A second
clean-clone run, of f1675bd, which changed only documents, took 38.3 minutes and 246.6
CPU-minutes, and a third, of b52d236, which prints the comparator's device voltages at full
precision again, took 29.3 minutes and 185.9 CPU-minutes (184.1 user and 1.8 system) and gave
every row of the table above the same worst, least and greatest figures. Since c37957e the comparator's latch has gained devices, the gain stage's
compensation has grown, the `rating` bench has been added and the `stab` bench runs each loop
twice. `rating` and `stab` took about 2.5 minutes of wall time between them at the three
corners. The core's `inl` runs with the buffer's wire resistance remain the longest, at about
20 minutes of wall time each under the shared load. In runs here at tt, with the two commits'
benches at once and at most six runs on the 8 cores, the `main` bench took 479 CPU-seconds
with the circuits of 8c42498 and 486 with those of c37957e, `hit` took 256 and 245, and
`switch` took 80 and 82 against 53 and 67 in two runs each. Of these only the switch search
has grown, and CI runs it 26 times. The same circuits have moved by a fifth or more from run
to run here before (197, 236 and 283 CPU-minutes for one commit). The CPU budget stays missed.

## Ports

| Pin | Type | Description |
|---|---|---|
| in | analog in | SiPM cathode. The signal current flows out of the pin, which rests near 0.65 V. |
| out | analog out | Pulse into the ADC's 2 pF, measured from the baseline of its range. The full scale is the output at 10 pC in the high range and at 100 pC in the low range, 0.37 V to 0.45 V over the corners (the `inl` bench prints both at each corner, and the datasheet lists them). |
| range | digital out | 1 when the pulse is amplified at 0 dB. |
| pd | digital in | Power-down, active high. It resets the logic and stops its clock. |
| clk | digital in | 40 MHz clock for the re-arm timer. |
| force0, force1 | digital in | force[1:0] of 00 or 11 is automatic, 01 holds the high range, 10 holds the low range. |
| vdd, vss | supply | 1.7 V to 1.9 V, -20 C to 85 C. |

The high-range baseline lies 0.16 V to 0.29 V above the low-range baseline (0.2 V), so that the
gain stage's output device stays saturated under a preshoot. Every figure of the
specification that is given "of full scale" divides by the full scale that the output really
reaches at that corner, which lies above or below the 0.4 V of the plan as the corner's
resistors and bandwidth move it.

## Bias and supply currents

The bias generator is a constant-gm beta multiplier, so its unit follows the kit's resistors
and mobility over the corners, and the op-amps' bandwidth follows it. Every current that cancels
another (the quiescent sinks at `in`, at the level shift and at `pre`) is a copy of the same
unit and is ratioed to what it cancels. The figures below come from `signoff sim` runs of the
`bias` bench on the schematic, and from the `supply` bench of the sign-off run named under
Results, which runs at tt and ff_hot only.

| Current | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bias unit (uA) | 20.1 | 13.7 | 31.4 |
| Bias generator (uA) | 184 | 127 | 286 |
| Channel, idle (mA) | 14.73 | | 23.09 |
| Channel, power-down (uA) | 0.30 | | 4.84 |

## How it works

The detector draws its current out of `in`. An NMOS regulated common-gate stage holds `in`
near 0.65 V and passes the current to a cascoded pfet_01v8_lvt mirror whose diode carries
about 1.4 mA at rest, so the mirror gate stays well above `in` at 10 mA. Its 1:20 output drives
the `pre` load of 1.37 kohm, which returns to `vbl` (0.2 V) and shapes the pulse with a 3 ns
pole, so that 100 pC peaks at about 0.77 V at `pre`, inside the first all-pass section's input
range at ss_cold. A sink from the input stage's bias leg removes the quiescent current at
`pre`, so the DC level at `dly` stays near `vbl`. The delay output's cascode has a level shift
of its own from the mirror gate, whose current a two-stage loop trims until the output's drain
sits at the diode's drain voltage, so the 1:20 ratio holds within 0.7% at 10 mA at every
corner.

The sense and busy outputs (1:5 each) take a fixed cascode gate of their own, set by a unit
current through a kit resistor, so their swing never reaches the nodes that carry the signal.
A clamp with that gate on each output returns the excess of a large pulse to `vss`. The sense
output drives its load, AC-coupled into the range comparator. The busy output drives a
40 kohm load whose rest level a trim device holds through a slow filter, while a sink ahead of
its cascode takes most of its quiescent current, so a pulse of 0.3 pC already sets `busy`.
All loads open in power-down.

Three all-pass sections delay `pre` by about 19 ns. Each is a folded cascode op-amp with an
inverting path of 4 kohm and a two-pole ladder, which loads `pre` lightly enough to keep the
high range's bandwidth. The gain stage is a non-inverting op-amp, twice as wide as the all-pass
op-amps and drawing twice their current, whose divider of nine units over one stays connected
in both ranges, and a transmission gate at the inverting input selects the tap or the output.
In the low range the non-inverting input takes `dly` through an RC matched to the high range's
closed-loop pole, so a pulse has the same shape in both ranges.

The range comparator holds a latch. It takes a decision while its own kit-RC window, started
by `busy`, is open, and keeps it until `busy` falls, so a pulse just above the switch point
gives a full-swing `hit` and a later decision gives none. The logic (`rtl/fusra_ctrl.sv`) sets
`range` through an asynchronous set on `hit`, and refuses a `hit` that comes while `late` is
high, which `fusra_window` raises about 1 ns after the comparator's window has closed. Each
`hit` and each `busy` reset a chain of eight quiet flops directly, and `range` clears once the
chain is full, so the gain changes back at least seven clock cycles after the last activity.
Two pulses closer than about 50 ns share the delay line, and a pulse under the busy threshold
(about 0.3 pC) can still meet a re-arm. These pile-up cases are outside the guarantee.

## Logic bench

The `logic` bench runs the behavioural model with the project's RTL in Icarus. It drives
trapezoid current pulses (1 ns edges, 10 ns at half height) and the 40 MHz clock, names every
check in its log, and prints `failures`, the failed checks of the channel bench and of the reset
test together. The delayed pulse has arrived once `dly` stays more than 1% of its peak off its
baseline for 1 ns. The reset test then runs on the RTL and on the gate netlist of `make
netlist`, and `unknown_outputs` counts the outputs that were X or Z after reset at either level.

| Check | What must hold |
|---|---|
| one_range | The range at the delayed pulse's arrival, at its peak and at its end is the same known value. |
| settled_first | No range change falls between the delayed pulse's arrival and its peak. |
| no_gain_change | No range change falls while `dly` carries the pulse. |
| decision | A pulse over 12 pC takes the low range and one under 8 pC stays in the high range, the specification's switch point at the typical corner. |
| busy_raised | A pulse of 1 pC or more raises `busy`. |
| rearm_after_hold | The range returns to high at a clock edge 200 ns to 225 ns after `hit` and `busy` last fell, never before, and never later. |
| force_01_holds_high, force_10_holds_low | A forced range holds through every pulse, and takes hold at once. |
| pd_clears_range, pd_holds_clear | `pd` clears the range at once and holds it clear, whatever the pulse or force. |
| channel_wakes | The model is awake within 5 us of `pd` falling. |

The pulses step across both thresholds and the clock phase, and re-arm pairs place a second
pulse of 20 pC, 5 pC, 0.5 pC or 0.2 pC around the clock edge at which the first pulse's hold
ends. Two cases lie outside the guarantee and are listed in the log without being counted.
A pulse that starts while `dly` still carries the one before shares the delay line, and a pulse
under 8 pC that starts in the previous pulse's hold is amplified in the held low range, or,
when it does not raise `busy`, can meet the re-arm partway through.

## Layout

The core, `fusra_cgbuf` and `fusra_disc`, is drawn by one Magic Tcl script each under
`layout/`, from the kit's device generators. Every wire of the buffer that carries the pulse's
current is drawn at coordinates that the script states. The mirror is one row of two-finger
units inside one ring: 40 diode units, 8 sense and 8 busy units, and the delay output's two
units 16.5 units either side of the centre, where a drop that peaks at the centre averages as
it does over the diode. A strap of metal2 to metal5 with a via array at every unit feeds the
mirror's sources along the array, a second strap takes the diode's drains up to the
common-gate device, and that device carries `in` on a metal4 plate with via arrays on every
column. The quiescent sinks and their reference are one interdigitated array of 5 um units with
dummies. The sense and busy outputs' cascodes, clamps, loads, sinks and bias legs stand below
the array with a channel of metal4 tracks of their own, apart from the signal devices above it,
and their drains leave the array on metal5 over a grounded metal4 plate, so no side net runs
beside a signal net. In the capacitance-only extraction, `busy_load` and `sense_load` couple
under 0.1 fF to `mirror`, `cascode` and `pre`, against 15 fF to 35 fF in the former drawing.
Each comparator pair is interdigitated with dummies inside its own ring. `make layout` writes
the GDS into `build/gds/`, and the pictures are drawn by `make pictures`.

`signoff/fusra.toml` simulates both cells from their layout extracted for capacitance only,
which keeps the whole channel's runs fast. `signoff/fusra_core.toml` extracts `fusra_cgbuf`
with its wire resistance (`fusra_disc`, which carries microamperes, stays capacitance only)
and holds there the switch point, the specification's two linearity rows and the buffer's own
rows. The design notes give each heavy net's resistance and its drop at 10 mA.

| Cell | Area (um2) | Picture |
|---|---|---|
| fusra_cgbuf | 109280 | `doc/fusra_cgbuf_layout.png` |
| fusra_disc | 11957 | `doc/fusra_disc_layout.png` |

## Documents

| Document | What you find there |
|---|---|
| `doc/datasheet.rst` | Ports, operating conditions, modes, signal levels, every figure at each corner with its source, the cases outside the guarantee with their rates, the plots and the layout. |
| `doc/figures.rst` | The datasheet's table of every row at each corner, written by `make datasheet` from a sign-off run. |
| `doc/model.rst` | The behavioural model's ports, equations and parameters, and its agreement with the transistors. |
| `doc/design_review.rst` | The review's findings and the bench or run that covers each. |
| `doc/design_notes.rst` | Each design failure met while the channel was built, with its cause and fix. |
| `doc/crossings.rst` | The block benches at the crossing corners, written by `make crossings`. |

## Using the project

You need ngspice 45 with XSPICE and `ngspice vlnggen`, Verilator, Icarus Verilog, Yosys with
`read_slang`, tclsh, Magic and Netgen, OpenROAD with its stock flow under `$FLOW_HOME`,
KLayout's Python module in `$PYTHON_EXE` for the pictures, gnuplot for the plots, and the
SKY130 kit under `$PDK_ROOT`. You also need `signoff`, the project's sign-off tool. Its last
line gives the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
check that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the logic library for d_cosim, draws the core and runs the main bench at tt, printing its figures. |
| `make test` | Builds everything from source, draws the core, runs the project's own tests, runs `signoff run` whole on `signoff/fusra.toml` and `signoff/fusra_core.toml` side by side (each into its own log under `build/test/`, printed when both have ended), and prints `signoff/pending`. |
| `make layout` | Draws the core's GDS into `build/gds/` with Magic. |
| `make pictures` | Draws the layout pictures in `doc/` with KLayout. |
| `make plots` | Draws the datasheet plots `doc/plot_*.png` with gnuplot from the last sign-off run of `signoff/fusra.toml`, or from the run's spec folder given as `SPEC_DIR=...`. It needs gnuplot and runs no simulation. |
| `make datasheet` | Writes `doc/figures.rst`, the datasheet's table of every row at each corner, from the same run as `make plots`. |
| `make crossings` | Runs each block bench at the crossing corners, outside CI, with the buffer's two benches in the core's configuration and its wire resistance, and writes `doc/crossings.rst`. `BENCHES="hit rating"` runs the named benches again and takes the others from their last run. |
| `make check-measure` | Tests the pulse measurements of the benches and the figures of the datasheet plots on inputs with known answers. |
| `make check-logic` | Runs the logic bench outside signoff, the model's self-checking bench and the reset test on the RTL and on the synthesised netlist. `make test` leaves it out, since signoff runs the same bench. |
| `make flow` | Places and routes the logic with the stock OpenROAD flow in `build/flow/` and prints its worst slack at the slow and fast Liberty corners and the router's violations. |

`.ci/run` installs what is missing and runs `make test` under `time`, so its log ends with the run's wall, user and system time.

In a fresh clone of commit c1420fa with an empty HOME, `make` drew the core and printed the main
bench's figures at tt (no errors, 4.35 ns of settling margin) in 8.1 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block. `fusra_channel.spice` is the top. |
| `layout/` | The Magic Tcl scripts of the core and the picture scripts. |
| `rtl/` | The range logic and its d_cosim wrapper. |
| `model/` | The real-number model of the channel, described in `doc/model.rst`. |
| `benches/` | ngspice decks, one a bench, the Tcl measurements that read their waveforms, and the logic bench in SystemVerilog with its Tcl runner. |
| `scripts/` | Logic builds, the pulse-train writer and the measurement procedures. |
| `tests/` | The project's own tests. `tests/cases/` holds the pulse lists of the benches, and `tests/faults/` the planted faults. |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items. |
| `doc/` | The design review, the design notes, the model's guide, the datasheet and its figures, the crossing report, the layout pictures and the datasheet plots. |
