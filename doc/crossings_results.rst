These results were written by ``make crossings`` on revision adfe817526. Every figure comes from the extracted gain core with the other blocks as schematics, simulated by ``signoff sim`` at the crossing named in its column, and met or missed is signoff's own verdict on the specification's row for that figure.

Settings
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - hbt
     - res
     - cap
     - vdd
     - vddl
     - temp
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - bcs
     - 2.375
     - 1.08
     - 85
   * - fast_hot_high
     - ff
     - bcs
     - bcs
     - bcs
     - 2.625
     - 1.32
     - 85
   * - slow_mos_fast_passives
     - ss
     - wcs
     - bcs
     - bcs
     - 2.375
     - 1.08
     - 85
   * - fast_mos_slow_passives
     - ff
     - bcs
     - wcs
     - wcs
     - 2.625
     - 1.32
     - -40

Runs
~~~~

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - exit status
     - CPU min
     - outcome
   * - cal
     - fast_hot_low
     - 0
     - 3.3
     - every row met
   * - cal
     - fast_hot_high
     - 0
     - 3.2
     - every row met
   * - cal
     - slow_mos_fast_passives
     - 0
     - 3.3
     - every row met
   * - cal
     - fast_mos_slow_passives
     - 0
     - 3.5
     - every row met
   * - trim
     - fast_hot_low
     - 0
     - 0.5
     - every row met
   * - trim
     - fast_hot_high
     - 0
     - 0.7
     - every row met
   * - trim
     - slow_mos_fast_passives
     - 0
     - 0.7
     - every row met
   * - trim
     - fast_mos_slow_passives
     - 0
     - 0.7
     - every row met
   * - range
     - fast_hot_low
     - 0
     - 0.4
     - every row met
   * - range
     - fast_hot_high
     - 0
     - 0.4
     - every row met
   * - range
     - slow_mos_fast_passives
     - 0
     - 0.4
     - every row met
   * - range
     - fast_mos_slow_passives
     - 0
     - 0.4
     - every row met
   * - sparam
     - fast_hot_low
     - 0
     - 0.2
     - every row met
   * - sparam
     - fast_hot_high
     - 0
     - 0.2
     - every row met
   * - sparam
     - slow_mos_fast_passives
     - 0
     - 0.2
     - every row met
   * - sparam
     - fast_mos_slow_passives
     - 0
     - 0.2
     - every row met
   * - vbb
     - fast_hot_low
     - 0
     - 0.3
     - every row met
   * - vbb
     - fast_hot_high
     - 0
     - 0.3
     - every row met
   * - vbb
     - slow_mos_fast_passives
     - 0
     - 0.4
     - every row met
   * - vbb
     - fast_mos_slow_passives
     - 0
     - 0.3
     - every row met

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - fast_hot_low
     - fast_hot_high
     - slow_mos_fast_passives
     - fast_mos_slow_passives
     - limit
     - row
   * - cal
     - pre_out_s
     - -3.4338e-09
     - -3.4856e-09
     - -2.9526e-09
     - -3.8712e-09
     -
     -
   * - cal
     - pre_out_c
     - 4.7098e-10
     - 4.7861e-10
     - 4.6053e-10
     - 6.0928e-10
     -
     -
   * - cal
     - pre_in_s
     - 1.0426e-09
     - 1.0421e-09
     - 1.0335e-09
     - 1.111e-09
     -
     -
   * - cal
     - pre_in_c
     - 9.7295e-12
     - 9.4481e-12
     - 1.7367e-12
     - -3.893e-12
     -
     -
   * - cal
     - end_out_s
     - -3.2572e-09
     - -3.3086e-09
     - -3.2756e-09
     - -3.4228e-09
     -
     -
   * - cal
     - end_out_c
     - 4.2837e-10
     - 4.3331e-10
     - 4.9132e-10
     - 5.1789e-10
     -
     -
   * - cal
     - end_in_s
     - 1.0469e-09
     - 1.0469e-09
     - 1.0371e-09
     - 1.1181e-09
     -
     -
   * - cal
     - end_in_c
     - 1.5464e-11
     - 1.5789e-11
     - 6.0978e-12
     - 3.4531e-12
     -
     -
   * - cal
     - bit0
     - 0
     - 0
     - 0
     - 1.32
     -
     -
   * - cal
     - bit1
     - 1.08
     - 1.32
     - 0
     - 1.32
     -
     -
   * - cal
     - bit2
     - 1.08
     - 1.32
     - 1.08
     - 0
     -
     -
   * - cal
     - bit3
     - 0
     - 0
     - 1.08
     - 0
     -
     -
   * - cal
     - done_time
     - 6.2515e-07
     - 6.2513e-07
     - 6.2517e-07
     - 6.2513e-07
     -
     -
   * - cal
     - vin_peak_v
     - 0.052351
     - 0.052349
     - 0.051857
     - 0.055904
     -
     -
   * - cal
     - gain_pretrim_db
     - 10.433 (met)
     - 10.568 (met)
     - 9.2226 (met)
     - 10.949 (met)
     - 8.8 to 11.2 dB
     - untrimmed_gain
   * - cal
     - gain_db
     - 9.9323 (met)
     - 10.068 (met)
     - 10.086 (met)
     - 9.8164 (met)
     - 9 to 11 dB
     - cal_gain_tt, cal_gain
   * - cal
     - code
     - 6
     - 6
     - 12
     - 3
     -
     -
   * - cal
     - cycles
     - 28 (met)
     - 28 (met)
     - 28 (met)
     - 28 (met)
     - 32 cycles or less
     - cal_cycles
   * - cal
     - cell_vce_max_v
     - 1.3564 (met)
     - 1.5304 (met)
     - 1.3695 (met)
     - 1.5502 (met)
     - 1.6 V or less
     - cal_cell_vce
   * - cal
     - cell_vbc_max_v
     - 0.038213 (met)
     - 0.038134 (met)
     - 0.038277 (met)
     - 0.041314 (met)
     - 0.3 V or less
     - cal_cell_vbc
   * - cal
     - vce_max_v
     - 1.1735 (met)
     - 1.4227 (met)
     - 1.1243 (met)
     - 1.3808 (met)
     - 1.6 V or less
     - cal_vce
   * - cal
     - vbc_max_v
     - 0.0021 (met)
     - 0.0021 (met)
     - 0.0025 (met)
     - 0.0229 (met)
     - 0.3 V or less
     - cal_vbc
   * - trim
     - gain_mid_db
     - 10.121
     - 10.257
     - 9.0862
     - 10.081
     -
     -
   * - trim
     - re_ohm
     - 2.673
     - 2.673
     - 2.673
     - 3.1313
     -
     -
   * - trim
     - ic_mid_ma
     - 1.5897
     - 1.6256
     - 1.4815
     - 0.90576
     -
     -
   * - trim
     - span_up_db
     - 1.8206 (met)
     - 1.8204 (met)
     - 1.5754 (met)
     - 1.8999 (met)
     - 1.5 dB or more
     - trim_span_up
   * - trim
     - span_down_db
     - 2.4073 (met)
     - 2.4102 (met)
     - 2.1197 (met)
     - 2.5078 (met)
     - 1.5 dB or more
     - trim_span_down
   * - trim
     - step_max_db
     - 0.31948 (met)
     - 0.32334 (met)
     - 0.28382 (met)
     - 0.33234 (met)
     - 0.35 dB or less
     - trim_step
   * - trim
     - gm_re_mid
     - 0.23507 (met)
     - 0.23965 (met)
     - 0.29754 (met)
     - 0.25601 (met)
     - 1 or less
     - gm_re_mid
   * - range
     - delta_min_db
     - 5.7013 (met)
     - 5.7156 (met)
     - 5.6253 (met)
     - 5.8008 (met)
     - 5.4 dB or more
     - low_range_min
   * - range
     - delta_max_db
     - 5.8377 (met)
     - 5.845 (met)
     - 5.7684 (met)
     - 5.8971 (met)
     - 6.6 dB or less
     - low_range_max
   * - range
     - mode_step_db
     - 0.0014318 (met)
     - 0.0016333 (met)
     - 0.0023263 (met)
     - 0.0041659 (met)
     - 0.05 dB or less
     - mode_step
   * - range
     - vce_max_v
     - 1.2812 (met)
     - 1.4382 (met)
     - 1.3073 (met)
     - 1.4977 (met)
     - 1.6 V or less
     - range_vce
   * - range
     - vbc_max_v
     - 0.0021 (met)
     - 0.0021 (met)
     - 0.0025 (met)
     - 0.0198 (met)
     - 0.3 V or less
     - range_vbc
   * - sparam
     - bw_min_ghz
     - 60.831 (met)
     - 61.703 (met)
     - 44.779 (met)
     - 50.371 (met)
     - 18 GHz or more, 25 GHz or more
     - bandwidth, bandwidth_margin
   * - sparam
     - s11_max_db
     - -16.495 (met)
     - -16.323 (met)
     - -22.438 (met)
     - -17.911 (met)
     - -8 dB or less
     - s11
   * - sparam
     - s22_max_db
     - -17.981 (met)
     - -17.946 (met)
     - -18.787 (met)
     - -18.36 (met)
     - -8 dB or less
     - s22
   * - sparam
     - k_min
     - 13.107 (met)
     - 12.756 (met)
     - 18.818 (met)
     - 16.44 (met)
     - 1 or more
     - rollett_k
   * - sparam
     - delta_max
     - 0.087341 (met)
     - 0.088047 (met)
     - 0.087095 (met)
     - 0.084951 (met)
     - 1 or less
     - rollett_delta
   * - sparam
     - ripple_db
     - 1.656 (met)
     - 1.6989 (met)
     - 0.92808 (met)
     - 0.73396 (met)
     - 2 dB or less
     - flatness
   * - sparam
     - peak_db
     - 1.7589 (met)
     - 1.8216 (met)
     - 0.75981 (met)
     - 0.16636 (met)
     - 2 dB or less
     - no_peaking
   * - vbb
     - vce_rep_max
     - 1.0499
     - 1.0431
     - 1.1059
     - 1.4079
     -
     -
   * - vbb
     - vce_hlp_max
     - 1.2775
     - 1.5268
     - 1.2484
     - 1.3938
     -
     -
   * - vbb
     - vbc_rep_max
     - -0.19233
     - -0.18734
     - -0.23367
     - -0.46493
     -
     -
   * - vbb
     - vbc_hlp_max
     - -0.43357
     - -0.68441
     - -0.38208
     - -0.46927
     -
     -
   * - vbb
     - x0_min
     - 0.58135
     - 0.59851
     - 0.47627
     - 0.7772
     -
     -
   * - vbb
     - x3_min
     - 0.49066
     - 0.52141
     - 0.38033
     - 0.73206
     -
     -
   * - vbb
     - v7
     - 0.75004
     - 0.75043
     - 0.76808
     - 0.85215
     -
     -
   * - vbb
     - v8
     - 0.75178
     - 0.75217
     - 0.7698
     - 0.85327
     -
     -
   * - vbb
     - v4
     - 0.74484
     - 0.74522
     - 0.76292
     - 0.8488
     -
     -
   * - vbb
     - p7
     - 0.74951
     - 0.74989
     - 0.76665
     - 0.85197
     -
     -
   * - vbb
     - p8
     - 0.75122
     - 0.7516
     - 0.76831
     - 0.85309
     -
     -
   * - vbb
     - p4
     - 0.74436
     - 0.74474
     - 0.76166
     - 0.84863
     -
     -
   * - vbb
     - e8
     - 0.0042532
     - 0.0043494
     - 0.0039728
     - 0.0028372
     -
     -
   * - vbb
     - vmax1
     - 0.75189
     - 0.75228
     - 0.76991
     - 0.85334
     -
     -
   * - vbb
     - vmin2
     - 0.74436
     - 0.74475
     - 0.76246
     - 0.84853
     -
     -
   * - vbb
     - t_up
     - 4.8373e-07
     - 4.8363e-07
     - 4.83e-07
     - 4.8947e-07
     -
     -
   * - vbb
     - t_down
     - 7.0796e-07
     - 7.0802e-07
     - 7.0711e-07
     - 7.135e-07
     -
     -
   * - vbb
     - u_up
     - 4.5284e-07
     - 4.527e-07
     - 4.5338e-07
     - 4.5323e-07
     -
     -
   * - vbb
     - u_down
     - 6.7716e-07
     - 6.7713e-07
     - 6.7751e-07
     - 6.7732e-07
     -
     -
   * - vbb
     - overshoot_pct
     - 6.8832 (met)
     - 6.6997 (met)
     - 6.7022 (met)
     - 5.8976 (met)
     - 10 % or less
     - vbb_overshoot
   * - vbb
     - settle_ns
     - 33.727
     - 33.635
     - 33.001
     - 39.472
     -
     -
   * - vbb
     - vbb_settle_ns
     - 2.8444
     - 2.7048
     - 3.3842
     - 3.2276
     -
     -
   * - vbb
     - vbb_v
     - 0.75178
     - 0.75217
     - 0.7698
     - 0.85327
     -
     -
   * - vbb
     - lsb_mv
     - 1.7361
     - 1.7385
     - 1.7199
     - 1.1191
     -
     -
   * - vbb
     - ic_q1_ma
     - 1.4666
     - 1.4998
     - 1.3699
     - 0.97835
     -
     -
   * - vbb
     - vce_max_v
     - 1.2774 (met)
     - 1.5268 (met)
     - 1.2484 (met)
     - 1.4079 (met)
     - 1.6 V or less
     - vbb_vce
   * - vbb
     - vbc_max_v
     - -0.19233 (met)
     - -0.18734 (met)
     - -0.23367 (met)
     - -0.46493 (met)
     - 0.3 V or less
     - vbb_vbc
   * - vbb
     - vcas_v
     - 1.7039
     - 1.8838
     - 1.6916
     - 1.8889
     -
     -
   * - vbb
     - voff_v
     - 1.3915
     - 1.5384
     - 1.3814
     - 1.5433
     -
     -
   * - vbb
     - vsw_v
     - 1.3915
     - 1.5384
     - 1.3814
     - 1.5433
     -
     -
   * - vbb
     - dac_x_min_v
     - 0.49066
     - 0.52141
     - 0.38033
     - 0.73206
     -
     -

Missed rows and failed runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every run printed its figures and met every row.
