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
     - 10.234
     - 10.257
     - 9.9565
     - 10.019
     - 10.088 to 10.282
     - 9 to 11
     - cal
   * - gain before trim, code 1000 (dB)
     - 10.235
     - 10.256
     - 9.7077
     - 10.944
     - 8.9536 to 11.674, missed at 1 of 4
     - 8.8 to 11.2
     - cal
   * - code after calibration
     - 8
     - 8
     - 9
     - 4
     - 1 to 14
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
     - 9.9556
     - 9.9477
     - 9.625
     - 10.282
     - 8.8873 to 10.969
     -
     - trim
   * - trim span above the mid code (dB)
     - 1.7484
     - 1.5656
     - 1.6262
     - 1.8715
     - 1.6695 to 1.9101
     - 1.5 or more
     - trim
   * - trim span below the mid code (dB)
     - 2.3329
     - 2.1208
     - 2.1833
     - 2.4773
     - 2.2306 to 2.5093
     - 1.5 or more
     - trim
   * - largest trim step (dB)
     - 0.31087
     - 0.28475
     - 0.29193
     - 0.32874
     - 0.29757 to 0.33193
     - 0.35 or less
     - trim
   * - gm (Re + re) of Q1 at the mid code
     - 0.27981
     - 0.35982
     - 0.29267
     - 0.26361
     - 0.21623 to 0.28087
     - 1 or less
     - trim
   * - high range less low range, least over codes 0, 8, 15 (dB)
     - 5.7789
     - 5.7943
     - 5.7428
     - 5.7892
     - 5.7473 to 5.7795
     - 5.4 or more
     - range
   * - high range less low range, most over codes 0, 8, 15 (dB)
     - 5.8604
     - 5.8642
     - 5.8325
     - 5.8717
     - 5.8342 to 5.8665
     - 6.6 or less
     - range
   * - 3-dB bandwidth, both ranges, codes 0 and 15 (GHz)
     - 55.793
     - 40.506
     - 19.89
     - 42.298
     - 45.723 to 55.148
     - 18 or more
     - sparam
   * - 3-dB bandwidth of the core between the lumped lines (GHz)
     - 54.527
     - 43.893
     - 38.541
     - 39.482
     - not run
     - 18 or more
     - core
   * - worst S11, 0.5 to 15 GHz (dB)
     - -14.383
     - -13.964
     - -14.178
     - -15.19
     - -14.637 to -13.982
     - -8 or less
     - sparam
   * - worst S22, 0.5 to 15 GHz (dB)
     - -19.391
     - -15.54
     - -15.164
     - -27.034
     - -26.238 to -16.078
     - -8 or less
     - sparam
   * - least Rollett K, 0.1 to 60 GHz
     - 4.9054
     - 6.9584
     - 8.3351
     - 3.1227
     - 2.5769 to 9.1409
     - 1 or more
     - sparam
   * - largest abs(delta), 0.1 to 60 GHz
     - 0.11903
     - 0.10057
     - 0.095686
     - 0.16691
     - 0.083701 to 0.16239
     - 1 or less
     - sparam
   * - abs(S21) ripple, 0.1 to 18 GHz (dB)
     - 2.9401
     - 3.9592
     - 4.4057
     - 1.7137
     - 2.0533 to 2.9311
     -
     - sparam
   * - largest rise of abs(S21) above 1 GHz, up to 60 GHz (dB)
     - 3.5761
     - 1.4257
     - 1.598
     - 7.3087
     - 1.7142 to 6.8945
     -
     - sparam
   * - vbb overshoot, code steps 0111 to 1000 and 1000 to 0100 (%)
     - 7.254
     - 7.9871
     - 7.5291
     - 6.6171
     - 6.1722 to 8.0602
     - 10 or less
     - vbb
   * - in-pin settling to 10% of a code step (ns)
     - 19.194
     - 20.751
     - 20.496
     - 18.046
     - 17.903 to 20.404
     -
     - vbb
   * - sense path error at the 50 mV tone, nominal devices (%)
     - 0.31213
     - -0.26904
     - -0.30976
     - 1.6684
     - not run
     - -4 to 4
     - detector
   * - noise figure at 10 GHz, estimated from .noise (dB)
     - 4.8019
     - 4.1899
     - 5.4951
     - 3.9957
     - not run
     - 7 or less (stretch)
     - noise
   * - total power, code 15, high range, tone on (mW)
     - 53.82
     - not run
     - not run
     - not run
     - not run
     - 80 or less
     - power
   * - largest V_CE of the gain cells over calibration (V)
     - 1.4636
     - 1.4992
     - 1.3862
     - 1.5551
     - 1.353 to 1.5572
     - 1.6 or less (stretch)
     - cal
   * - largest forward V_BC of the gain cells over calibration (V)
     - 0.03956
     - 0.17878
     - 0.040661
     - 0.038663
     - 0.03841 to 0.040769
     - 0.3 or less (stretch)
     - cal
   * - model against transistors, S21 at 1 GHz, worst of 16 codes (dB)
     - 0.06861
     - 0.06072
     - 0.1635
     - 0.02163
     - not run
     - 0.5 or less
     - model
   * - group delay variation, 1 to 15 GHz, on the model (ps)
     - 7.292
     - 7.468
     - 8.285
     - 7.734
     - not run
     - 8 or less (stretch)
     - model
   * - abs(S21) ripple, 0.1 to 18 GHz, on the model (dB)
     - 2.821
     - 3.883
     - 4.3
     - 1.703
     - not run
     -
     - model
   * - noise figure at 10 GHz, on the model (dB)
     - 4.455
     - 3.925
     - 5.163
     - 3.654
     - not run
     -
     - model

Written by doc/characteristics.py from the signoff run folders of revision cb374e4, and for the crossings column (least to most over the four) from doc/crossings_results.rst, `make crossings` at revision acbdafa2d6.
