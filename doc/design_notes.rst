Design notes
============

Each entry records a design failure met while the channel was built, with its cause and the
fix that was made. The figures come from schematic runs at the typical corner (tt, 1.8 V,
27 C) unless an entry says otherwise.

Sense currents in the baseline reference
   The first whole-channel AC run gave a gain step of 15.8 dB and 6.7 MHz of bandwidth, where
   the gain stage alone had given 20.0 dB and 33 MHz. The ``vbl`` input of the reference
   buffer was tapped from the same resistor string as ``rest``, into which both AC-coupled
   sense paths return their currents, so ``vbl`` moved with the signal by 8% of the output.
   The gain stage's divider returns to ``vbl``, so its gain fell. ``vbl`` now has a divider
   string of its own, and the step reads 19.95 dB with 17.3 MHz (``ac`` bench, schematic, tt).

Kick of the gain switch at ``dly``
   When the range changes, the gain stage's switches kick ``dly``. With the first op-amp the
   kick was about 1.6 mV for half a nanosecond, and the main bench took the pulse as arrived
   only once ``dly`` stayed more than 1% of its peak off its baseline for 1 ns. With the folded
   cascode op-amp the fast spike is smaller, but a tail of about 0.35 mV lasts 1.5 ns, because
   the output's 0.18 V baseline step disturbs the op-amp's input and the charge returns to
   ``dly`` through the low range's matched resistor. That is 1% of a 9.6 pC pulse, so the
   bench read a margin of -0.03 ns at tt where the pulse itself arrived 4 ns after the switch.
   Each automatic-range train now starts with a forced range change and no pulse, which
   records the kick, and the bench subtracts it at each pulse's set edge before it finds the
   arrival. The 9.6 pC margin then reads 4.2 ns (``main`` bench, schematic, tt).

Late decision window
   The window cell first raised ``late`` 1.9 ns after ``busy``, sized for the plan's delayed
   pulse at 4.8 ns. In the channel the delayed pulse moves from about 9 ns at tt, and the short
   window refused pulses up to 12 pC, so the effective switch point moved above 12 pC. The
   window is now about 4.2 ns (kit RC, so it tracks the all-pass delay), the switch bench
   counts a pulse only if ``hit`` rises before ``late``, and the switch point reads 9.44 pC
   with the settling margin at 3.5 ns or more over the corners.

A second d_cosim instance
   Two channels with d_cosim in one deck crashed ngspice, because the Verilator library holds
   one model per process. The AC and noise benches drive the analog path's range pin directly,
   and the supply bench runs the synthesised logic on the kit's standard cells.

Cascode gates that could not follow the mirror
   In the low range at 100 pC ``in`` fell to 0.13 V, because 60 uA through the level shift
   could not pull about 10 pF of cascode gates down as fast as the 800 um mirror gate fell by
   0.4 V. The mirror diode is now 1600 um with 1.24 mA at rest, the level shift is an 800 um
   device at L = 0.35 with a 400 uA sink, and every mirror well is at ``vdd``. ``in`` now stays
   at 0.60 V or more at 100 pC at every corner, and the charge gain at ``pre`` varies by 1.8%
   to 2.3% from 0.3 pC to 100 pC (``cgbuf`` bench, schematic, first round), against 20% to 75%
   before. The rest is open (see the offset at ``pre`` below).

Busy sink on the shared sink bias
   ``busy_load`` swings by volts, and its sink's gate-drain capacitance carried that onto the
   bias line shared with the ``in`` and level-shift sinks, which put an 11% peak near 20 MHz into
   the mirror at ss_cold. The busy sink now has a bias leg of its own.

Linearity against a full scale never reached
   The linearity figures divided by 0.4 V while the output reached 0.26 V to 0.35 V at the top
   of each range. The ``inl`` bench now divides by each range's fitted output at 10 pC and at
   100 pC and prints both full scales.

Op-amp gain at 0.2 V
   lvt NMOS devices have little intrinsic gain with 0.2 V across them, and the PMOS pair lost
   its drain voltage at 0.15 V input, so the two-stage op-amp gave 38 dB at ff_hot. The first
   stage is now a folded cascode with 47 dB to 56 dB of its own, and the op-amp gives 66 dB to
   77 dB in the gain stage's loop (``stab`` bench).

Systematic offset of the op-amp
   The output device needed another gate voltage than the load mirror gave it, so each all-pass
   section shifted the level by -5.9 mV at ff_hot. The folded cascode's mirror sits on the NMOS
   side with equal branch currents at nearly equal drain voltages, and the section's shift is
   now -2.4 mV at ff_hot (``allpass`` bench, schematic).

Random offset at ``dly``
   The DC error at ``dly`` under mismatch is 6.8 mV sigma at tt (``baseline`` bench, 20
   samples), because each all-pass section doubles its op-amp's offset and one op-amp has 1.6 mV
   to 1.85 mV sigma, 70% of it from the fold mirror. A longer mirror (L = 1.5 and 2) cost phase
   margin or bandwidth, source degeneration reached 1.41 mV, and a 288 um pair reached 1.44 mV
   but doubled the input capacitance and spread the pulse-peak ratio by 7.7%. Once the gain
   stage's op-amp was widened, the same run gave 5.0 mV sigma and 15.8 mV at mean + 3 sigma
   (sign-off run of commit 010f9d4), so the 15 mV stays open by 0.8 mV. Widening the three
   all-pass op-amps as well would cost about 6 mA, over the quiescent budget.

Pulse-peak ratio between ranges
   38 dB of DC gain at ff_hot cost the high range about 9% of its peak. With 66 dB or more and
   the matched RC centred on the channel's own bias, the ratio stays within 9.94 to 10.23 over
   the corners (``inl`` bench).

All-pass timing after the op-amp change
   The larger input pair added input capacitance at ``plus`` and moved the first 1% point of
   ``dly`` 1.8 ns earlier. The ladder's last capacitor is smaller by the same amount.

Power-down leakage
   lvt current sources with their gates at ``vdd`` leaked about 1.6 nA per unit at 85 C, each
   off lvt load in the comparator leaked 1.2 uA with its drain clamped to ``vss``, and 0.15 um
   logic PMOS leaked 50 nA/um. The op-amp's tail and output sources and the comparator's lvt
   loads now sit behind standard-threshold headers that open in power-down, and the logic PMOS
   in the comparator are 0.18 um long. The channel draws 4.8 uA in power-down at ff_hot
   (``supply`` bench), against 10.9 uA before.

Runt decisions near the switch point
   The AC-coupled sense pulse fades before the comparator's hysteresis acts, so a pulse just
   above the switch point gave a runt ``hit`` or one of 0.1 ns. The comparator cell now holds a
   latch that takes a decision while its own kit-RC window is open and keeps it until ``busy``
   falls, and two squaring gates follow the latch, because the latch alone still showed a
   0.36 V runt. The window closes about 1 ns before ``late``, so ``late`` never cuts an
   accepted ``hit`` short.

