Design review
=============

The channel's plan was reviewed before design started, against the specification and the
locked limits only. Each finding below was shown on a concrete case by hand calculation with
ideal poles and the kit's model files, with no circuit simulation. The plan was then changed
as the fix column says, and no limit was eased. A second review of the plan added the cases
R2-1 to R2-4, which were taken along with the first transistor-level build.

The bench or run column names what covers the finding. A bench that exists prints the figure
named there at every corner of the sign-off run. Where the column says "later", the part is not
built yet and stands in ``signoff/pending``.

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
     - ``ac`` prints the gain stage's own bandwidth beside ``bw_high_mhz``. ``stab`` prints
       GBW and DC gain.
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
       Icarus test of the logic places short ``hit`` pulses before the clear edge.
   * - DR-4
     - With ``pd`` high and the clock running, the flops draw about 7 uA at ff_hot and the
       power-down current reaches about 12 uA against 10 uA. d_cosim draws no supply current,
       so a bench with it would pass.
     - blocking
     - A clock-gate cell stops the clock in power-down, and the power-down current is taken
       with the synthesised logic on the kit's standard-cell transistors.
     - ``supply`` at ff_hot with the clock running. Until the logic runs there at transistor
       level, the ``ipd`` row stays pending.
   * - DR-5
     - A DC error E at ``dly`` gives a baseline of 10E in the high range and E in the low
       range, so ``out`` steps by 9E at every range change. The uncancelled mirror current and
       a 10 kohm detector leak gave steps of 130 mV to 180 mV.
     - major
     - A sink from the input stage's bias leg removes the quiescent current at ``pre``, the
       SiPM model leaks through 1 Mohm, input pairs of at least 36 um2, and every peak is
       measured from the baseline of its own range.
     - ``main`` prints both baselines and the step between them. ``cgbuf`` prints the DC
       error at ``pre``.
   * - DR-6
     - The gain stage closes at about 25 MHz at gain 10 and about 300 MHz at gain 1, so the
       pulse-peak ratio between ranges is about 7.25 instead of 10.
     - major
     - In the low range the non-inverting input takes ``dly`` through a kit RC matched to the
       high range's closed-loop pole.
     - ``inl`` prints the pulse-peak ratio of 5 pC high against 50 pC low.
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
     - Faults aim at the ``ac``, ``stab``, ``switch`` and logic benches.
     - Bench times in the CI log. Faults are later work.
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
     - The Icarus test of the logic, and the re-arm pair of ``main``.
   * - R2-2
     - 0.3 pC gives about 6 mV above rest at the busy comparator, less than its 10 mV to
       20 mV hysteresis, so ``busy`` can stay high after a small pulse and block re-arm.
     - blocking
     - The busy comparator gets its own sense signal with enough gain that its threshold
       exceeds hysteresis plus three sigma of offset.
     - ``switch`` prints whether ``busy`` has fallen 30 ns after a pulse. ``main`` sends a
       0.4 pC pulse during a hold.
   * - R2-3
     - A pulse just above the switch point trips the range comparator at about 4 ns or later
       at ss_cold, and the set and driver add 1.2 ns, while ``dly`` may move from 4.8 ns, so
       the gain changes during the pulse.
     - major
     - A ``hit`` that comes later than a fixed time after ``busy`` rises is refused, and that
       pulse stays in the high range, which is linear to 1.4 FS.
     - ``main`` places pulses just above the switch point and prints ``settle_margin_ns``.
   * - R2-4
     - A -15 mV error at ``dly`` puts the high-range baseline at 0.05 V, where the op-amp's
       NMOS output device is in triode and small pulses get much less than 20 dB.
     - major
     - A small DC current drawn from the divider tap lifts the high-range baseline by about
       0.15 V.
     - ``gain`` prints the high-range gain with +15 mV and -15 mV added at ``dly``.
