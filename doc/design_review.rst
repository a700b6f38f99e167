Design review
=============

The channel's plan was reviewed before design started, against the specification and the
locked limits only. Each finding below was shown on a concrete case by hand calculation with
ideal poles and the kit's model files, with no circuit simulation. The plan was then changed
as the fix column says, and no limit was eased. A second review of the plan added the cases
R2-1 to R2-4, which were taken along with the first transistor-level build. A review of that
build, from one whole sign-off run and short diagnostic runs on the schematic, added B-1 to
B-7. A review of the second build, from one whole clean-clone run and runs of the buffer
extracted with its wire resistance, added C-1 to C-9, and a review of the plan's changes after
it added P-1 to P-5. A review of the third build, from one whole clean-clone run and the
drawn buffer's operating points, added D-1 to D-5, and a review of the plan's changes after
it added Q-1 to Q-5. Later findings on the built channel added E-1 and E-2.

The bench or run column names what covers the finding. A bench that exists prints the figure
named there at every corner of the sign-off run, and a row named there is one of the project's
own rows in ``signoff/fusra.toml``, beside the locked rows. Where the column says "later", the
part is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 33 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Bench or run
   * - DR-1
     - At ss_cold RC rises by 1.24 and a constant-gm op-amp's GBW falls by 0.81. With a
       200 MHz GBW floor the gain stage closes at 20 MHz and the channel at about 14.5 MHz,
       under the 15 MHz bandwidth row.
     - blocking
     - GBW of at least 300 MHz at tt and 250 MHz at ss_cold into 2 pF, DC gain of at least
       60 dB, gain stage of at least 25 MHz in both ranges at ss_cold.
     - ``ac`` prints the gain stage's own bandwidth beside ``bw_high_mhz`` (row ``bw_high``).
       ``stab`` prints GBW and DC gain (rows ``opamp_gbw``, ``opamp_gbw_typical`` and
       ``opamp_dc_gain``).
   * - DR-2
     - The AC coupling against the input pole and the comparator's need for overdrive area
       move the switch point beyond VDD / R. At ff_hot it reached 13.3 pC to 14.6 pC against
       the 13.5 pC corner limit.
     - blocking
     - Coupling of 4 ns, hysteresis wholly below ``vth``, ``vth`` set from the switch bench
       for 9.5 pC at tt, input impedance held to 4 to 6 ohm.
     - ``switch`` prints the switch point, the static threshold and the latest trip time.
   * - DR-3
     - A second pulse that starts 4 ns to 46 ns before the clear edge after a low-range
       pulse is in the delay line when the gain goes from 1 to 10.
     - blocking
     - Every ``hit`` restarts the hold, and a busy comparator at about 0.3 pC vetoes the
       clear. Pile-up closer than about 50 ns is outside the guarantee.
     - ``main`` runs a 50 pC pulse followed by 20 pC and by 2 pC across the clear edge. The
       ``logic`` bench places re-arm pairs of 20 pC to 0.2 pC around the clear edge on the
       behavioural model with the RTL (row ``logic_bench``).
   * - DR-4
     - With ``pd`` high and the clock running, the flops draw about 7 uA at ff_hot and the
       power-down current reaches about 12 uA against 10 uA. d_cosim draws no supply current,
       so a bench with it would pass.
     - blocking
     - A clock-gate cell stops the clock in power-down, and the power-down current is taken
       with the synthesised logic on the kit's standard-cell transistors.
     - ``supply`` at ff_hot with the clock running and the synthesised logic on the kit's
       standard-cell transistors (row ``ipd``).
   * - DR-5
     - A DC error E at ``dly`` gives a baseline of 10E in the high range and E in the low
       range, so ``out`` steps by 9E at every range change. The uncancelled mirror current and
       a 10 kohm detector leak gave steps of 130 mV to 180 mV.
     - major
     - A sink from the input stage's bias leg removes the quiescent current at ``pre``, the
       SiPM model leaks through 1 Mohm, input pairs of at least 36 um2, and every peak is
       measured from the baseline of its own range.
     - ``main`` prints both baselines and the step between them. ``buffer`` prints the DC
       error at ``pre``. ``baseline`` prints the DC error at ``dly`` under mismatch (row
       ``delay_dc_error``).
   * - DR-6
     - The gain stage closes at about 25 MHz at gain 10 and about 300 MHz at gain 1, so the
       pulse-peak ratio between ranges is about 7.25 instead of 10.
     - major
     - In the low range the non-inverting input takes ``dly`` through a kit RC matched to the
       high range's closed-loop pole.
     - ``inl`` prints the pulse-peak ratio of 5 pC high against 50 pC low (row
       ``peak_ratio``). The ``model`` bench measures each range's gain, full scale and
       bandwidth at every corner and compares the model's peaks with the transistors' (row
       ``model_agreement``).
   * - DR-7
     - The standard PMOS needs 1.0 V to 1.1 V of gate drive at 1 uA for W/L = 10/1 (tt and ss,
       27 C and -20 C), which leaves no input range for a PMOS pair at 1.7 V.
     - major
     - Every PMOS in a signal path is ``pfet_01v8_lvt``.
     - ``opamp`` prints the op-amp's input range.
   * - DR-8
     - ``dly`` first reaches 1% of its peak at 5.05 ns at nominal RC and 4.83 ns with an input
       impedance of 3 ohm, while the range settles by about 3.9 ns, so the margin is 0.6 ns to
       1 ns.
     - major
     - Input impedance of at least 4 ohm, a sense node pole under 0.5 ns, and the levers
       named (a longer ``pre`` pole, a faster comparator).
     - ``main`` prints ``settle_margin_ns`` for every pulse, including 1.25 and 1.5 times the
       switch point.
   * - DR-9
     - The gain of ten follows a delay line that carries 4 uV per fC, so three all-pass
       op-amps and the gain stage give 26 fC to 40 fC of ENC, and 14 fC even with noiseless
       resistors.
     - major (stretch)
     - None within the 18 mA budget and the fixed block order. The 15 fC stretch row is
       expected to print unmet.
     - ``noise`` prints each section's share.
   * - DR-10
     - The benches take about 60 CPU minutes, and each planted fault reruns its row at every
       corner. Four faults on whole-channel rows would add about 160 CPU minutes.
     - minor
     - Faults aim at the ``ac``, ``stab``, ``switch`` and logic benches, and the layout fault
       at LVS.
     - Bench times in the CI log. The circuit faults ``divider_bottom_narrow`` (``ac``,
       ``gain_step``) and ``compensation_to_ground`` (``stab``, ``pm_low``) and the layout
       fault ``mirror_finger_open`` (LVS of the core) are ``[[fault]]`` entries, and so is the
       logic fault ``busy_off_hold_reset`` (``logic``, ``logic_bench``).
   * - DR-11
     - The switch point under mismatch was read as held at every corner, where its mean would
       miss at ff_hot.
     - rejected
     - None needed. The mismatch row is held at the typical corner only, as the
       specification says, and the locked row names its corner and reason.
     - ``switch`` with 20 samples at tt.
   * - R2-1
     - A 20 pC pulse sets ``range`` and the hold ends at a clock edge at 275 ns. A second
       pulse at 253 ns sets a range that is already 1, its flag is still in the synchroniser
       at 275 ns, and its 10 ns ``busy`` falls between clock edges, so the gain changes 22 ns
       into that pulse.
     - blocking
     - ``hit`` and ``busy`` reset the hold asynchronously, with no synchroniser in front, so
       the clear comes at least seven clock cycles after the last activity.
     - The Icarus test of the logic, the re-arm pairs of ``main``, and the ``rearm`` bench,
       which sends the second pulse at ten phases of one clock period before the planned
       clear (row ``rearm_pairs`` at every corner).
   * - R2-2
     - 0.3 pC gives about 6 mV above rest at the busy comparator, less than its 10 mV to
       20 mV hysteresis, so ``busy`` can stay high after a small pulse and block re-arm.
     - blocking
     - The busy comparator gets its own sense signal with enough gain that its threshold
       exceeds hysteresis plus three sigma of offset.
     - ``hit`` prints whether ``busy`` has fallen 30 ns after a pulse (row
       ``busy_release``). ``main`` sends a 0.4 pC pulse during a hold.
   * - R2-3
     - A pulse just above the switch point trips the range comparator at about 4 ns or later
       at ss_cold, and the set and driver add 1.2 ns, while ``dly`` may move from 4.8 ns, so
       the gain changes during the pulse.
     - major
     - A ``hit`` that comes later than a fixed time after ``busy`` rises is refused, and that
       pulse stays in the high range, which is linear to 1.4 FS.
     - ``main`` places pulses at 8.7 pC, 9.6 pC and 12.3 pC, just above the switch point of
       each corner, and prints ``settle_margin_ns`` (row ``range_first``).
   * - R2-4
     - A -15 mV error at ``dly`` puts the high-range baseline at 0.05 V, where the op-amp's
       NMOS output device is in triode and small pulses get much less than 20 dB.
     - major
     - A small DC current drawn from the divider tap lifts the high-range baseline by about
       0.15 V.
     - ``gain`` prints the high-range gain with +15 mV and -15 mV added at ``dly`` (row
       ``gain_with_dc_error``). ``baseline`` prints the high-range baseline at every corner
       and under mismatch (rows ``baseline_high`` and ``baseline_high_mismatch``).
   * - B-1
     - In the forced low range the mirror gate falls onto ``in`` at 50 pC, the common-gate
       device enters triode and ``in`` collapses at 100 pC. The cascode gates follow the mirror
       gate only through a 60 uA level shift, about 12 mV/ns. The charge gain at ``pre`` reads
       4.17 mV/pC at 5 pC, 4.81 at 50 pC and 3.82 at 100 pC.
     - blocking
     - A 1600 um mirror diode with 1.24 mA at rest, a level shift of 800 um at L = 0.35 with a
       400 uA sink, and every mirror well at ``vdd``, so ``in`` stays at 0.60 V or more at
       100 pC. The charge gain still varies by about 2%, which stays open.
     - ``buffer``, in the core's configuration with the wire resistance, prints ``in``, the
       mirror gate and the regulation output at 100 pC, and the charge gain at ``pre`` from
       1 pC to 100 pC (row ``buffer_linearity``, at most 1%).
   * - B-2
     - The linearity figures divided by 0.4 V, while the output reaches 0.26 V to 0.35 V at
       the top of each range, so every printed figure was 1.2 to 1.6 times too small.
     - blocking
     - Each figure divides by the range's real full scale, the fitted output at 10 pC in the
       high range and at 100 pC in the low range.
     - ``inl`` prints ``full_scale_high_v`` and ``full_scale_low_v`` beside the rows
       ``inl_high`` and ``inl_low``.
   * - B-3
     - The op-amp's DC gain is 51 dB at tt, 56 dB at ss_cold and 38 dB at ff_hot, under the
       60 dB of DR-1. At ff_hot the pulse-peak ratio between ranges is 9.31.
     - major
     - A folded cascode first stage with its mirror on the NMOS side, and the gain stage's
       op-amp biased at twice the unit.
     - ``stab`` prints ``dc_gain_db`` and ``gbw_mhz`` (rows ``opamp_dc_gain``, ``opamp_gbw``
       and ``opamp_gbw_typical``). ``inl`` prints the pulse-peak ratio (row ``peak_ratio``).
   * - B-4
     - Each all-pass section shifts the DC level by -5.9 mV at ff_hot, the op-amp's systematic
       offset, so ``dly`` sits 17.5 mV under ``vbl`` and the high-range baseline falls to
       0.263 V, where small pulses lose about 4% of their gain.
     - major
     - The folded cascode removes the systematic offset (a section shifts the level by
       -2.4 mV at ff_hot). The random part, 6.8 mV sigma at ``dly``, stays open.
     - ``baseline`` prints the DC error at ``dly`` under mismatch (row ``delay_dc_error``,
       within 15 mV at 3 sigma, 20 samples at tt) and both baselines at every corner.
   * - B-5
     - The bias unit is 20.1 uA at tt, 13.7 uA at ss_cold and 31.4 uA at ff_hot, so everything
       that a unit sets moves by -32% to +56%.
     - minor
     - The constant-gm bias stays, since the op-amps' bandwidth tracks it. Every current that
       cancels another is a copy of the same unit, ratioed to what it cancels, and the README
       states the bias and supply currents at each corner.
     - ``bias`` prints the unit current, and ``supply`` the supply currents.
   * - B-6
     - The equivalent noise charge is about 100 fC, as large as the smallest input, and the
       estimate integrated from 1 kHz without the baseline subtraction of a pulse-height
       reading.
     - major (stretch)
     - None yet. The estimate is printed both ways, with each section's share below and above
       1 MHz, and the delay line's noise is to be lowered after the core is drawn.
     - ``noise`` prints ``enc_fc``, ``enc_reading_fc`` and each section's shares (row ``enc``,
       stretch).
   * - B-7
     - Near the switch point ``hit`` is a runt (0.64 V peak at tt) or narrower (0.09 ns at
       ff_hot) than the range flop's asynchronous set accepts (0.62 ns at the slow corner), so
       the flop could go metastable.
     - major
     - A latch in the comparator cell takes a decision while its own kit-RC window is open,
       holds it until ``busy`` falls, and is squared by two gates. The window closes about
       1 ns before ``late``.
     - ``hit`` finds the switch point as ``switch`` does, sweeps charges within 0.05 pC of it
       and prints the lowest peak and narrowest width of ``hit``, with and without ``late``
       (row ``hit_width``).
       ``disc`` runs at every corner.
   * - C-1
     - Extracted with its wire resistance, the drawn buffer's charge gain at ``pre`` falls from
       4.94 mV/pC at 0.3 pC to 3.72 mV/pC at 100 pC, ``in`` falls to 0.20 V at a static 10 mA,
       and the low range's nonlinearity reaches 2.99% to 3.83% of full scale over the corners.
       The mirror's sources shared one 0.5 um metal2 bar fed at its ends.
     - blocking
     - The buffer's current-carrying wiring is redrawn as a plan: straps over the mirror's
       sources with a via array at every unit, fed along the array, via arrays and wide metal
       on the common-gate device, the sinks and the buses, and the delay output split about
       the centre so that its centroid matches the diode's under a parabolic drop.
     - ``signoff/fusra_core.toml`` extracts ``fusra_cgbuf`` with its wire resistance and holds
       ``inl_high_core``, ``inl_low_core`` and ``peak_ratio`` (``inl``) and
       ``buffer_linearity``, ``buffer_input_impedance`` and ``mirror_error_10ma``
       (``buffer``). The layout fault ``source_strap_narrow`` brings back the narrow strap fed
       at its ends through single cuts.
   * - C-2
     - The equivalent noise charge is 93 fC to 110 fC, so the smallest input of 100 fC is read
       at a signal-to-noise ratio of about one.
     - major
     - The swing at ``pre`` is raised first (P-5), which gives 80 fC at tt. The sections'
       noise, the noise bandwidth and ``vbl`` are taken later, with the noise work.
     - ``noise`` prints ``enc_fc`` and each section's shares (row ``enc``, stretch). Later:
       the noise work's own row.
   * - C-3
     - Each range's linearity is measured over less than the charges it carries: 0.1 pC to
       10 pC held high where ff_hot switches at 12.06 pC, and from 10 pC held low where
       ss_cold switches at 7.85 pC.
     - major
     - Later, with the mode-change and overload work: the spans 0.1 pC to 13.5 pC high and
       6.5 pC to 100 pC low.
     - Later, ``inl`` printing the span it fitted.
   * - C-4
     - A change of ``force[1:0]`` while a pulse is in the delay line changes its gain partway
       through.
     - major
     - Later, with the mode-change work: a new force value takes effect once no pulse is in
       flight.
     - Later, the ``logic`` bench changing the force at eight phases across a pulse.
   * - C-5
     - No bench drives more than 100 pC.
     - major
     - Later, with the overload work: pulses of 300 pC and 1 nC followed by 1 pC and 10 pC.
     - Later, an ``overload`` bench at every corner.
   * - C-6
     - The quiescent sinks whose ratio sets the level at ``pre`` are drawn in separate rows,
       with no common centroid or dummies.
     - minor
     - The three sinks and their reference are one interdigitated array with dummies.
     - ``baseline`` prints the DC error at ``dly`` under mismatch (row ``delay_dc_error``).
   * - C-7
     - The README marks the noise row as extracted while its label says schematic, and DR-9
       still predicts 26 fC to 40 fC.
     - minor
     - Later, with the mode-change and overload work.
     - Later.
   * - C-8
     - The power-down clamp ties ``in`` to ground, so waking recharges about 60 pC into the
       detector, which sets the low range and delays the baseline.
     - minor
     - Later, with the mode-change and overload work: a datasheet line and a wake case with
       the range held high.
     - ``wake`` covers the recharge today (row ``wake_up``).
   * - C-9
     - In a fresh clone ``make`` stops, because the main bench needs the drawn core's GDS and
       the ``main`` target does not draw it.
     - major
     - Every target that simulates depends on the layout that it names.
     - ``make`` in a fresh clone with an empty HOME, recorded in the README.
   * - P-1
     - A force change that waits for the hold to end never lands in the ``inl`` train, and
       a force set in power-down would be lost at wake.
     - major
     - Later, with the force rule: a change takes effect once ``busy`` has been low for the
       delay line's length, and the pins load directly in power-down.
     - Later, the ``logic`` bench's force checks.
   * - P-2
     - The buffer bench at 7 minutes a corner, three to five times slower with wire
       resistance, and the ``inl`` bench at three corners do not fit the CI budget with the
       two configurations run one after the other.
     - major
     - A short large-signal bench of the buffer replaces the slow one, the layout fault aims
       at the static mirror error, and the two configurations run side by side.
     - The wall and CPU time of the clean-clone run, in the README (40 minutes and
       180 CPU-minutes at most).
   * - P-3
     - A 30 fC limit on the noise cannot be met within 18 mA.
     - major
     - Later, with the noise work, which sets its own row 10% above the figure it reaches.
       The 15 fC row stays a stretch.
     - Later.
   * - P-4
     - ``vbl`` enters through ``pre``'s load and at the divider's foot, so the high range
       passes its noise with a gain of about 1.5 at 1 MHz rising to 10 to 19 above 8 MHz.
     - major
     - Later, with the noise work: one ``vbl`` node with its noise lowered inside its buffer,
       and the shares taken per noise generator.
     - Later.
   * - P-5
     - The noise work would reopen the buffer just redrawn, since ``pre``'s load and the
       1:20 output are in ``fusra_cgbuf``.
     - major
     - The swing at ``pre`` is settled before the redraw: a 1.39 kohm load with 1.6 pF puts
       100 pC at 0.77 V at every corner, inside the first section's input range at ss_cold.
     - ``inl`` prints ``pre_max_v`` at every corner. The runs are in the design notes, under
       the swing at ``pre``.
   * - D-1
     - The sense and busy outputs clip and leave saturation while they share the mirror and
       cascode gates with the delay output, and the busy output's drawn couplings lift small
       pulses, so main_corners and model_agreement fail on the drawn buffer.
     - blocking
     - The side outputs take a fixed cascode gate of their own with a clamp on each output,
       the sense output a small sink, the busy output a held rest level, and their nets are
       drawn apart from the signal nets with grounded shields.
     - ``buffer`` in the core's configuration prints the charge gain at 0.1, 1, 10 and 100 pC
       and each output's least saturation margin (rows ``small_pulse_gain``,
       ``buffer_linearity``, ``side_mirror_saturated``, ``sense_output_saturated``,
       ``busy_output_saturated``); ``main`` (row ``main_corners``) and ``model``.
   * - D-2
     - The ``pre`` sink works at the edge of saturation at 0.2 V and takes 1.2% to 2.0% of a
       10 mA step, and more of a small one.
     - major
     - Cancelling the quiescent current ahead of the delay cascode, a larger diode current and
       the sink's rest level were run and not kept (design notes, the ``pre`` sink at the edge
       of triode). A higher rest level for the delay line goes with the noise work.
     - ``buffer`` prints the sink's share at 10 mA (row ``sink_share_10ma``).
   * - D-3
     - The delay output's cascode works at another drain voltage than the diode's, and the
       mirror errs by +2.17% at 10 mA at ff_hot, so the layout fault cannot be caught.
     - major
     - An active cascode holds ``top_delay`` at ``top_diode``'s level, through a level shift of
       its own from the mirror gate whose current a two-stage loop trims.
     - ``buffer`` (row ``mirror_error_10ma``, and the fault ``source_strap_narrow`` aimed at
       it).
   * - D-4
     - The delay path compresses the top of each range at ss_cold, which the fitted line
       hides but which spends most of the main bench's 3% band.
     - major
     - The model takes the buffer's charge gain and each section's compression from their
       block runs. The sections' input stage goes with the noise work.
     - ``inl`` prints each range's compression (rows ``compression_high``,
       ``compression_low``); ``model`` (row ``model_agreement``).
   * - D-5
     - The crossing runs predate the redrawn buffer.
     - minor
     - The crossings are run again on the repaired buffer.
     - ``make crossings``, recorded in the crossing report with the commit it ran on.
   * - Q-1
     - The busy output's rest level is the difference of two large currents and moves from
       0.3 V to 1.1 V over the corners, so no clamp can be placed against it.
     - major
     - A sink ahead of the cascode takes the bulk of the quiescent current and a trim device
       behind a 1 Mohm, 3.2 pF filter holds the rest level.
     - ``buffer`` prints the rest level and the excursion at 0.3 pC (row ``busy_rest``);
       ``hit`` (row ``busy_release``).
   * - Q-2
     - A fixed clamp on the sense output has a 0.2 V window between the ff_hot switch point
       and the saturation edge at 100 pC at ss_cold.
     - major
     - The side outputs take a cascode gate of their own that follows the corner, and each
       clamp takes that gate. At ff_hot the sense clamp still conducts at the switch point.
     - ``buffer`` (rows ``sense_output_saturated``, ``side_mirror_saturated``); ``switch``
       (rows ``switch_corners``, ``switch_core``, ``switch_mismatch``).
   * - Q-3
     - A plain sink at ``top_delay`` moves ``top_delay`` against ``top_diode`` with the pulse
       size.
     - major
     - The active cascode of D-3. A sink at ``top_delay`` behind it was run and not kept.
     - ``buffer`` (rows ``mirror_error_10ma``, ``small_pulse_gain``).
   * - Q-4
     - The delay cascode needs most of its 62 uA at rest for its own pole.
     - major
     - Chosen by schematic runs at the three corners with 0.3 pF on ``top_delay``: the active
       cascode, with the quiescent current left in the cascode.
     - The design notes, the delay output's cascode and the ``pre`` sink entries.
   * - Q-5
     - The new budgets lie under what the buffer bench resolves at the default tolerance.
     - major
     - Each pulse is read against a run without pulses, and a 0.1 pC pulse is printed.
     - ``buffer`` prints ``gain_0p1pc`` and ``gain_1pc_from_10pc_pct``.
   * - E-1
     - The latch node ``keep`` had no DC path with ``latch`` and ``hold`` low, so a kick held
       XML8 at 2.19 V (ss, -20 C, 1.9 V) against the 1.95 V rating.
     - minor
     - Hold and pull-down stacks reordered, and small ties join ``keep`` and ``accept`` to
       ``latch`` while their branch is off.
     - ``rating`` (row ``disc_device_rating``).
   * - E-2
     - The stability bench loaded only the op-amp's side of each break. Ratio 1 read 52 deg,
       not 38 deg (ss, -20 C, 1.7 V, passives low).
     - minor
     - Double injection, XGN4 widened, compensation raised, tap capacitor added.
     - ``stab``, ``tests/loop_gain_test.tcl``