Hysteresis at ff_hot
   The bias unit rises 56% at ff_hot, which took the hysteresis to 22.8 mV. The steered current
   is now 0.83 of a unit, and the hysteresis is 10.7 mV to 18.9 mV over the corners.

Slow comparator after extraction
   The first drawing needed 44 mV ns of overdrive area, because every lane ran up past the
   43 um load resistors. The routing channel now lies above the transistors only, with the
   devices in signal order, and the drawn comparator needs 14.8 mV ns at tt and 20.1 mV ns at
   ss_cold.

Layout script drawing over its last result
   Magic's ``load`` read the previous run's cell from disk, and the script drew a second copy
   over it, which shorted every net. Both layout scripts now delete the old ``.mag`` files
   first.

Switch point after the new sense gain
   The new buffer's sense output is about 16% weaker, which moved the switch point to 11.7 pC at
   tt and 14.8 pC at ff_hot. The threshold tap is now 0.8 of its former height above ``rest``,
   which gives 9.46 pC, 7.99 pC and 12.06 pC at tt, ss_cold and ff_hot (``switch`` bench, core
   extracted).

High-range bandwidth at ss_cold
   The channel reached 12.7 MHz at ss_cold against 15 MHz. ``pre`` alone had only 24.5 MHz at
   tt and 19.5 MHz at ss_cold, because above about 25 MHz the first all-pass section's input
   ladder (0.7 kohm) and its 2 kohm inverting resistor loaded ``pre`` beside its 1.07 kohm
   load, and the gain stage closed at 23.3 MHz at ss_cold. The all-pass network now runs at
   twice its impedance (4 kohm and 1.4 kohm, with half the capacitance), and the gain stage's
   op-amp takes a bias of its own at twice the unit, with the matched RC recentred. The ``ac``
   bench read 15.7 MHz at ss_cold with the core extracted, and the all-pass sections' first 1%
   point moved later, to 10.5 ns at ss_cold.

Busy output over the corners
   0.3 pC gave 29.6 mV at ``busy_load`` at ff_hot, under the 31 mV busy threshold there. The
   output's DC level is the difference of two large currents times its load, and at ff_hot the
   busy mirror device sits at the edge of triode, which limits the output's own resistance to
   about 24 kohm. The busy load is now 40 kohm with a 0.5 pF, 40 kohm coupling, and the sink is
   retuned, which gives 45.3 mV, 40.9 mV and 35.6 mV at tt, ss_cold and ff_hot (``cgbuf``
   bench, extracted). A sink with DC feedback that holds the load's level would give margin at
   every corner and is not drawn yet.

Leakage of the buffer's wide outputs
   The wide lvt sense and busy outputs leaked 1.65 uA at ff_hot into their grounded loads.
   Standard-threshold footers under both loads open in power-down, so the outputs rise and
   lose their drain voltage, and the buffer draws 0.47 uA in power-down at ff_hot.

Offset at ``pre`` and the remaining charge-gain spread
   The diode's cascode runs at about 0.2 V across it and the output cascodes at up to 1.5 V,
   so their drain-induced threshold shift lowers the outputs' top nodes by up to 47 mV. With
   the mirror devices near triode at ff_hot, the delay output carries 9.4% more than a
   twentieth of the diode current there, which leaves 9.6 mV at ``pre`` and a charge-gain
   spread of 2.2% to 3.4% (``cgbuf`` bench, extracted). Attempts that did not close it: a
   cascode bias leg of its own at ``pre`` (6 mV to 14 mV of offset), the mirror at L = 0.35
   (0.4% at tt, 8.7% at ff_hot), a cascode pull-down driven from the signal (4.4%), the level
   shift's well at ``vdd`` (2.4% to 2.9%), cascodes at L = 1 with a smaller level shift (7% to
   29%), and cascode widths of 800 um to 2400 um with level-shift sinks of 200 uA to 800 uA. It
   needs more gate-source headroom in the mirror, or cascodes that hold every mirror device's
   drain voltage equal.

Wake-up band against an assumed full scale
   The ``wake`` bench settled the output to 4 mV, 1% of the planned 0.4 V, while the full scale
   that the high range reaches is 0.29 V to 0.39 V over the corners. The bench now ends with one
   10 pC pulse in the held high range, after the channel has woken in automatic mode, and takes
   the band as 1% of that pulse's height (2.9 mV at ss_cold, where the output settles in
   0.47 us because a decision during wake-up sets the low range until the re-arm).

Busy threshold with passives low
   At ss, -20 C and 1.7 V with the resistors and capacitors low, a 0.3 pC pulse raised no
   ``busy`` (``doc/crossings.rst``), because the busy load and its coupling are then smaller
   and the slow comparator needs more overdrive. The busy tap was lowered from 28 mV to 25 mV
   above ``rest`` at that crossing (26 mV at tt), with the range tap kept where it was, and
   ``busy`` now rises 8.2 ns after a 0.3 pC pulse there and falls after it (``hit`` bench). The
   threshold stays twice the comparator's hysteresis.

Input impedance over the corners
   The input impedance at rest is 7.3 ohm at ss_cold and 3.2 ohm at ff_hot (``cgbuf`` bench,
   extracted), against a window of 4 ohm to 6 ohm. It is the inverse of the common-gate
   device's transconductance times the regulation loop's gain, and both follow mobility over
   the corners, so it spans a ratio of 2.3 where the window allows 1.5. Four attempts were run
   on the buffer's schematic with an AC run of its own at ss_cold and ff_hot, outside the
   benches. The regulation load at 0.7 and at 1.5 times its length gave 7.9 ohm to 3.6 ohm and
   6.5 ohm to 2.8 ohm, because the loop's gain is set mostly by the output resistances at the
   regulation node and hardly by the load. A series resistor of 3.5 ohm ahead of the sensed
   node with the load four times as long gave 8.8 ohm to 5.5 ohm, and 4 ohm with three times
   the load 9.6 ohm to 6.2 ohm, since the active part still spans 2 ohm to 5 ohm. Holding the
   window needs a regulation amplifier with several times the gain (a cascoded one) behind such
   a resistor, with a compensation of its own for the 100 pF detector. This is not drawn. The
   window's purposes are held by other rows, the range settling before the delayed pulse
   (3.6 ns or more) and the switch point over the corners.

Gain-stage op-amp at twice the unit
   The gain stage's op-amp ran at twice the unit's current density for the high range's
   bandwidth. Its fold's current sources and output device then lost their headroom at the
   fast corner, and its cascode bias legs, fed from the same line, put the cascodes 0.3 V too
   high. The DC gain in the unity loop fell to 36.9 dB at ff_hot (``stab`` bench), the 100 pC
   pulse in the low range lay 4.2% under its range's mean (``main`` bench), and the unity
   loop's phase margin fell to 41.2 deg at ss, -20 C and 1.9 V as the bench then read it,
   with the loop opened on one side (see Stability loops opened on one side). A
   factor of 1.5 gave 15.1 MHz at ss_cold, too close to the limit. The op-amp now takes a
   ``size`` parameter, and the gain stage uses one twice as wide at the unit's density, from
   the common ``vbp`` line, with 0.27 kohm of compensation and a capacitor sized for its
   load. With the op-amp on its schematic the DC gain is 66.4 dB to 77.3 dB, with the core
   extracted. The matched pole of the low range was shortened to 1.7 kohm to keep the peak
   ratio near 10.

