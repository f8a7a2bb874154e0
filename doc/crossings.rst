Crossings
=========

The four corners of the specification pair slow transistors with high passives and fast transistors with
low passives, each at the supply and temperature that make that pairing worst. The ranges also allow the
other pairings, and each block's shortest bench, with the whole-circuit ac, stability, supply, noise and
PRBS7 benches, is run once at each of them. The crossings are defined in signoff/crossings.toml.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 20

   * - Crossing
     - Transistors
     - vdd
     - Temperature
     - Passives
   * - ss_cold_low
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ss_hot_low
     - ss
     - 1.71 V
     - 85 C
     - low
   * - ff_hot_low
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ff_hot_high
     - ff
     - 1.71 V
     - 85 C
     - high
   * - ff_cold_high
     - ff
     - 1.89 V
     - -40 C
     - high
   * - tt_low
     - tt
     - 1.80 V
     - 27 C
     - low
   * - tt_high
     - tt
     - 1.80 V
     - 27 C
     - high

You run them with ``make crossings``, which calls ``signoff sim`` for every bench at every crossing and
writes the table below. It is not part of CI. The rows that the specification sets for the whole circuit
are also held at every crossing by ``signoff run signoff/crossings.toml``, which CI runs.

Results
-------

Every row of the specification that the crossings configuration holds, and every row of this design that
it holds, is met at every crossing, with tia_core extracted, in the run of ``make crossings`` at commit
4aca4bc whose table follows. The worst figures there are 876 MHz of bandwidth (ff_hot_high), 66.9 dBohm
(ff_hot_low), 0.91 dB of peaking (ss_cold_low), 395 nA of noise (ss_hot_low), 13.8 ps of jitter
(ff_cold_high, 200 uA, 20 uA peak-to-peak), 84.7 deg of offset-loop margin and a least return difference of
0.932 (both ss_cold_low), and a supply gain of -22.2 dB in the band and -10.0 dB above it (ff_cold_high).
Power-down draws at most 0.18 uA (ff_hot_low) and holds pd 50.3 mV above vdd with 200 uA of light
(ss_hot_low), and the output settles within 28 us after wake-up (ff_cold_high). The monitor reads within
0.63 % and the mirror copies within 4.0 % (both ff_cold_high). The input node falls to 0.61 V at
ff_hot_high, and the drop across RB to 0.22 V at ss_cold_low.

The table below predates the high-input mode. A run of ``make crossings`` on the mode's sources (commit
320065b) ran five of the seven crossings and was stopped unfinished, so it wrote no table, and the
figures of that partial run are not given here. The mode's short rows are held at every crossing by
``signoff run signoff/crossings.toml``. In the CI run of ``.ci/run`` at commit 320065b, with tia_core
extracted, they read: hi_transimpedance 54.8 dBohm or more (ff_hot_low, 1 mA), hi_bandwidth 1262 MHz or more
(ff_hot_high, 1 mA), hi_peaking 0.94 dB at most (ss_cold_low, 1 mA), hi_low_corner 0.21 MHz at most
(ss_cold_low) and mode_change 12.2 us at most (tt_high). In the same run the normal mode's bandwidth reads
597 MHz at ff_hot_high, below the figure above because of the mode's switches and the redrawn core.

With every block and the top level drawn and extracted, ``signoff run signoff/crossings.toml`` in the CI run
of ``.ci/run`` at commit 9604690 ended in SIGNOFF PASS. Its worst figures are 580 MHz of bandwidth
(ff_hot_high), 65.1 dBohm (ss_hot_low), 1.00 dB of peaking (ff_hot_high), 393 nA of noise (ss_hot_low), 24.3
ps of jitter (ff_hot_high), 84.6 deg of offset-loop margin (ff_hot_high), a supply gain of -21.2 dB in the band
(ff_hot_high) and -9.1 dB above it (ff_cold_high), 0.31 uA in power-down (ff_hot_low), a wake-up time of 33.6
us (ff_cold_high) and a model agreement of 4.5 % (ss_hot_low). The table of ``make crossings`` below was not
run again on these sources.

