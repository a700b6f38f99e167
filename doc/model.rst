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
``tau2`` is 0 for a single pole. Each block also has a gain that depends on its own signal, as
the block runs give it at the levels where the channel uses the block. The buffer's gain is a
polynomial in its current, and each section and each range of the gain stage passes its
linear output ``y``, in V above its baseline, as ``c(y) = y * (1 + bend * y + bow * y^2)``
with its own ``bend`` and ``bow``. With ``i`` the detector current:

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
     - ``vbl_v + pre_ohm * i_p * (pre_gain + pre_bend * x_p + pre_bow * x_p^2)`` through a pole
       of ``pre_tau_ns``, with ``x_p = i_p / 10 mA``
   * - section ``k`` of three
     - all-pass ``(1 - s allpass_tau) / (1 + s allpass_tau)`` followed by the low-pass
       (``section_tau_ns``, ``section_tau2_ns2``), then ``c(y)`` with ``sectionk_bend`` and
       ``sectionk_bow``
   * - ``dly``
     - ``pre`` through the three sections
   * - high range ``y_h``
     - ``gain_high * (dly - vbl_v)`` through the low-pass (``high_tau_ns``, ``high_tau2_ns2``)
   * - low range ``y_l``
     - ``gain_low * (dly - vbl_v)`` through the low-pass (``low_tau_ns``, ``low_tau2_ns2``)
   * - ``out``
     - ``baseline_high_v + y_h * (1 + high_bend * y_h + high_bow * y_h^2)`` while ``range`` is
       0, ``baseline_low_v + y_l * (1 + low_bend * y_l + low_bow * y_l^2)`` while it is 1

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
     - 0.940597
     - Delay of the input resonance, fitted to the pin current over the detector current from 1 MHz
       to 100 MHz, weighted by a 10 ns pulse (``model_ac``)
   * - ``input_tau2_ns2``
     - ns\ :sup:`2`
     - 1.11724
     - Curvature of the input resonance, from the same fit
   * - ``pre_ohm``
     - ohm
     - 66.9462
     - Transresistance from the pin to ``dly`` at 1 MHz (``model_ac``)
   * - ``pre_gain``
     - 
     - 1.00632
     - Constant term of the buffer's charge gain at ``pre`` over that of the model's linear front
       end (the three parameters above and ``pre_tau_ns``), fitted as a quadratic in the flat-top
       current over 10 mA to pulses of 0.1 pC to 100 pC (``model_buffer``)
   * - ``pre_bend``
     - 
     - 0.0497418
     - Linear term of the same fit
   * - ``pre_bow``
     - 
     - -0.0367758
     - Square term of the same fit
   * - ``pre_tau_ns``
     - ns
     - 6.00911
     - Group delay from the pin to ``pre`` at 1 MHz (``model_ac``)
   * - ``allpass_tau_ns``
     - ns
     - 1.48879
     - All-pass time constant of each section, from the delay line's group delay at 1 MHz less its
       low-passes (``model_ac``)
   * - ``section_tau_ns``
     - ns
     - 2.80569
     - Delay of each section's low-pass, fitted to the delay line's magnitude from 10 MHz to 80 MHz
       (``model_ac``)
   * - ``section_tau2_ns2``
     - ns\ :sup:`2`
     - 2.9354
     - Curvature of each section's low-pass, from the same fit
   * - ``section1_bend``
     - 1/V
     - -0.107973
     - Bend of the first section, from its peak gain fitted as a quadratic in its input peak over
       the buffer's ten pulses, low range (``model_delay``)
   * - ``section1_bow``
     - 1/V\ :sup:`2`
     - 0.14201
     - Bow of the first section, from the same fit
   * - ``section2_bend``
     - 1/V
     - -0.0110046
     - Bend of the second section, fitted as for the first
   * - ``section2_bow``
     - 1/V\ :sup:`2`
     - 0.00518314
     - Bow of the second section
   * - ``section3_bend``
     - 1/V
     - 0.00990725
     - Bend of the third section, fitted as for the first
   * - ``section3_bow``
     - 1/V\ :sup:`2`
     - -0.0179383
     - Bow of the third section
   * - ``gain_high``
     - 
     - 10.0645
     - Gain of the high range, fitted to ``out`` over ``dly`` from 1 MHz to 100 MHz, weighted by the
       pulse at ``dly`` (``model_ac``)
   * - ``high_tau_ns``
     - ns
     - 3.53306
     - Delay of the high range's low-pass, from the same fit
   * - ``high_tau2_ns2``
     - ns\ :sup:`2`
     - 2.81283
     - Curvature of the high range's low-pass, from the same fit
   * - ``high_bend``
     - 1/V
     - 0.00341662
     - Bend of the gain stage in the high range, from its peak gain over ``dly``'s peak for the
       buffer's pulses up to 10 pC (``model_delay``)
   * - ``high_bow``
     - 1/V\ :sup:`2`
     - -0.00789049
     - Bow of the gain stage in the high range, from the same fit
   * - ``baseline_high_v``
     - V
     - 0.418544
     - ``out`` at rest in the high range (``model_ac``)
   * - ``gain_low``
     - 
     - 1.00002
     - Gain of the low range, fitted as for the high range (``model_ac``)
   * - ``low_tau_ns``
     - ns
     - 2.95016
     - Delay of the low range's low-pass, from the same fit
   * - ``low_tau2_ns2``
     - ns\ :sup:`2`
     - 1.52621
     - Curvature of the low range's low-pass, from the same fit
   * - ``low_bend``
     - 1/V
     - 0.00302697
     - Bend of the gain stage in the low range, for all ten pulses (``model_delay``)
   * - ``low_bow``
     - 1/V\ :sup:`2`
     - 0.00948053
     - Bow of the gain stage in the low range, from the same fit
   * - ``baseline_low_v``
     - V
     - 0.203688
     - ``out`` at rest in the low range (``model_ac``)
   * - ``vbl_v``
     - V
     - 0.20103
     - ``vbl`` at rest (``model_ac``)
   * - ``sense_ohm``
     - ohm
     - 220.119
     - Transresistance from the pin to the sense load at 1 MHz (``model_ac``)
   * - ``range_threshold_pc``
     - pC
     - 10
     - Switch point, bisected with 10 ns pulses, a pulse counting only if ``hit`` rises before
       ``late`` (``model_front``)
   * - ``range_hysteresis_pc``
     - pC
     - 0.635155
     - Comparator hysteresis (``model_disc``) over ``sense_ohm``, as the charge of a 10 ns pulse
   * - ``busy_threshold_pc``
     - pC
     - 0.2375
     - Least charge that raises ``busy``, bisected with 10 ns pulses (``model_front``)
   * - ``busy_hysteresis_pc``
     - pC
     - 0.0354909
     - Comparator hysteresis over the busy load's transresistance at 1 MHz, as the charge of a 10 ns
       pulse
   * - ``disc_delay_ns``
     - ns
     - 1.7058
     - Comparator delay at 10 mV of overdrive (``model_disc``)
   * - ``window_ns``
     - ns
     - 4.23347
     - Time from ``busy`` to ``late`` for a 12 pC pulse (``model_front``)
   * - ``wake_us``
     - us
     - 0.33478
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
     - Charge gain of the buffer at ``pre`` for ten pulses of 0.1 pC to 100 pC, 80 ns apart,
       with the bias, references, comparators and first section around it as in the channel.
       The model's linear front end runs beside it on the same pulses, and the run is solved
       at a reltol of 1e-5, since the 0.1 pC pulse gives about 0.6 mV at ``pre``.
   * - ``model_delay.sp``
     - Peaks of each section and of the gain stage, driven with the buffer's own ten pulses
       from ``model_buffer``, copied 250 ns apart so that the slow tails of the delay line
       settle between them. The high range takes the pulses up to 10 pC and the low range all
       ten.
   * - ``model_front.sp``
     - Switch point, busy threshold and window of the front end, with 10 ns pulses.
   * - ``model_disc.sp``
     - Hysteresis and delay of the comparator.
   * - ``model_wake.sp``
     - Wake-up of the analog path after power-down, to within the wake bench's 4 mV band.