Asynchronous set left out of timing
   The first timing of the routed logic found no path from ``hit`` to ``range``, because
   OpenSTA drops a flop's set and clear arcs unless ``sta_preset_clear_arcs_enabled`` is set,
   so the bound on the set path was never judged. The flow's timing step now sets it and fails
   when the path is missing. The path then read 1.17 ns at the slow Liberty corner (ss, -40 C,
   1.60 V) with the 5% derate, 0.17 ns of it from a driving cell that stood in for the
   comparator's own output gate and a clock uncertainty taken off the bound. Without both it
   reads 1.10 ns (``flow`` bench), against the 1.05 ns that the logic's co-simulation counts,
   which is the same path before the derate. The co-simulation's delays were raised to 0.16 ns
   and 0.99 ns, and the bound to their sum of 1.15 ns, so the channel's benches count the
   routed path at the slow corner with its derate.

Reset test blind to an output stuck at X
   The reset test counted an unknown ``range`` only when the output changed, so an output that
   stayed X after reset made no event and was never counted, and its flag was armed in the same
   step as ``pd`` rose, before the clear had acted. The test now also looks at the output when
   its flag is armed, 0.1 ns after ``pd`` rises, and counts each unknown output once. A copy of
   the RTL whose ``pd`` no longer clears the range now gives one unknown output on the RTL.

Pulses that took an earlier pulse's charge
   In the logic bench every second pulse of a re-arm pair drove 20 pC whatever its own charge.
   Icarus gave the ``join_none`` process that shapes a pulse the returned frame of the task
   that started it, and the next call had already written its own charge there. The task now
   waits ``#0`` after the fork, so the new process takes its argument first.

Power-down read as part of a pulse
   A power-down that came 60 ns after a 20 pC pulse pulled the model's ``dly`` from ``vbl`` to
   ``vss`` inside the pulse's window, so the bench read the pulse as still on ``dly`` when
   ``range`` cleared. The power-down and the force now come 180 ns after the pulse, and a
   pulse's window ends where ``pd`` rises.

Model range set after its delayed pulse
   In the first behavioural model, at its own defaults, ``dly`` left its baseline by 1% of its
   peak 4.65 ns after the input pulse started, while ``late`` rose 3.5 ns after ``busy``, about
   5.5 ns after the start. A 10.2 pC pulse got its ``hit`` inside that gap and its range was set
   0.08 ns after its delayed pulse arrived (``logic`` bench, 3 failures). The model's all-pass
   constants were about half those of the transistors. With each block fitted to the
   transistors' response in the pulse band and the defaults taken from the tt run, the bench
   gives no failure.

