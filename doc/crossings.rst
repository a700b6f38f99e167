Crossing corners
================

This file is written by ``make crossings`` (scripts/crossings.tcl) from one run of each
block bench at the crossing corners of scripts/crossing_corners.toml, with the core simulated
from its extracted layout and the other blocks from their schematics. The buffer's two benches
run in the core's configuration (scripts/crossings_core.toml), where the buffer has its
wire resistance, and the others with capacitance only (scripts/crossings.toml). Each
section lists the figures that the bench printed and every row that signoff reported as
missed. A run that stopped with an error says so. Each section names the commit
that its bench ran on. Written on 2026-12-24.

bias
----

Run at commit a6c409e.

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

Run at commit a6c409e.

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

buffer_static
-------------

Run at commit a6c409e.

.. list-table::
   :header-rows: 1

   * - Corner
     - zin_ohm
     - mirror_error_10ma_pct
     - sink_share_10ma_pct
     - busy_rest_v
     - Status
   * - ss_cold_high_supply
     - 4.40768
     - 0.121429
     - -0.550357
     - 0.505096
     - ran; row sink_share_10ma, missed: -0.550357 % (at least -0.3, at most 0.3) at ss_cold_high_supply
   * - ff_hot_low_supply
     - 5.53131
     - 0.120512
     - -1.30702
     - 0.515875
     - ran; row sink_share_10ma, missed: -1.30702 % (at least -0.3, at most 0.3) at ff_hot_low_supply
   * - ss_cold_passives_low
     - 8.31045
     - -1.13965
     - -0.613105
     - 0.408568
     - ran; row buffer_input_impedance, missed: 8.31045 ohm (at least 4, at most 6) at ss_cold_passives_low; row mirror_error_10ma, missed: -1.13965 % (at least -1, at most 1) at ss_cold_passives_low; row sink_share_10ma, missed: -0.613105 % (at least -0.3, at most 0.3) at ss_cold_passives_low
   * - ff_hot_passives_high
     - 4.04871
     - 0.355829
     - -0.931051
     - 0.512966
     - ran; row sink_share_10ma, missed: -0.931051 % (at least -0.3, at most 0.3) at ff_hot_passives_high

buffer
------

Run at commit a6c409e.

.. list-table::
   :header-rows: 1

   * - Corner
     - charge_gain_spread_pct
     - gain_1pc_from_10pc_pct
     - delay_margin_mv
     - side_mirror_margin_mv
     - busy_excursion_0p3pc_mv
     - Status
   * - ss_cold_high_supply
     - 1.9014
     - -1.20475
     - 147.961
     - -30.2539
     - 61.0415
     - ran; row buffer_linearity, missed: 1.9014 % (at most 1) at ss_cold_high_supply; row small_pulse_gain, missed: -1.20475 % (at least -0.3, at most 0.3) at ss_cold_high_supply; row side_mirror_saturated, missed: -30.2539 mV (at least 50) at ss_cold_high_supply; row sense_output_saturated, missed: -99.8016 mV (at least 50) at ss_cold_high_supply; row busy_output_saturated, missed: -220.457 mV (at least 50) at ss_cold_high_supply
   * - ff_hot_low_supply
     - 1.1916
     - -1.17757
     - -251.819
     - -302.759
     - 42.0744
     - ran; row buffer_linearity, missed: 1.1916 % (at most 1) at ff_hot_low_supply; row small_pulse_gain, missed: -1.17757 % (at least -0.3, at most 0.3) at ff_hot_low_supply; row delay_output_saturated, missed: -251.819 mV (at least 50) at ff_hot_low_supply; row side_mirror_saturated, missed: -302.759 mV (at least 50) at ff_hot_low_supply; row sense_output_saturated, missed: -219.185 mV (at least 50) at ff_hot_low_supply; row busy_output_saturated, missed: -302.759 mV (at least 50) at ff_hot_low_supply
   * - ss_cold_passives_low
     - 0.542328
     - -0.539402
     - 82.955
     - -64.0546
     - 42.1766
     - ran; row small_pulse_gain, missed: -0.539402 % (at least -0.3, at most 0.3) at ss_cold_passives_low; row side_mirror_saturated, missed: -64.0546 mV (at least 50) at ss_cold_passives_low; row sense_output_saturated, missed: -25.4503 mV (at least 50) at ss_cold_passives_low; row busy_output_saturated, missed: -122.996 mV (at least 50) at ss_cold_passives_low
   * - ff_hot_passives_high
     - 6.04151
     - -1.11694
     - -465.18
     - -535.897
     - 65.2685
     - ran; row buffer_linearity, missed: 6.04151 % (at most 1) at ff_hot_passives_high; row small_pulse_gain, missed: -1.11694 % (at least -0.3, at most 0.3) at ff_hot_passives_high; row delay_output_saturated, missed: -465.18 mV (at least 50) at ff_hot_passives_high; row side_mirror_saturated, missed: -535.897 mV (at least 50) at ff_hot_passives_high; row sense_output_saturated, missed: -441.339 mV (at least 50) at ff_hot_passives_high; row busy_output_saturated, missed: -535.897 mV (at least 50) at ff_hot_passives_high

