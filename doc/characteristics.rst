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
     - 10.234
     - 10.257
     - 9.9565
     - 10.019
     - 9 to 11
     - cal
   * - gain before trim, code 1000 (dB)
     - 10.235
     - 10.256
     - 9.7077
     - 10.944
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
     - 9.9556
     - 9.9477
     - 9.625
     - 10.282
     -
     - trim
   * - trim span above the mid code (dB)
     - 1.7484
     - 1.5656
     - 1.6262
     - 1.8715
     - 1.5 or more
     - trim
   * - trim span below the mid code (dB)
     - 2.3329
     - 2.1208
     - 2.1833
     - 2.4773
     - 1.5 or more
     - trim
   * - largest trim step (dB)
     - 0.31087
     - 0.28475
     - 0.29193
     - 0.32874
     - 0.35 or less
     - trim
   * - gm (Re + re) of Q1 at the mid code
     - 0.27981
     - 0.35982
     - 0.29267
     - 0.26361
     - 1 or less
     - trim
   * - high range less low range, least over codes 0, 8, 15 (dB)
     - 5.7789
     - 5.7943
     - 5.7428
     - 5.7892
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
     - 55.793
     - 40.506
     - 19.89
     - 42.298
     - 18 or more
     - sparam
   * - 3-dB bandwidth of the core between the lumped lines (GHz)
     - 54.527
     - 43.893
     - 38.541
     - 39.482
     - 18 or more
     - core
   * - worst S11, 0.5 to 15 GHz (dB)
     - -14.383
     - -13.964
     - -14.178
     - -15.19
     - -8 or less
     - sparam
   * - worst S22, 0.5 to 15 GHz (dB)
     - -19.391
     - -15.54
     - -15.164
     - -27.034
     - -8 or less
     - sparam
   * - least Rollett K, 0.1 to 60 GHz
     - 4.9054
     - 6.9584
     - 8.3351
     - 3.1227
     - 1 or more
     - sparam
   * - largest abs(delta), 0.1 to 60 GHz
     - 0.11903
     - 0.10057
     - 0.095686
     - 0.16691
     - 1 or less
     - sparam
   * - abs(S21) ripple, 0.1 to 18 GHz (dB)
     - 2.9401
     - 3.9592
     - 4.4057
     - 1.7137
     -
     - sparam
   * - largest rise of abs(S21) above 1 GHz, up to 60 GHz (dB)
     - 3.5761
     - 1.4257
     - 1.598
     - 7.3087
     -
     - sparam
   * - vbb overshoot, code steps 0111 to 1000 and 1000 to 0100 (%)
     - 7.254
     - 7.9871
     - 7.5291
     - 6.6171
     - 10 or less
     - vbb
   * - in-pin settling to 10% of a code step (ns)
     - 19.194
     - 20.751
     - 20.496
     - 18.046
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
     - 4.8019
     - 4.1899
     - 5.4951
     - 3.9957
     - 7 or less (stretch)
     - noise
   * - total power, code 15, high range, tone on (mW)
     - 53.82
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
     - 1.6 or less (stretch)
     - cal
   * - largest forward V_BC of the gain cells over calibration (V)
     - 0.03956
     - 0.17878
     - 0.040661
     - 0.038663
     - 0.3 or less (stretch)
     - cal

Written by doc/characteristics.py from the signoff run folders of revision 307988a.
