Crossing corners
================

This file is written by ``make crossings`` (scripts/crossings.tcl) from one run of each
block bench at the crossing corners of scripts/crossings.toml, with the core simulated from
its extracted layout and the other blocks from their schematics. Each
section lists the figures that the bench printed and every row that signoff reported as
missed. A run that stopped with an error says so. Run on 2026-12-22
at commit 9c39951.

bias
----

.. list-table::
   :header-rows: 1

   * - Corner
     - unit_n_ua
     - idd_ua
     - ipd_ua
     - Status
   * - ss_cold_high_supply
     - 14.5969
     - 136.734
     - 5.06896E-05
     - ran
   * - ff_hot_low_supply
     - 29.335
     - 264.329
     - 0.266621
     - ran
   * - ss_cold_passives_low
     - 21.773
     - 199.087
     - 4.12662E-05
     - ran
   * - ff_hot_passives_high
     - 19.0815
     - 174.56
     - 0.402375
     - ran

startup
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - bias_ratio
     - Status
   * - ss_cold_high_supply
     - 1
     - ran
   * - ff_hot_low_supply
     - 1
     - ran
   * - ss_cold_passives_low
     - 1
     - ran
   * - ff_hot_passives_high
     - 1
     - ran

cgbuf
-----

.. list-table::
   :header-rows: 1

   * - Corner
     - zin_ohm
     - pm_buffer_deg
     - charge_gain_spread_pct
     - in_100pc_v
     - idd_ma
     - Status
   * - ss_cold_high_supply
     - 4.19438
     - 51.5072
     - 2.32484
     - 0.632708
     - 1.5554
     - ran; row buffer_linearity, missed on the schematic: 2.32484 % (at most 1) at ss_cold_high_supply
   * - ff_hot_low_supply
     - 5.13216
     - 69.5131
     - 2.5629
     - 0.584064
     - 3.03676
     - ran; row buffer_linearity, missed on the schematic: 2.5629 % (at most 1) at ff_hot_low_supply
   * - ss_cold_passives_low
     - 7.60935
     - 82.3589
     - 2.57284
     - 0.621618
     - 2.12677
     - ran; row buffer_linearity, missed on the schematic: 2.57284 % (at most 1) at ss_cold_passives_low; row buffer_input_impedance, missed on the schematic: 7.60935 ohm (at least 4, at most 6) at ss_cold_passives_low
   * - ff_hot_passives_high
     - 3.91597
     - 50.5898
     - 3.4177
     - 0.566988
     - 2.12922
     - ran; row buffer_linearity, missed on the schematic: 3.4177 % (at most 1) at ff_hot_passives_high; row buffer_input_impedance, missed on the schematic: 3.91597 ohm (at least 4, at most 6) at ff_hot_passives_high

disc
----

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_mv
     - hysteresis_mv
     - delay_ns
     - area_mvns
     - Status
   * - ss_cold_high_supply
     - 0.267
     - 11.531
     - 1.94232
     - 18.6123
     - ran
   * - ff_hot_low_supply
     - 0.095
     - 18.177
     - 1.46475
     - 11.3613
     - ran
   * - ss_cold_passives_low
     - -0.03
     - 13.221
     - 1.70636
     - 13.9717
     - ran
   * - ff_hot_passives_high
     - 0.849
     - 15.358
     - 1.70463
     - 15.1318
     - ran

switch
------

.. list-table::
   :header-rows: 1

   * - Corner
     - switch_pc
     - trip_ns
     - window_ns
     - hit_accepted_width_min_ns
     - busy_released
     - Status
   * - ss_cold_high_supply
     - 8.09765
     - 5.42626
     - 4.93297
     - 2.46771
     - 1
     - ran
   * - ff_hot_low_supply
     - 11.5429
     - 4.6416
     - 3.52205
     - 1.0426
     - 1
     - ran
   * - ss_cold_passives_low
     - 12.9922
     - 4.59749
     - 3.36684
     - 0.99245
     - 0
     - ran; row busy_release, missed on the schematic: 0 (at least 1) at ss_cold_passives_low
   * - ff_hot_passives_high
     - 7.52343
     - 5.39347
     - 5.51633
     - 2.87776
     - 1
     - ran

opamp
-----

.. list-table::
   :header-rows: 1

   * - Corner
     - dc_gain_min_db
     - gbw_mhz
     - pm_deg
     - offset_mv
     - Status
   * - ss_cold_high_supply
     - 78.6683
     - 498.743
     - 68.3572
     - -0.0621599
     - ran
   * - ff_hot_low_supply
     - 62.5101
     - 253.766
     - 61.645
     - -0.436644
     - ran
   * - ss_cold_passives_low
     - 72.6497
     - 362.393
     - 62.1823
     - -0.123145
     - ran
   * - ff_hot_passives_high
     - 67.1289
     - 294.623
     - 77.5932
     - -0.233607
     - ran

allpass
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - dc_error_mv
     - delay_ns
     - preshoot_pct
     - peak_linearity_pct
     - Status
   * - ss_cold_high_supply
     - -0.3729
     - 21.5319
     - 5.87339
     - -1.61166
     - ran
   * - ff_hot_low_supply
     - -2.6169
     - 18.1967
     - 1.64951
     - -2.95616
     - ran
   * - ss_cold_passives_low
     - -0.7386
     - 16.3381
     - 2.40749
     - -6.35391
     - ran
   * - ff_hot_passives_high
     - -1.401
     - 23.4709
     - 5.19767
     - -0.620535
     - ran

gain
----

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_step_db
     - bw_high_mhz
     - peak_ratio
     - baseline_high_v
     - Status
   * - ss_cold_high_supply
     - 20.0441
     - 39.5544
     - 10.3154
     - 0.352814
     - ran
   * - ff_hot_low_supply
     - 19.9589
     - 51.4313
     - 9.89721
     - 0.407625
     - ran
   * - ss_cold_passives_low
     - 20.0437
     - 62.9774
     - 10.2291
     - 0.362896
     - ran
   * - ff_hot_passives_high
     - 19.8812
     - 32.5664
     - 9.85353
     - 0.373289
     - ran

stab
----

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_high_deg
     - pm_low_deg
     - pm_allpass_deg
     - pm_buffer_deg
     - dc_gain_db
     - gbw_mhz
     - Status
   * - ss_cold_high_supply
     - 90.3374
     - 41.2444
     - 103.353
     - 51.5318
     - 80.6933
     - 770.827
     - ran; row pm_low, missed on the schematic: 41.2444 deg (at least 45) at ss_cold_high_supply
   * - ff_hot_low_supply
     - 88.8828
     - 76.1311
     - 88.6647
     - 69.6364
     - 46.2281
     - 347.563
     - ran; row opamp_dc_gain, missed on the schematic: 46.2281 dB (at least 60) at ff_hot_low_supply
   * - ss_cold_passives_low
     - 87.5986
     - 59.9638
     - 92.2013
     - 82.3886
     - 74.886
     - 630.66
     - ran
   * - ff_hot_passives_high
     - 91.8124
     - 86.634
     - 98.635
     - 50.7126
     - 44.7251
     - 326.653
     - ran; row opamp_dc_gain, missed on the schematic: 44.7251 dB (at least 60) at ff_hot_passives_high

ac
--

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_step_db
     - bw_high_mhz
     - Status
   * - ss_cold_high_supply
     - 20.041
     - 16.2482
     - ran
   * - ff_hot_low_supply
     - 19.971
     - 26.1768
     - ran
   * - ss_cold_passives_low
     - 20.0469
     - 27.158
     - ran
   * - ff_hot_passives_high
     - 19.888
     - 15.1087
     - ran
