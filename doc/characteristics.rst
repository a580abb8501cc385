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
     - 9.8047
     - 9.5676
     - 10.114
     - 9.7319
     - 9.8164 to 10.086
     - 9 to 11
     - cal
   * - gain before trim, code 1000 (dB)
     - 10.023
     - 9.5443
     - 9.218
     - 10.88
     - 9.2226 to 10.949
     - 8.8 to 11.2
     - cal
   * - code after calibration
     - 7
     - 8
     - 12
     - 3
     - 3 to 12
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
     - 9.6607
     - 9.1008
     - 9.0088
     - 10.207
     - 9.0862 to 10.257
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
     - 48.527
     - 34.3
     - 34.041
     - 62.789
     - 44.779 to 61.703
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
     - -20.406
     - -17.916
     - -18.131
     - -15.763
     - -22.438 to -16.323
     - -8 or less
     - sparam
   * - worst S22, 0.5 to 15 GHz (dB)
     - -21.152
     - -18.341
     - -17.994
     - -17.622
     - -18.787 to -17.946
     - -8 or less
     - sparam
   * - least Rollett K, 0.1 to 60 GHz
     - 16.784
     - 22.224
     - 19.188
     - 14.422
     - 12.756 to 18.818
     - 1 or more
     - sparam
   * - largest abs(delta), 0.1 to 60 GHz
     - 0.093927
     - 0.092988
     - 0.10321
     - 0.078457
     - 0.084951 to 0.088047
     - 1 or less
     - sparam
   * - abs(S21) ripple, 0.1 to 18 GHz (dB)
     - 0.55852
     - 1.5723
     - 1.6995
     - 1.7258
     - 0.73396 to 1.6989
     - 2 or less
     - sparam
   * - largest rise of abs(S21) above 1 GHz, up to 67 GHz (dB)
     - 0.41044
     - 0.018974
     - 0.020515
     - 1.8266
     - 0.16636 to 1.8216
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
     - -0.25117
     - -0.50468
     - -0.50316
     - 0.74887
     - not run
     - -4 to 4
     - detector
   * - noise figure at 10 GHz, high range, code 8, estimated from .noise (dB)
     - 4.6323
     - 4.1356
     - 5.3925
     - 3.7844
     - not run
     - 7 or less (stretch)
     - noise
   * - total power, code 15, high range, tone on (mW)
     - 44.164
     - not run
     - not run
     - not run
     - not run
     - 80 or less
     - power
   * - power after done, sense path asleep, code 15, high range, tone on (mW)
     - 29.032
     - not run
     - not run
     - not run
     - not run
     - 35 or less
     - power
   * - change of the 1 GHz gain when the sense path sleeps, codes 0, 8, 15 (dB)
     - 0.0030572
     - 0.0044446
     - 0.004171
     - 0.0016545
     - 0.0014318 to 0.0041659
     - 0.05 or less
     - range
   * - wake of the sense path, to within 0.25% of its settled balance (ns)
     - 84.707
     - 104.67
     - 104.67
     - 74.726
     - not run
     - 300 or less
     - detector
   * - largest V_CE of the gain cells over calibration (V)
     - 1.4538
     - 1.4918
     - 1.3681
     - 1.5512
     - 1.3564 to 1.5502
     - 1.6 or less (stretch)
     - cal
   * - largest forward V_BC of the gain cells over calibration (V)
     - 0.039853
     - 0.17253
     - 0.040917
     - 0.038709
     - 0.038134 to 0.041314
     - 0.3 or less (stretch)
     - cal
   * - model against transistors, S21 at 1 GHz, worst of 16 codes (dB)
     - 0.1124
     - 0.09442
     - 0.2535
     - 0.04723
     - not run
     - 0.5 or less
     - model
   * - group delay variation, 1 to 15 GHz, on the model (ps)
     - 4.041
     - 5.862
     - 6.244
     - 3.177
     - not run
     - 8 or less (stretch)
     - model
   * - the same between the pins, without the coupling capacitors (ps)
     - 1.737
     - 1.922
     - 2.287
     - 4.439
     - not run
     -
     - model
   * - abs(S21) ripple, 0.1 to 18 GHz, on the model (dB)
     - 0.2563
     - 1.522
     - 1.633
     - 1.353
     - not run
     -
     - model
   * - noise figure at 10 GHz, on the model (dB)
     - 4.179
     - 3.758
     - 4.926
     - 3.366
     - not run
     -
     - model

Written by doc/characteristics.py from the signoff run folders of revision 825fe4a, and for the crossings column (least to most over the four) from doc/crossings_results.rst, `make crossings` at revision adfe817526.
