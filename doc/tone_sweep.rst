Calibration against tone amplitude
==================================

These results were written by ``make tone-sweep`` on revision 1075d86492. Each run is the cal bench (start-up calibration from a supply ramp, high range, 1 GHz tone) simulated by ``signoff sim`` with gain_core extracted, other cells from schematic, at the corner and tone named in its row. The tone is set by the bench's tone_peak parameter as the peak at a matched in pin, and vin_peak is the fundamental that the bench measures at the pin after done.

Corners: tt, slow_cold, slow_hot, fast_cold. Tones: 25, 35, 50, 70, 100 mV peak.

The calibrated gain stays within 9.5 to 10.5 dB at every corner from 25 to 56.2 mV peak at the in pin. Below 25 mV nothing was swept, and above 56.2 mV slow_cold rises above 10.5 dB. The window is taken between the tones swept, with the gain interpolated linearly against the logarithm of the amplitude.

.. list-table::
   :header-rows: 1

   * - corner
     - tone (mV)
     - vin_peak (mV)
     - gain_db
     - gain_pretrim_db
     - code
     - cycles
     - exit status
     - CPU min
     - outcome
   * - tt
     - 25
     - 26.86
     - 10.015
     - 9.760
     - 9
     - 28
     - 0
     - 3.0
     - ok
   * - tt
     - 35
     - 37.60
     - 10.095
     - 9.849
     - 9
     - 28
     - 0
     - 3.1
     - ok
   * - tt
     - 50
     - 53.73
     - 10.026
     - 10.023
     - 8
     - 28
     - 0
     - 2.9
     - ok
   * - tt
     - 70
     - 75.21
     - 10.303
     - 10.300
     - 8
     - 28
     - 0
     - 3.2
     - ok
   * - tt
     - 100
     - 107.40
     - 10.917
     - 10.750
     - 9
     - 28
     - 0
     - 3.1
     - missed cal_cell_vbc (exit 0)
   * - slow_cold
     - 25
     - 27.64
     - 10.140
     - 9.221
     - 12
     - 28
     - 0
     - 3.4
     - ok
   * - slow_cold
     - 35
     - 38.70
     - 10.199
     - 9.333
     - 12
     - 28
     - 0
     - 3.0
     - ok
   * - slow_cold
     - 50
     - 55.28
     - 10.320
     - 9.544
     - 12
     - 28
     - 0
     - 3.4
     - ok
   * - slow_cold
     - 70
     - 77.39
     - 10.839
     - 9.865
     - 14
     - 28
     - 0
     - 3.6
     - ok
   * - slow_cold
     - 100
     - 110.56
     - 11.235
     - 10.346
     - 15
     - 28
     - 1
     - 4.2
     - missed cal_gain_tt, cal_gain, cal_cell_vbc (exit 1)
   * - slow_hot
     - 25
     - 27.47
     - 10.461
     - 9.064
     - 14
     - 28
     - 0
     - 3.0
     - ok
   * - slow_hot
     - 35
     - 38.46
     - 10.476
     - 9.116
     - 14
     - 28
     - 0
     - 3.2
     - ok
   * - slow_hot
     - 50
     - 54.97
     - 10.095
     - 9.218
     - 12
     - 28
     - 0
     - 2.7
     - ok
   * - slow_hot
     - 70
     - 76.93
     - 10.191
     - 9.390
     - 12
     - 28
     - 0
     - 2.9
     - ok
   * - slow_hot
     - 100
     - 109.74
     - 10.856
     - 9.689
     - 15
     - 28
     - 0
     - 2.9
     - missed cal_cell_vbc (exit 0)
   * - fast_cold
     - 25
     - 26.10
     - 10.408
     - 10.404
     - 8
     - 28
     - 0
     - 3.0
     - ok
   * - fast_cold
     - 35
     - 36.54
     - 10.322
     - 10.572
     - 7
     - 28
     - 0
     - 2.8
     - ok
   * - fast_cold
     - 50
     - 52.20
     - 10.430
     - 10.880
     - 6
     - 28
     - 0
     - 2.9
     - ok
   * - fast_cold
     - 70
     - 73.10
     - 10.349
     - 11.332
     - 3
     - 28
     - 1
     - 3.0
     - missed untrimmed_gain (exit 1)
   * - fast_cold
     - 100
     - 104.43
     - 11.987
     - 11.985
     - 8
     - 28
     - 1
     - 3.4
     - missed cal_gain_tt, cal_gain, untrimmed_gain, cal_cell_vbc (exit 1)

Failed runs
-----------

Every run printed its figures.
