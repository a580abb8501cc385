.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - crossings
     - limit
     - bench
   * - calibrated gain at the 1 GHz, 50 mV tone (dB)
     - 10.026
     - 10.32
     - 10.095
     - 10.43
     - 9.7973 to 10.474
     - 9 to 11
     - cal
   * - gain before trim, code 1000 (dB)
     - 10.023
     - 9.5438
     - 9.2178
     - 10.88
     - 9.2223 to 10.948
     - 8.8 to 11.2
     - cal
   * - code after calibration
     - 8
     - 12
     - 12
     - 6
     - 3 to 14
     -
     - cal
   * - cycles from reset release to done
     - 28
     - 28
     - 28
     - 28
     - 28
     - 32 or less
     - cal
   * - small-signal gain at 1 GHz, code 1000 (dB)
     - 9.6606
     - 9.1008
     - 9.0088
     - 10.207
     - 9.0861 to 10.257
     -
     - trim
   * - trim span above the mid code (dB)
     - 1.7408
     - 1.648
     - 1.6559
     - 1.8356
     - 1.5754 to 1.8999
     - 1.5 or more
     - trim
   * - trim span below the mid code (dB)
     - 2.3236
     - 2.2173
     - 2.2164
     - 2.4373
     - 2.1197 to 2.5078
     - 1.5 or more
     - trim
   * - largest trim step (dB)
     - 0.3097
     - 0.29669
     - 0.29595
     - 0.3239
     - 0.28382 to 0.33234
     - 0.35 or less
     - trim
   * - gm (Re + re) of Q1 at the mid code
     - 0.27893
     - 0.32811
     - 0.27718
     - 0.27255
     - 0.23507 to 0.29754
     - 1 or less
     - trim
   * - high range less low range, least over codes 0, 8, 15 (dB)
     - 5.7329
     - 5.7542
     - 5.6632
     - 5.7896
     - 5.6253 to 5.8008
     - 5.4 or more
     - range
   * - high range less low range, most over codes 0, 8, 15 (dB)
     - 5.8484
     - 5.8547
     - 5.7982
     - 5.8885
     - 5.7684 to 5.8971
     - 6.6 or less
     - range
   * - 3-dB bandwidth, both ranges, codes 0 and 15 (GHz)
     - 48.947
     - 34.803
     - 34.477
     - 63.077
     - 45.076 to 61.92
     - 18 or more
     - sparam
   * - 3-dB bandwidth of the core between the lumped lines (GHz)
     - 51.714
     - 37.126
     - 36.773
     - 66.142
     - not run
     - 18 or more
     - core
   * - worst S11, 0.5 to 15 GHz (dB)
     - -20.473
     - -17.96
     - -18.207
     - -15.911
     - -22.723 to -16.463
     - -8 or less
     - sparam
   * - worst S22, 0.5 to 15 GHz (dB)
     - -21.126
     - -18.327
     - -17.987
     - -17.648
     - -18.805 to -17.97
     - -8 or less
     - sparam
   * - least Rollett K, 0.1 to 60 GHz
     - 16.778
     - 22.215
     - 19.184
     - 14.412
     - 12.751 to 18.812
     - 1 or more
     - sparam
   * - largest abs(delta), 0.1 to 60 GHz
     - 0.094023
     - 0.093037
     - 0.10328
     - 0.078543
     - 0.084985 to 0.08818
     - 1 or less
     - sparam
   * - abs(S21) ripple, 0.1 to 18 GHz (dB)
     - 0.57712
     - 1.5496
     - 1.6764
     - 1.7421
     - 0.71085 to 1.7139
     - 2 or less
     - sparam
   * - largest rise of abs(S21) above 1 GHz, up to 67 GHz (dB)
     - 0.4754
     - 0.075149
     - 0.065493
     - 1.8917
     - 0.24027 to 1.8762
     - 2 or less
     - sparam
   * - vbb overshoot, code steps 0111 to 1000 and 1000 to 0100 (%)
     - 6.6581
     - 6.4897
     - 6.9892
     - 5.7416
     - 5.8976 to 6.8832
     - 10 or less
     - vbb
   * - in-pin settling to 10% of a code step (ns)
     - 36.032
     - 38.865
     - 37.684
     - 34.514
     - 33.001 to 39.472
     -
     - vbb
   * - sense path error at the 50 mV tone, nominal devices (%)
     - 0.55619
     - -0.27201
     - -0.30993
     - 1.4208
     - not run
     - -4 to 4
     - detector
   * - noise figure at 10 GHz, estimated from .noise (dB)
     - 4.645
     - 4.1345
     - 5.3907
     - 3.8235
     - not run
     - 7 or less (stretch)
     - noise
   * - total power, code 15, high range, tone on (mW)
     - 44.161
     - not run
     - not run
     - not run
     - not run
     - 80 or less
     - power
   * - largest V_CE of the gain cells over calibration (V)
     - 1.4538
     - 1.4918
     - 1.3681
     - 1.5512
     - 1.3564 to 1.5502
     - 1.6 or less (stretch)
     - cal
   * - largest forward V_BC of the gain cells over calibration (V)
     - 0.039846
     - 0.17809
     - 0.040906
     - 0.038705
     - 0.038128 to 0.041309
     - 0.3 or less (stretch)
     - cal
   * - model against transistors, S21 at 1 GHz, worst of 16 codes (dB)
     - 0.1125
     - 0.09452
     - 0.2536
     - 0.04731
     - not run
     - 0.5 or less
     - model
   * - group delay variation, 1 to 15 GHz, on the model (ps)
     - 4.46
     - 5.64
     - 6.052
     - 4.464
     - not run
     - 8 or less (stretch)
     - model
   * - the same between the pins, without the coupling capacitors (ps)
     - 1.892
     - 1.155
     - 1.585
     - 4.194
     - not run
     -
     - model
   * - abs(S21) ripple, 0.1 to 18 GHz, on the model (dB)
     - 0.2631
     - 1.498
     - 1.609
     - 1.467
     - not run
     -
     - model
   * - noise figure at 10 GHz, on the model (dB)
     - 4.203
     - 3.768
     - 4.935
     - 3.41
     - not run
     -
     - model

Written by doc/characteristics.py from the signoff run folders of revision 1075d86, and for the crossings column (least to most over the four) from doc/crossings_results.rst, `make crossings` at revision 1075d86492.
