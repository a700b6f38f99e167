Crossing corners
================

This file is written by ``make crossings`` (scripts/crossings.tcl) from one run of each
block bench at the crossing corners of scripts/crossing_corners.toml, with the core simulated
from its extracted layout and the other blocks from their schematics. The buffer bench
runs in the core's configuration (scripts/crossings_core.toml), where the buffer has its
wire resistance, and the others with capacitance only (scripts/crossings.toml). Each
section lists the figures that the bench printed and every row that signoff reported as
missed. A run that stopped with an error says so. Run on 2026-12-23
at commit ba691a8.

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

buffer
------

.. list-table::
   :header-rows: 1

   * - Corner
     - zin_ohm
     - charge_gain_spread_pct
     - gain_1pc_from_10pc_pct
     - mirror_error_10ma_pct
     - sink_share_10ma_pct
     - delay_margin_mv
     - side_mirror_margin_mv
     - busy_rest_v
     - busy_excursion_0p3pc_mv
     - Status
   * - ss_cold_high_supply
     - 4.40769
     - 1.87086
     - -1.1802
     - 0.121528
     - -0.550256
     - 147.935
     - -60.8906
     - 0.50485
     - 61.3299
     - ran; row buffer_linearity, missed: 1.87086 % (at most 1) at ss_cold_high_supply; row small_pulse_gain, missed: -1.1802 % (at least -0.3, at most 0.3) at ss_cold_high_supply; row sink_share_10ma, missed: -0.550256 % (at least -0.3, at most 0.3) at ss_cold_high_supply; row side_mirror_saturated, missed: -60.8906 mV (at least 50) at ss_cold_high_supply; row sense_output_saturated, missed: -80.7441 mV (at least 50) at ss_cold_high_supply; row busy_output_saturated, missed: -163.2 mV (at least 50) at ss_cold_high_supply
   * - ff_hot_low_supply
     - 5.53133
     - 1.17441
     - -1.16078
     - 0.121085
     - -1.3072
     - -251.74
     - -319.637
     - 0.516786
     - 42.2698
     - ran; row buffer_linearity, missed: 1.17441 % (at most 1) at ff_hot_low_supply; row small_pulse_gain, missed: -1.16078 % (at least -0.3, at most 0.3) at ff_hot_low_supply; row sink_share_10ma, missed: -1.3072 % (at least -0.3, at most 0.3) at ff_hot_low_supply; row delay_output_saturated, missed: -251.74 mV (at least 50) at ff_hot_low_supply; row side_mirror_saturated, missed: -319.637 mV (at least 50) at ff_hot_low_supply; row sense_output_saturated, missed: -223.034 mV (at least 50) at ff_hot_low_supply; row busy_output_saturated, missed: -319.637 mV (at least 50) at ff_hot_low_supply
   * - ss_cold_passives_low
     - 8.31046
     - 0.522622
     - -0.519904
     - -1.1395
     - -0.613064
     - 82.9529
     - -82.3149
     - 0.407276
     - 42.4383
     - ran; row buffer_input_impedance, missed: 8.31046 ohm (at least 4, at most 6) at ss_cold_passives_low; row mirror_error_10ma, missed: -1.1395 % (at least -1, at most 1) at ss_cold_passives_low; row small_pulse_gain, missed: -0.519904 % (at least -0.3, at most 0.3) at ss_cold_passives_low; row sink_share_10ma, missed: -0.613064 % (at least -0.3, at most 0.3) at ss_cold_passives_low; row side_mirror_saturated, missed: -82.3149 mV (at least 50) at ss_cold_passives_low; row sense_output_saturated, missed: -25.0911 mV (at least 50) at ss_cold_passives_low; row busy_output_saturated, missed: -120.319 mV (at least 50) at ss_cold_passives_low
   * - ff_hot_passives_high
     - 4.04873
     - 6.00293
     - -1.09204
     - 0.356476
     - -0.931102
     - -464.742
     - -553.882
     - 0.512098
     - 65.4186
     - ran; row buffer_linearity, missed: 6.00293 % (at most 1) at ff_hot_passives_high; row small_pulse_gain, missed: -1.09204 % (at least -0.3, at most 0.3) at ff_hot_passives_high; row sink_share_10ma, missed: -0.931102 % (at least -0.3, at most 0.3) at ff_hot_passives_high; row delay_output_saturated, missed: -464.742 mV (at least 50) at ff_hot_passives_high; row side_mirror_saturated, missed: -553.882 mV (at least 50) at ff_hot_passives_high; row sense_output_saturated, missed: -441.183 mV (at least 50) at ff_hot_passives_high; row busy_output_saturated, missed: -553.882 mV (at least 50) at ff_hot_passives_high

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
     - 8.89062
     - 5.56913
     - 4.92142
     - 2.41215
     - 1
     - ran
   * - ff_hot_low_supply
     - 11.2344
     - 4.89546
     - 3.5186
     - 0.88781
     - 1
     - ran
   * - ss_cold_passives_low
     - 14.6562
     - 5.02258
     - 3.36942
     - 0.87053
     - 0
     - ran; row busy_release, missed on the schematic: 0 (at least 1) at ss_cold_passives_low
   * - ff_hot_passives_high
     - 7.13281
     - 5.87096
     - 5.52355
     - 2.62147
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
     - 87.787
     - 61.8001
     - 103.294
     - 52.8068
     - 79.6073
     - 400.163
     - ran
   * - ff_hot_low_supply
     - 84.3863
     - 60.1261
     - 88.8481
     - 71.1041
     - 67
     - 355.398
     - ran
   * - ss_cold_passives_low
     - 84.5176
     - 52.0346
     - 92.1703
     - 82.9326
     - 75.6333
     - 448.366
     - ran
   * - ff_hot_passives_high
     - 87.5327
     - 70.1645
     - 98.7502
     - 52.2481
     - 72.3332
     - 305.013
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
     - 20.0385
     - 16.1342
     - ran
   * - ff_hot_low_supply
     - 20.0863
     - 27.165
     - ran
   * - ss_cold_passives_low
     - 20.0446
     - 27.4679
     - ran
   * - ff_hot_passives_high
     - 20.0533
     - 15.2179
     - ran
