These results were written by ``make crossings`` on revision acbdafa2d6. Every figure comes from the extracted gain core with the other blocks as schematics, simulated by ``signoff sim`` at the crossing named in its column, and met or missed is signoff's own verdict on the specification's row for that figure.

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
     - 7.5
     - every row met
   * - cal
     - fast_hot_high
     - 0
     - 7.1
     - every row met
   * - cal
     - slow_mos_fast_passives
     - 0
     - 7.0
     - every row met
   * - cal
     - fast_mos_slow_passives
     - 1
     - 8.6
     - missed untrimmed_gain
   * - trim
     - fast_hot_low
     - 0
     - 0.8
     - every row met
   * - trim
     - fast_hot_high
     - 0
     - 0.8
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
     - 0.3
     - every row met
   * - range
     - fast_hot_high
     - 0
     - 0.4
     - every row met
   * - range
     - slow_mos_fast_passives
     - 0
     - 0.3
     - every row met
   * - range
     - fast_mos_slow_passives
     - 0
     - 0.3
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
     - 1.1
     - every row met
   * - vbb
     - fast_hot_high
     - 0
     - 1.1
     - every row met
   * - vbb
     - slow_mos_fast_passives
     - 0
     - 1.2
     - every row met
   * - vbb
     - fast_mos_slow_passives
     - 0
     - 1.3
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
     - -3.2596e-09
     - -3.3026e-09
     - -2.8158e-09
     - -4.1385e-09
     -
     -
   * - cal
     - pre_out_c
     - 6.7604e-10
     - 6.8565e-10
     - 6.4105e-10
     - 8.18e-10
     -
     -
   * - cal
     - pre_in_s
     - 1.0393e-09
     - 1.0402e-09
     - 1.0274e-09
     - 1.0987e-09
     -
     -
   * - cal
     - pre_in_c
     - -6.726e-11
     - -6.7872e-11
     - -7.4505e-11
     - -5.8349e-11
     -
     -
   * - cal
     - end_out_s
     - -3.2586e-09
     - -3.3027e-09
     - -3.2756e-09
     - -3.4494e-09
     -
     -
   * - cal
     - end_out_c
     - 6.7566e-10
     - 6.8566e-10
     - 7.4035e-10
     - 6.8625e-10
     -
     -
   * - cal
     - end_in_s
     - 1.0397e-09
     - 1.0402e-09
     - 1.0253e-09
     - 1.0992e-09
     -
     -
   * - cal
     - end_in_c
     - -6.7363e-11
     - -6.7874e-11
     - -7.4507e-11
     - -5.825e-11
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
     - 0
     - 0
     - 1.08
     - 0
     -
     -
   * - cal
     - bit2
     - 0
     - 0
     - 1.08
     - 0
     -
     -
   * - cal
     - bit3
     - 1.08
     - 1.32
     - 1.08
     - 0
     -
     -
   * - cal
     - done_time
     - 6.2513e-07
     - 6.2511e-07
     - 6.2515e-07
     - 6.2511e-07
     -
     -
   * - cal
     - vin_peak_v
     - 0.052092
     - 0.052119
     - 0.0514
     - 0.055037
     -
     -
   * - cal
     - gain_pretrim_db
     - 10.093 (met)
     - 10.2 (met)
     - 8.9536 (met)
     - 11.674 (missed)
     - 8.8 to 11.2 dB
     - untrimmed_gain
   * - cal
     - gain_db
     - 10.088 (met)
     - 10.2 (met)
     - 10.282 (met)
     - 10.09 (met)
     - 9 to 11 dB
     - cal_gain_tt, cal_gain
   * - cal
     - code
     - 8
     - 8
     - 14
     - 1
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
     - 1.353 (met)
     - 1.4968 (met)
     - 1.3775 (met)
     - 1.5572 (met)
     - 1.6 V or less
     - cal_cell_vce
   * - cal
     - cell_vbc_max_v
     - 0.038687 (met)
     - 0.038584 (met)
     - 0.03841 (met)
     - 0.040769 (met)
     - 0.3 V or less
     - cal_cell_vbc
   * - cal
     - vce_max_v
     - 1.1498 (met)
     - 1.3991 (met)
     - 1.1843 (met)
     - 1.3899 (met)
     - 1.6 V or less
     - cal_vce
   * - cal
     - vbc_max_v
     - 0.0021 (met)
     - 0.0021 (met)
     - 0.0025 (met)
     - 0.0411 (met)
     - 0.3 V or less
     - cal_vbc
   * - trim
     - gain_mid_db
     - 9.8319
     - 9.9706
     - 8.8873
     - 10.969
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
     - 1.4536
     - 1.4864
     - 1.3689
     - 0.9982
     -
     -
   * - trim
     - span_up_db
     - 1.91 (met)
     - 1.9101 (met)
     - 1.6695 (met)
     - 1.8152 (met)
     - 1.5 dB or more
     - trim_span_up
   * - trim
     - span_down_db
     - 2.5064 (met)
     - 2.5093 (met)
     - 2.2306 (met)
     - 2.4146 (met)
     - 1.5 dB or more
     - trim_span_down
   * - trim
     - step_max_db
     - 0.33143 (met)
     - 0.33193 (met)
     - 0.29757 (met)
     - 0.32117 (met)
     - 0.35 dB or less
     - trim_step
   * - trim
     - gm_re_mid
     - 0.21623 (met)
     - 0.22047 (met)
     - 0.27626 (met)
     - 0.28087 (met)
     - 1 or less
     - gm_re_mid
   * - range
     - delta_min_db
     - 5.7767 (met)
     - 5.7695 (met)
     - 5.7473 (met)
     - 5.7795 (met)
     - 5.4 dB or more
     - low_range_min
   * - range
     - delta_max_db
     - 5.8665 (met)
     - 5.8597 (met)
     - 5.8342 (met)
     - 5.8659 (met)
     - 6.6 dB or less
     - low_range_max
   * - range
     - vce_max_v
     - 1.2891 (met)
     - 1.4445 (met)
     - 1.3138 (met)
     - 1.4915 (met)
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
     - 46.688 (met)
     - 45.723 (met)
     - 55.148 (met)
     - 52.699 (met)
     - 18 GHz or more
     - bandwidth
   * - sparam
     - s11_max_db
     - -14.637 (met)
     - -14.633 (met)
     - -14.627 (met)
     - -13.982 (met)
     - -8 dB or less
     - s11
   * - sparam
     - s22_max_db
     - -26.168 (met)
     - -26.238 (met)
     - -24.843 (met)
     - -16.078 (met)
     - -8 dB or less
     - s22
   * - sparam
     - k_min
     - 3.7265 (met)
     - 3.5609 (met)
     - 9.1409 (met)
     - 2.5769 (met)
     - 1 or more
     - rollett_k
   * - sparam
     - delta_max
     - 0.14721 (met)
     - 0.15234 (met)
     - 0.083701 (met)
     - 0.16239 (met)
     - 1 or less
     - rollett_delta
   * - sparam
     - ripple_db
     - 2.0637
     - 2.0533
     - 2.9311
     - 2.9107
     -
     -
   * - sparam
     - peak_db
     - 5.6673
     - 5.9464
     - 1.7142
     - 6.8945
     -
     -
   * - vbb
     - vce_rep_max
     - 1.0925
     - 1.0857
     - 1.1467
     - 1.3763
     -
     -
   * - vbb
     - vce_hlp_max
     - 1.2643
     - 1.5137
     - 1.236
     - 1.3812
     -
     -
   * - vbb
     - vbc_rep_max
     - -0.24695
     - -0.24222
     - -0.28554
     - -0.42388
     -
     -
   * - vbb
     - vbc_hlp_max
     - -0.44517
     - -0.69604
     - -0.3933
     - -0.4688
     -
     -
   * - vbb
     - x0_min
     - 0.57141
     - 0.58704
     - 0.47074
     - 0.77825
     -
     -
   * - vbb
     - x3_min
     - 0.48467
     - 0.5154
     - 0.37693
     - 0.73489
     -
     -
   * - vbb
     - v7
     - 0.7462
     - 0.7466
     - 0.76412
     - 0.85453
     -
     -
   * - vbb
     - v8
     - 0.74793
     - 0.74834
     - 0.76584
     - 0.85565
     -
     -
   * - vbb
     - v4
     - 0.74099
     - 0.74139
     - 0.75896
     - 0.85117
     -
     -
   * - vbb
     - p7
     - 0.74593
     - 0.74633
     - 0.76329
     - 0.85445
     -
     -
   * - vbb
     - p8
     - 0.74766
     - 0.74806
     - 0.76498
     - 0.85557
     -
     -
   * - vbb
     - p4
     - 0.74076
     - 0.74116
     - 0.75824
     - 0.8511
     -
     -
   * - vbb
     - e8
     - 0.0038892
     - 0.0039769
     - 0.0036706
     - 0.0031268
     -
     -
   * - vbb
     - vmax1
     - 0.74805
     - 0.74845
     - 0.76594
     - 0.85573
     -
     -
   * - vbb
     - vmin2
     - 0.74051
     - 0.7409
     - 0.75855
     - 0.85081
     -
     -
   * - vbb
     - t_up
     - 4.6804e-07
     - 4.679e-07
     - 4.682e-07
     - 4.704e-07
     -
     -
   * - vbb
     - t_down
     - 6.9227e-07
     - 6.9229e-07
     - 6.9229e-07
     - 6.9446e-07
     -
     -
   * - vbb
     - u_up
     - 4.5232e-07
     - 4.522e-07
     - 4.5269e-07
     - 4.5245e-07
     -
     -
   * - vbb
     - u_down
     - 6.7667e-07
     - 6.7664e-07
     - 6.7689e-07
     - 6.7664e-07
     -
     -
   * - vbb
     - overshoot_pct
     - 6.9403 (met)
     - 7.0591 (met)
     - 6.1722 (met)
     - 8.0602 (met)
     - 10 % or less
     - vbb_overshoot
   * - vbb
     - settle_ns
     - 18.038
     - 17.903
     - 18.2
     - 20.404
     -
     -
   * - vbb
     - vbb_settle_ns
     - 2.3215
     - 2.2039
     - 2.6858
     - 2.4542
     -
     -
   * - vbb
     - vbb_v
     - 0.74793
     - 0.74834
     - 0.76584
     - 0.85565
     -
     -
   * - vbb
     - lsb_mv
     - 1.7362
     - 1.7382
     - 1.7192
     - 1.1191
     -
     -
   * - vbb
     - ic_q1_ma
     - 1.3411
     - 1.3713
     - 1.2657
     - 1.0782
     -
     -
   * - vbb
     - vce_max_v
     - 1.2643 (met)
     - 1.5137 (met)
     - 1.236 (met)
     - 1.3812 (met)
     - 1.6 V or less
     - vbb_vce
   * - vbb
     - vbc_max_v
     - -0.24695 (met)
     - -0.24222 (met)
     - -0.28554 (met)
     - -0.42388 (met)
     - 0.3 V or less
     - vbb_vbc
   * - vbb
     - vcas_v
     - 1.7045
     - 1.8844
     - 1.6931
     - 1.8887
     -
     -
   * - vbb
     - voff_v
     - 1.392
     - 1.5389
     - 1.3827
     - 1.5431
     -
     -
   * - vbb
     - vsw_v
     - 1.392
     - 1.5389
     - 1.3827
     - 1.5431
     -
     -
   * - vbb
     - dac_x_min_v
     - 0.48468
     - 0.5154
     - 0.37693
     - 0.73489
     -
     -

Missed rows and failed runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

cal at fast_mos_slow_passives, as signoff printed it::

   row untrimmed_gain, missed on the schematic: 11.6739 dB (at least 8.8, at most 11.2) at fast_mos_slow_passives