Each block's gain is taken from peaks over their own baselines. A section's or a range's peak
gain, its output peak over its input peak, is fitted as a quadratic in the input peak, which
gives its ``bend`` and ``bow``, and the buffer's charge gain over that of the model's linear
front end is fitted as a quadratic in the current, which gives ``pre_gain``, ``pre_bend`` and
``pre_bow``. The model's own linear chain then meets each block's peaks at the levels and with
the pulse shapes that the channel gives it. The delay line is driven with the buffer's pulses
rather than with a shaped ideal pulse because its compression depends on the shape. In
diagnostic runs at ss_cold on the buffer of commit 0a2dd4a (extracted layout, capacitance
only), a pulse shaped by the model's single pole at ``pre`` compressed the delay line by 3.2%
from 10 pC to 100 pC, the whole channel in the forced low range by 4.8%, and the buffer's own
pulse by 4.9%.

It then runs the 20 pulses of ``tests/cases/model_pulses.txt`` (0.5 pC to 6 pC and 15 pC to
100 pC, clear of the switch band) in automatic ranges on the whole channel of transistors,
with the logic in d_cosim, and on the model in Icarus with the measured parameters. Each peak
is measured from the baseline of its own range, and ``peak_error_pct`` is the largest error of
a model peak over the transistors' peak. A pulse that takes another range in the model is
compared all the same, so it shows as an error of several hundred percent.