Model poles lumped from group delay
   The model's first bench run took each block as one pole whose time constant was the block's
   group delay at 1 MHz. Its peaks lay 6.4% to 7.5% under the transistors' at tt, because one
   pole spreads a pulse more than the several poles it stands for, and the peak of a 10 ns
   pulse is only about 60% of its flat top after the channel's poles. Each block is now fitted
   in the band of a 10 ns pulse. The input is a damped resonance (the detector against the
   pin's inductive impedance lifts the pin current by 6.6% at 50 MHz), each all-pass section
   has a second-order low-pass fitted to the delay line's roll-off, and each range's low-pass
   is fitted by weighted least squares. The largest error fell to 1.9% at tt, 2.0% at ss_cold
   and 1.5% at ff_hot (``model`` bench).

Buffer gain read from a static fit
   A quadratic fit through the buffer's static curve from 0 to 10 mA gave 53.8 ohm, 1.5% more
   than the 53.0 ohm that the AC run gives at 1 MHz, because the curve rises by 0.9% to 6 mA
   and falls again at 10 mA, which no quadratic through the origin follows. The model now
   takes the transresistance from the AC run and the curve from a cubic fit.

Whole-channel operating points in a DC sweep
   A DC sweep of the whole channel spent about 40 s on each point, since every point fell back
   to gmin stepping, so 26 points would have taken most of the bench's time. The buffer is now
   swept on its own (3 s), and each range's bend is taken from pulses on the gain stage alone
   (6 s).

Time step of the whole-channel train
   With the maximum step at 50 ps, as the main bench runs, the 4.8 us train took 11.6 CPU
   minutes at tt. With a maximum step of 0.5 ns it took 3.4 minutes, and the 20 peaks agreed
   with the fine run within 0.08% (``model`` bench, tt). The bench runs at 0.5 ns.

Switch point bisection in the model bench
   Ten steps of the range bisection and eight of the busy bisection, each a 60 ns run of the
   front end, took 194 s at tt. Seven and five steps of 45 ns runs take 97 s and resolve the
   thresholds to 0.125 pC and 0.023 pC, which no pulse of the agreement train comes near.

Low range just after the gain switch
   At tt the model's low-range peaks lie 1.0% to 1.9% over the transistors', the most at
   15 pC. When the range switches, ``out`` falls by 0.19 V and undershoots by about 5 mV,
   and the pulse arrives while it recovers. The model switches its baseline at once and leaves
   this out.

Model tools
   A SystemVerilog task named ``design`` stopped Icarus with a syntax error, since ``design``
   is a keyword of the configuration syntax. A deck run by hand outside ``signoff`` failed
   with "Dsub is negative" in the kit's nfet models, because ``set ngbehavior=hsa`` comes from
   the start-up file that ``signoff`` points ngspice to. The model bench runs inside
   ``signoff``, whose command benches inherit that start-up file.

Wire resistance of the first drawn buffer
   The first drawing of ``fusra_cgbuf`` was extracted for capacitance only, which hid tens of
   ohms in its 10 mA paths. The table compares the same layout extracted both ways, from the
   ``cgbuf`` and ``inl`` benches at tt on commit 6725ed7, before the swing at ``pre`` below
   was raised.

   .. list-table::
      :header-rows: 1
      :widths: 46 18 18

      * - Figure (tt)
        - Capacitance only
        - With wire resistance
      * - Charge gain at ``pre``, 0.3 pC (mV/pC)
        - 4.976
        - 4.938
      * - Charge gain at ``pre``, 100 pC (mV/pC)
        - 5.049
        - 3.724
      * - Charge gain spread, 0.3 pC to 100 pC (%)
        - 2.20
        - 32.6
      * - Static mirror error at 1 mA (%)
        - -0.29
        - -7.62
      * - Static mirror error at 10 mA (%)
        - -0.13
        - -12.5
      * - ``in`` at a static 10 mA (V)
        - 0.630
        - 0.201
      * - ``in`` at 100 pC (V)
        - 0.608
        - 0.350
      * - Regulation output at 100 pC (V)
        - 1.548
        - 1.818
      * - Offset at ``pre`` (mV)
        - +1.63
        - -6.65
      * - Input impedance at rest (ohm)
        - 4.26
        - 6.11
      * - Low-range nonlinearity, of full scale (%)
        - 0.31
        - 2.99
      * - High-range nonlinearity, of full scale (%)
        - 0.28
        - 0.45
      * - Pulse-peak ratio, 5 pC high against 50 pC low
        - 9.90
        - 10.35

   The sources of all 31 mirror units shared one metal2 bar 0.5 um wide and about 138 um long,
   fed at its ends through single vias, with the delay output at the centre where the drop is
   largest, and the common-gate device's 10 mA left its fingers through single vias onto
   0.3 um metal3. The regulation amplifier then ran into its rail at 10 mA.

Swing at ``pre``
   The delay line's noise is fixed by its sections, so the signal that it carries sets the
   channel's noise charge, and the swing at ``pre`` was settled before the buffer was redrawn.
   The op-amp's input range at ss_cold (``opamp`` bench, schematic) keeps its DC gain within
   6 dB of its peak up to 0.9 V, and 100 pC peaked at 0.64 V at ``pre`` at both tt and ss_cold
   (``inl`` bench, schematic). A pre load of 1.45 times its resistance gave 0.79 V at ss_cold,
   but the low range's nonlinearity rose to 0.92% at ss_cold and 1.18% at ff_hot, and the
   high range's bandwidth fell to 15.1 MHz at ss_cold, because the mirror's own capacitance
   does not scale with the load's capacitors. The load is now 1.3 times its former resistance
   (1.39 kohm) with four 14 um capacitors, which gives 0.77 V at ``pre`` at every corner, a
   low-range nonlinearity of 0.68%, 0.68% and 1.09% at tt, ss_cold and ff_hot, and 16.48 MHz at
   ss_cold, equal to the former load's (``inl`` and ``ac`` benches, schematic). The delay
   output's ratio and the ``pre`` sink are unchanged, since the quiescent current at ``pre``
   is. With the core extracted for capacitance, the noise bench at tt reads 80.1 fC against
   100.5 fC before, and the main bench's settling margin at tt is 4.5 ns.

Redrawn buffer wiring
   Every wire of ``fusra_cgbuf`` that carries the pulse's current is now drawn at coordinates
   that the layout script states. The mirror's sources sit under a strap of metal2 to metal5
   with a via array at every unit and a metal5 plate over the array, with the ``vdd`` pin at
   its centre. The diode's drains have a strap of their own, which climbs on a 23.6 um metal5
   riser to the common-gate device, and that device has a via array on every column up to a
   metal4 plate that carries the ``in`` pin. Every unit is two 20 um fingers, so the delay
   output is two units, placed 16.5 units either side of the centre, where the mean square
   distance from the centre equals the diode's (272.25 units squared). A drop that peaks at
   the centre then averages the same over both, and a linear gradient cancels by symmetry.
   The table gives the drop at a static 10 mA at tt, from an operating point of the buffer
   extracted with its wire resistance. The wire figure runs to the metal beside each device's
   diffusion contacts, and the terminal figure includes the kit's own contacts, which are
   the same in every unit.

   .. list-table::
      :header-rows: 1
      :widths: 34 16 16 16

      * - Net, from its pin or reference
        - Drop in wires
        - Resistance
        - Drop to terminals
      * - ``vdd`` to the mirror's 116 source columns (13.7 mA)
        - 0.32 mV
        - 0.023 ohm
        - 27.9 mV
      * - ``top_diode``, mirror drains to cascode sources
        - 0.77 mV
        - 0.077 ohm
        -
      * - ``mirror``, diode drains to the common-gate drains
        - 2.0 mV
        - 0.20 ohm
        - 13.1 mV
      * - ``in``, pin to the common-gate sources
        - 0.56 mV
        - 0.056 ohm
        - 18.7 mV
      * - ``vss``, pin to the sense footer (1.42 mA)
        - 10.2 mV
        - 7.2 ohm
        - 15.2 mV
      * - ``pre``, pin to the delay output's drains (0.49 mA)
        - 11.2 mV
        - 23 ohm
        - 17.5 mV

   The ``mirror`` net sits at the 0.2 ohm budget. ``vss`` is over it, mostly from the sense
   footer's return along its track, and ``pre``'s drop lies on the current-source side, where
   it does not change the gain. With the redrawn layout the ``cgbuf`` bench at tt gave a charge
   gain at 100 pC of 6.572 mV/pC with the wire resistance against 6.560 mV/pC with capacitance
   only (0.18% apart, against 4.900 and 6.624 for the first drawing), and ``in`` at a static
   10 mA of 0.631 V against 0.630 V.

Via arrays lumped by the extraction
   The first redraw drew one via array along the whole vdd strap. Magic's resistance
   extraction took it as one contact, so the current ran along the metal2 under it, the units'
   currents spread by 1.1% either way and the delay output's step fell 0.57% against the
   diode's. The strap now has one via array for each unit, and the units agree within 0.08%.

Resistance in series with the pre load
   With the ``pre`` and ``vbl`` labels on their tracks, the stubs and the resistor's heads put
   19 ohm in series with the 1.37 kohm load, so the charge gain ran 1.1% high with the wire
   resistance. The labels now sit on the resistor's heads, and the resistor is 5.73 um wide
   (22.88 um long, the same value), which leaves 5.7 ohm, 0.18% of the load.

Quiescent sinks as one array
   The in sink, the level-shift sink, the ``pre`` sink and their reference are one
   point-symmetric array of seven rows of 5 um units at L = 1 um, with a dummy at each row end,
   the ``pre`` sink at the centre and each sink's units spread evenly over their distance from
   it. With equal fingers the ``pre`` sink is seven units (35 um in place of 33.6 um), since six
   would move ``pre`` by about 9 mV. The offset at ``pre`` reads -1.54 mV with capacitance only
   and -1.73 mV with the wire resistance (``cgbuf`` bench, tt).

Output conductance of the pre sink
   The ``pre`` sink works with 0.2 V across it, at the edge of saturation (0.12 V of
   saturation voltage at tt and 0.17 V at ff_hot), so it conducts 28 uS at tt and 70 uS at
   ff_hot (an operating point of the buffer's schematic), against the 1.37 kohm load. As ``pre``
   rises, the sink takes a growing part of each step, and the current into the load at a static
   10 mA reads 1.23% under a twentieth of the input at tt and 2.04% under it at ss_cold
   (``buffer`` bench, wire resistance). A run of the schematic with the sink's current copied
   into ``pre`` by an ideal source, as a diagnosis only, gave a charge-gain spread of 0.67%
   from 1 pC to 100 pC against 1.60%, so the sink is the larger part of the buffer's remaining
   nonlinearity at tt. Attempts on the schematic at tt that did not close it: every sink at
   twice and four times its width (load error -1.05% and -1.23% at 10 mA, spread 1.24% and
   1.13%), and at twice and four times its length (-0.79% and -0.52%, but -1.87% and -1.27% at
   1 mA and a spread of 1.85% and 4.68%), because a longer device in this kit has a lower
   threshold and the same saturation voltage. A cascode does not fit in the 0.2 V at ``pre``.
   Closing it needs a higher rest level at ``pre`` or a cancellation ahead of the delay
   output's cascode, and neither is drawn.

Mirror error at the output level it reaches
   The mirror's own error is now taken with ``pre`` held by the bench at the level that 10 mA
   gives, so the load and the sink take the same current at both points and the hold sees the
   delay output's step alone. With the wire resistance it reads +0.13% at tt, -0.98% at
   ss_cold and +2.17% at ff_hot (``buffer`` bench), where the diode's cascode and the delay
   output's cascode sit at other drain voltages (see the offset at ``pre`` above). The current
   into the load is printed beside it as ``load_error_10ma_pct``.

Layout fault too weak against a matched strap
   The layout fault first narrowed the source strap to one 0.5 um metal2 bar fed from the
   metal5 plate at its ends through via arrays. It moved the mirror error at 10 mA by only
   -1.0%, because the split delay output averages a drop that peaks at the centre as the diode
   does. Fed through single via2 and via3 cuts at its ends, as the first drawing fed its bar,
   it moves the figure from +0.13% to -1.16% at tt. The row misses at ff_hot without the
   fault, so the fault stays in ``signoff/pending`` until the mirror error is met.

Short buffer bench
   The ``buffer`` bench replaces the slow ``cgbuf`` bench of the channel's configuration and
   runs in the core's configuration with the wire resistance, in 60 s to 77 s a corner. A DC
   sweep in 1 mA steps fell back to gmin stepping at every point (32 s with the wire
   resistance), so it takes separate operating points at 0, 1, 5 and 10 mA. ngspice drops the
   vectors of one analysis when the next opens its plot, so each point is kept with ``set``.
   A one-point AC run gives scalars, so the impedance is read without an index.

Switch-point runs longer than needed
   Each step of the switch point's bisection ran 60 ns, while the decision window closes by
   29 ns at every corner. The runs now stop at 45 ns, and a run in which ``late`` never rises
   prints no switch point, so its row fails. This saves about 5 CPU-minutes of a sign-off run
   with the same decisions and figures at tt and ss_cold.

Small pulses lifted by the busy output's couplings
   With the redrawn buffer the channel's main train misses at two corners (3 errors at
   ss_cold and 1 at ff_hot in the clean-clone run of dfc85f7), where the same train on the
   buffer's schematic gives none at ss_cold. The drawn buffer's charge gain at ``pre`` is
   5.60 mV/pC at 1 pC, 5.48 mV/pC at 10 pC and 5.55 mV/pC at 100 pC at tt, against 5.58, 5.58
   and 5.66 on its schematic (``buffer`` bench, capacitance only), and 5.82, 5.59 and 5.64 at
   ss_cold against 5.79, 5.67 and 5.78. The extracted netlist with every capacitor removed
   gives the schematic's figures, and with only the capacitors that touch ``busy_load``
   removed the 1 pC gain falls to 5.46 mV/pC, level with 10 pC (diagnostic runs of the
   extracted netlist in place of the schematic, tt). ``busy_load`` swings by about a volt
   already at 1 pC, into its 40 kohm load, and clips from there on, so what its couplings
   inject into the mirror and ``pre`` (about 35 fF to ``top_busy``, 35 fF to ``sense_load``,
   28 fF to ``cascode``, 15 fF to ``mirror`` and 10 fF to ``pre``) lifts small pulses and not
   large ones. Lumped copies of the largest capacitances added to the schematic did not
   reproduce it, and neither did moving the ``pre`` sink's row bar beside ``vss`` (which cut
   the coupling from ``cascode`` to ``pre`` from 64 fF to 17 fF) or spacing the ``busy_load``
   track from its neighbours, so those two changes were not kept. The fix is a busy output
   drawn apart from the mirror with a shield, or a busy load that swings less, and it is not
   built yet. The behavioural model takes the buffer's small-signal gain, so its low-range
   peaks also run 4.2% over the channel's at tt and its agreement row misses.

