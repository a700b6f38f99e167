Fusra figures
=============

Written by scripts/datasheet.tcl from the sign-off run of signoff/fusra.toml on commit
dfc85f7, so do not edit it by hand. Mismatch rows give mean - 3 sigma and mean + 3 sigma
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
     - 0.5332
     - 0.6714
     - 0.108
     - extracted core
     - met
   * - Integral nonlinearity, low range, of full scale
     - at most 2.0
     - %
     - 0.6444
     - 0.7179
     - 1.033
     - extracted core
     - met
   * - -3 dB bandwidth, high range
     - at least 15.0
     - MHz
     - 22.56
     - 16.36
     - 32.02
     - extracted core
     - met
   * - Range switch point under mismatch, mean +/- 3 sigma, typical corner
     - at least 8.0, at most 12.0
     - pC
     - 8.319 to 10.76
     - 
     - 
     - schematic
     - met
   * - Range switch point at every corner
     - at least 6.5, at most 13.5
     - pC
     - 9.492
     - 7.961
     - 12.2
     - schematic
     - met
   * - Wake-up from power-down release to baseline within 1% of full scale
     - at most 2.0
     - us
     - 0.2301
     - 0.4709
     - 0.2047
     - extracted core
     - met
   * - Quiescent supply current
     - at most 18.0
     - mA
     - 14.23
     - 
     - 
     - extracted core
     - met
   * - Power-down supply current
     - at most 10.0
     - uA
     - 
     - 
     - 3.341
     - extracted core
     - met
   * - Equivalent noise charge, high range, estimated from .noise on the schematic (stretch)
     - at most 15.0
     - fC
     - 78.7
     - 72.87
     - 87.3
     - extracted core
     - missed (stretch)
   * - Integral nonlinearity, high range (stretch) (stretch)
     - at most 1.0
     - %
     - 0.5332
     - 0.6714
     - 0.108
     - extracted core
     - not in the run
   * - Integral nonlinearity, low range (stretch) (stretch)
     - at most 1.0
     - %
     - 0.6444
     - 0.7179
     - 1.033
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
     - 3
     - 1
     - extracted core
     - missed
   * - Range settled before the delayed pulse reaches the gain stage
     - at least 0.0
     - ns
     - 4.394
     - 5.667
     - 3.547
     - extracted core
     - met
   * - Phase margin, gain stage at ratio 10
     - at least 45.0
     - deg
     - 86.21
     - 87.41
     - 84.67
     - extracted core
     - met
   * - Phase margin, gain stage at ratio 1
     - at least 45.0
     - deg
     - 61.08
     - 63.25
     - 61.49
     - extracted core
     - met
   * - Phase margin, worst all-pass section
     - at least 45.0
     - deg
     - 96.07
     - 100.3
     - 90.54
     - extracted core
     - met
   * - Phase margin, current buffer regulation loop with 100 pF detector
     - at least 45.0
     - deg
     - 59.01
     - 63.5
     - 63.52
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
     - 4.478
     - 4.962
     - 0.9097
     - model and extracted core
     - missed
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
     - 379.7
     - 333
     - 394.4
     - extracted core
     - met
   * - Op-amp unity-gain bandwidth at the typical corner (DR-1)
     - at least 300.0
     - MHz
     - 379.7
     - 
     - 
     - extracted core
     - met
   * - DC error at dly under mismatch, mean +/- 3 sigma (B-4, DR-5)
     - at least -15.0, at most 15.0
     - mV
     - -19.61 to 16.64
     - 
     - 
     - extracted core
     - missed
   * - High-range output baseline, above the output device's knee and a preshoot (R2-4, B-4)
     - at least 0.25
     - V
     - 0.3648
     - 0.3066
     - 0.5078
     - extracted core
     - met
   * - High-range output baseline under mismatch, mean - 3 sigma (R2-4, B-4)
     - at least 0.25
     - V
     - 0.2111 to 0.5455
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
     - 10.07
     - 10.03
     - 10.23
     - extracted core
     - met
   * - Narrowest accepted hit near the switch point, against the range flop's slow-corner set width (B-7)
     - at least 0.62
     - ns
     - 1.768
     - 2.363
     - 1.045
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
   * - Re-arm pairs at eight phases of a clock period: wrong ranges, peaks or invariants (R2-1)
     - at most 0
     - 
     - 0
     - 0
     - 0
     - extracted core
     - met
