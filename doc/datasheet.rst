kinline-amp datasheet
=====================

kinline-amp is a four-cell distributed amplifier on IHP SG13G2 with a voltage gain of 10 dB from 0.1 to 18 GHz, set at start-up by its own calibration, and a second range 6 dB lower. It drives a 50 ohm load from a 50 ohm source through external coupling capacitors of 100 pF.

Every figure on this page comes from the schematic (no block is drawn yet), simulated with `signoff sim signoff/kinline.toml BENCH --corner CORNER` on the revision that carries this page. Corners: tt (2.5 V, 1.2 V, 27 C), slow_cold (ss, wcs, 2.375 V, 1.08 V, -40 C), slow_hot (ss, wcs, 2.375 V, 1.08 V, 85 C), fast_cold (ff, bcs, 2.625 V, 1.32 V, -40 C).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - analog supply vcc
     - 2.375 to 2.625 V
   * - latch and logic supply vddl
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - PTAT bias current into iptat
     - 20 uA at 27 C
   * - clock
     - 100 MHz at vddl
   * - reset release after both supplies are valid
     - 300 ns or more

Characteristics
---------------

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
     - 9.75
     - 9.62
     - 9.76
     - 9.79
     - 9 to 11
     - cal
   * - gain before trim, code 1000 (dB)
     - 10.19
     - 10.48
     - 9.75
     - 10.88
     - 8.8 to 11.2
     - cal
   * - code after calibration
     - 6
     - 4
     - 8
     - 3
     -
     - cal
   * - small-signal gain at 1 GHz, code 1000 (dB)
     - 9.91
     - 10.24
     - 9.67
     - 10.20
     -
     - trim
   * - trim span above the mid code (dB)
     - 1.65
     - 1.67
     - 1.58
     - 1.76
     - 1.5 or more
     - trim
   * - trim span below the mid code (dB)
     - 2.18
     - 2.31
     - 2.12
     - 2.30
     - 1.5 or more
     - trim
   * - largest trim step (dB)
     - 0.29
     - 0.31
     - 0.28
     - 0.30
     - 0.35 or less
     - trim
   * - gm (Re + re) of Q1 at the mid code
     - 0.28
     - 0.38
     - 0.29
     - 0.26
     - 1 or less
     - trim
   * - high range less low range, least and most over codes 0, 8, 15 (dB)
     - 5.79, 5.86
     - 5.79, 5.87
     - 5.75, 5.83
     - 5.80, 5.88
     - 5.4 to 6.6
     - range
   * - 3-dB bandwidth, both ranges, codes 0 and 15 (GHz)
     - 59.0
     - 47.5
     - 39.6
     - 44.3
     - 18 or more
     - sparam
   * - worst S11, 0.5 to 15 GHz (dB)
     - -14.4
     - -13.9
     - -14.0
     - -15.8
     - -8 or less
     - sparam
   * - worst S22, 0.5 to 15 GHz (dB)
     - -23.1
     - -17.6
     - -17.1
     - -26.9
     - -8 or less
     - sparam
   * - least Rollett K, 0.1 to 60 GHz
     - 6.76
     - 7.97
     - 10.2
     - 5.04
     - above 1
     - sparam
   * - largest abs(delta), 0.1 to 60 GHz
     - 0.082
     - 0.074
     - 0.064
     - 0.102
     - below 1
     - sparam
   * - vbb overshoot, code steps 0111 to 1000 and 1000 to 0100 (%)
     - 2.8
     - 3.1
     - 3.6
     - 1.8
     - 10 or less
     - vbb
   * - in-pin settling to 10% of a code step (ns)
     - 19.1
     - 20.6
     - 20.3
     - 17.9
     -
     - vbb
   * - sense path error at the 50 mV tone, nominal devices (%)
     - -0.22
     - -0.80
     - -0.84
     - 0.64
     - within 4
     - detector
   * - noise figure at 10 GHz, estimated from .noise (dB)
     - 4.81
     - 4.15
     - 5.48
     - 4.02
     - 7 or less (stretch)
     - noise
   * - total power, code 15, high range, tone on (mW)
     - 53.3
     -
     -
     -
     - 80 or less
     - power

The sense path error over a fixed-seed 30-sample mismatch run at tt is -2.67% to +1.77% over the 30 samples (signoff run in `bash .ci/run` on a clean clone of this revision).

.. figure:: sparam_tt.png

   S21, S11 and S22 at tt in both ranges at codes 0 and 15, from the schematic (sparam bench). doc/plot_sparam.py draws it from the bench's Touchstone files.

Notes on the curves
-------------------

The calibrated gain sits 0.2 to 0.4 dB under 10 dB at every corner. The search ends on the code just below the comparator's flip, which leaves half a step (about 0.15 dB) of truncation, and the second harmonic of the single-ended cells lifts the peak-to-peak reading of the output by up to 0.3 dB (the peak-to-peak detection of the design review's DR3), so the comparator flips early. The search takes 28 cycles at every corner.

abs(S21) rises about 1.2 dB near 0.25 GHz and S11 reaches -13 dB there, because the far-end base termination returns to vbb, whose follower and 20 pF are not a perfect AC ground below 1 GHz. The gain falls gently from 1 to 20 GHz as the coil loss grows, and the interstage coils lift it again above 40 GHz.
