Fusra datasheet
===============

Fusra is a hard-macro SiPM readout channel on SKY130, built from 1.8 V devices. It takes
10 ns current pulses of 100 fC to 100 pC from a SiPM with 100 pF of detector capacitance and
gives a voltage pulse into a 2 pF ADC sampling load, amplified at 20 dB (high range) or 0 dB
(low range). The range is chosen for each pulse on chip. A discriminator looks at the
undelayed pulse while three all-pass sections hold the signal back by about 19 ns, so the gain
is set before the pulse reaches the switched-gain stage, and a range bit tells the ADC which
gain the pulse took. Between spills you can power the channel down to a few microamperes.

Every pulse is amplified in exactly one range, the range bit is settled before the delayed
pulse reaches the gain stage, and no pulse sees a gain change partway through. These three
invariants are checked on the whole channel at every corner by the main bench, and on the
behavioural model with the project's logic by the logic bench.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - in
     - analog in
     - SiPM cathode. The signal current flows out of the pin, which rests near 0.65 V.
   * - out
     - analog out
     - Pulse into the ADC's 2 pF, measured from the baseline of its range.
   * - range
     - digital out
     - 1 while the pulse is amplified at 0 dB.
   * - pd
     - digital in
     - Power-down, active high. It resets the logic and stops its clock.
   * - clk
     - digital in
     - 40 MHz clock for the re-arm timer.
   * - force0, force1
     - digital in
     - force[1:0] of 00 or 11 is automatic, 01 holds the high range, 10 holds the low range.
   * - vdd, vss
     - supply
     - 1.8 V supply and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.7 V to 1.9 V
   * - Temperature
     - -20 C to 85 C
   * - Input charge
     - 100 fC to 100 pC in a pulse 10 ns wide at half height, one pulse in each 1 us
   * - Detector
     - 100 pF, joined to ``in`` through about 5 ohm and 1 nH
   * - Output load
     - 2 pF
   * - Clock
     - 40 MHz

The rows are held at three corners. tt is typical process at 1.8 V and 27 C, ss_cold is slow
process at 1.7 V and -20 C with high resistors and capacitors, and ff_hot is fast process at
1.9 V and 85 C with low resistors and capacitors.

Modes
-----

In automatic mode (force 00 or 11) each pulse starts in the high range. A pulse above the
switch point (see Signal levels) trips the range comparator, and the logic sets ``range``
through an asynchronous set before the delayed pulse reaches the gain stage. The range is held
while ``busy`` is high and for eight quiet clock cycles after it falls (200 ns to 225 ns), and
then returns to high. A decision that comes too late to settle before the delayed pulse is
refused, and the pulse stays in the high range.

With force 01 the channel stays in the high range and with force 10 in the low range, whatever
the pulse. Use the forced modes to calibrate each range.

With ``pd`` high the bias, the op-amps, the comparators and the dividers carry no current, the
clock is gated off, ``range`` is cleared and ``out`` is pulled to ``vss``. When ``pd`` falls the
bias starts, ``out`` can swing up to the supply for about 0.1 us while the references settle,
and the output is within 1% of full scale of its final baseline within the wake-up time. A
decision taken during wake-up can set the low range until the first re-arm, so ignore ``out``
and ``range`` until the wake-up time has passed.

Signal levels
-------------

Each range has a baseline of its own. The low-range baseline is ``vbl`` (0.2 V), and the
high-range baseline lies about 0.16 V to 0.29 V above it over the corners, so that the gain
stage's output device stays saturated under a preshoot. Measure each pulse from the baseline of
its own range. The full scale is the output at 10 pC in the high range and at 100 pC in the low
range, and every figure given "of full scale" divides by the full scale that the output reaches
at that corner.

The figures below come from the ``inl``, ``main`` and ``switch`` benches of the clean-clone
sign-off run of commit 8c42498, with the core extracted for capacitance only.

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - ss_cold
     - ff_hot
   * - High-range full scale (V)
     - 0.419
     - 0.369
     - 0.445
   * - Low-range full scale (V)
     - 0.417
     - 0.372
     - 0.431
   * - Peak at ``pre`` at 100 pC (V)
     - 0.746
     - 0.755
     - 0.709
   * - High-range baseline (V)
     - 0.419
     - 0.349
     - 0.498
   * - Low-range baseline (V)
     - 0.204
     - 0.192
     - 0.214
   * - Switch point (pC)
     - 9.92
     - 8.89
     - 11.68

Figures
-------

The table Fusra figures at the end of this datasheet holds every row of the specification and
of the project at each corner, with its source and its status. It is written by
``scripts/datasheet.tcl`` from the sign-off run that it names. The sources are these:

- Transistor rows run on the whole channel, with the core (``fusra_cgbuf`` and ``fusra_disc``)
  simulated from its layout extracted for capacitance only and every other block from its
  schematic.
- The core's own configuration extracts ``fusra_cgbuf`` with its wire resistance and holds
  there the switch point, the specification's two linearity rows (``inl_high_core`` and
  ``inl_low_core``) and the buffer's rows. Those rows are given in the table Core with its wire
  resistance, since the figure table is written from the whole channel's run.
- The noise figure is an estimate from ``.noise`` and is a stretch row, expected unmet.
- The model row compares the behavioural model, with its parameters measured afresh from block
  runs at that corner, against the same transistors.
- The logic rows run the model with the project's RTL in Icarus, and the reset test on the RTL
  and on the synthesised netlist.
- The slack and routing rows come from the logic placed and routed by the kit's stock OpenROAD
  flow on sky130hd, timed at its slow and fast Liberty corners with a 5% derate.


Cases outside the guarantee
---------------------------

Two cases are outside the guarantee. Their rates below assume one pulse in each 1 us period at
a time spread evenly over the period, so the spacing of two pulses in a row spreads from 0 to
2 us with a density that rises linearly from zero, and a spacing under t (under 1 us) comes
with probability t squared over 2 us squared.

.. list-table::
   :header-rows: 1

   * - Case
     - What happens
     - Rate at one pulse per microsecond
   * - Pile-up closer than the hold
     - A pulse that starts within about 230 ns of a low-range pulse is amplified in the held
       low range whatever its charge, and two pulses closer than about 50 ns share the delay
       line.
     - 2.6% of pulses follow the one before within 230 ns, and 0.13% within 50 ns.
   * - A pulse under the busy threshold at a re-arm
     - A pulse under about 0.3 pC raises no ``busy``, so it does not extend the hold, and one
       that reaches the gain stage in the 40 ns around a re-arm can see the gain change.
     - About 1% of the pulses that follow a low-range pulse arrive in that window, and only
       those under 0.3 pC are affected.

Behavioural model
-----------------

A real-number SystemVerilog model of the channel with the top cell's ports is in
``model/fusra_channel.sv``. It runs the project's own RTL for the logic, and its parameters are
plusargs with typical defaults. The document Fusra behavioural model lists them and tells you
how the model bench measures them at each corner.

Plots
-----

The plots are drawn by ``make plots`` from the sign-off run named in Fusra figures.

.. image:: plot_pulses.png

.. image:: plot_linearity.png

.. image:: plot_switch_point.png

.. image:: plot_wake.png

Layout
------

The core is drawn by one Magic Tcl script a cell from the kit's device generators. The
buffer's wires that carry the pulse's current are sized for their resistance, within 0.2 ohm
from a pin to the devices on its 10 mA nets.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - fusra_cgbuf
     - 109280
   * - fusra_disc
     - 11957

.. image:: fusra_cgbuf_layout.png

.. image:: fusra_disc_layout.png

Core with its wire resistance
-----------------------------

These rows come from the core's configuration in the same run, with ``fusra_cgbuf`` extracted
with its wire resistance and ``fusra_disc`` for capacitance only. The rows marked missed stand
in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
   * - Range switch point (pC)
     - 6.5 to 13.5
     - 9.73
     - 8.80
     - 11.52
     - met
   * - High-range nonlinearity, of full scale (%)
     - at most 2
     - 0.111
     - 0.0949
     - 0.136
     - met
   * - Low-range nonlinearity, of full scale (%)
     - at most 2
     - 0.132
     - 0.631
     - 0.423
     - met
   * - Pulse-peak ratio, 5 pC high against 50 pC low
     - 9.7 to 10.3
     - 10.020
     - 9.802
     - 10.222
     - met
   * - Charge gain spread at pre, 1 pC to 100 pC (%)
     - at most 1
     - 1.68
     - 0.693
     - 1.55
     - missed
   * - Input impedance at rest (ohm)
     - 4 to 6
     - 4.53
     - 7.80
     - 3.35
     - missed
   * - Static mirror error at 10 mA (%)
     - -1 to 1
     - 0.223
     - -0.233
     - 0.613
     - met
   * - Charge gain at 1 pC against 10 pC (%)
     - -0.3 to 0.3
     - -0.977
     - -0.093
     - -1.53
     - missed
   * - Share of the ``pre`` sink at 10 mA (%)
     - -0.3 to 0.3
     - -0.731
     - -0.418
     - -1.52
     - missed

.. include:: figures.rst