Buffer readings before the side-output repair
   The ``buffer`` bench now reads each pulse against a second run without pulses, which
   cancels the solver's own wander at a 0.2 V node, adds pulses of 0.1 pC and 0.3 pC, and
   prints each mirror output's least saturation margin over the 100 pC pulse, the busy
   output's rest level and its excursion at 0.3 pC, and the ``pre`` sink's share at 10 mA
   (the load error less the mirror error). Before any repair it was run at tt on the landed
   buffer (commit 0a2dd4a) extracted with its wire resistance, with the cascode gate standing
   in for the gates that the repair adds. The 1 pC pulse read 2.4% over the 10 pC pulse.

   .. list-table::
      :header-rows: 1
      :widths: 50 18

      * - Figure (tt, wire resistance, commit 0a2dd4a)
        - Value
      * - Charge gain at ``pre``, 0.1, 1, 10 and 100 pC (mV/pC)
        - 5.609, 5.609, 5.480, 5.553
      * - Charge gain spread, 1 pC to 100 pC (%)
        - 2.36
      * - Static mirror error at 10 mA (%)
        - +0.13
      * - Share of the ``pre`` sink at 10 mA (%)
        - -1.35
      * - Busy output at rest (V), its excursion at 0.3 pC (mV)
        - 0.66, 71.4
      * - Least saturation margin over 100 pC, delay, sense and busy outputs (mV)
        - -430, -501, -718
      * - Input impedance at rest (ohm)
        - 3.98

   The margin of a mirror device is its gate voltage plus its threshold less its drain
   voltage, and that of a cascode its gate voltage plus its threshold less its output, with
   the threshold of an unbiased unit of the mirror's device, which errs on the safe side for
   the cascodes.

Side outputs on the shared cascode
   The sense and busy outputs shared the cascode gate with the diode and the delay output, and
   both clipped (the busy output from about 1 pC, the sense output from about 60 pC), so their
   devices entered triode on the nodes that carry the signal. They now take a gate of their
   own, ``side_cascode``, set by a unit current through a kit resistor and buffered by a
   follower, at about 0.34 V at ss_cold, 0.45 V at tt and 0.57 V at ff_hot, and a clamp on each
   output with that gate returns the excess to ``vss``. Three failures were met on the way, on
   the schematic.

   * With the side outputs' mirror devices at a larger drain voltage than the diode's, the lvt
     devices' output conductance lets each carry 20% to 55% more than a fifth of the diode's
     current at rest. A sense sink of 320 uA, sized for that, sat in its triode region at
     rest and took most of a small signal, so the switch point rose to 15.9, 15.0 and
     17.8 pC at tt, ss_cold and ff_hot. An 80 uA sink leaves the output at 0.17 V to 0.39 V
     and the switch point at 9.6, 8.7 and 11.3 pC, with ``vth`` unchanged.
   * A busy sink at ``busy_load`` with the trim device beside it put 45 uS on a 40 kohm
     output and halved the busy output's gain (9 mV against 17 mV at 0.1 pC). The bulk of the
     busy output's quiescent current is now taken at ``top_busy``, ahead of the cascode, and
     the trim device alone holds the rest level through a 1 Mohm, 3.2 pF filter. The rest
     level is 0.41 V to 0.51 V and a 0.3 pC pulse moves the output by 55 mV to 66 mV.
   * A clamp with its gate at ``side_cascode`` keeps the mirror devices of both side outputs
     near saturation at 100 pC, but at ff_hot, where the lvt threshold is about 0.2 V, the
     sense clamp already takes 0.23% of its output at the ff_hot switch point and 2.6% at
     1.5 times it. A clamp gate 0.1 V to 0.3 V lower holds the outputs lower at 100 pC but
     takes 1.7% to 21% at 1.5 times the ff_hot switch point, and a clamp in a well of its own
     starts even earlier there. Both were run at the three corners and not kept.