Results
-------

The figures below come from ``signoff sim signoff/fusra.toml model`` at each corner on commit
988ba37, with ``fusra_cgbuf`` and ``fusra_disc`` from their extracted layout (capacitance only)
and the other blocks from their schematics. The defaults above come from the tt run. The limit
is the specification's 3%. The block figures are read from the model bench's own block runs,
and each gives a gain at 100 pC or 10 pC over the same gain at 1 pC.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``peak_error_pct`` (%)
     - 0.50
     - 1.66
     - 1.31
   * - Worst pulse
     - 100 pC, low
     - 100 pC, low
     - 15 pC, low
   * - Pulses in another range
     - 0
     - 0
     - 0
   * - Buffer's charge gain at 100 pC (%, ``model_buffer``)
     - +1.39
     - +0.97
     - +0.39
   * - ``pre_gain``
     - 1.006
     - 1.020
     - 1.020
   * - Delay line's peak gain at 100 pC (%, ``model_delay``)
     - -2.15
     - -4.12
     - -1.42
   * - First section's peak gain at 100 pC (%, ``model_delay``)
     - -1.85
     - -3.76
     - -0.90
   * - High range's peak gain at 10 pC (%, ``model_delay``)
     - -0.01
     - -0.03
     - -0.03
   * - Low range's peak gain at 100 pC over 10 pC (%, ``model_delay``)
     - +0.27
     - +0.28
     - +0.17
   * - ``gain_high``
     - 10.065
     - 10.047
     - 10.093
   * - ``delay_ns`` (delay line at 1 MHz)
     - 17.35
     - 21.59
     - 13.76
   * - ``range_threshold_pc``
     - 10.0
     - 8.875
     - 11.75
   * - ``wake_us``
     - 0.335
     - 0.463
     - 0.265
   * - Bench time (min)
     - 7.5
     - 7.8
     - 7.3

The buffer and the delay line account for most of what the large-signal terms change. The
table gives the largest error when the model is run again on the same transistor runs with one
block's terms set to its small-signal gain (``pre_gain`` 1 and no bend or bow), so the
difference from the first row is what that block's terms bring.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Model run against the same transistor runs (%)
     - tt
     - ss_cold
     - ff_hot
   * - Every block at its level
     - 0.50
     - 1.66
     - 1.31
   * - Buffer at its small-signal gain
     - 2.32
     - 1.66
     - 4.32
   * - Sections without compression
     - 2.11
     - 5.54
     - 1.09
   * - Gain stage without compression
     - 0.79
     - 1.41
     - 1.28
   * - Every block at its small-signal gain
     - 0.97
     - 2.14
     - 3.78

What remains is the model's linear chain. At ss_cold every peak lies 1.3% to 1.7% over the
transistors', and at ff_hot 0.9% to 1.3% under, evenly over both ranges. Its sections and its
gain stage are fitted to the AC response in the band of a 10 ns pulse, and on the buffer's
10 pC pulse at ss_cold the model's delay line gives a peak gain 0.9% above that of the
transistor sections, and its low range 0.7% above the gain stage's (the model run alone on
the parameters of the ss_cold run, against the ``model_delay`` run). The large-signal terms are
taken against each block's own gain at small pulses, so they leave that offset in place. At
ss_cold and ff_hot, setting the sections' or the gain stage's terms to zero gives a smaller
worst error only because the dropped compression happens to offset it.

On the buffer of commit 0a2dd4a, before its side outputs were repaired, the same bench gave
1.57% at tt, 2.03% at ss_cold and 0.87% at ff_hot (against 4.48%, 4.96% and 0.91% with the
small-signal model of the clean-clone run of dfc85f7). That buffer lifted pulses of 0.5 pC to
2 pC by about 2% over those of 10 pC, which no quadratic in the current follows, so the fit's
residual of about 1% at 5 pC to 20 pC stood in those figures. On the repaired buffer the
buffer's pulse run takes 101 s to 108 s of each corner's bench and the delay run 43 s, against
7 s for the static sweep and the gain stage's pulses that they replace.

A circuit fault
---------------

The planted fault ``tests/faults/divider_bottom_narrow.patch`` draws the bottom unit of the
gain stage's divider at the narrower width. With the patch applied to a copy of the tree, the
model bench at tt (``build/model_fault_tt`` in that copy) gave these parameters, against the
clean run of the same tree. Both runs are of commit b7908d8, before the gain stage's op-amp was
widened and before the model took its gains at large signals, so their clean figures differ
from the Results above, and ``full_scale_high_v`` is a parameter of the model of that time.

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