Two cases failed on the way, and each was mended and kept:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Figure before the fix
     - Fix, and where the case is kept
   * - ac at ff_cold_high, 200 uA
     - 1.54 dB of peaking at 6.3 MHz (limit 1.5 dB)
     - The offset loop's OTA was rebuilt with its first-stage output and second stage referred to vss.
       0.78 dB in the run above. Kept as the peaking row and the offset_loop_return row of
       signoff/crossings.toml.
   * - ``make headroom-crossings`` at ff_hot_low and ff_hot_high
     - xm6 in tia_offset 27 to 28 mV above saturation (50 mV needed)
     - The OTA mirror went from W/L 1/16 to 1/11. 87 mV after the fix, and no device under 50 mV at any
       crossing. ``make headroom-crossings`` is not in CI, because signoff has no headroom check of its
       own; the case is listed here.

The followers' p-well junction estimate was compared with the kit's diode at every corner and crossing
by ``make junction`` at commit 6204aa6. The estimate gives at most 0.14 % more bandwidth than the diode
(ff_cold_high) and never less peaking, so it flatters neither by more than 2 %. That comparison was of the
planned 140 um2 well with no layout. For the drawn well (66.4 um2, of which extraction holds 8 fF, and 29 fF
in the bench fixture) ``make junction`` on the sources of commit 9604690 compared 36 points (tt, ss_hot,
ss_cold and five crossings): the estimate gives at most 0.06 % more bandwidth and at most 1.01 % less peaking
than the kit's diode. At ff_cold with 200 uA and at ff_cold_high ngspice found no operating point with the
kit's diode, so no comparison stands there and the script fails.

Each drawn block's own bench was run once at the seven crossings, outside CI, on its extraction, with
``signoff sim`` of a scratch configuration that held the crossings and the five blocks (sources of commit
8a20b7b). Every block row holds at every crossing:

.. list-table::
   :header-rows: 1
   :widths: 24 22 24 30

   * - Row (configuration)
     - Limit
     - Range at the crossings
     - Worst crossing
   * - vbn_ratio (tia_bias)
     - 0.95 to 1.05
     - 0.972 to 0.983
     - ss_cold_low
   * - booster_rail_rejection (tia_filter)
     - at most -20 dB
     - -30.9 to -25.7 dB
     - ss_cold_low
   * - gain (la_input)
     - at least 6 dB
     - 7.73 to 11.35 dB
     - ss_hot_low
   * - bandwidth (tia_buffer)
     - at least 2000 MHz
     - 2533 to 3661 MHz
     - ss_hot_low
   * - ota_unity_gain (tia_offset)
     - 40 to 180 kHz
     - 76.4 to 103.8 kHz
     - tt_high

The offset, start-up and power rows are not held at the crossings. Offset and start-up are judged at the
four corners of the specification with 30 mismatch samples and a 250 us transient, and power is stated at
the typical corner alone.


.. table generated by scripts/crossings.py; do not edit by hand