Delay output's cascode at another drain voltage
   The delay output's cascode works at up to 1.3 V and the diode's at about 0.2 V, and their
   drain-induced threshold shift put ``top_delay`` 22 mV to 31 mV under ``top_diode`` at
   rest, which moved the mirror ratio by 1.8% at tt and 6.7% at ff_hot, where the mirror
   devices sit near triode. An active cascode now holds ``top_delay`` at ``top_diode``'s
   level. Three versions were run on the schematic at the three corners with 0.3 pF on
   ``top_delay``.

   * A single-stage amplifier driving the cascode gate directly ran into its output range at
     ff_hot and left a systematic offset of 14 mV to 40 mV, set by the output's distance from
     its mirror's diode.
   * A two-stage amplifier with a current-source load held the static ratio within 0.2%, but
     its output had to slew the gate by 0.3 V at each 100 pC edge, and the 100 pC pulse read
     3.4% to 12% under the 10 pC pulse.
   * The kept version gives the delay cascode a level shift of its own from the mirror gate,
     like the shared one, so the gate follows each pulse, and a two-stage loop trims the level
     shift's current. The static ratio error is 0.22% at tt, 0.23% at ss_cold and 0.69% at
     ff_hot. The loop cannot be broken at a single node, since the level shift draws its
     current from the mirror gate, so its stability was judged on the closed loop: the
     response from ``in`` to ``pre`` has no peaking at any corner, and after a 100 pC pulse
     ``top_delay`` returns to ``top_diode`` with one overshoot of 16 mV at tt and 25 mV at
     ff_hot and no ringing.

   A narrower level shift for the shared cascode (120 um in place of 800 um) lowers
   ``top_diode``, so the diode's own mirror device keeps its drain voltage at rest at ff_hot,
   which also shrinks the side outputs' excess current there from 55% to 30%.

The ``pre`` sink at the edge of triode
   With the side outputs and the mirror ratio repaired, small pulses read 0.6% (tt) to 1.4%
   (ff_hot) under the 10 pC pulse. The ``pre`` sink is the cause: with its current copied into
   ``pre`` by an ideal source held at 0.2 V, as a diagnosis only, the 1 pC pulse read 0.07%
   under the 10 pC pulse at tt and 0.34% over it at ff_hot. At 0.2 V the sink sits at the edge
   of saturation, where its conductance is largest for a small swing, and a few millivolts of
   rest level move the figure: with ``pre`` resting 4 mV lower (the level-shift sink at
   360 uA) the 1 pC pulse read 0.76% under at tt. Three ways were run at the three corners on
   the schematic and none was kept.

   * Cancelling most of the quiescent current at ``top_delay``, ahead of the now regulated
     cascode, with a cascoded sink of five to eight units and the rest at ``pre``: the
     cascode's rest current fell to 16 uA or less, small pulses read 2% to 4% under the
     10 pC pulse and the load error at 1 mA reached -3.9% to -5.5%.
   * A 40% larger diode quiescent current: with the ``pre`` sink left as it was, ``pre``
     rested 40 mV higher, small pulses read within 0.2% of the 10 pC pulse, and the 100 pC
     pulse read 0.9% (tt) and 2.7% (ff_hot) under it against the first section's input range.
     With the sink rescaled to nine units, ``pre`` rested at 0.2 V again and small pulses read
     0.5% to 1.9% under.
   * Raising the rest level at ``pre`` for the whole delay line is the remaining way. It needs
     ``vbl`` raised with it, since any DC error at ``dly`` is multiplied by ten in the high
     range, and it costs the same amount of swing at ``pre`` under the first section's
     0.8 V limit at ss_cold (40 mV is 7% of the swing). It is left to the noise work, which
     takes the first section's input stage.

Delay output's drain voltage at ff_hot
   The regulated delay cascode holds ``top_delay`` at ``top_diode``'s level, so the delay
   output's mirror device works at the diode's drain voltage. At ff_hot the lvt threshold is
   about 0.2 V and the mirror devices need about 0.51 V across them at 10 mA, while the mirror
   gate sits 0.72 V under ``vdd``, so the diode's cascode would be left with about 0.2 V where it
   needs 0.44 V. Both the diode's and the delay output's mirror devices are therefore in triode
   at 100 pC at ff_hot (a margin of -259 mV with the wire resistance), which the regulated
   cascode makes harmless to the ratio (mirror error 0.61% at 10 mA at ff_hot) but does not
   remove. A narrower level shift for the shared cascode moved the margin at rest from -24 mV
   to +84 mV at ff_hot and left it negative at 10 mA. Meeting it needs a mirror at a lower
   current density, which adds capacitance to the mirror gate and slows small pulses.

Model gains taken at small signals
   The model took the buffer's transimpedance from an AC run, its curve from a static sweep,
   and the gain stage's bend from pulses larger than the channel gives (0.57 V against 0.44 V
   at ``out``), so its low-range peaks ran 4.2% over the channel's at tt. Each block's gain
   is now fitted as a quadratic in its own signal from pulse runs at the channel's levels
   (``model_buffer`` and ``model_delay``). Four failures were met on the way.

   * The model's single pole at ``pre`` peaks 1.5% above the buffer at small charges, so the
     buffer's gain is fitted against the model's own linear front end run beside it on the
     same pulses.
   * Driven with an ideal shaped pulse, the delay line compressed 3.2% at ss_cold against 4.8%
     in the channel. It is now driven with the buffer's own pulses, which gives 4.9%.
   * Pulses 80 ns apart left tails of 1.4 mV under the next one. The copies now stand 250 ns
     apart, each shifted as a whole.
   * An ngspice string comparison (``if $side eq high``) took its else branch every time, and
     a plusarg that the model does not know is ignored. The loop now runs over a number, and
     the model prints every parameter it takes, which the bench checks.

   With the repaired buffer the agreement is 0.50% at tt, 1.66% at ss_cold and 1.31% at
   ff_hot (``model`` bench, core extracted for capacitance, runs before the clean-clone run).
   Set back to its small-signal gain, the buffer alone would give 4.3% at ff_hot and the
   sections without their compression 5.5% at ss_cold.

