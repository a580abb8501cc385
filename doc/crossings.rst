Crossings of the operating ranges
=================================

CI judges every row at four corners: tt, slow_cold, slow_hot and fast_cold. Each pairs slow devices with low supplies and fast devices with high supplies, and moves the passives with the transistors. The crossings below combine the specification's ranges in the other directions (fast and hot at each end of the supply, and slow transistors against fast passives and the reverse). They run once outside CI, and a block that stops working or misses a row at one of them is mended and kept as a row, or listed here.

The crossings are corners of their own configuration, crossings/crossings.toml, which includes the project's configuration and with it the specification's limits. signoff therefore writes the same model header into each deck and judges the same rows as in CI. ``make crossings`` runs ``signoff sim`` on it for each bench at each crossing, CROSSING_JOBS runs at a time (two by default), each in its own folder under build/crossings, and writes the results below. Missed rows and failed runs are kept in the results and do not stop the target.

Choice of supply and temperature
--------------------------------

The fast and hot crossings take the specification's range at both ends of the supply. The crossings of passives against transistors take the supply and temperature at which their weak side is weakest.

slow_mos_fast_passives runs at 2.375 V, 1.08 V and 85 C. The low supply leaves the ss mirror of trim_dac and the PTAT input the least headroom, and 1.08 V is the weakest drive of the sg13_lv code switches. Hot wcs bipolars give the least bandwidth and the smallest trim spans above the mid code. rppd at bcs shrank R_SH and with it each step of vbb, until the LSB reference of the design notes took the sheet resistance out of the step.

fast_mos_slow_passives runs at 2.625 V, 1.32 V and -40 C. Cold bcs bipolars at the high supply give the least Rollett K and the highest V_CE, which is why fast_cold is CI's corner for stability and breakdown. The cold corners also give the largest trim steps. rppd at wcs raised R_SH and with it each step of vbb, until the same change.

Benches run
-----------

trim, range, sparam, vbb and cal are run at every crossing, with gain_core extracted from its layout as in CI. The cal bench took 2.9 to 3.1 CPU-min a run in the last run, with three runs at a time beside four others on the machine.

Open after the last run
-----------------------

Nothing is open. At revision 5e064961d8, with the low-power mode, every row that the trim, range, sparam, vbb and cal benches print is met at the four crossings, the project's rows flatness, no_peaking, bandwidth_margin and mode_step among them. The calibration ends within 9.82 to 10.49 dB in 28 cycles, with the gain taken after done with the sense path asleep, and the gain before trim lies within 9.22 to 10.95 dB (results below). The run of revision 1075d86492, whose sense path stayed awake, had ended within 9.80 to 10.47 dB. Revision 4318f58 then removed an unused inverter from sense_enable. The cal bench's charge tolerance changed at revision 2c24f64, and the run of revision 52f83953b4 before it read the calibrated gain 0.09 to 0.10 dB lower at three of the crossings (design notes, "Calibration gain set by the solver's rejected steps"). The model and flow benches have not been run at the crossings.

Earlier runs missed two rows, each mended since.

- The first run on the extracted core (revision 138d5a0fb1) missed two trim rows at the crossings of passives against transistors: a largest step of 0.37 dB at fast_mos_slow_passives and a span above the mid code of 1.49 dB at slow_mos_fast_passives. The LSB current was a copy of the external PTAT current, so the vbb step followed the rppd corner and rppd's temperature coefficient. trim_dac now makes its LSB from V_T ln 7 across segments of R_SH's own geometry (design notes).
- The gain before trim was 11.67 dB at fast_mos_slow_passives (revision acbdafa2d6) against 8.8 to 11.2 dB. The bias was free of rppd, but R_TC, in parallel with the load, carries rppd's corner into the gain, and these crossings add it to the transistors' spread where CI's corners partly cancel the two. After the line changes of revision de1e048 the two crossings missed the row on either side (11.42 and 8.60 dB). Four fifths of the replica current now come from trim_dac's LSB reference, which goes as T over rppd, so the cells' current falls where R_TC rises (design notes, "Gain before trim at the crossings of passives against transistors").

Results
-------

.. include:: crossings_results.rst