Run of ``make crossings`` at commit f53f8ce.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Where
     - Bench
     - Figures
   * - ss_cold_low
     - rgc
     - ratio_main 21.5, copy_error_pct 2.357, input_v 0.6948, drop_rb_v 0.219, output_v 1.311, buffer_cm_v 0.92, frgc_mhz 966.2
   * - ss_cold_low
     - postamp
     - gain_db 4.947, bw_mhz 4235, output_cm_v 1.596
   * - ss_cold_low
     - buffer
     - gain_db -0.6936, bw_mhz 4013, output_cm_v 0.9154
   * - ss_cold_low
     - ota
     - gain_db 103.1, fu_hz 9.064e+04 9.064e+04, pm_deg 87.48
   * - ss_cold_low_iavg_0.0002
     - ac
     - zt_dbohm 66.34, bw_mhz 925.6, f_low_mhz 0.1271, peaking_db 0.8724
   * - ss_cold_low_iavg_5e-06
     - ac
     - zt_dbohm 66.35, bw_mhz 926.9, f_low_mhz 0.07808, peaking_db 0.6878
   * - ss_cold_low
     - stb_boost
     - pm_deg 172.5 174.3, boost_gain 1.136 1.136
   * - ss_cold_low_iavg_0.0002
     - stb_offset
     - pm_deg 85.89, return_min 0.9464
   * - ss_cold_low_iavg_5e-06
     - stb_offset
     - pm_deg 87.53, return_min 0.9661
   * - ss_cold_low_iavg_0.0002
     - psrr
     - supply_gain_db -25.87, supply_gain_hf_db -16.81
   * - ss_cold_low_iavg_5e-06
     - psrr
     - supply_gain_db -26.65, supply_gain_hf_db -16.85
   * - ss_cold_low_iavg_0.0002
     - pdn
     - pdn_current_ua 0.0004354, pdn_pd_level_mv 49.45, wake_time_us 27.96
   * - ss_cold_low_iavg_5e-06
     - pdn
     - pdn_current_ua 0.0004354, pdn_pd_level_mv 49.45, wake_time_us 24.93
   * - ss_cold_low
     - wake
     - wake_pd_level_mv 49.86, powerup_pd_level_mv 73.24
   * - ss_cold_low_iavg_0.0002
     - imon
     - imon_error_pct 0.1156 0.008756, imon_off_ua 3.812e-06
   * - ss_cold_low_iavg_5e-05
     - imon
     - imon_error_pct 0.06207 0.3425, imon_off_ua 3.812e-06
   * - ss_cold_low_iavg_0.0002
     - noise
     - in_rms_na 294.7
   * - ss_cold_low_iavg_5e-06
     - noise
     - in_rms_na 273.1
   * - ss_cold_low_iavg_0.0002_ipp_0.0001
     - prbs
     - dj_pp_ps 13.56, bit_errors 0
   * - ss_cold_low_iavg_0.0002_ipp_2e-05
     - prbs
     - dj_pp_ps 11.26, bit_errors 0
   * - ss_cold_low_iavg_5e-05_ipp_0.0001
     - prbs
     - dj_pp_ps 13.34, bit_errors 0
   * - ss_cold_low_iavg_5e-05_ipp_2e-05
     - prbs
     - dj_pp_ps 10.3, bit_errors 0
   * - ss_hot_low
     - rgc
     - ratio_main 21.65, copy_error_pct 2.021, input_v 0.6702, drop_rb_v 0.3086, output_v 1.281, buffer_cm_v 0.9817, frgc_mhz 921.4
   * - ss_hot_low
     - postamp
     - gain_db 3.2, bw_mhz 3717, output_cm_v 1.588
   * - ss_hot_low
     - buffer
     - gain_db -0.7815, bw_mhz 2862, output_cm_v 0.9798
   * - ss_hot_low
     - ota
     - gain_db 103, fu_hz 8.076e+04 8.076e+04, pm_deg 87.51
   * - ss_hot_low_iavg_0.0002
     - ac
     - zt_dbohm 65.03, bw_mhz 863.7, f_low_mhz 0.08806, peaking_db 0.8192
   * - ss_hot_low_iavg_5e-06
     - ac
     - zt_dbohm 65.04, bw_mhz 866.6, f_low_mhz 0.05082, peaking_db 0.6679
   * - ss_hot_low
     - stb_boost
     - pm_deg 149.7 167, boost_gain 1.162 1.162
   * - ss_hot_low_iavg_0.0002
     - stb_offset
     - pm_deg 86.84, return_min 0.9585
   * - ss_hot_low_iavg_5e-06
     - stb_offset
     - pm_deg 88.21, return_min 0.9751
   * - ss_hot_low_iavg_0.0002
     - psrr
     - supply_gain_db -27.49, supply_gain_hf_db -18.84
   * - ss_hot_low_iavg_5e-06
     - psrr
     - supply_gain_db -28.35, supply_gain_hf_db -18.9
   * - ss_hot_low_iavg_0.0002
     - pdn
     - pdn_current_ua 0.005243, pdn_pd_level_mv 50.27, wake_time_us 19.95
   * - ss_hot_low_iavg_5e-06
     - pdn
     - pdn_current_ua 0.005243, pdn_pd_level_mv 50.27, wake_time_us 18.57
   * - ss_hot_low
     - wake
     - wake_pd_level_mv 50.59, powerup_pd_level_mv -28.43
   * - ss_hot_low_iavg_0.0002
     - imon
     - imon_error_pct 0.1725 0.04994, imon_off_ua 6.357e-06
   * - ss_hot_low_iavg_5e-05
     - imon
     - imon_error_pct 0.07763 0.1745, imon_off_ua 6.357e-06
   * - ss_hot_low_iavg_0.0002
     - noise
     - in_rms_na 370.4
   * - ss_hot_low_iavg_5e-06
     - noise
     - in_rms_na 345.9
   * - ss_hot_low_iavg_0.0002_ipp_0.0001
     - prbs
     - dj_pp_ps 12.72, bit_errors 0
   * - ss_hot_low_iavg_0.0002_ipp_2e-05
     - prbs
     - dj_pp_ps 11.68, bit_errors 0
   * - ss_hot_low_iavg_5e-05_ipp_0.0001
     - prbs
     - dj_pp_ps 12.61, bit_errors 0
   * - ss_hot_low_iavg_5e-05_ipp_2e-05
     - prbs
     - dj_pp_ps 11.04, bit_errors 0
   * - ff_hot_low
     - rgc
     - ratio_main 21.8, copy_error_pct 3.086, input_v 0.6339, drop_rb_v 0.4599, output_v 1.268, buffer_cm_v 1.089, frgc_mhz 917.1
   * - ff_hot_low
     - postamp
     - gain_db 3.423, bw_mhz 3897, output_cm_v 1.587
   * - ff_hot_low
     - buffer
     - gain_db -1.201, bw_mhz 3335, output_cm_v 1.087
   * - ff_hot_low
     - ota
     - gain_db 102.9, fu_hz 1.097e+05 1.097e+05, pm_deg 87.3
   * - ff_hot_low_iavg_0.0002
     - ac
     - zt_dbohm 64.92, bw_mhz 865.4, f_low_mhz 0.1193, peaking_db 0.8269
   * - ff_hot_low_iavg_5e-06
     - ac
     - zt_dbohm 64.93, bw_mhz 868.6, f_low_mhz 0.06905, peaking_db 0.6641
   * - ff_hot_low
     - stb_boost
     - pm_deg 126.5 141.9, boost_gain 1.309 1.309
   * - ff_hot_low_iavg_0.0002
     - stb_offset
     - pm_deg 86.53, return_min 0.9557
   * - ff_hot_low_iavg_5e-06
     - stb_offset
     - pm_deg 88.03, return_min 0.9733
   * - ff_hot_low_iavg_0.0002
     - psrr
     - supply_gain_db -28.01, supply_gain_hf_db -18.72
   * - ff_hot_low_iavg_5e-06
     - psrr
     - supply_gain_db -28.83, supply_gain_hf_db -18.76
   * - ff_hot_low_iavg_0.0002
     - pdn
     - pdn_current_ua 0.1866, pdn_pd_level_mv 40.87, wake_time_us 16.14
   * - ff_hot_low_iavg_5e-06
     - pdn
     - pdn_current_ua 0.1866, pdn_pd_level_mv 40.87, wake_time_us 15.45
   * - ff_hot_low
     - wake
     - wake_pd_level_mv 41.21, powerup_pd_level_mv -709.3
   * - ff_hot_low_iavg_0.0002
     - imon
     - imon_error_pct 0.2703 0.0795, imon_off_ua 0.001018
   * - ff_hot_low_iavg_5e-05
     - imon
     - imon_error_pct 0.4576 0.09361, imon_off_ua 0.001018
   * - ff_hot_low_iavg_0.0002
     - noise
     - in_rms_na 355.9
   * - ff_hot_low_iavg_5e-06
     - noise
     - in_rms_na 331.5
   * - ff_hot_low_iavg_0.0002_ipp_0.0001
     - prbs
     - dj_pp_ps 12.86, bit_errors 0
   * - ff_hot_low_iavg_0.0002_ipp_2e-05
     - prbs
     - dj_pp_ps 12.4, bit_errors 0
   * - ff_hot_low_iavg_5e-05_ipp_0.0001
     - prbs
     - dj_pp_ps 12.76, bit_errors 0
   * - ff_hot_low_iavg_5e-05_ipp_2e-05
     - prbs
     - dj_pp_ps 11.49, bit_errors 0
   * - ff_hot_high
     - rgc
     - ratio_main 21.84, copy_error_pct 2.849, input_v 0.6113, drop_rb_v 0.4747, output_v 1.13, buffer_cm_v 1.055, frgc_mhz 671.4
   * - ff_hot_high
     - postamp
     - gain_db 5.81, bw_mhz 3037, output_cm_v 1.548
   * - ff_hot_high
     - buffer
     - gain_db -1.14, bw_mhz 3258, output_cm_v 1.051
   * - ff_hot_high
     - ota
     - gain_db 102.9, fu_hz 8.722e+04 8.722e+04, pm_deg 88.21
   * - ff_hot_high_iavg_0.0002
     - ac
     - zt_dbohm 69.79, bw_mhz 638.2, f_low_mhz 0.1341, peaking_db 0.7648
   * - ff_hot_high_iavg_5e-06
     - ac
     - zt_dbohm 69.82, bw_mhz 642, f_low_mhz 0.08492, peaking_db 0.634
   * - ff_hot_high
     - stb_boost
     - pm_deg 126.8 141.9, boost_gain 1.323 1.323
   * - ff_hot_high_iavg_0.0002
     - stb_offset
     - pm_deg 86.78, return_min 0.9599
   * - ff_hot_high_iavg_5e-06
     - stb_offset
     - pm_deg 87.98, return_min 0.9737
   * - ff_hot_high_iavg_0.0002
     - psrr
     - supply_gain_db -24.17, supply_gain_hf_db -16.25
   * - ff_hot_high_iavg_5e-06
     - psrr
     - supply_gain_db -24.97, supply_gain_hf_db -16.21
   * - ff_hot_high_iavg_0.0002
     - pdn
     - pdn_current_ua 0.1866, pdn_pd_level_mv 40.87, wake_time_us 21.88
   * - ff_hot_high_iavg_5e-06
     - pdn
     - pdn_current_ua 0.1866, pdn_pd_level_mv 40.87, wake_time_us 19.57
   * - ff_hot_high
     - wake
     - wake_pd_level_mv 41.2, powerup_pd_level_mv -706.7
   * - ff_hot_high_iavg_0.0002
     - imon
     - imon_error_pct 0.2373 0.01704, imon_off_ua 0.001018
   * - ff_hot_high_iavg_5e-05
     - imon
     - imon_error_pct 0.4724 0.1489, imon_off_ua 0.001018
   * - ff_hot_high_iavg_0.0002
     - noise
     - in_rms_na 289.4
   * - ff_hot_high_iavg_5e-06
     - noise
     - in_rms_na 271.7
   * - ff_hot_high_iavg_0.0002_ipp_0.0001
     - prbs
     - dj_pp_ps 19.83, bit_errors 0
   * - ff_hot_high_iavg_0.0002_ipp_2e-05
     - prbs
     - dj_pp_ps 14.14, bit_errors 0
   * - ff_hot_high_iavg_5e-05_ipp_0.0001
     - prbs
     - dj_pp_ps 19.68, bit_errors 0
   * - ff_hot_high_iavg_5e-05_ipp_2e-05
     - prbs
     - dj_pp_ps 12.47, bit_errors 0
   * - ff_cold_high
     - rgc
     - ratio_main 21.8, copy_error_pct 4.005, input_v 0.6963, drop_rb_v 0.5093, output_v 1.338, buffer_cm_v 1.176, frgc_mhz 702.4
   * - ff_cold_high
     - postamp
     - gain_db 7.649, bw_mhz 3529, output_cm_v 1.736
   * - ff_cold_high
     - buffer
     - gain_db -1.064, bw_mhz 4794, output_cm_v 1.171
   * - ff_cold_high
     - ota
     - gain_db 104.2, fu_hz 9.859e+04 9.859e+04, pm_deg 88.3
   * - ff_cold_high_iavg_0.0002
     - ac
     - zt_dbohm 71.17, bw_mhz 680.1, f_low_mhz 0.2014, peaking_db 0.8382
   * - ff_cold_high_iavg_5e-06
     - ac
     - zt_dbohm 71.2, bw_mhz 679.3, f_low_mhz 0.1338, peaking_db 0.6785
   * - ff_cold_high
     - stb_boost
     - pm_deg 119.3 133.9, boost_gain 1.462 1.462
   * - ff_cold_high_iavg_0.0002
     - stb_offset
     - pm_deg 85.97, return_min 0.9498
   * - ff_cold_high_iavg_5e-06
     - stb_offset
     - pm_deg 87.36, return_min 0.9657
   * - ff_cold_high_iavg_0.0002
     - psrr
     - supply_gain_db -22.74, supply_gain_hf_db -14.06
   * - ff_cold_high_iavg_5e-06
     - psrr
     - supply_gain_db -23.33, supply_gain_hf_db -14.06
   * - ff_cold_high_iavg_0.0002
     - pdn
     - pdn_current_ua 0.0007461, pdn_pd_level_mv 36.26, wake_time_us 28.15
   * - ff_cold_high_iavg_5e-06
     - pdn
     - pdn_current_ua 0.0007461, pdn_pd_level_mv 36.26, wake_time_us 24.78
   * - ff_cold_high
     - wake
     - wake_pd_level_mv 36.67, powerup_pd_level_mv 104.1
   * - ff_cold_high_iavg_0.0002
     - imon
     - imon_error_pct 0.2813 0.1384, imon_off_ua 4.03e-06
   * - ff_cold_high_iavg_5e-05
     - imon
     - imon_error_pct 0.6326 0.2817, imon_off_ua 4.03e-06
   * - ff_cold_high_iavg_0.0002
     - noise
     - in_rms_na 230.9
   * - ff_cold_high_iavg_5e-06
     - noise
     - in_rms_na 216.6
   * - ff_cold_high_iavg_0.0002_ipp_0.0001
     - prbs
     - dj_pp_ps 20.62, bit_errors 0
   * - ff_cold_high_iavg_0.0002_ipp_2e-05
     - prbs
     - dj_pp_ps 16.11, bit_errors 0
   * - ff_cold_high_iavg_5e-05_ipp_0.0001
     - prbs
     - dj_pp_ps 20.14, bit_errors 0
   * - ff_cold_high_iavg_5e-05_ipp_2e-05
     - prbs
     - dj_pp_ps 13.97, bit_errors 0
   * - tt_low
     - rgc
     - ratio_main 21.7, copy_error_pct 2.971, input_v 0.6961, drop_rb_v 0.4009, output_v 1.375, buffer_cm_v 1.09, frgc_mhz 959.1
   * - tt_low
     - postamp
     - gain_db 4.011, bw_mhz 4066, output_cm_v 1.681
   * - tt_low
     - buffer
     - gain_db -0.8629, bw_mhz 3587, output_cm_v 1.088
   * - tt_low
     - ota
     - gain_db 104, fu_hz 1.014e+05 1.014e+05, pm_deg 87.41
   * - tt_low_iavg_0.0002
     - ac
     - zt_dbohm 65.53, bw_mhz 913.5, f_low_mhz 0.1248, peaking_db 0.8414
   * - tt_low_iavg_5e-06
     - ac
     - zt_dbohm 65.54, bw_mhz 915.2, f_low_mhz 0.07435, peaking_db 0.6714
   * - tt_low
     - stb_boost
     - pm_deg 123.5 140, boost_gain 1.34 1.34
   * - tt_low_iavg_0.0002
     - stb_offset
     - pm_deg 86.28, return_min 0.9522
   * - tt_low_iavg_5e-06
     - stb_offset
     - pm_deg 87.82, return_min 0.9704
   * - tt_low_iavg_0.0002
     - psrr
     - supply_gain_db -27.23, supply_gain_hf_db -17.64
   * - tt_low_iavg_5e-06
     - psrr
     - supply_gain_db -27.98, supply_gain_hf_db -17.68
   * - tt_low_iavg_0.0002
     - pdn
     - pdn_current_ua 0.001855, pdn_pd_level_mv 42.74, wake_time_us 19.73
   * - tt_low_iavg_5e-06
     - pdn
     - pdn_current_ua 0.001855, pdn_pd_level_mv 42.74, wake_time_us 18.2
   * - tt_low
     - wake
     - wake_pd_level_mv 43.12, powerup_pd_level_mv -10.63
   * - tt_low_iavg_0.0002
     - imon
     - imon_error_pct 0.2291 0.0961, imon_off_ua 9.544e-07
   * - tt_low_iavg_5e-05
     - imon
     - imon_error_pct 0.3218 0.01193, imon_off_ua 9.544e-07
   * - tt_low_iavg_0.0002
     - noise
     - in_rms_na 329.4
   * - tt_low_iavg_5e-06
     - noise
     - in_rms_na 306.3
   * - tt_low_iavg_0.0002_ipp_0.0001
     - prbs
     - dj_pp_ps 13.26, bit_errors 0
   * - tt_low_iavg_0.0002_ipp_2e-05
     - prbs
     - dj_pp_ps 11.72, bit_errors 0
   * - tt_low_iavg_5e-05_ipp_0.0001
     - prbs
     - dj_pp_ps 13.12, bit_errors 0
   * - tt_low_iavg_5e-05_ipp_2e-05
     - prbs
     - dj_pp_ps 10.79, bit_errors 0
   * - tt_high
     - rgc
     - ratio_main 21.74, copy_error_pct 2.716, input_v 0.6759, drop_rb_v 0.4149, output_v 1.242, buffer_cm_v 1.055, frgc_mhz 700.3
   * - tt_high
     - postamp
     - gain_db 6.391, bw_mhz 3183, output_cm_v 1.643
   * - tt_high
     - buffer
     - gain_db -0.8076, bw_mhz 3501, output_cm_v 1.052
   * - tt_high
     - ota
     - gain_db 104, fu_hz 8.061e+04 8.061e+04, pm_deg 88.26
   * - tt_high_iavg_0.0002
     - ac
     - zt_dbohm 70.4, bw_mhz 673.1, f_low_mhz 0.1403, peaking_db 0.7881
   * - tt_high_iavg_5e-06
     - ac
     - zt_dbohm 70.42, bw_mhz 673.9, f_low_mhz 0.09075, peaking_db 0.6468
   * - tt_high
     - stb_boost
     - pm_deg 124.1 140.1, boost_gain 1.357 1.357
   * - tt_high_iavg_0.0002
     - stb_offset
     - pm_deg 86.48, return_min 0.956
   * - tt_high_iavg_5e-06
     - stb_offset
     - pm_deg 87.76, return_min 0.9706
   * - tt_high_iavg_0.0002
     - psrr
     - supply_gain_db -23.51, supply_gain_hf_db -15.18
   * - tt_high_iavg_5e-06
     - psrr
     - supply_gain_db -24.16, supply_gain_hf_db -15.17
   * - tt_high_iavg_0.0002
     - pdn
     - pdn_current_ua 0.001855, pdn_pd_level_mv 42.74, wake_time_us 26.19
   * - tt_high_iavg_5e-06
     - pdn
     - pdn_current_ua 0.001855, pdn_pd_level_mv 42.74, wake_time_us 22.65
   * - tt_high
     - wake
     - wake_pd_level_mv 43.12, powerup_pd_level_mv 2.863
   * - tt_high_iavg_0.0002
     - imon
     - imon_error_pct 0.2119 0.08019, imon_off_ua 9.545e-07
   * - tt_high_iavg_5e-05
     - imon
     - imon_error_pct 0.3383 0.06535, imon_off_ua 9.545e-07
   * - tt_high_iavg_0.0002
     - noise
     - in_rms_na 270.3
   * - tt_high_iavg_5e-06
     - noise
     - in_rms_na 254.5
   * - tt_high_iavg_0.0002_ipp_0.0001
     - prbs
     - dj_pp_ps 19.09, bit_errors 0
   * - tt_high_iavg_0.0002_ipp_2e-05
     - prbs
     - dj_pp_ps 12.77, bit_errors 0
   * - tt_high_iavg_5e-05_ipp_0.0001
     - prbs
     - dj_pp_ps 18.95, bit_errors 0
   * - tt_high_iavg_5e-05_ipp_2e-05
     - prbs
     - dj_pp_ps 12.04, bit_errors 0

.. end of generated table