Side outputs drawn apart from the signal
   In the former drawing the busy and sense outputs' bars ran over the cascode row and beside
   the ``pre`` track, with 28 fF from ``busy_load`` to ``cascode``, 15 fF to ``mirror`` and
   35 fF from ``sense_load`` to ``pre`` (capacitance-only extraction of commit 0a2dd4a). The
   side outputs' cascodes, clamps, loads, sinks and bias legs now stand below the matched
   array with a channel of their own, and their drains leave the array on metal5 over a
   grounded metal4 plate, with ``vss`` strips beside each riser. In the capacitance-only
   extraction of commit d98a46a every side output net couples under 0.1 fF to ``mirror``,
   ``cascode``, ``delay_cascode``, ``top_delay`` and ``pre``. What remains is inside the
   array, between each side mirror device's drain and its gate line (16 fF from ``top_sense``
   and from ``top_busy`` to ``mirror``, against 36 fF and 39 fF before) and to ``top_diode``
   (4 fF and 6 fF, against 51 fF each). The cell grew from 51190 um2 to 108820 um2, and its
   resistance extraction from 21411 to 31228 resistors, which slows the core's runs.

CI time of the repaired buffer
   The first clean-clone run of the repaired buffer took 38.6 minutes and 247 CPU-minutes
   while other runs shared the machine, and a run alone took 29.3 minutes and 203
   CPU-minutes, against 180. The drawn buffer grew from 21411 to 31228 extracted resistors,
   so the core's ``inl`` and ``switch`` runs with its wire resistance took about a third
   longer, the buffer bench now repeats each transient without pulses, and the model bench
   runs the buffer and the delay line on their own pulses. The buffer bench now steps at
   0.2 ns (its gains moved under 0.05%), the ``inl`` bench at 0.4 ns (its figures moved by at
   most 0.12% of full scale), and the switch point's search takes nine steps between 5 pC and
   17 pC. The run of commit a571b03 took 30.3 minutes and 197.0 CPU-minutes, so 17
   CPU-minutes are still over the budget.

   The same circuits took 236 CPU-minutes in a clean-clone run of d2ea123 here and 283 on
   the CI machine, where the whole channel's configuration failed for a cause that the
   printed part of the CI log does not show. The CPU time of one bench moved by up to 70%
   from one run to the next on this machine, so the budget needs a wide margin. The
   benches now cut their own time, with the figures of each checked at one or three
   corners against the clean-clone run of d2ea123:

   * The switch search starts its pulse at 5 ns and stops at 27 ns, in place of 20 ns and
     45 ns, at a step of at most 100 ps. The switch point was the same at the three corners,
     with the core capacitance only and with its wire resistance at ss_cold. The hit bench
     and the model's front-end run moved their pulses by the same 15 ns, and the hit
     bench's figures at ss_cold and ff_hot were the same.
   * The supply bench steps at 0.5 ns (quiescent current within 0.01%, power-down current
     within 0.4%), and the wake bench at 0.5 ns (wake-up time within 0.04%).
   * The buffer's static points stand in a bench of their own, so the planted fault on the
     mirror error reruns 52 s of operating points at tt in place of the 220 s pulse bench.
   * The model's buffer run steps at 0.1 ns (charge gains within 0.02%).
   * The ``inl`` bench steps at 0.8 ns (see the bench for how far its figures moved).

   The run of 2879715, with all but the last cut, took 29.3 minutes and 191.1 CPU-minutes,
   and the run of c37957e, with all of them, 30.4 minutes and 186.4 CPU-minutes, so 6.4
   CPU-minutes are still over the budget. The core's ``inl`` runs with the buffer's wire
   resistance remain the largest part, about a sixth of the whole.

Three resistance extractions of one layout
   The core's extraction with wire resistance in the clean-clone run of c37957e and two
   ``signoff sim`` runs of the same layout here gave 30991, 30961 and 30953 resistors from GDS
   files whose shapes agree on every layer (a KLayout XOR). Only ``top_diode`` (541, 504 and
   496 resistors) and ``top_busy`` (87, 94 and 94) differ. At 100 pC at tt the sense cascode's
   saturation margin read -100 mV, -120 mV and -102 mV, and the busy cascode's -189 mV,
   -189 mV and -241 mV, while the delay output's margin agreed within 0.2 mV and the charge
   gains within 0.002 percentage points. With wire resistance a bench probes whichever piece
   of a net carries its name, so the point at which ``sense_load`` and ``busy_load`` are read
   can move along the net from one extraction to the next. A margin of the side outputs is
   therefore known to some tens of millivolts. A fourth extraction gave the clean-clone run's
   static mirror error at ff_hot (0.6132%), which is read from the hold's current.

   The clean-clone runs of 8c42498 and f1675bd hold the same layout and differ only in
   documents. With wire resistance their extractions gave the busy cascode's margin at ff_hot
   as -277 mV and -306 mV, the sense cascode's at tt as -120 mV and -102 mV, and the core's
   high-range nonlinearity at ff_hot as 0.136% and 0.101%. Every row of the whole channel's
   configuration, with the core extracted for capacitance only, gave the same worst, least and
   greatest figures in both runs.

