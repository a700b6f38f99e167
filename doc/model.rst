Behavioural model
=================

``model/fusra_channel.sv`` is a real-number SystemVerilog model of the whole channel for the
chip's own simulations. It has the top cell's ports, runs the project's own range logic
(``rtl/fusra_ctrl.sv``) for the range bit, and steps its analog path at a fixed time step of
10 ps. Every parameter is measured by the ``model`` bench from block runs of the transistors
at the corner that you simulate, and the same bench compares the model with the whole channel
of transistors on 20 pulses.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Port
     - Type
     - Description
   * - ``in``
     - ``input real``
     - Signal current of the SiPM, in A, positive when drawn out of the pin. The model
       includes the resonance of the detector's 100 pF and bond wire against the pin, so you
       drive it with the detector's own current. Set ``input_tau_ns`` and ``input_tau2_ns2``
       to 0 to drive it with the pin current instead.
   * - ``out``
     - ``output real``
     - Output voltage into the ADC's 2 pF, in V.
   * - ``range``
     - ``output logic``
     - 1 while the pulse is amplified at 0 dB, from the range logic.
   * - ``pd``
     - ``input logic``
     - Power-down, active high. It resets the logic and holds ``out`` at 0 V until
       ``wake_us`` after it falls.
   * - ``clk``
     - ``input logic``
     - 40 MHz re-arm clock of the range logic.
   * - ``force_range``
     - ``input logic [1:0]``
     - 00 or 11 automatic, 01 holds the high range, 10 holds the low range.

The model keeps these signals by name, so that a testbench can read them hierarchically.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Signal
     - Meaning
   * - ``sense``
     - Undelayed signal that the discriminators see, in V above the sense load's rest.
   * - ``pre``
     - Buffer output, in V.
   * - ``dly``
     - Delayed signal at the gain stage's input, in V.
   * - ``hit``
     - Range decision, held while ``busy`` is high.
   * - ``busy``
     - Busy discriminator.
   * - ``late``
     - High once ``busy`` has been high for ``window_ns``. The logic refuses a ``hit`` that
       comes while ``late`` is high.
   * - ``awake``
     - High once ``wake_us`` has passed since ``pd`` fell.

Equations
---------

Each low-pass of the model is ``H(s) = 1 / (1 + s tau + s^2 tau2)``, discretised with the
bilinear transform at the model's step. ``tau`` is the stage's delay at low frequency, and
``tau2`` is 0 for a single pole. With ``i`` the detector current:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Signal
     - Equation
   * - pin current ``i_p``
     - ``i`` through the input low-pass (``input_tau_ns``, ``input_tau2_ns2``)
   * - ``sense``
     - ``sense_ohm * i_p``
   * - ``pre``
     - ``vbl_v + pre_ohm * i_p * (1 + pre_bend * x_p + pre_bow * x_p^2)`` through a pole of
       ``pre_tau_ns``, with ``x_p = i_p / 10 mA``
   * - each of three sections
     - all-pass ``(1 - s allpass_tau) / (1 + s allpass_tau)`` followed by the low-pass
       (``section_tau_ns``, ``section_tau2_ns2``)
   * - ``dly``
     - ``pre`` through the three sections
   * - high range ``y_h``
     - ``gain_high * (dly - vbl_v)`` through the low-pass (``high_tau_ns``, ``high_tau2_ns2``)
   * - low range ``y_l``
     - ``gain_low * (dly - vbl_v)`` through the low-pass (``low_tau_ns``, ``low_tau2_ns2``)
   * - ``out``
     - ``baseline_high_v + y_h * (1 + bend_high * y_h / full_scale_high_v)`` while ``range``
       is 0, ``baseline_low_v + y_l * (1 + bend_low * y_l / full_scale_low_v)`` while it is 1

Both ranges run all the time, as the low range's matched RC does in the circuit, so a range
change moves ``out`` at once to the other range's value. The range discriminator decides when
``sense`` exceeds ``sense_ohm`` times the flat-top current of a 10 ns pulse of
``range_threshold_pc``, and releases ``range_hysteresis_pc`` below it. The busy discriminator
works the same way with its own threshold. Both decisions reach ``hit`` and ``busy`` after
``disc_delay_ns``. ``hit`` is taken only while ``late`` is low and is then held until
``busy`` falls. The AC coupling of the sense loads and the comparators' need for overdrive are
folded into the thresholds, which are the switch point and busy threshold measured with
10 ns pulses.

Parameters
----------

You set any parameter with a plusarg of the form ``+name=value`` at time zero. The defaults
are the figures of the model bench's tt run named under Results.

