These results were written by ``make crossings`` on revision 138d5a0fb1. Every figure comes from the extracted gain core with the other blocks as schematics, simulated by ``signoff sim`` at the crossing named in its column, and met or missed is signoff's own verdict on the specification's row for that figure.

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
     - 6.9
     - every row met
   * - cal
     - fast_hot_high
     - 0
     - 6.7
     - every row met
   * - cal
     - slow_mos_fast_passives
     - 1
     - 6.2
     - missed untrimmed_gain
   * - cal
     - fast_mos_slow_passives
     - 1
     - 7.6
     - missed untrimmed_gain
   * - trim
     - fast_hot_low
     - 0
     - 0.6
     - every row met
   * - trim
     - fast_hot_high
     - 0
     - 0.7
     - every row met
   * - trim
     - slow_mos_fast_passives
     - 1
     - 0.7
     - missed trim_span_up
   * - trim
     - fast_mos_slow_passives
     - 1
     - 0.4
     - missed trim_step
   * - range
     - fast_hot_low
     - 0
     - 0.3
     - every row met
   * - range
     - fast_hot_high
     - 0
     - 0.3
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
     - 1.4
     - every row met
   * - vbb
     - fast_hot_high
     - 0
     - 1.2
     - every row met
   * - vbb
     - slow_mos_fast_passives
     - 0
     - 1.2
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
     - -3.1467e-09
     - -3.1918e-09
     - -2.733e-09
     - -4.2582e-09
     -
     -
   * - cal
     - pre_out_c
     - 6.5387e-10
     - 6.646e-10
     - 6.2408e-10
     - 8.4069e-10
     -
     -
   * - cal
     - pre_in_s
     - 1.0394e-09
     - 1.0387e-09
     - 1.0273e-09
     - 1.0986e-09
     -
     -
   * - cal
     - pre_in_c
     - -6.7263e-11
     - -6.741e-11
     - -7.4427e-11
     - -5.8366e-11
     -
     -
   * - cal
     - end_out_s
     - -3.23e-09
     - -3.1916e-09
     - -3.1897e-09
     - -3.3553e-09
     -
     -
   * - cal
     - end_out_c
     - 6.7059e-10
     - 6.645e-10
     - 7.2257e-10
     - 6.682e-10
     -
     -
   * - cal
     - end_in_s
     - 1.0392e-09
     - 1.0388e-09
     - 1.0258e-09
     - 1.0994e-09
     -
     -
   * - cal
     - end_in_c
     - -6.7253e-11
     - -6.7429e-11
     - -7.4527e-11
     - -5.8189e-11
     -
     -
   * - cal
     - bit0
     - 1.08
     - 0
     - 1.08
     - 0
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
     - 6.2512e-07
     - 6.2515e-07
     - 6.2511e-07
     -
     -
   * - cal
     - vin_peak_v
     - 0.052069
     - 0.052049
     - 0.051426
     - 0.055045
     -
     -
   * - cal
     - gain_pretrim_db
     - 9.7868 (met)
     - 9.9169 (met)
     - 8.6969 (missed)
     - 11.922 (missed)
     - 8.8 to 11.2 dB
     - untrimmed_gain
   * - cal
     - gain_db
     - 10.015 (met)
     - 9.9155 (met)
     - 10.048 (met)
     - 9.8485 (met)
     - 9 to 11 dB
     - cal_gain_tt, cal_gain
   * - cal
     - code
     - 9
     - 8
     - 15
     - 0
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
     - 1.3548 (met)
     - 1.5114 (met)
     - 1.3777 (met)
     - 1.5555 (met)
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
     - 1.1542 (met)
     - 1.4059 (met)
     - 1.1811 (met)
     - 1.389 (met)
     - 1.6 V or less
     - cal_vce
   * - cal
     - vbc_max_v
     - -0 (met)
     - -0 (met)
     - 0 (met)
     - 0.0638 (met)
     - 0.3 V or less
     - cal_vbc
   * - trim
     - gain_mid_db
     - 9.4911
     - 9.6258
     - 8.5975
     - 11.293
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
     - 1.3818
     - 1.4117
     - 1.3084
     - 1.0498
     -
     -
   * - trim
     - span_up_db
     - 1.6883 (met)
     - 1.6862 (met)
     - 1.4876 (missed)
     - 2.0045 (met)
     - 1.5 dB or more
     - trim_span_up
   * - trim
     - span_down_db
     - 2.1648 (met)
     - 2.1633 (met)
     - 1.9388 (met)
     - 2.7383 (met)
     - 1.5 dB or more
     - trim_span_down
   * - trim
     - step_max_db
     - 0.28379 (met)
     - 0.28365 (met)
     - 0.25616 (met)
     - 0.36781 (missed)
     - 0.35 dB or less
     - trim_step
   * - trim
     - gm_re_mid
     - 0.20619 (met)
     - 0.21008 (met)
     - 0.26476 (met)
     - 0.29466 (met)
     - 1 or less
     - gm_re_mid
   * - range
     - delta_min_db
     - 5.7911 (met)
     - 5.784 (met)
     - 5.7599 (met)
     - 5.7658 (met)
     - 5.4 dB or more
     - low_range_min
   * - range
     - delta_max_db
     - 5.8665 (met)
     - 5.8597 (met)
     - 5.8341 (met)
     - 5.8659 (met)
     - 6.6 dB or less
     - low_range_max
   * - range
     - vce_max_v
     - 1.2891 (met)
     - 1.448 (met)
     - 1.3138 (met)
     - 1.4915 (met)
     - 1.6 V or less
     - range_vce
   * - range
     - vbc_max_v
     - 0 (met)
     - 0 (met)
     - 0 (met)
     - 0.0198 (met)
     - 0.3 V or less
     - range_vbc
   * - sparam
     - bw_min_ghz
     - 49.635 (met)
     - 48.433 (met)
     - 55.182 (met)
     - 51.171 (met)
     - 18 GHz or more
     - bandwidth
   * - sparam
     - s11_max_db
     - -14.626 (met)
     - -14.622 (met)
     - -14.615 (met)
     - -13.984 (met)
     - -8 dB or less
     - s11
   * - sparam
     - s22_max_db
     - -26.212 (met)
     - -26.281 (met)
     - -24.89 (met)
     - -16.064 (met)
     - -8 dB or less
     - s22
   * - sparam
     - k_min
     - 4.5389 (met)
     - 4.3628 (met)
     - 9.9697 (met)
     - 1.8417 (met)
     - 1 or more
     - rollett_k
   * - sparam
     - delta_max
     - 0.12253 (met)
     - 0.12608 (met)
     - 0.077528 (met)
     - 0.19296 (met)
     - 1 or less
     - rollett_delta
   * - sparam
     - ripple_db
     - 2.0701
     - 2.0598
     - 2.9366
     - 2.9079
     -
     -
   * - sparam
     - peak_db
     - 4.9608
     - 5.2126
     - 1.7207
     - 8.0309
     -
     -
   * - vbb
     - vce_rep_max
     - 1.0872
     - 1.0805
     - 1.1414
     - 1.3799
     -
     -
   * - vbb
     - vce_hlp_max
     - 1.2657
     - 1.5151
     - 1.2377
     - 1.3809
     -
     -
   * - vbb
     - vbc_rep_max
     - -0.25569
     - -0.25136
     - -0.29436
     - -0.41899
     -
     -
   * - vbb
     - vbc_hlp_max
     - -0.45233
     - -0.70327
     - -0.40032
     - -0.46413
     -
     -
   * - vbb
     - x0_min
     - 0.59647
     - 0.60952
     - 0.50831
     - 0.76841
     -
     -
   * - vbb
     - x3_min
     - 0.51557
     - 0.54513
     - 0.41704
     - 0.71425
     -
     -
   * - vbb
     - v7
     - 0.74444
     - 0.74483
     - 0.76244
     - 0.85568
     -
     -
   * - vbb
     - v8
     - 0.74593
     - 0.74631
     - 0.76392
     - 0.85696
     -
     -
   * - vbb
     - v4
     - 0.73999
     - 0.74038
     - 0.75801
     - 0.85183
     -
     -
   * - vbb
     - p7
     - 0.74419
     - 0.74457
     - 0.76165
     - 0.8556
     -
     -
   * - vbb
     - p8
     - 0.74567
     - 0.74605
     - 0.7631
     - 0.85687
     -
     -
   * - vbb
     - p4
     - 0.73976
     - 0.74015
     - 0.7573
     - 0.85176
     -
     -
   * - vbb
     - e8
     - 0.003697
     - 0.0037769
     - 0.0035085
     - 0.0032885
     -
     -
   * - vbb
     - vmax1
     - 0.74603
     - 0.74641
     - 0.76401
     - 0.85706
     -
     -
   * - vbb
     - vmin2
     - 0.73958
     - 0.73996
     - 0.75766
     - 0.85141
     -
     -
   * - vbb
     - t_up
     - 6.1805e-07
     - 6.1792e-07
     - 6.1821e-07
     - 6.2035e-07
     -
     -
   * - vbb
     - t_down
     - 9.1726e-07
     - 9.1728e-07
     - 9.1729e-07
     - 9.1947e-07
     -
     -
   * - vbb
     - u_up
     - 6.0233e-07
     - 6.0221e-07
     - 6.0268e-07
     - 6.0244e-07
     -
     -
   * - vbb
     - u_down
     - 9.0167e-07
     - 9.0164e-07
     - 9.0189e-07
     - 9.0166e-07
     -
     -
   * - vbb
     - overshoot_pct
     - 6.8932 (met)
     - 7.0057 (met)
     - 6.1207 (met)
     - 8.0662 (met)
     - 10 % or less
     - vbb_overshoot
   * - vbb
     - settle_ns
     - 18.049
     - 17.917
     - 18.214
     - 20.346
     -
     -
   * - vbb
     - vbb_settle_ns
     - 2.3299
     - 2.2135
     - 2.6843
     - 2.4352
     -
     -
   * - vbb
     - vbb_v
     - 0.74593
     - 0.74631
     - 0.76392
     - 0.85696
     -
     -
   * - vbb
     - lsb_mv
     - 1.4851
     - 1.4838
     - 1.4786
     - 1.2831
     -
     -
   * - vbb
     - ic_q1_ma
     - 1.2748
     - 1.3024
     - 1.2098
     - 1.134
     -
     -
   * - vbb
     - vce_max_v
     - 1.2657 (met)
     - 1.5151 (met)
     - 1.2377 (met)
     - 1.3809 (met)
     - 1.6 V or less
     - vbb_vce
   * - vbb
     - vbc_max_v
     - -0.25569 (met)
     - -0.25135 (met)
     - -0.29436 (met)
     - -0.41899 (met)
     - 0.3 V or less
     - vbb_vbc
   * - vbb
     - vcas_v
     - 1.7048
     - 1.8847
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
     - 0.51557
     - 0.54513
     - 0.41704
     - 0.71425
     -
     -

Missed rows and failed runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

cal at slow_mos_fast_passives, as signoff printed it::

   row untrimmed_gain, missed on the schematic: 8.69694 dB (at least 8.8, at most 11.2) at slow_mos_fast_passives

cal at fast_mos_slow_passives, as signoff printed it::

   row untrimmed_gain, missed on the schematic: 11.9216 dB (at least 8.8, at most 11.2) at fast_mos_slow_passives

trim at slow_mos_fast_passives, as signoff printed it::

   row trim_span_up, missed on the schematic: 1.48758 dB (at least 1.5) at slow_mos_fast_passives

trim at fast_mos_slow_passives, as signoff printed it::

   row trim_step, missed on the schematic: 0.367807 dB (at most 0.35) at fast_mos_slow_passives