Layout failures of the side-output redraw
   Each was met while the buffer was redrawn, and each is fixed in the script. Halves written
   as ``expr {15 / 2}`` gave 7, so the 15 um capacitors landed off their fingers and LVS lost
   three nets; every half now divides by 2.0. The kit's MIM generator stops at 30 um unless
   its ``wmax`` and ``lmax`` are raised, so the 40 um hold capacitor came out 30 um. Stubs
   that hang from the row above the lower channel met stubs rising from the band below and
   shorted ``sense_foot``, ``side_ref`` and ``side_foot`` to ``vss``; they now step aside in
   0.25 um steps. Holes of 0.3 um in the grounded metal4 plate failed the 0.4 um spacing to a
   wide plate. Fingers of 20 um to 30 um left diffusion more than 15 um from a tap, so devices
   with fingers over 12 um have tap posts beside them. Resistor ends 0.32 um from the ring
   failed poly.9, and shield strips as narrow as their vias failed the metal3 enclosure.

   Side drain paths of 2.4 um on metal5, with 1.6 um drops, lift the side mirror devices'
   margin at 100 pC by 21 mV at tt (from 13.3 ohm to about 11.6 ohm in ``top_busy``'s path).
   That change was drawn after the clean-clone run of a571b03 and taken back, so that the
   layout stayed the one that run checked. It is drawn again now. With the buffer bench at tt
   and the buffer's wire resistance, the side mirror devices' margin rose from -211 mV to
   -188 mV and the busy output's from -253 mV to -189 mV, while the sense output's fell from
   -103 mV to -120 mV, since its cascode's drain now sits higher with less drop in its path.
   The cell grew to 109280 um2.

Latch nodes held past the supply
   The comparator's latch had two series nodes, ``keep`` in the hold branch and ``accept`` in
   the set branch, with no DC path while both devices of their branch were off. That is the
   rest state of the busy comparator and of the range comparator after each pulse. The rise of
   ``latch_bar`` (and of ``hold_bar``) lifted ``keep`` past ``vdd`` through the gate overlaps,
   and nothing drained it, so XML8 held 2.05 V at tt, 2.14 V at ff_hot and 2.19 V at ss,
   -20 C, 1.9 V from ``keep`` to ``latch`` for the whole idle time, against the 1.95 V rating
   of the 1.8 V devices (``rating`` bench, the level held for 1 ns). A first mend tied ``keep``
   and ``accept`` to ``latch`` through small n devices switched by ``latch_bar`` and
   ``decision_bar``. It ended the standing stress, but ``latch_bar`` still kicked ``keep`` to
   2.01 V at tt before the tie turned on, the tie on ``accept`` held 2.17 V across its drain
   junction at ff_hot while ``latch`` was high, and the pull-down's ``sink`` held 0.18 V below
   ``vss`` for 2 ns after a set. A second mend exchanged the devices of both pull-up stacks,
   with p ties that joined ``keep`` and ``accept`` to ``latch`` while the rail-side device was
   off. It met the rating, but ``accept``, held at ``vdd`` while the window was open, then
   shared its charge with ``latch`` through the tie as the window closed, so a decision at that
   moment could set the latch late. At ff, 85 C and 1.7 V and the narrowest accepted hit fell from
   0.89 ns to 0.18 ns (``hit`` bench, crossing corner). A third mend kept the set stack's order
   with a tie on ``accept`` that ``decision`` switches, and added an n tie that joined
   ``sink`` to ``latch`` while ``hold`` was high. That tie fought the latch's regeneration, so
   at ss, -20 C, 1.7 V with the passives low a decision at the threshold resolved late and the
   narrowest accepted hit fell to 0.18 ns (0.87 ns before); without it the same run gave
   1.03 ns, but ``sink`` held 1.95 V under ``latch`` at ff_hot.

   In the cell as it stands the hold stack has its devices exchanged, so ``keep`` follows
   ``latch`` down before ``latch_bar`` rises, and a p tie (XML12) joins ``keep`` to ``latch``
   while ``hold`` is low. The set stack keeps ``open_bar`` next to ``latch``, and a p tie
   (XML11) joins ``accept`` to ``latch`` while ``decision`` is low. The pull-down has its
   devices exchanged, so ``sink`` follows ``latch`` up in a set and stays between the rails,
   with no tie. With the core extracted, the held level reads 1.80 V at tt, 1.72 V at
   ss_cold, 1.90 V at ff_hot and 1.91 V at ss, -20 C, 1.9 V. The ``hit`` bench gives a switch
   point of 9.92 pC at tt, 8.89 pC at ss_cold and 11.68 pC at ff_hot (9.90, 8.87 and 11.68 pC
   before), and a narrowest accepted hit of 1.60 ns, 2.23 ns and 0.94 ns (1.41, 2.56 and
   0.94 ns before). At the crossings it reads 0.74 ns at ff, 85 C, 1.7 V (0.89 ns before) and
   0.71 ns at ss, -20 C, 1.7 V with the passives low (0.87 ns before). That row's figure
   depends on how near the sweep's 5 fC steps fall to the threshold, where a decision
   resolves slowly, so it moves by some tenths of a nanosecond between circuits that decide
   alike. The cell grew to 11957 um2.

   Edge kicks remain. At ff_hot the largest voltage at any instant is 2.07 V, across the
   decision inverter's XMI4 at a decision's edge, and ``accept`` reaches 2.05 V through
   XML5's gate overlap as ``decision_bar`` rises while the latch holds. Each is back under
   1.95 V within 0.5 ns, as the devices that drive those nodes pull them back. The ``rating``
   bench prints that instantaneous peak as ``disc_device_peak_v`` beside the held level that
   its row judges. It integrates with Gear's method, because the trapezoidal rule rang on ``busy``'s
   falling edge at ff_hot, 0.1 V each side of the rail and one sign a step, and read 2.06 V
   across the busy comparator's output inverter.

Stability loops opened on one side
   The ``stab`` bench opened each op-amp loop at the inverting input with a 1 GH choke and a
   1 F capacitor, so its source drove the op-amp's input while the network's side of the break
   carried no op-amp input. The pole that the network's source impedance makes with the input
   pair's gate capacitance was left out of every loop: the ratio-1 feedback gate, the divider
   at ratio 10 and the all-pass section's 4 kohm inverting path. At each crossing the network's
   side has 0.22 to 0.41 of the impedance of the op-amp's side, where a break on one side
   needs a small fraction, and every margin read 10 deg to 25 deg high. Ratio 1 read 61.1 deg
   at tt where it had 48.9 deg, and 52.0 deg at ss, -20 C, 1.7 V with the passives low where
   it had 38.0 deg, against 45. The bench now breaks each loop with a 0 V source and injects a
   voltage there in one run and a current in a second (Tian's method), which holds whatever
   the impedances. ``tests/loop_gain_test.tcl`` checks that arithmetic on an ideal loop with
   finite impedances on both sides to 0.1%. The buffer's break, on the Kelvin wire into its
   amplifier's gate, was valid, and its margin moves by under 0.1 deg.

   The ratio-1 feedback gate's resistance with the op-amp's input capacitance takes about
   10 deg. Widening XGN4 alone levelled off at 46.6 deg at the crossing, and a larger
   compensation capacitor alone (48.6 deg) or a smaller input pair (59.7 deg) each took the
   high range under 15 MHz at ss_cold, since the input's pole at ratio 10 extends that
   bandwidth. The gain stage now has XGN4 at 24 um, 1.6 pF of compensation (was 1.4 pF) and
   0.65 pF from the divider's tap to ``vss``, which gives back the high range's bandwidth. A
   tap capacitor of 0.7 pF put the peak ratio at 10.26 at ff_hot, against 10.3.

   In the clean-clone run of 8c42498, with the core extracted for capacitance only, ratio 1
   reads 64.4, 66.7 and 63.8 deg at tt, ss_cold and ff_hot, ratio 10 reads 70.2, 73.2 and
   67.1 deg, and the worst all-pass section 74.4, 80.3 and 68.3 deg. The high range reaches
   15.80 MHz at ss_cold, and the low range's compression at ss_cold is -2.88% (-2.79%
   before). The crossing run of a6c409e gives 54.8 deg at ratio 1 at ss, -20 C, 1.7 V with the
   passives low and 62.2 deg or more at the other crossings. There the op-amp's bandwidth into
   the gain stage's load is 270 MHz at ff, 85 C, 1.9 V with the passives high (305 MHz
   before), under the typical corner's bound of 300 MHz and over the 250 MHz of every corner.

Model delay-line run stopped in a bare environment
   The clean-clone run of a6c409e, whose CI shell starts from an empty environment, stopped
   the ``model`` bench at ff_hot. The low-range run of ``model_delay.sp`` met a singular matrix
   at 2.468 us, an instant with no pulse in the line, and ended on a timestep too small. The
   same deck with the same pulses from the buffer's run ran through three times from a full
   shell and failed three times out of three under ``env -i``, so the solve sat on an edge that
   the process's layout in memory tips. With every node shunted by 1 Tohm (``rshunt``) it ran
   through under ``env -i`` with the same number of time points as the good runs. Each node
   draws under 2 pA through the shunt, where the smallest pulse drives about 0.1 uA through a
   section's 4 kohm.