.. list-table::
   :header-rows: 1
   :widths: 22 9 11 58

   * - Parameter
     - Unit
     - Default
     - Meaning and block run
   * - ``step_ns``
     - ns
     - 0.01
     - Fixed time step
   * - ``input_tau_ns``
     - ns
     - 0.906238
     - Delay of the input resonance, fitted to the pin current over the detector current from 1
       MHz to 100 MHz, weighted by a 10 ns pulse (``model_ac``)
   * - ``input_tau2_ns2``
     - ns\ :sup:`2`
     - 1.09551
     - Curvature of the input resonance, from the same fit
   * - ``pre_ohm``
     - ohm
     - 52.9321
     - Transresistance from the pin to ``dly`` at 1 MHz (``model_ac``)
   * - ``pre_bend``
     - 
     - 0.0238499
     - Square term of the buffer's static curve over its linear term, for 10 mA
       (``model_buffer``)
   * - ``pre_bow``
     - 
     - -0.0221701
     - Cube term of the same curve over its linear term, for 10 mA
   * - ``pre_tau_ns``
     - ns
     - 5.41993
     - Group delay from the pin to ``pre`` at 1 MHz (``model_ac``)
   * - ``allpass_tau_ns``
     - ns
     - 1.4889
     - All-pass time constant of each section, from the delay line's group delay at 1 MHz less
       its low-passes (``model_ac``)
   * - ``section_tau_ns``
     - ns
     - 2.80618
     - Delay of each section's low-pass, fitted to the delay line's magnitude from 10 MHz to 80
       MHz (``model_ac``)
   * - ``section_tau2_ns2``
     - ns\ :sup:`2`
     - 2.93641
     - Curvature of each section's low-pass, from the same fit
   * - ``gain_high``
     - 
     - 10.0682
     - Gain of the high range, fitted to ``out`` over ``dly`` from 1 MHz to 100 MHz, weighted by
       the pulse at ``dly`` (``model_ac``)
   * - ``high_tau_ns``
     - ns
     - 3.53545
     - Delay of the high range's low-pass, from the same fit
   * - ``high_tau2_ns2``
     - ns\ :sup:`2`
     - 2.80069
     - Curvature of the high range's low-pass, from the same fit
   * - ``bend_high``
     - 
     - -0.00118582
     - Change of the gain stage's pulse gain from a tenth of full scale to full scale, high
       range (``model_gain``)
   * - ``full_scale_high_v``
     - V
     - 0.446598
     - Gain stage's pulse peak for the flat top of a 10 pC pulse at ``dly``, shaped by 1 ns and
       3 ns poles (``model_gain``)
   * - ``baseline_high_v``
     - V
     - 0.396937
     - ``out`` at rest in the high range (``model_ac``)
   * - ``gain_low``
     - 
     - 1
     - Gain of the low range, fitted as for the high range (``model_ac``)
   * - ``low_tau_ns``
     - ns
     - 2.95016
     - Delay of the low range's low-pass, from the same fit
   * - ``low_tau2_ns2``
     - ns\ :sup:`2`
     - 1.52818
     - Curvature of the low range's low-pass, from the same fit
   * - ``bend_low``
     - 
     - -0.00409324
     - Change of the pulse gain from a tenth of full scale to full scale, low range
       (``model_gain``)
   * - ``full_scale_low_v``
     - V
     - 0.455209
     - Gain stage's pulse peak for the flat top of a 100 pC pulse at ``dly`` (``model_gain``)
   * - ``baseline_low_v``
     - V
     - 0.201539
     - ``out`` at rest in the low range (``model_ac``)
   * - ``vbl_v``
     - V
     - 0.201029
     - ``vbl`` at rest (``model_ac``)
   * - ``sense_ohm``
     - ohm
     - 204.235
     - Transresistance from the pin to the sense load at 1 MHz (``model_ac``)
   * - ``range_threshold_pc``
     - pC
     - 9.375
     - Switch point, bisected with 10 ns pulses, a pulse counting only if ``hit`` rises before
       ``late`` (``model_front``)
   * - ``range_hysteresis_pc``
     - pC
     - 0.684555
     - Comparator hysteresis (``model_disc``) over ``sense_ohm``, as the charge of a 10 ns pulse
   * - ``busy_threshold_pc``
     - pC
     - 0.214063
     - Least charge that raises ``busy``, bisected with 10 ns pulses (``model_front``)
   * - ``busy_hysteresis_pc``
     - pC
     - 0.0363636
     - Comparator hysteresis over the busy load's transresistance at 1 MHz, as the charge of a
       10 ns pulse
   * - ``disc_delay_ns``
     - ns
     - 1.7058
     - Comparator delay at 10 mV of overdrive (``model_disc``)
   * - ``window_ns``
     - ns
     - 4.22189
     - Time from ``busy`` to ``late`` for a 12 pC pulse (``model_front``)
   * - ``wake_us``
     - us
     - 0.233638
     - Time from ``pd`` falling to ``out`` within 4 mV of its final baseline (``model_wake``)

Using the model
---------------

Compile the model with the range logic, without ``SYNTHESIS``, and give the parameters of
your corner as plusargs:

.. code-block:: sh

   iverilog -g2012 -o channel.vvp your_bench.sv model/fusra_channel.sv rtl/fusra_ctrl.sv \
       rtl/fusra_clock_gate.sv rtl/fusra_range_flop.sv
   vvp channel.vvp +gain_high=10.05 +high_tau_ns=4.66

The model starts awake when ``pd`` is low at its first step, as after a long power-up. The
range flop starts unknown, as the RTL does, until ``pd`` or eight quiet clock cycles clear it.
The model does not include noise, mismatch, the supply current, the kick of the gain switch
on ``out`` or the pile-up of two pulses in the delay line.

