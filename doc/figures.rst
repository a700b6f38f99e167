Fusra figures
=============

Written by scripts/datasheet.tcl from the sign-off run of signoff/fusra.toml on commit
8c42498, so do not edit it by hand. Mismatch rows give mean - 3 sigma and mean + 3 sigma
of their samples at tt. The logic and flow rows run at no process corner and give their one
figure under tt. The extracted core is fusra_cgbuf and fusra_disc from their drawn layout,
with every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - Gain step between ranges at 1 MHz
     - at least 19.5, at most 20.5
     - dB
     - 20.05
     - 20.04
     - 20.07
     - extracted core
     - met
   * - Integral nonlinearity, high range, of full scale
     - at most 2.0
     - %
     - 0.05077
     - 0.07407
     - 0.152
     - extracted core
     - met
   * - Integral nonlinearity, low range, of full scale
     - at most 2.0
     - %
     - 0.1531
     - 0.638
     - 0.3758
     - extracted core
     - met
   * - -3 dB bandwidth, high range
     - at least 15.0
     - MHz
     - 21.21
     - 15.8
     - 29.07
     - extracted core
     - met
   * - Range switch point under mismatch, mean +/- 3 sigma, typical corner
     - at least 8.0, at most 12.0
     - pC
     - 8.648 to 11.07
     - 
     - 
     - schematic
     - met
   * - Range switch point at every corner
     - at least 6.5, at most 13.5
     - pC
     - 9.922
     - 8.891
     - 11.68
     - schematic
     - met
   * - Wake-up from power-down release to baseline within 1% of full scale
     - at most 2.0
     - us
     - 0.5655
     - 0.7447
     - 0.2637
     - extracted core
     - met
   * - Quiescent supply current
     - at most 18.0
     - mA
     - 14.73
     - 
     - 
     - extracted core
     - met
   * - Power-down supply current
     - at most 10.0
     - uA
     - 
     - 
     - 4.828
     - extracted core
     - met
   * - Equivalent noise charge, high range, estimated from .noise on the schematic (stretch)
     - at most 15.0
     - fC
     - 81.64
     - 74.92
     - 95.85
     - extracted core
     - missed (stretch)
   * - Integral nonlinearity, high range (stretch) (stretch)
     - at most 1.0
     - %
     - 0.05077
     - 0.07407
     - 0.152
     - extracted core
     - not in the run
   * - Integral nonlinearity, low range (stretch) (stretch)
     - at most 1.0
     - %
     - 0.1531
     - 0.638
     - 0.3758
     - extracted core
     - not in the run
   * - Whole channel, auto-ranging pulse train: wrong ranges, peaks or invariants
     - at most 0
     - 
     - 0
     - 
     - 
     - extracted core
     - met
   * - Whole channel, auto-ranging pulse train, every corner
     - at most 0
     - 
     - 0
     - 0
     - 0
     - extracted core
     - met
   * - Range settled before the delayed pulse reaches the gain stage
     - at least 0.0
     - ns
     - 4.346
     - 5.189
     - 3.387
     - extracted core
     - met
   * - Phase margin, gain stage at ratio 10
     - at least 45.0
     - deg
     - 70.22
     - 73.25
     - 67.11
     - extracted core
     - met
   * - Phase margin, gain stage at ratio 1
     - at least 45.0
     - deg
     - 64.36
     - 66.67
     - 63.79
     - extracted core
     - met
   * - Phase margin, worst all-pass section
     - at least 45.0
     - deg
     - 74.35
     - 80.29
     - 68.27
     - extracted core
     - met
   * - Phase margin, current buffer regulation loop with 100 pF detector
     - at least 45.0
     - deg
     - 58.45
     - 62.99
     - 63.2
     - extracted core
     - met
   * - Bias current after a supply ramp over its forced-start value
     - at least 0.95, at most 1.05
     - 
     - 1
     - 1
     - 1
     - schematic
     - met
   * - Behavioural model against transistors, output peak over 20 charges
     - at most 3.0
     - %
     - 0.4653
     - 1.66
     - 1.279
     - model and extracted core
     - met
   * - Self-checking bench around the behavioural model
     - at most 0
     - 
     - 0
     - 
     - 
     - model and RTL, Icarus
     - met
   * - Outputs unknown after reset, Icarus
     - at most 0
     - 
     - 0
     - 
     - 
     - model and RTL, Icarus
     - met
   * - Worst slack, slow corner
     - at least 0.0
     - ns
     - 0.047
     - 
     - 
     - routed logic
     - met
   * - Worst slack, fast corner
     - at least 0.0
     - ns
     - 0.1928
     - 
     - 
     - routed logic
     - met
   * - Violations after detailed routing
     - at most 0
     - 
     - 0
     - 
     - 
     - routed logic
     - met
   * - Op-amp DC gain in the gain stage's loop (B-3)
     - at least 60.0
     - dB
     - 75.72
     - 77.3
     - 66.44
     - extracted core
     - met
   * - Op-amp unity-gain bandwidth into the gain stage's load (DR-1)
     - at least 250.0
     - MHz
     - 338.5
     - 300.5
     - 348.5
     - extracted core
     - met
   * - Op-amp unity-gain bandwidth at the typical corner (DR-1)
     - at least 300.0
     - MHz
     - 338.5
     - 
     - 
     - extracted core
     - met
   * - DC error at dly under mismatch, mean +/- 3 sigma (B-4, DR-5)
     - at least -15.0, at most 15.0
     - mV
     - -21.85 to 28.86
     - 
     - 
     - extracted core
     - missed
   * - High-range output baseline, above the output device's knee and a preshoot (R2-4, B-4)
     - at least 0.25
     - V
     - 0.4185
     - 0.3487
     - 0.4983
     - extracted core
     - met
   * - High-range output baseline under mismatch, mean - 3 sigma (R2-4, B-4)
     - at least 0.25
     - V
     - 0.1781 to 0.6694
     - 
     - 
     - extracted core
     - missed
   * - High-range gain at 1 MHz with -15 mV of DC error at dly (R2-4)
     - at least 19.5, at most 20.5
     - dB
     - 20.06
     - 20.03
     - 20.11
     - schematic
     - met
   * - Pulse-peak ratio between ranges, 5 pC high against 50 pC low (DR-6)
     - at least 9.7, at most 10.3
     - 
     - 10.03
     - 9.804
     - 10.21
     - extracted core
     - met
   * - High-range gain per charge at 10 pC against 1 pC (D-4)
     - at least -1.5, at most 1.5
     - %
     - -0.1232
     - -0.4782
     - 0.4428
     - extracted core
     - met
   * - Low-range gain per charge at 100 pC against 10 pC (D-4)
     - at least -1.5, at most 1.5
     - %
     - -0.6592
     - -2.878
     - -1.669
     - extracted core
     - missed
   * - Narrowest accepted hit near the switch point, against the range flop's slow-corner set width (B-7)
     - at least 0.62
     - ns
     - 1.603
     - 2.229
     - 0.9367
     - schematic
     - met
   * - Busy falls after a 0.3 pC and a 10 pC pulse (R2-2)
     - at least 1
     - 
     - 1
     - 1
     - 1
     - schematic
     - met
   * - Largest voltage held for 1 ns across two terminals of a comparator device over a 100 pC pulse and 450 ns after it, against the 1.8 V devices' rating (E-1)
     - at most 1.95
     - V
     - 1.804
     - 1.724
     - 1.903
     - schematic
     - met
   * - Re-arm pairs at eight phases of a clock period: wrong ranges, peaks or invariants (R2-1)
     - at most 0
     - 
     - 0
     - 0
     - 0
     - extracted core
     - met
