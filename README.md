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

RESULTS_TABLE

## Ports

| Pin | Type | Description |
|---|---|---|
| in | analog in | SiPM cathode. The signal current flows out of the pin, which rests near 0.6 V. |
| out | analog out | Pulse into the ADC's 2 pF. Full scale is 0.4 V above the baseline of its range. |
| range | digital out | 1 when the pulse is amplified at 0 dB. |
| pd | digital in | Power-down, active high. It resets the logic and stops its clock. |
| clk | digital in | 40 MHz clock for the re-arm timer. |
| force0, force1 | digital in | force[1:0] of 00 or 11 is automatic, 01 holds the high range, 10 holds the low range. |
| vdd, vss | supply | 1.7 V to 1.9 V, -20 C to 85 C. |

## How it works

The detector draws its current out of `in`. An NMOS regulated common-gate stage holds `in` near
0.6 V and passes the current to a cascoded pfet_01v8_lvt mirror. Its 1:20 output drives the
`pre` load, which returns to `vbl` (0.2 V) and shapes the pulse with a 3 ns pole. A sink from
the input stage's bias leg removes the quiescent current at `pre`, so the DC level at `dly`
stays at `vbl`. A 1:10 output drives the sense load, AC-coupled into the range comparator, and
a 1:5 output with a larger load drives the busy comparator, so a pulse of 0.3 pC already sets
`busy`. Three all-pass sections delay `pre` by about 19 ns. The gain stage is a non-inverting
two-stage op-amp whose divider of nine units over one stays connected in both ranges, and a
transmission gate at the inverting input selects the tap or the output. In the low range the
non-inverting input takes `dly` through an RC matched to the high range's closed-loop pole, so a
pulse has the same shape in both ranges.

The logic (`rtl/fusra_ctrl.sv`) sets `range` through an asynchronous set on the rising edge of
`hit`. It refuses a `hit` that comes while `late` is high, which `fusra_window` raises a fixed
RC delay after `busy` rises, so a pulse whose decision comes too late stays in the high range.
Each `hit` and each `busy` reset a chain of eight quiet flops directly, and `range` clears once
the chain is full, so the gain changes back at least seven clock cycles after the last
activity. Two pulses closer than about 50 ns share the delay line, and a pulse under the busy
threshold (about 0.3 pC) can still meet a re-arm. These pile-up cases are outside the
guarantee.

## Using the project

You need ngspice 45 with XSPICE and `ngspice vlnggen`, Verilator, Icarus Verilog, Yosys with
`read_slang`, tclsh, and the SKY130 kit under `$PDK_ROOT`. You also need `signoff`, the
project's sign-off tool. Its last line gives the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every check that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the logic library for d_cosim and runs the main bench at tt, printing its figures. |
| `make test` | Builds everything from source, runs the project's own tests, runs `signoff run signoff/fusra.toml` whole and prints `signoff/pending`. |
| `make check-measure` | Tests the pulse measurements of the benches on signals with known answers. |
| `make check-logic` | Runs the Icarus test of the logic on the RTL and on the synthesised netlist. |

`.ci/run` installs what is missing and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block. `fusra_channel.spice` is the top. |
| `rtl/` | The range logic and its d_cosim wrapper. |
| `benches/` | ngspice decks, one a bench, and the Tcl measurements that read their waveforms. |
| `scripts/` | Logic builds, the pulse-train writer and the measurement procedures. |
| `tests/` | The project's own tests. `tests/cases/` holds the pulse lists of the benches. |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items. |
| `doc/` | The design review and the design notes. |