Agreement with the transistors
------------------------------

The ``model`` bench (``benches/model.tcl``) runs at each corner of the sign-off. It simulates
each block through the corner's models, with ``fusra_cgbuf`` and ``fusra_disc`` from their
extracted layout, and takes the parameters as follows.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Deck
     - What it measures
   * - ``model_ac.sp``
     - Operating point and AC response of the channel in both ranges. The input, front end,
       delay line and gain stage are each fitted in the band of a 10 ns pulse.
   * - ``model_buffer.sp``
     - Static curve of the buffer, from 0 to 10.5 mA.
   * - ``model_gain.sp``
     - Pulse gain of the gain stage at a tenth of full scale and at full scale in each range.
   * - ``model_front.sp``
     - Switch point, busy threshold and window of the front end, with 10 ns pulses.
   * - ``model_disc.sp``
     - Hysteresis and delay of the comparator.
   * - ``model_wake.sp``
     - Wake-up of the analog path after power-down, to within the wake bench's 4 mV band.

It then runs the 20 pulses of ``tests/cases/model_pulses.txt`` (0.5 pC to 6 pC and 15 pC to
100 pC, clear of the switch band) in automatic ranges on the whole channel of transistors,
with the logic in d_cosim, and on the model in Icarus with the measured parameters. Each peak
is measured from the baseline of its own range, and ``peak_error_pct`` is the largest error of
a model peak over the transistors' peak. A pulse that takes another range in the model is
compared all the same, so it shows as an error of several hundred percent.

Results
-------

The figures below come from the model bench of the clean-clone sign-off run of commit 010f9d4
(``.ci/run``), at each corner, with ``fusra_cgbuf`` and ``fusra_disc`` from their extracted
layout and the other blocks from their schematics. The defaults above come from the model
bench at tt on commit 1842dd1, after the busy tap was lowered (``signoff sim``, 1.59%). The
limit is the specification's 3%.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``peak_error_pct`` (%)
     - 1.61
     - 2.39
     - 1.72
   * - Worst pulse
     - 15 pC, low
     - 100 pC, low
     - 40 pC, low
   * - Pulses in another range
     - 0
     - 0
     - 0
   * - ``gain_high``
     - 10.068
     - 10.050
     - 10.093
   * - ``gain_low``
     - 1.000
     - 1.000
     - 1.000
   * - ``delay_ns`` (delay line at 1 MHz)
     - 17.35
     - 21.59
     - 13.75
   * - ``range_threshold_pc``
     - 9.375
     - 7.875
     - 12.125
   * - ``wake_us``
     - 0.234
     - 0.321
     - 0.175
   * - Bench time (min)
     - 4.8
     - 4.9
     - 4.9

At tt the model's high-range peaks lie within 0.9% of the transistors' and its low-range peaks
0.8% to 1.6% over them, the most at 15 pC, where the output is still recovering from the gain
switch when the pulse arrives (see the design notes).

The buffer has since been redrawn for its wire resistance, and its ``pre`` load raised to
1.37 kohm. In the clean-clone run of commit dfc85f7 the model bench gave 4.48% at tt, 4.96% at
ss_cold and 0.91% at ff_hot, so the agreement row misses and stands in ``signoff/pending``.
At tt the model's low-range peaks lie 4.0% to 4.5% over the transistors' from 15 pC to
100 pC, and its high-range peaks 0.8% to 2.4% over them. The model takes the buffer's
small-signal gain, while the drawn buffer's charge gain from 10 pC up lies about 2% under its
gain at 1 pC (see the design notes). The defaults above still come from commit 1842dd1,
before the new load, so the model at its defaults gives about 1.3 times less signal at ``pre``
than the channel does now. The model bench measures every parameter afresh at each corner,
so its agreement figures do not use the defaults.

A circuit fault
---------------

The planted fault ``tests/faults/divider_bottom_narrow.patch`` draws the bottom unit of the
gain stage's divider at the narrower width. With the patch applied to a copy of the tree, the
model bench at tt (``build/model_fault_tt`` in that copy) gave these parameters, against the
clean run of the same tree. Both runs are of commit b7908d8, before the gain stage's op-amp was
widened, so their clean figures differ a little from the Results above.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14

   * - Parameter
     - Clean
     - Fault
   * - ``gain_high``
     - 10.026
     - 5.521
   * - ``high_tau_ns``
     - 3.778
     - 1.777
   * - ``full_scale_high_v``
     - 0.426
     - 0.272
   * - ``baseline_high_v``
     - 0.3946
     - 0.3934
   * - ``peak_error_pct`` (%)
     - 1.88
     - 1.75

The fault moves ``gain_high`` by 45%, and the model, built from the faulty blocks, still
follows the faulty channel within 1.75%, so the agreement row does not catch it. The
``gain_step`` row does, as its ``[[fault]]`` entry in ``signoff/fusra.toml`` shows. No
``[[fault]]`` entry runs the model bench, because it would rerun about 5 minutes at each of
the three corners.
