kinline-amp datasheet
=====================

kinline-amp is a four-cell distributed amplifier on IHP SG13G2 with a voltage gain of 10 dB from 0.1 to 18 GHz, set at start-up by its own calibration, and a second range 6 dB lower. It drives a 50 ohm load from a 50 ohm source through external coupling capacitors of 100 pF.

Every figure on this page comes from one run of `signoff run signoff/kinline.toml` and `signoff run signoff/core.toml` in `bash .ci/run` on a clean clone of revision 307988a, with gain_core (the four gain cells and their bias mirror) extracted from its layout (capacitance only) and every other block simulated from its schematic. Corners: tt (2.5 V, 1.2 V, 27 C), slow_cold (ss, wcs, 2.375 V, 1.08 V, -40 C), slow_hot (ss, wcs, 2.375 V, 1.08 V, 85 C), fast_cold (ff, bcs, 2.625 V, 1.32 V, -40 C). The crossings of these ranges in other directions are on the page "Crossings of the operating ranges", run once outside CI.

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

The table is written by doc/characteristics.py from the run folders of that run. Total power is specified and run at tt alone.

.. include:: characteristics.rst

The sense path error over the fixed-seed 30-sample mismatch run at tt is -2.14% to +2.30% over the 30 samples (same run).

.. figure:: sparam_tt.png

   S21, S11 and S22 at tt in both ranges at codes 0 and 15, on the extracted core (sparam bench, same run). doc/plot_sparam.py draws it from the bench's Touchstone files.

.. figure:: sparam_slow_hot.png

   The same at slow_hot, the corner of least bandwidth (same run, extracted core).

.. figure:: gain_core.png

   The drawn core, 979 um by 72 um: the vbb capacitors and the bias mirror at the west end, then the four cells at a 156 um pitch, each with its coil bay to the east. Drawn by layout/picture.py from the GDS that `make layout` writes.

Notes on the curves
-------------------

The calibrated gain lies between 9.96 and 10.26 dB over the four corners, and between 10.09 and 10.28 dB at the four crossings. The flip of the comparator is placed half a trim step above 10 dB by the in-side sense amplifier's 4.1% of extra gain (design review DR18), so the search, which ends on the code below the flip, lands near 10 dB. The search takes 28 cycles at every corner.

Between 0.18 and 0.3 GHz abs(S21) rises 1.1 to 1.6 dB above its 1 GHz value (1.6 dB at slow_hot), and S11 reaches -10.4 dB there at slow_hot, below the 0.5 GHz at which its row starts, because the far-end base termination returns to vbb, which above the bias loop's bandwidth is held only by the helper follower and its 20 pF; this hump has not been reduced (design notes). The gain falls from 1 to 20 GHz as the coil loss grows, and the interstage coils lift it again above 30 GHz. At slow_hot the fall reaches 3 dB at 19.9 GHz in the high range at code 0, so the bandwidth there is 19.9 GHz on the extracted core against 42.8 GHz on the schematic (`signoff sim signoff/kinline.toml sparam --corner slow_hot --schematic` at revision 96d9dce): the trough between 20 and 30 GHz sits just below 3 dB on the extraction and just above it on the schematic. The ripple and the largest rise above the 1 GHz value in the table are printed for the datasheet and gate nothing.
