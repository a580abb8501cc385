Crossings of the operating ranges
=================================

CI judges every row at four corners: tt, slow_cold, slow_hot and fast_cold. Each pairs slow devices with low supplies and fast devices with high supplies, and moves the passives with the transistors. The crossings below combine the specification's ranges in the other directions (fast and hot at each end of the supply, and slow transistors against fast passives and the reverse). They run once outside CI, and a block that stops working or misses a row at one of them is mended and kept as a row, or listed here.

The crossings are corners of their own configuration, crossings/crossings.toml, which includes the project's configuration and with it the specification's limits. signoff therefore writes the same model header into each deck and judges the same rows as in CI. ``make crossings`` runs ``signoff sim`` on it for each bench at each crossing, two runs at a time, each in its own folder under build/crossings, and writes the results below. Missed rows and failed runs are kept in the results and do not stop the target.

Choice of supply and temperature
--------------------------------

The fast and hot crossings take the specification's range at both ends of the supply. The crossings of passives against transistors take the supply and temperature at which their weak side is weakest.

slow_mos_fast_passives runs at 2.375 V, 1.08 V and 85 C. The low supply leaves the ss mirror of trim_dac and the PTAT input the least headroom, and 1.08 V is the weakest drive of the sg13_lv code switches. Hot wcs bipolars give the least bandwidth and the smallest trim span above the mid code (1.58 dB at slow_hot against the 1.5 dB limit), and rppd at bcs shrinks R_SH and with it each step of vbb.

fast_mos_slow_passives runs at 2.625 V, 1.32 V and -40 C. Cold bcs bipolars at the high supply give the least Rollett K and the highest V_CE, which is why fast_cold is CI's corner for stability and breakdown. The cold corners also give the largest trim steps (0.30 and 0.31 dB against the 0.35 dB limit), and rppd at wcs raises R_SH and with it each step of vbb.

Benches run
-----------

trim, range, sparam and vbb are run at every crossing. The cal bench takes 16 to 20 CPU-min a run, so it is run at fast_hot_high alone (2.625 V, 85 C, the stress case of the cell currents and voltages), and its other three crossings are not run in this revision. ``make crossings CAL_CROSSINGS="fast_hot_low fast_hot_high slow_mos_fast_passives fast_mos_slow_passives"`` runs them all.

Results
-------

.. include:: crossings_results.rst
