Design review
=============

The plan of kinline-amp was reviewed against the specification before design work, by working concrete cases through it at the worst corner. Each finding below was fixed in the plan or in the circuits, or stays open for the reason given. Findings DR1 to DR11 come from that review, SR1 to SR4 from a second reading of the plan, D1 onward from simulations of the first circuits, DR12 to DR20 from a review of the drawn core and of the landed circuit, DR21 to DR25 from a review of the signed-off circuit and of the work beyond the specification, DR27 and DR32 from a review of the shaped response and of the CPU ceiling, and DR33 from a review of the detector bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Without a sense amplifier, 64 followers load each sense node with about 0.33 pF and the detector slope is 0.69 at 50 mV, so the input-referred offset is 2.1 to 2.8% (1 sigma) and the 4% row fails in most 30-sample runs.
     - blocking
     - A matched sense amplifier with complementary outputs drives the detectors, so they work at about 190 mV where the slope is 0.93.
     - detector bench, 30-sample run (row detector_error)
   * - DR2
     - The input-side detector saw 458 ohm of source resistance against 435 ohm on the output side, a 2.0% error of one sign.
     - major
     - R_s is the divider's Thevenin resistance less the 25 ohm of the in pin.
     - detector bench, both sides driven through 25 ohm
   * - DR3
     - A positive-peak detector on out reads the compressed half-cycle of the single-ended cells and sets the gain 0.6 to 1.4 dB high.
     - blocking
     - Each detector is a peak-to-peak detector (two peak detectors on complementary outputs summed in the preamp).
     - cal bench, fundamental measured after calibration (rows cal_gain_tt, cal_gain)
   * - DR4
     - A linear DAC gives only 1.21 dB above the mid code at x = 0.5.
     - blocking
     - The DAC current shifts vbb through R_SH, so the collector current is close to geometric in the code.
     - trim bench (rows trim_span_up, trim_span_down, trim_step, gm_re_mid)
   * - DR5
     - The gain centre assumed 0.8 of line loss and no emitter resistance of the device, and rsil terminations moved the gain by -1.8 to +1.2 dB over corners.
     - major
     - Gm of 34 mS at the mid code with the device's re counted, line loss of 0.93, rppd terminations.
     - cal bench (row untrimmed_gain)
   * - DR6
     - The bench's input capacitor charged from the replica current alone, so Q1 was still off at reset release.
     - blocking
     - A beta-helper follower drives vbb, the bench capacitors are 100 pF, and reset is released 300 ns after the supplies.
     - cal bench from a supply ramp, vbb bench (row vbb_overshoot)
   * - DR7
     - A 29 ns coupling time constant left 4.7% of the tone at a decision after a 4-LSB step.
     - major
     - The output divider is AC-coupled with a short time constant, and each DC step decays within 10 ns at the detector.
     - detector bench, code-step case
   * - DR8
     - The preamp collectors sat 0.79 V below its bases at slow_hot, so the pair had no gain.
     - blocking
     - Loads to vcc, then followers and dividers into the latch range.
     - detector bench, latch input levels
   * - DR9
     - The headroom table left out the PTAT currents, the rise at the tone and the rsil corner, so Q2 saturated at the tone's trough at slow_hot.
     - major
     - rppd terminations, vcas at 0.72 vcc, the table redone.
     - cal and range benches, largest V_CE and V_BC
   * - DR10
     - Q3 saw 1.58 to 1.63 V of V_CE at fast_cold in the low range.
     - minor
     - Q3's collector returns to vcc through 300 ohm.
     - range bench, largest V_CE
   * - DR11
     - The detector run alone was priced at 180 CPU-min.
     - major
     - About 16 instances a detector, selft = 0 below 100 uA, one ramp a sample.
     - CI wall time in the README
   * - SR1
     - The replica's V_CE is two VBE (1.8 V at -40 C) and the helper's V_CE reaches 1.8 V at 2.625 V and 85 C, and no bench printed either.
     - major
     - 2 kohm between the helper base and the replica collector, and a collector resistor on the helper. The vbb bench prints the largest V_CE and V_BC of the bias devices.
     - vbb bench at every corner; the 2.625 V, 85 C crossing was run on the earlier helper only (listed below)
   * - SR2
     - The highest frequency within 3 dB of the 1 GHz gain hides a hole or a peak inside the band, and any departure below 1 GHz.
     - major
     - The bandwidth is the first frequency above 1 GHz where abs(S21) departs by 3 dB from its 1 GHz value, and it is 0 when abs(S21) departs by 3 dB anywhere from 0.1 to 1 GHz.
     - kinline.sparam and tests/test_sparam.py, sparam bench
   * - SR3
     - The vbb follower only sources current, so a downward code step leaves the in pin to discharge through the cells' base current, about 80 ns.
     - major
     - A 500 ohm pull-down and a PTAT sink on vbb. The vbb bench steps 0111 to 1000 and 1000 to 0100 and reports the worse settling.
     - vbb bench (row vbb_overshoot and settle_ns)
   * - SR4
     - The sense amplifier with gm Re = 8 and a gain of 3 needs a 1.67 V load drop at 85 C, which 2.375 V cannot give.
     - blocking
     - gm (Re + re) near 0.5, because the absolute gain cancels between the two matched amplifiers, and 250 ohm loads for the real detector load.
     - detector bench at every corner, 30-sample run
   * - D1
     - R_s set to the divider's Thevenin resistance less 25 ohm unbalances the sense nodes, because both sense networks are driven from pin voltages and each pin has its own 25 ohm outside the ratio.
     - major
     - R_s equals R_top in parallel with R_bot, and R_top is trimmed by an AC point so the ratio is 1/3.162 at 1 GHz.
     - detector bench
   * - D2
     - With 150 fF on each common-base base and no bypass on vsw, the Q3 bases carried the signal in the low range and the range step was 4.5 to 5.0 dB at tt.
     - blocking
     - 1 pF cap_cmim on each common-base base.
     - range bench (rows low_range_min, low_range_max)
   * - D3
     - The follower that drives vbb ran at 0.3 mA with 2.4 pF, so the base-line termination saw about 80 ohm at 0.5 to 1 GHz. S11 was -6.6 dB and abs(S21) rose 3 dB at 0.5 GHz.
     - blocking
     - About 2 mA in the follower through a 500 ohm pull-down, 20 pF on vbb, and 5.4 pF on the helper base as the loop's dominant pole.
     - sparam bench (rows s11, bandwidth), vbb bench (row vbb_overshoot)
   * - D4
     - Q3 is off in the high range with its collector at vcc, so its V_CE reached 1.78 V at the tone's trough.
     - major
     - A 2.2 kohm bleed from the Q3 collector to ground holds it near 0.88 vcc.
     - cal bench (cell_vce_max_v), range bench
   * - D5
     - With Q1 of Nx=4 (re = 7.1 ohm), x grew from 0.45 to 0.8 over the code range, the dB steps shrank with the code, and the span above the mid code was 1.38 to 1.46 dB.
     - blocking
     - Q1 of Nx=8 (re = 3.6 ohm) with Re of 2.9 ohm, so x is 0.28 to 0.40 at the mid code, and a 1.3 mV LSB at vbb.
     - trim bench at every corner
   * - D6
     - The amplifier came up 250 ns after the supplies: 1200 um of sink gate on nbias (the sense amplifier tails) took the 20 uA reference about 600 ns to charge.
     - blocking
     - Resistor tails in the sense amplifiers. The benches' PTAT source also loses its current within 0.2 V of vcc, as a real source does, instead of driving iptat to 18 V.
     - cal bench from a supply ramp (gain_pretrim_db is taken 250 ns after the supplies)
   * - D7
     - With L_M = 150 pH, abs(S21) peaked 9 to 10 dB at 55 GHz at fast_cold and code 15, and Rollett K fell below 1.
     - blocking
     - L_M = 100 pH.
     - sparam bench at fast_cold (row rollett_k)
   * - D8
     - A preamp gain of 30 with loads to vcc spans the latch inputs from 0.54 to 1.13 V over corners.
     - major
     - Gain of 8 with a 0.52 divider into the latch, which the latch offset allows.
     - detector bench, latch input levels
   * - DR12
     - Re of l = 0.4 um is under the kit's least rppd length, and the 20 pF vbb capacitor as one cap_cmim is over the MIM area limit, so the core as drawn from the schematics fails LVS or DRC, and a layout fault that shortens Re is mended silently by the PCell.
     - blocking
     - Re is 69 um by 0.5 um (2.9 ohm) in Q1 and 17.25 um by 0.5 um (11.6 ohm) in the replica, and vbb carries three cap_cmim of 66.5 um. No device of the core is under a kit minimum.
     - drc and lvs of gain_core (signoff/core.toml), trim bench on the extraction
   * - DR13
     - A circuit fault planted inside the drawn core is caught by LVS, never by the row it aims at.
     - major
     - fault_circuit_gain is planted in trim_dac, which stays schematic (the 8-unit branch built of 4 units).
     - [[fault]] of signoff/kinline.toml on the row trim_step
   * - DR14
     - The CPU budget did not add up once the core was extracted.
     - major
     - Each bench priced from measured runs. The calibration transient took 28 CPU-min a corner on the first extraction, because each finger of the vbb pull-down became its own MOS, so the pull-down is drawn in three wide fingers. A detector sample at 8% each way and 20 ps steps was the largest single cost. Its ramp now spans 7% each way (the row's 4%, the 2.5% of the flips' hysteresis and a margin; 5% lost 3 of 30 samples) at 40 ps steps, which over the 30 samples of one tt run gave the same error_pct as 20 ps to one clock decision (0.25%) for 35% less CPU time; its code-step case also runs at 40 ps. The vbb bench makes its code steps at 0.45 and 0.675 us in place of 1 and 1.5 us and ends at 0.9 us in place of 2 us, with the same figures to four digits at all four corners. The model bench measures the terminations, the impedance of vbb and the cell's noise at the mid code alone, because they move by about 1% over the codes, which took its run from 52 to 36 CPU-s a corner at tt.
     - CI wall and CPU time in the README
   * - DR15
     - The extraction drops the helper's selft = 0, and self-heating can stall a cold start from zero current.
     - major
     - Run the cal bench on the extracted core at both cold corners. It started and calibrated at both (slow_cold 9.64 dB, code 4; fast_cold 9.84 dB, code 3; 28 cycles), so the helper keeps its self-heating in the extraction.
     - cal at slow_cold and fast_cold on the extraction, in CI
   * - DR16
     - The coil leads add inductance that neither the extraction nor the coil model sees.
     - major
     - A 60 um coil bay east of every cell with the coil pins on its edge, 13.7 um from Q1 and 2.2 um from Q2 and Q3. The sparam bench at fast_cold on the extraction gave a least K of 3.38 at L_M = 100 pH, 2.26 at 115 pH (the estimated lead added) and -0.07 at 130 pH, so the coil with its leads must stay under about 125 pH.
     - sparam at fast_cold with the gain array's l_m raised, run once outside CI
   * - DR17
     - Q2 reached 1.63 V of V_CE at tt and 1.71 V at fast_cold at the end of the supply ramp, while the cells carried no current, because vcas charged its 5 pF to ground and lagged the ramp by 0.55 V.
     - major
     - The tap capacitors of casc_bias return to vcc, so vcas and voff follow the ramp. Q2 peaks at 1.55 V at fast_cold. Stretch rows carry the largest V_CE and V_BC that the cal, range, vbb and detector benches print, and two goals hold their worst to 1.6 V and 0.3 V.
     - goals device_vce_max_v and device_vbc_max_v in signoff/kinline.toml, every corner
   * - DR18
     - The calibrated gain sat 0.2 to 0.4 dB below 10 dB at every corner (9.75, 9.62, 9.76 and 9.79 dB at tt, slow_cold, slow_hot and fast_cold, schematic, revision 887162d), because the search ends below the flip.
     - minor
     - None. Both sides of the sense path are one sense_amp and the flip sits at 10 dB, because a skew of half a step takes most of the detector row's 4% (design notes). The search ends on the code below the flip, and the flips' hysteresis of about 2.5% either side is close to a step. On the extracted core (CI run of revision 825fe4a) the calibrated gain is 9.80, 9.57, 10.11 and 9.73 dB at tt, slow_cold, slow_hot and fast_cold (codes 7, 8, 12, 3), and 9.82 to 10.09 dB at the four crossings (revision adfe817526), inside 9 to 11 dB.
     - cal_gain at every corner and at the crossings
   * - DR19
     - Gain flatness was not shown.
     - minor
     - The sparam bench prints ripple_db and peak_db (both ranges, codes 0 and 15), and the datasheet carries them: on the extracted core (revision 96d9dce) the ripple from 0.1 to 18 GHz is 2.94, 3.96, 4.40 and 1.71 dB and the largest rise above the 1 GHz value 3.48, 1.93, 1.60 and 7.10 dB at tt, slow_cold, slow_hot and fast_cold. The hump near 0.2 GHz was not reduced. Four trials at slow_hot on the schematic (design notes) showed that it comes from vbb's impedance above the bias loop's bandwidth: an ideal 1 nF on vbb removed it, a damping resistor in series with one vbb capacitor did nothing, and twice the current in R_pd (about 4 mW) took 1.40 dB to 1.06 dB. Every fix costs MIM area or supply current and moves the bias loop, so none was made. The bandwidth figure at slow_hot is 19.9 GHz on the extraction against 42.8 GHz on the schematic, because the extra fall of the extraction takes the trough between 20 and 30 GHz past 3 dB; in the 1 nF trial the first 3-dB fall above 1 GHz stayed at the same frequency, so the hump does not set it.
     - sparam bench figures, ungated
   * - DR20
     - The trim span above the mid code had the least margin of any row (1.58 dB at slow_hot against 1.5 dB, schematic, revision 887162d).
     - major
     - First, the DAC branches were made 1.05 um wide in place of 1.0 um, a 5% wider step (5.25 uA LSB). On the extracted core (revision 96d9dce) the span above the mid code was then 1.72, 1.72, 1.65 and 1.82 dB and the largest step 0.30, 0.33, 0.30 and 0.32 dB at tt, slow_cold, slow_hot and fast_cold, but the crossings of passives against transistors missed both rows (0.37 dB and 1.49 dB, revision 138d5a0fb1), because the LSB copied the external PTAT current while R_SH followed rppd. trim_dac now makes its LSB from V_T ln 7 across twelve segments of R_SH's own geometry, so the vbb step goes as T alone (design notes). On the extracted core (revision 307988a) the span above the mid code is 1.75, 1.57, 1.63 and 1.87 dB and the largest step 0.31, 0.28, 0.29 and 0.33 dB at the same corners; at the four crossings the least span is 1.67 dB and the largest step 0.33 dB (revision acbdafa2d6).
     - trim_span_up and trim_step at every corner and the crossings
   * - DR21
     - Magic merges parallel devices, so an extracted sense path would draw one mismatch for each group of matched devices (about 3.7% sigma in place of 0.6%), restart its small devices with self-heating, and leave its matched paths' wire resistance unseen.
     - blocking, for the drawn sense path
     - The sense path is signed off on the project's own extracted netlist, with parallel devices kept apart and selft = 0 restored, and with hand-computed resistance of every matched path. The sense path is not drawn yet, so nothing carries this finding now.
     - the drawn sense path's configuration and its instance-count test, when it lands
   * - DR22
     - The hump of 1.1 to 1.6 dB near 0.2 GHz spent most of a 2 dB flatness budget, and its cures cost area, power or loop margin.
     - major
     - R_TB returns to a node of its own, bypassed by 200 pF of thin-oxide gate and fed from vbb through 30 ohm, so the bias loop sees a resistor. The hump is 0.1 dB at 0.1 GHz. The code step overshoots 6.3% at slow_cold (9.9% behind 20 ohm), and power at tt fell to 44.0 mW with the change to Q3's hold (design notes).
     - vbb_overshoot, power, flatness and no_peaking at every corner
   * - DR23
     - A high-frequency lift that is the same at every corner over-lifts the fast corners.
     - major
     - The model split the fall term by term: the terminations against the lines' impedance move 2.2 dB between slow_hot and fast_cold, the cells' roll-off 0.16 dB. The lines were raised to 240 pH sections, so their impedance sits above the terminations at tt and the corners tilt by the same amount in opposite directions, and rsil damping across L_M is strongest at fast_cold. The set was tried on hand-edited transistor decks at four corners before it was committed, and the model bench then reproduces the transistors' ripple within 0.07 dB at every corner (revision de1e048). Trim rows, untrimmed gain, K to 67 GHz and the code step stay met.
     - sparam, model, trim, cal and vbb at every corner on the extraction
   * - DR24
     - The new benches were not priced, and a whole-circuit recalibration at tt tests the easiest corner.
     - major
     - No whole-circuit recalibration bench. The detector bench, which holds the sense path alone, starts every run asleep and prints wake_ns at every corner: 85 ns at tt, 105 ns at slow_cold and slow_hot and 75 ns at fast_cold (CI run of revision 825fe4a). The logic bench checks sense_on through reset, done and every further reset of its 16 calibrations, and a planted fault that leaves sense_on high after done (cal_sense_stays_on) fails it. Each new bench was measured before it landed; in the CI run of 4318f58 the detector takes 26.5 CPU-min (43 to 59 CPU-s a run, against 25 to 40 before the wake), the latch 2.4 and the power bench's second transient 0.5 more, 56.5 CPU-min for the whole of CI, and a clean clone of 4799930 took 30 min 5 s on two cores.
     - wake at every corner, logic_bench with the fault cal_sense_stays_on, and the CI time in the README
   * - DR25
     - Most of the group delay variation was the bench's coupling capacitors, and the figure scattered between codes.
     - minor
     - The scatter was numerical: the model bench's 1 F port capacitors rounded every tap capacitance to about 0.2 fF. They are 1 mF now, and adjacent codes agree within 0.03 ps. The model also prints gd_var_amp_ps between the pins. The capacitors fill the dip in the amplifier's own delay near 1 GHz, so the variation with them is not always the larger one.
     - model bench, gd_var_ps and gd_var_amp_ps at every corner; tests of a known delay in tests/test_model.py
   * - DR27
     - CI had no room for a two-core machine of the slower kind: 67.3 CPU-min at revision d70990b, about 95 of CI's 120 minutes on two cores of a machine 2.8 times slower, before the planned additions.
     - major
     - The calibration transient sets chgtol to 1e-11, which removes the quarter of its steps that ngspice rejected and a numerical error of up to 0.1 dB in its gain with them (146 to 171 CPU-s a corner against 391 to 475). The detector run takes its code step in the ramp's transient and steps of at most 80 ps (28 CPU-s a sample against 50, every sample and corner within one clock decision). The vbb bench takes steps of at most 100 ps (15 CPU-s at tt against 68). Every deck prints its ngspice's CPU time, and CI prints the table. A clean clone of revision 1075d86 took 45.1 CPU-min and 457 s on 8 cores (design notes, README).
     - CI time and the per-bench table in the README, from the clean-clone run
   * - DR32
     - The CPU ceiling did not add up: 80 CPU-min here is 224 on the slower machine, while the plan also kept a 200 CPU-min rule, and the planned additions could bring the sum to 110 to 150 CPU-min.
     - major
     - One ceiling, 75 CPU-min measured here on a clean clone and 40 minutes of wall time on two cores of this machine, stated once in the README. At revision 1075d86 CI takes 45.1 CPU-min, which leaves about 30 CPU-min for the low-power mode, the drawn sense path, the linearity model and the driver, each measured before it lands. On two cores of this machine a clean clone of revision fdf18ea, with the same benches, took 22 min 27 s and 43.2 CPU-min.
     - the README's per-bench table and the measured two-core run
   * - DR33
     - The detector bench referred its flip to a designed balance of 3.29, not to 10 dB, hiding a 4.5% skew.
     - major
     - error_pct is the flip's pin ratio over 3.162, less 1.
     - detector_error, 30 samples at tt

The 2.625 V, 85 C crossing (fast_hot_high) was run on the extracted core at revision 138d5a0fb1 and met every row that its benches print (crossings page). The latch alone under mismatch is now a bench of its own: over 30 fixed-seed samples at tt its offset lies between -9.0 and +11.1 mV, with a standard deviation of 4.66 mV against the plan's 5 mV (latch_offset, CI run of revision 4318f58). An earlier 10-sample scratch run had given 5.7 mV.
