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
   When the range changes, the gain stage's input gates kick ``dly`` by about 1.6 mV for half
   a nanosecond, which is 1% of a 50 pC pulse there. The main bench first took that kick for
   the arrival of the delayed pulse and printed a negative settling margin. The bench now
   takes the pulse as arrived once ``dly`` stays more than 1% of its peak away from its
   baseline for 1 ns, and the margin at tt reads about 5 ns.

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