disc
----

Run at commit a6c409e.

.. list-table::
   :header-rows: 1

   * - Corner
     - offset_mv
     - hysteresis_mv
     - delay_ns
     - area_mvns
     - Status
   * - ss_cold_high_supply
     - 0.432
     - 11.784
     - 1.98739
     - 18.6123
     - ran
   * - ff_hot_low_supply
     - 0.371
     - 18.52
     - 1.49578
     - 11.3613
     - ran
   * - ss_cold_passives_low
     - 0.168
     - 13.532
     - 1.76329
     - 13.9717
     - ran
   * - ff_hot_passives_high
     - 1.024
     - 15.654
     - 1.73313
     - 15.1318
     - ran

hit
---

Run at commit a6c409e.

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
     - 8.91406
     - 5.58636
     - 4.93675
     - 2.39616
     - 1
     - ran
   * - ff_hot_low_supply
     - 11.2344
     - 5.15095
     - 3.52983
     - 0.74251
     - 1
     - ran
   * - ss_cold_passives_low
     - 14.6796
     - 5.10969
     - 3.37545
     - 0.71046
     - 0
     - ran; row busy_release, missed on the schematic: 0 (at least 1) at ss_cold_passives_low
   * - ff_hot_passives_high
     - 7.15625
     - 5.79296
     - 5.52315
     - 2.61009
     - 1
     - ran

rating
------

Run at commit a6c409e.

.. list-table::
   :header-rows: 1

   * - Corner
     - disc_device_held_v
     - disc_device_peak_v
     - disc_device_end_v
     - Status
   * - ss_cold_high_supply
     - 1.9059030757814341
     - 2.14461677
     - 1.9000000635628589
     - ran
   * - ff_hot_low_supply
     - 1.7030930761536511
     - 1.89893261
     - 1.7
     - ran
   * - ss_cold_passives_low
     - 1.8633273114215068
     - 2.00002315
     - 1.70000007286194
     - ran
   * - ff_hot_passives_high
     - 1.9033188620527106
     - 2.03326909
     - 1.9
     - ran

opamp
-----

Run at commit a6c409e.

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

Run at commit a6c409e.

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
     - 21.5277
     - 5.90976
     - -1.95208
     - ran
   * - ff_hot_low_supply
     - -2.5668
     - 18.1529
     - 1.67048
     - -3.44312
     - ran
   * - ss_cold_passives_low
     - -0.6884
     - 16.3383
     - 2.41867
     - -6.65962
     - ran
   * - ff_hot_passives_high
     - -1.4018
     - 23.4642
     - 5.21832
     - -1.03976
     - ran

gain
----

Run at commit a6c409e.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_step_db
     - bw_high_mhz
     - peak_ratio
     - baseline_high_v
     - Status
   * - ss_cold_high_supply
     - 20.0422
     - 45.3444
     - 9.7596
     - 0.353305
     - ran
   * - ff_hot_low_supply
     - 20.077
     - 64.9482
     - 10.0536
     - 0.440221
     - ran
   * - ss_cold_passives_low
     - 20.0426
     - 72.0037
     - 10.1361
     - 0.364046
     - ran
   * - ff_hot_passives_high
     - 20.0632
     - 40.6225
     - 9.50838
     - 0.419059
     - ran

stab
----

Run at commit a6c409e.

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
     - 72.4683
     - 64.7312
     - 81.9393
     - 52.8927
     - 79.6073
     - 367.266
     - ran
   * - ff_hot_low_supply
     - 67.8648
     - 62.2439
     - 67.3804
     - 71.2035
     - 67
     - 313.122
     - ran
   * - ss_cold_passives_low
     - 68.3308
     - 54.7555
     - 69.605
     - 82.9547
     - 75.6333
     - 401.736
     - ran
   * - ff_hot_passives_high
     - 71.949
     - 73.3671
     - 78.2436
     - 52.3415
     - 72.3332
     - 270.174
     - ran; row opamp_gbw_typical, missed on the schematic: 270.174 MHz (at least 300) at ff_hot_passives_high

ac
--

Run at commit a6c409e.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_step_db
     - bw_high_mhz
     - Status
   * - ss_cold_high_supply
     - 20.0391
     - 16.4962
     - ran
   * - ff_hot_low_supply
     - 20.0865
     - 27.8279
     - ran
   * - ss_cold_passives_low
     - 20.0448
     - 28.1448
     - ran
   * - ff_hot_passives_high
     - 20.0539
     - 15.5488
     - ran
