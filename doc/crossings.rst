Crossings of the operating ranges
=================================

CI judges every row at four corners: tt, slow_cold, slow_hot and fast_cold. Each pairs slow devices with low supplies and fast devices with high supplies, and moves the passives with the transistors. The crossings below combine the specification's ranges in the other directions (fast and hot at each end of the supply, and slow transistors against fast passives and the reverse). They run once outside CI, and a block that stops working or misses a row at one of them is mended and kept as a row, or listed here.

The crossings are corners of their own configuration, crossings/crossings.toml, which includes the project's configuration and with it the specification's limits. signoff therefore writes the same model header into each deck and judges the same rows as in CI. ``make crossings`` runs ``signoff sim`` on it for each bench at each crossing, CROSSING_JOBS runs at a time (two by default), each in its own folder under build/crossings, and writes the results below. Missed rows and failed runs are kept in the results and do not stop the target.

Choice of supply and temperature
--------------------------------

The fast and hot crossings take the specification's range at both ends of the supply. The crossings of passives against transistors take the supply and temperature at which their weak side is weakest.

slow_mos_fast_passives runs at 2.375 V, 1.08 V and 85 C. The low supply leaves the ss mirror of trim_dac and the PTAT input the least headroom, and 1.08 V is the weakest drive of the sg13_lv code switches. Hot wcs bipolars give the least bandwidth and the smallest trim span above the mid code (1.65 dB at slow_hot against the 1.5 dB limit, on the extracted core at revision 96d9dce), and rppd at bcs shrinks R_SH and with it each step of vbb.

fast_mos_slow_passives runs at 2.625 V, 1.32 V and -40 C. Cold bcs bipolars at the high supply give the least Rollett K and the highest V_CE, which is why fast_cold is CI's corner for stability and breakdown. The cold corners also give the largest trim steps (0.33 dB at slow_cold and 0.32 dB at fast_cold against the 0.35 dB limit, same run), and rppd at wcs raises R_SH and with it each step of vbb.

Benches run
-----------

trim, range, sparam, vbb and cal are run at every crossing, with gain_core extracted from its layout as in CI. The cal bench took 6.2 to 7.6 CPU-min a run in the last run.

Open after the last run
-----------------------

The calibration starts and ends within 9.85 to 10.05 dB at every crossing, in 28 cycles. Three rows are missed at the crossings of passives against transistors.

The gain before trim, at code 1000, is 11.92 dB at fast_mos_slow_passives and 8.70 dB at slow_mos_fast_passives, outside 8.8 to 11.2 dB. The gain goes nearly as 1/Re, and Re is rppd, and where the sheet resistance moves against the bipolars the gain before trim lies 1.5 to 1.7 dB from its 10.19 dB at tt; the calibration takes both back to 10 dB. No fix is in view that keeps Re in rppd, and the misses stay listed here and in the README.

Two trim rows are missed at the same two crossings, and both come from one cause: the LSB current of trim_dac is a copy of the external PTAT current, which does not follow the rppd sheet resistance, while R_SH, which turns it into the vbb step, does. At fast_mos_slow_passives (rppd wcs, cold) the largest step is 0.37 dB against 0.35 dB, and at slow_mos_fast_passives (rppd bcs, hot) the span above the mid code is 1.49 dB against 1.5 dB. The vbb step per LSB is 1.28 mV at fast_mos_slow_passives and 1.48 mV at slow_mos_fast_passives (vbb bench), against 1.08 to 1.76 mV at the CI corners. No rescale of the LSB or of R_SH mends both, because the two misses pull the LSB in opposite directions. A second cause narrows the room: the dB steps shrink as the code rises, from 0.37 dB at code 0 to 0.26 dB at code 15 at fast_mos_slow_passives, because each LSB is a smaller part of a larger current, so the span above the mid code is made of the smallest steps while the largest step sits at the bottom. Two fixes are in view and neither is built in this revision: an LSB current that follows rppd (a voltage across an rppd resistor), which takes the sheet resistance out of the vbb step, and a DAC whose steps grow with the code, so that the dB steps are even. A hand estimate from the figures above, not a simulation, gives full rppd tracking alone a largest step of about 0.35 dB at fast_cold and a span of about 1.51 dB at slow_hot, so it would move the misses to the CI corners rather than remove them. Both misses stay listed here and in the README.

Results
-------

.. include:: crossings_results.rst
