These results were written by ``make crossings`` on revision 52f83953b4. Every figure comes from the extracted gain core with the other blocks as schematics, simulated by ``signoff sim`` at the crossing named in its column, and met or missed is signoff's own verdict on the specification's row for that figure.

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
     - 6.7
     - every row met
   * - cal
     - fast_hot_high
     - 0
     - 6.8
     - every row met
   * - cal
     - slow_mos_fast_passives
     - 0
     - 6.5
     - every row met
   * - cal
     - fast_mos_slow_passives
     - 0
     - 8.3
     - every row met
   * - trim
     - fast_hot_low
     - 0
     - 0.5
     - every row met
   * - trim
     - fast_hot_high
     - 0
     - 0.6
     - every row met
   * - trim
     - slow_mos_fast_passives
     - 0
     - 0.6
     - every row met
   * - trim
     - fast_mos_slow_passives
     - 0
     - 0.5
     - every row met
   * - range
     - fast_hot_low
     - 0
     - 0.2
     - every row met
   * - range
     - fast_hot_high
     - 0
     - 0.2
     - every row met
   * - range
     - slow_mos_fast_passives
     - 0
     - 0.3
     - every row met
   * - range
     - fast_mos_slow_passives
     - 0
     - 0.2
     - every row met
   * - sparam
     - fast_hot_low
     - 0
     - 0.1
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
     - 1.2
     - every row met
   * - vbb
     - fast_hot_high
     - 0
     - 1.2
     - every row met
   * - vbb
     - slow_mos_fast_passives
     - 0
     - 1.3
     - every row met
   * - vbb
     - fast_mos_slow_passives
     - 0
     - 1.2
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
     - -3.4144e-09
     - -3.4636e-09
     - -2.9331e-09
     - -3.8684e-09
     -
     -
   * - cal
     - pre_out_c
     - 4.7084e-10
     - 4.7799e-10
     - 4.6082e-10
     - 6.0818e-10
     -
     -
   * - cal
     - pre_in_s
     - 1.0474e-09
     - 1.0471e-09
     - 1.0388e-09
     - 1.1096e-09
     -
     -
   * - cal
     - pre_in_c
     - 1.047e-11
     - 1.0007e-11
     - 2.629e-12
     - -2.5168e-12
     -
     -
   * - cal
     - end_out_s
     - -3.317e-09
     - -3.3653e-09
     - -3.3831e-09
     - -3.3878e-09
     -
     -
   * - cal
     - end_out_c
     - 4.5775e-10
     - 4.6532e-10
     - 5.2821e-10
     - 5.3629e-10
     -
     -
   * - cal
     - end_in_s
     - 1.0473e-09
     - 1.0468e-09
     - 1.0376e-09
     - 1.11e-09
     -
     -
   * - cal
     - end_in_c
     - 1.0557e-11
     - 1.0321e-11
     - 2.1325e-12
     - -2.1914e-12
     -
     -
   * - cal
     - bit0
     - 1.08
     - 1.32
     - 0
     - 1.32
     -
     -
   * - cal
     - bit1
     - 1.08
     - 1.32
     - 1.08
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
     - 6.2513e-07
     - 6.2511e-07
     - 6.2516e-07
     - 6.2511e-07
     -
     -
   * - cal
     - vin_peak_v
     - 0.05237
     - 0.052341
     - 0.051878
     - 0.055498
     -
     -
   * - cal
     - gain_pretrim_db
     - 10.345 (met)
     - 10.472 (met)
     - 9.1213 (met)
     - 10.953 (met)
     - 8.8 to 11.2 dB
     - untrimmed_gain
   * - cal
     - gain_db
     - 10.095 (met)
     - 10.225 (met)
     - 10.37 (met)
     - 9.7997 (met)
     - 9 to 11 dB
     - cal_gain_tt, cal_gain
   * - cal
     - code
     - 7
     - 7
     - 14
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
     - 1.3694 (met)
     - 1.5501 (met)
     - 1.6 V or less
     - cal_cell_vce
   * - cal
     - cell_vbc_max_v
     - 0.038288 (met)
     - 0.038175 (met)
     - 0.0383 (met)
     - 0.041405 (met)
     - 0.3 V or less
     - cal_cell_vbc
   * - cal
     - vce_max_v
     - 1.1708 (met)
     - 1.42 (met)
     - 1.1674 (met)
     - 1.3769 (met)
     - 1.6 V or less
     - cal_vce
   * - cal
     - vbc_max_v
     - 0.0021 (met)
     - 0.0021 (met)
     - 0.0025 (met)
     - 0.0738 (met)
     - 0.3 V or less
     - cal_vbc
   * - trim
     - gain_mid_db
     - 10.121
     - 10.257
     - 9.0861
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
     - 0.32001 (met)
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
     - 61.023 (met)
     - 61.92 (met)
     - 45.076 (met)
     - 50.784 (met)
     - 18 GHz or more, 25 GHz or more
     - bandwidth, bandwidth_margin
   * - sparam
     - s11_max_db
     - -16.615 (met)
     - -16.463 (met)
     - -22.723 (met)
     - -17.937 (met)
     - -8 dB or less
     - s11
   * - sparam
     - s22_max_db
     - -18.002 (met)
     - -17.97 (met)
     - -18.805 (met)
     - -18.342 (met)
     - -8 dB or less
     - s22
   * - sparam
     - k_min
     - 13.103 (met)
     - 12.751 (met)
     - 18.812 (met)
     - 16.431 (met)
     - 1 or more
     - rollett_k
   * - sparam
     - delta_max
     - 0.087458 (met)
     - 0.08818 (met)
     - 0.087214 (met)
     - 0.084985 (met)
     - 1 or less
     - rollett_delta
   * - sparam
     - ripple_db
     - 1.6704 (met)
     - 1.7139 (met)
     - 0.94881 (met)
     - 0.71085 (met)
     - 2 dB or less
     - flatness
   * - sparam
     - peak_db
     - 1.808 (met)
     - 1.8762 (met)
     - 0.81812 (met)
     - 0.24027 (met)
     - 2 dB or less
     - no_peaking
   * - vbb
     - vce_rep_max
     - 1.0493
     - 1.0425
     - 1.1053
     - 1.4075
     -
     -
   * - vbb
     - vce_hlp_max
     - 1.2774
     - 1.5267
     - 1.2484
     - 1.3937
     -
     -
   * - vbb
     - vbc_rep_max
     - -0.19229
     - -0.18728
     - -0.23364
     - -0.46492
     -
     -
   * - vbb
     - vbc_hlp_max
     - -0.43359
     - -0.68443
     - -0.38209
     - -0.46929
     -
     -
   * - vbb
     - x0_min
     - 0.5758
     - 0.59153
     - 0.47624
     - 0.77571
     -
     -
   * - vbb
     - x3_min
     - 0.48798
     - 0.51912
     - 0.38118
     - 0.73218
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
     - 4.8372e-07
     - 4.8363e-07
     - 4.83e-07
     - 4.8946e-07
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
     - 4.5285e-07
     - 4.5271e-07
     - 4.5339e-07
     - 4.5323e-07
     -
     -
   * - vbb
     - u_down
     - 6.7716e-07
     - 6.7713e-07
     - 6.7751e-07
     - 6.7733e-07
     -
     -
   * - vbb
     - overshoot_pct
     - 6.866 (met)
     - 6.6825 (met)
     - 6.6862 (met)
     - 5.882 (met)
     - 10 % or less
     - vbb_overshoot
   * - vbb
     - settle_ns
     - 33.723
     - 33.632
     - 32.999
     - 39.463
     -
     -
   * - vbb
     - vbb_settle_ns
     - 2.8504
     - 2.7119
     - 3.3871
     - 3.2291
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
     - 1.5267 (met)
     - 1.2484 (met)
     - 1.4075 (met)
     - 1.6 V or less
     - vbb_vce
   * - vbb
     - vbc_max_v
     - -0.19229 (met)
     - -0.18728 (met)
     - -0.23364 (met)
     - -0.46492 (met)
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
     - 0.48798
     - 0.51912
     - 0.38118
     - 0.73218
     -
     -

Missed rows and failed runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every run printed its figures and met every row.
