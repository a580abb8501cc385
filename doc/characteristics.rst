.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - limit
     - bench
   * - calibrated gain at the 1 GHz, 50 mV tone (dB)
     - 10.189
     - 10.477
     - 9.9884
     - 9.9881
     - 9 to 11
     - cal
   * - gain before trim, code 1000 (dB)
     - 10.188
     - 10.477
     - 9.7511
     - 10.884
     - 8.8 to 11.2
     - cal
   * - code after calibration
     - 8
     - 8
     - 9
     - 4
     -
     - cal
   * - cycles from reset release to done
     - 28
     - 28
     - 28
     - 28
     - 32 or less
     - cal
   * - small-signal gain at 1 GHz, code 1000 (dB)
     - 9.9032
     - 10.231
     - 9.6626
     - 10.203
     -
     - trim
   * - trim span above the mid code (dB)
     - 1.7165
     - 1.7249
     - 1.6486
     - 1.8223
     - 1.5 or more
     - trim
   * - trim span below the mid code (dB)
     - 2.2804
     - 2.4047
     - 2.221
     - 2.3979
     - 1.5 or more
     - trim
   * - largest trim step (dB)
     - 0.30337
     - 0.32648
     - 0.29738
     - 0.3175
     - 0.35 or less
     - trim
   * - gm (Re + re) of Q1 at the mid code
     - 0.27766
     - 0.37624
     - 0.29432
     - 0.26059
     - 1 or less
     - trim
   * - high range less low range, least over codes 0, 8, 15 (dB)
     - 5.7809
     - 5.7839
     - 5.741
     - 5.7922
     - 5.4 or more
     - range
   * - high range less low range, most over codes 0, 8, 15 (dB)
     - 5.8604
     - 5.8642
     - 5.8325
     - 5.8717
     - 6.6 or less
     - range
   * - 3-dB bandwidth, both ranges, codes 0 and 15 (GHz)
     - 56.141
     - 40.5
     - 19.889
     - 42.668
     - 18 or more
     - sparam
   * - 3-dB bandwidth of the core between the lumped lines (GHz)
     - 54.817
     - 43.887
     - 38.539
     - 39.817
     - 18 or more
     - core
   * - worst S11, 0.5 to 15 GHz (dB)
     - -14.382
     - -13.965
     - -14.178
     - -15.188
     - -8 or less
     - sparam
   * - worst S22, 0.5 to 15 GHz (dB)
     - -19.395
     - -15.526
     - -15.161
     - -27.04
     - -8 or less
     - sparam
   * - least Rollett K, 0.1 to 60 GHz
     - 5.0346
     - 6.1866
     - 8.2312
     - 3.3022
     - 1 or more
     - sparam
   * - largest abs(delta), 0.1 to 60 GHz
     - 0.11671
     - 0.10652
     - 0.096262
     - 0.1589
     - 1 or less
     - sparam
   * - abs(S21) ripple, 0.1 to 18 GHz (dB)
     - 2.9407
     - 3.9568
     - 4.4046
     - 1.7144
     -
     - sparam
   * - largest rise of abs(S21) above 1 GHz, up to 60 GHz (dB)
     - 3.4807
     - 1.9333
     - 1.5968
     - 7.0958
     -
     - sparam
   * - vbb overshoot, code steps 0111 to 1000 and 1000 to 0100 (%)
     - 7.2564
     - 7.8531
     - 7.5902
     - 6.638
     - 10 or less
     - vbb
   * - in-pin settling to 10% of a code step (ns)
     - 19.192
     - 20.708
     - 20.482
     - 18.045
     -
     - vbb
   * - sense path error at the 50 mV tone, nominal devices (%)
     - 0.31213
     - -0.26904
     - -0.30976
     - 1.6684
     - -4 to 4
     - detector
   * - noise figure at 10 GHz, estimated from .noise (dB)
     - 4.8092
     - 4.1547
     - 5.4893
     - 4.0052
     - 7 or less (stretch)
     - noise
   * - total power, code 15, high range, tone on (mW)
     - 53.45
     - not run
     - not run
     - not run
     - 80 or less
     - power
   * - largest V_CE of the gain cells over calibration (V)
     - 1.4619
     - 1.4977
     - 1.3849
     - 1.5544
     - 1.6 or less (stretch)
     - cal
   * - largest forward V_BC of the gain cells over calibration (V)
     - 0.03956
     - 0.18371
     - 0.040661
     - 0.038663
     - 0.3 or less (stretch)
     - cal

Written by doc/characteristics.py from the signoff run folders of revision 1f81980.
