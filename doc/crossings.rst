Crossing corners
================

This file is written by ``make crossings`` (scripts/crossings.tcl) from one run of each
block bench at the crossing corners of scripts/crossings.toml, with the core simulated from
its extracted layout and the other blocks from their schematics. Each
section lists the figures that the bench printed and every row that signoff reported as
missed. A run that stopped with an error says so. Run on 2026-12-23
at commit 1b8a1a8 with uncommitted changes.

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
     - 51.5078
     - 2.32548
     - 0.632712
     - 1.5554
     - ran; row buffer_linearity, missed on the schematic: 2.32548 % (at most 1) at ss_cold_high_supply
   * - ff_hot_low_supply
     - 5.13216
     - 69.5131
     - 2.56338
     - 0.584064
     - 3.03676
     - ran; row buffer_linearity, missed on the schematic: 2.56338 % (at most 1) at ff_hot_low_supply
   * - ss_cold_passives_low
     - 7.60935
     - 82.3589
     - 2.5756
     - 0.621621
     - 2.12677
     - ran; row buffer_linearity, missed on the schematic: 2.5756 % (at most 1) at ss_cold_passives_low; row buffer_input_impedance, missed on the schematic: 7.60935 ohm (at least 4, at most 6) at ss_cold_passives_low
   * - ff_hot_passives_high
     - 3.91597
     - 50.5898
     - 3.42768
     - 0.566991
     - 2.12922
     - ran; row buffer_linearity, missed on the schematic: 3.42768 % (at most 1) at ff_hot_passives_high; row buffer_input_impedance, missed on the schematic: 3.91597 ohm (at least 4, at most 6) at ff_hot_passives_high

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

hit
---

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
     - 8.125
     - 5.12566
     - 4.92969
     - 2.38308
     - 1
     - ran
   * - ff_hot_low_supply
     - 11.5429
     - 4.70667
     - 3.51967
     - 0.89238
     - 1
     - ran
   * - ss_cold_passives_low
     - 13.0195
     - 4.51723
     - 3.36679
     - 0.81854
     - 1
     - ran
   * - ff_hot_passives_high
     - 7.52343
     - 5.43719
     - 5.51754
     - 2.84936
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
     - 78.6496
     - 496.351
     - 68.734
     - -0.0581123
     - ran
   * - ff_hot_low_supply
     - 63.4641
     - 256.991
     - 61.5819
     - -0.42826
     - ran
   * - ss_cold_passives_low
     - 72.6332
     - 359.377
     - 62.3446
     - -0.114783
     - ran
   * - ff_hot_passives_high
     - 67.7881
     - 296.607
     - 77.5444
     - -0.23373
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
     - -0.3486
     - 21.526
     - 5.9122
     - -1.96732
     - ran
   * - ff_hot_low_supply
     - -2.5668
     - 18.1482
     - 1.67191
     - -3.47234
     - ran
   * - ss_cold_passives_low
     - -0.6884
     - 16.3378
     - 2.41902
     - -6.65227
     - ran
   * - ff_hot_passives_high
     - -1.4018
     - 23.4609
     - 5.22158
     - -1.09008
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
     - 20.0416
     - 45.6491
     - 9.69531
     - 0.353305
     - ran
   * - ff_hot_low_supply
     - 20.0768
     - 70.5869
     - 9.99874
     - 0.440221
     - ran
   * - ss_cold_passives_low
     - 20.0423
     - 77.3712
     - 10.0369
     - 0.364046
     - ran
   * - ff_hot_passives_high
     - 20.0626
     - 41.7411
     - 9.52696
     - 0.419059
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
     - 87.7947
     - 61.7947
     - 103.298
     - 51.5298
     - 79.6073
     - 400.174
     - ran
   * - ff_hot_low_supply
     - 84.3895
     - 60.1243
     - 88.8472
     - 69.6353
     - 67
     - 355.424
     - ran
   * - ss_cold_passives_low
     - 84.5197
     - 52.0301
     - 92.1715
     - 82.3947
     - 75.6333
     - 448.384
     - ran
   * - ff_hot_passives_high
     - 87.5393
     - 70.162
     - 98.75
     - 50.7056
     - 72.3332
     - 305.03
     - ran

ac
--

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_step_db
     - bw_high_mhz
     - Status
   * - ss_cold_high_supply
     - 20.0388
     - 16.9119
     - ran
   * - ff_hot_low_supply
     - 20.0828
     - 30.1865
     - ran
   * - ss_cold_passives_low
     - 20.0456
     - 29.2167
     - ran
   * - ff_hot_passives_high
     - 20.0508
     - 16.6117
     - ran
