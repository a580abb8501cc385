These results were written by ``make crossings`` on revision eefcf86a6e. Every figure comes from the schematic (no block is drawn yet), simulated by ``signoff sim`` at the crossing named in its column, and met or missed is signoff's own verdict on the specification's row for that figure.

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
     - fast_hot_high
     - 0
     - 14.8
     - every row met
   * - trim
     - fast_hot_low
     - 0
     - 1.5
     - every row met
   * - trim
     - fast_hot_high
     - 0
     - 1.2
     - every row met
   * - trim
     - slow_mos_fast_passives
     - 1
     - 1.2
     - missed trim_span_up
   * - trim
     - fast_mos_slow_passives
     - 1
     - 0.9
     - missed trim_step
   * - range
     - fast_hot_low
     - 0
     - 0.6
     - every row met
   * - range
     - fast_hot_high
     - 0
     - 0.5
     - every row met
   * - range
     - slow_mos_fast_passives
     - 0
     - 0.5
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
     - 0.1
     - every row met
   * - sparam
     - slow_mos_fast_passives
     - 0
     - 0.1
     - every row met
   * - sparam
     - fast_mos_slow_passives
     - 0
     - 0.1
     - every row met
   * - vbb
     - fast_hot_low
     - 0
     - 3.1
     - every row met
   * - vbb
     - fast_hot_high
     - 0
     - 4.4
     - every row met
   * - vbb
     - slow_mos_fast_passives
     - 0
     - 4.2
     - every row met
   * - vbb
     - fast_mos_slow_passives
     - 0
     - 3.9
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
     - not run
     - -3.2138e-09
     - not run
     - not run
     -
     -
   * - cal
     - pre_out_c
     - not run
     - 6.3257e-10
     - not run
     - not run
     -
     -
   * - cal
     - pre_in_s
     - not run
     - 1.0437e-09
     - not run
     - not run
     -
     -
   * - cal
     - pre_in_c
     - not run
     - -6.6051e-11
     - not run
     - not run
     -
     -
   * - cal
     - end_out_s
     - not run
     - -3.1351e-09
     - not run
     - not run
     -
     -
   * - cal
     - end_out_c
     - not run
     - 6.1765e-10
     - not run
     - not run
     -
     -
   * - cal
     - end_in_s
     - not run
     - 1.0434e-09
     - not run
     - not run
     -
     -
   * - cal
     - end_in_c
     - not run
     - -6.5896e-11
     - not run
     - not run
     -
     -
   * - cal
     - bit0
     - not run
     - 1.32
     - not run
     - not run
     -
     -
   * - cal
     - bit1
     - not run
     - 1.32
     - not run
     - not run
     -
     -
   * - cal
     - bit2
     - not run
     - 1.32
     - not run
     - not run
     -
     -
   * - cal
     - bit3
     - not run
     - 0
     - not run
     - not run
     -
     -
   * - cal
     - done_time
     - not run
     - 6.2511e-07
     - not run
     - not run
     -
     -
   * - cal
     - vin_peak_v
     - not run
     - 0.052273
     - not run
     - not run
     -
     -
   * - cal
     - gain_pretrim_db
     - not run
     - 9.9167 (met)
     - not run
     - not run
     - 8.8 to 11.2 dB
     - untrimmed_gain
   * - cal
     - gain_db
     - not run
     - 9.7044 (met)
     - not run
     - not run
     - 9 to 11 dB
     - cal_gain_tt, cal_gain
   * - cal
     - code
     - not run
     - 7
     - not run
     - not run
     -
     -
   * - cal
     - cycles
     - not run
     - 28 (met)
     - not run
     - not run
     - 32 cycles or less
     - cal_cycles
   * - cal
     - cell_vce_max_v
     - not run
     - 1.5135
     - not run
     - not run
     -
     -
   * - cal
     - cell_vbc_max_v
     - not run
     - 0.036046
     - not run
     - not run
     -
     -
   * - cal
     - vce_max_v
     - not run
     - 1.4074
     - not run
     - not run
     -
     -
   * - cal
     - vbc_max_v
     - not run
     - -0.05
     - not run
     - not run
     -
     -
   * - trim
     - gain_mid_db
     - 9.4954
     - 9.6298
     - 8.6134
     - 11.29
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
     - 1.3813
     - 1.4111
     - 1.3104
     - 1.0485
     -
     -
   * - trim
     - span_up_db
     - 1.6175 (met)
     - 1.6156 (met)
     - 1.4246 (missed)
     - 1.9416 (met)
     - 1.5 dB or more
     - trim_span_up
   * - trim
     - span_down_db
     - 2.0633 (met)
     - 2.0621 (met)
     - 1.8461 (met)
     - 2.6358 (met)
     - 1.5 dB or more
     - trim_span_down
   * - trim
     - step_max_db
     - 0.26999 (met)
     - 0.26988 (met)
     - 0.24339 (met)
     - 0.35327 (missed)
     - 0.35 dB or less
     - trim_step
   * - trim
     - gm_re_mid
     - 0.20612 (met)
     - 0.21001 (met)
     - 0.26514 (met)
     - 0.2943 (met)
     - 1 or less
     - gm_re_mid
   * - range
     - delta_min_db
     - 5.7993 (met)
     - 5.793 (met)
     - 5.7656 (met)
     - 5.7765 (met)
     - 5.4 dB or more
     - low_range_min
   * - range
     - delta_max_db
     - 5.8693 (met)
     - 5.8631 (met)
     - 5.8355 (met)
     - 5.8697 (met)
     - 6.6 dB or less
     - low_range_max
   * - range
     - vce_max_v
     - 1.2883
     - 1.4505
     - 1.313
     - 1.4907
     -
     -
   * - range
     - vbc_max_v
     - -0.1276
     - -0.0695
     - -0.0925
     - 0.0198
     -
     -
   * - sparam
     - bw_min_ghz
     - 49.747 (met)
     - 48.804 (met)
     - 61.998 (met)
     - 51.142 (met)
     - 18 GHz or more
     - bandwidth
   * - sparam
     - s11_max_db
     - -14.916 (met)
     - -14.917 (met)
     - -14.816 (met)
     - -13.982 (met)
     - -8 dB or less
     - s11
   * - sparam
     - s22_max_db
     - -25.494 (met)
     - -25.417 (met)
     - -27.313 (met)
     - -19.571 (met)
     - -8 dB or less
     - s22
   * - sparam
     - k_min
     - 6.2545 (met)
     - 6.0813 (met)
     - 12.039 (met)
     - 3.447 (met)
     - 1 or more
     - rollett_k
   * - sparam
     - delta_max
     - 0.07946 (met)
     - 0.081269 (met)
     - 0.050133 (met)
     - 0.14157 (met)
     - 1 or less
     - rollett_delta
   * - vbb
     - vce_rep_max
     - 1.0885
     - 1.0832
     - 1.1416
     - 1.3831
     -
     -
   * - vbb
     - vce_hlp_max
     - 1.2656
     - 1.5149
     - 1.2377
     - 1.377
     -
     -
   * - vbb
     - vbc_rep_max
     - -0.16779
     - -0.14085
     - -0.22739
     - -0.25241
     -
     -
   * - vbb
     - vbc_hlp_max
     - -0.44897
     - -0.69841
     - -0.397
     - -0.45707
     -
     -
   * - vbb
     - x0_min
     - 0.60247
     - 0.61517
     - 0.51566
     - 0.77223
     -
     -
   * - vbb
     - x3_min
     - 0.52111
     - 0.55129
     - 0.42305
     - 0.72035
     -
     -
   * - vbb
     - v7
     - 0.7445
     - 0.74488
     - 0.76259
     - 0.85569
     -
     -
   * - vbb
     - v8
     - 0.74592
     - 0.74629
     - 0.764
     - 0.85693
     -
     -
   * - vbb
     - v4
     - 0.74024
     - 0.74062
     - 0.75835
     - 0.85197
     -
     -
   * - vbb
     - p7
     - 0.74425
     - 0.74462
     - 0.76179
     - 0.85561
     -
     -
   * - vbb
     - p8
     - 0.74565
     - 0.74603
     - 0.76318
     - 0.85684
     -
     -
   * - vbb
     - p4
     - 0.74002
     - 0.7404
     - 0.75763
     - 0.8519
     -
     -
   * - vbb
     - e8
     - 0.0036958
     - 0.0037753
     - 0.0035148
     - 0.0032841
     -
     -
   * - vbb
     - vmax1
     - 0.74595
     - 0.74632
     - 0.76403
     - 0.85695
     -
     -
   * - vbb
     - vmin2
     - 0.74011
     - 0.74049
     - 0.75822
     - 0.85186
     -
     -
   * - vbb
     - t_up
     - 1.018e-06
     - 1.0179e-06
     - 1.0182e-06
     - 1.0203e-06
     -
     -
   * - vbb
     - t_down
     - 1.5172e-06
     - 1.5172e-06
     - 1.5173e-06
     - 1.5195e-06
     -
     -
   * - vbb
     - u_up
     - 1.0024e-06
     - 1.0023e-06
     - 1.0027e-06
     - 1.0025e-06
     -
     -
   * - vbb
     - u_down
     - 1.5017e-06
     - 1.5017e-06
     - 1.5019e-06
     - 1.5017e-06
     -
     -
   * - vbb
     - overshoot_pct
     - 2.3573 (met)
     - 2.2658 (met)
     - 2.2308 (met)
     - 2.312 (met)
     - 10 % or less
     - vbb_overshoot
   * - vbb
     - settle_ns
     - 18.032
     - 17.89
     - 18.179
     - 20.344
     -
     -
   * - vbb
     - vbb_settle_ns
     - 2.37
     - 2.253
     - 2.725
     - 2.496
     -
     -
   * - vbb
     - vbb_v
     - 0.74592
     - 0.74629
     - 0.764
     - 0.85693
     -
     -
   * - vbb
     - lsb_mv
     - 1.419
     - 1.4179
     - 1.4132
     - 1.2381
     -
     -
   * - vbb
     - ic_q1_ma
     - 1.2744
     - 1.3018
     - 1.212
     - 1.1324
     -
     -
   * - vbb
     - vce_max_v
     - 1.2656
     - 1.5149
     - 1.2376
     - 1.3831
     -
     -
   * - vbb
     - vbc_max_v
     - -0.16779
     - -0.14085
     - -0.22739
     - -0.25241
     -
     -
   * - vbb
     - vcas_v
     - 1.7048
     - 1.8848
     - 1.694
     - 1.8886
     -
     -
   * - vbb
     - voff_v
     - 1.3922
     - 1.5392
     - 1.3834
     - 1.543
     -
     -
   * - vbb
     - vsw_v
     - 1.3922
     - 1.5392
     - 1.3834
     - 1.543
     -
     -
   * - vbb
     - dac_x_min_v
     - 0.52111
     - 0.55129
     - 0.42305
     - 0.72035
     -
     -

Missed rows and failed runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

trim at slow_mos_fast_passives, as signoff printed it::

   row trim_span_up, missed on the schematic: 1.42456 dB (at least 1.5) at slow_mos_fast_passives

trim at fast_mos_slow_passives, as signoff printed it::

   row trim_step, missed on the schematic: 0.353269 dB (at most 0.35) at fast_mos_slow_passives
