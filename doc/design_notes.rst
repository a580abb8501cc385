Design notes
============

Each note records a design or build failure met while the blocks were designed, with its cause and the fix that was made.

Coil end capacitance in farads per henry
----------------------------------------

The first coil model gave each end a capacitance of 2 fF plus 10 times the inductance, so a 150 pH coil put 1.5 nF on each node. The cell's transconductance at 1 GHz read 14 mS instead of 34 mS, because the collector current flowed into that capacitance. The end capacitance is now 2 fF plus 10 fF per nH (10 uF per henry).

Netlists made with the wrong kit's xschemrc
-------------------------------------------

The machine's environment sets PDK to another kit, and the Makefile took PDK from the environment. xschem then read that kit's xschemrc, found none of the SG13G2 symbols, and wrote a subcircuit of comments ("IS MISSING"), which make kept. The Makefile now fixes PDK to ihp-sg13g2, deletes a target whose recipe fails, and refuses a netlist that contains a missing symbol.

Gain hump below 1 GHz from the vbb driver
-----------------------------------------

With the real bias in place, abs(S21) rose by 3 dB near 0.5 GHz and S11 was -6.6 dB there, while the array with an ideal vbb was flat within 0.1 dB. The follower that drives vbb carried 0.3 mA and its output (about 80 ohm with 2.4 pF) sat in series with the far-end base termination. The follower now runs at about 2 mA through a 500 ohm pull-down, it is an Nx=4 device, and vbb carries 20 pF. The helper base carries 5.4 pF so that it stays the dominant pole of the loop. The larger vbb capacitance first raised the code-step overshoot to 19.7% at slow_cold, which the larger helper-base capacitance brought back to 3.6%.

Range step of 4.5 dB instead of 6 dB
------------------------------------

The Q3 bases of all four cells share vsw, which only the 150 fF local capacitors decoupled. In the low range the node swung at the signal, so Q3 took less than half of the AC current. Each common-base base now has 1 pF of local cap_cmim, and the step is 5.7 to 5.9 dB.

Q3 over its V_CE limit while off
--------------------------------

In the high range Q3 carries no current, so its collector resistor drops nothing and the collector sits at vcc. At the tone's trough V_CE reached 1.78 V. A 2.2 kohm bleed from the collector to ground holds it near 0.88 vcc, which costs about 0.9 mA a cell.

Trim steps shrinking with the code
----------------------------------

The first Q1 was an Nx=4 device with 4.4 ohm of Re. Its own emitter resistance of 7.1 ohm made x = gm (Re + re) grow from 0.45 at code 0 to 0.8 at code 15, and because each dB step goes as 1/(1 + x)^2, the span above the mid code was only 1.38 to 1.46 dB at steps of 0.3 dB. An Nx=8 device with 2.9 ohm of Re gives x of 0.28 to 0.40, and the LSB at vbb was cut to 1.3 mV. The span above the mid code is now 1.52 to 1.70 dB with steps of 0.30 dB or less.

Operating point lost at slow_hot
--------------------------------

The trim sweep stopped at code 14 at slow_hot with "timestep too small" in the replica, although code 14 alone converged. Each code is now set by alterparam and reset, and a nodeset on vbb and on the helper base keeps the solver near the right solution.

Slow start-up
-------------

The first full calibration came up 250 ns after the supplies, so the first decision was taken on a cold amplifier. Two causes were found. The bench's ideal PTAT source drove iptat to 18 V before the reference cascode was biased, and the node then took 100 ns to come down. The sense amplifier tails hung 1200 um of gate on nbias, which the 20 uA reference needs about 600 ns to charge. The bench source now loses its current within 0.2 V of vcc, as a real source does, and the sense amplifiers have resistor tails. The amplifier is now settled 100 ns after the supplies.

Peaking at 55 GHz
-----------------

With L_M = 150 pH the fast_cold corner at code 15 peaked 9 to 10 dB at 55 GHz, where the interstage coil resonates with the cascode node, and Rollett K went negative. L_M is now 100 pH.

Bias and sense path
-------------------

A DAC that switched the sources of its branches kicked nbias and ncas through Cgs and overshot 277%. The branches now stay on and are steered into the replica base or dumped into vbb. Make-before-break drivers let 0111 to 1000 pass 15 units for a moment, so every bit is now driven by two fast inverters and all bits move together. In the sense amplifiers the kit's area mismatch of each npn13G2 also moves its re and its capacitances, so one device a side set a 3% ratio error between the two amplifiers. Eight separate devices a side with the load pole near 2.5 GHz fixed it. Latch kickback pushed its inputs to 1.41 V until 1 pF was placed on each.

Code-step case left out of CI
-----------------------------

The code-step case of the sense path first had a bench of its own, held by a project goal on its recovery time. signoff runs only the benches that a row of the specification uses, so the bench never ran and the goal failed for want of a figure. The case is now a second transient in the detector bench, after the balance ramp, with the same mismatch draw.

Cascode bases lagging the supply ramp
-------------------------------------

The largest V_CE of the gain cells over a calibration run was 1.63 V at tt and 1.71 V at fast_cold, set by Q2 of cell 1 at the end of the 50 ns supply ramp, while the cells still carried no current. The collector line follows vcc through R_TC, but vcas charged its 5 pF to ground through the 1.4 kohm divider and stood 0.55 V short of its final value, so the Q2 emitters sat low. Both tap capacitors of casc_bias now return to vcc instead of ground. With the 4 pF of local base bypass on the ground side, vcas and voff start near their divider ratios and follow the ramp. The peak at fast_cold fell to 1.55 V, at the turn-on of the cells, and the settled figure is 1.45 V at the tone's crest.

Symbol pins that disagree with the schematic
--------------------------------------------

xschem exited with status 10 on bias_mirror.sch once a symbol of the same name stood beside it, because the symbol declared every pin inout while the schematic has vbb as an output and nbias and ncas as inputs. The netlist was written, but make deleted it. The symbol's pin directions now match the schematic.

Device stress bounds that read only the typical corner
------------------------------------------------------

signoff's goals read the figures of rows, not of benches. In a trial configuration, a stretch row with no bound handed its goal the tt figure alone, so a corner over 1.6 V would have passed. Each stress row of signoff/kinline.toml carries its bound as a stretch row, which makes signoff report the worst corner, and the two goals bound the worst of those rows.

Extracted pull-down fingers
---------------------------

The first extraction of gain_core turned each of the 30 fingers of the vbb pull-down (Md and Mdc) into its own MOS instance, 60 PSP devices where the schematic has two. Every transient of the whole circuit slowed by about 40%, and the calibration run took 28 CPU-min a corner instead of 16. The pull-down is now drawn as three 20 um fingers for each device, and the schematic holds the same three devices, because a 20 um finger carries 0.9% more current than ten 2 um ones of the same total width. The extraction holds six MOS instances, and the power transient at tt takes 28% less CPU time than with 60.

Interstage coil and its leads at fast_cold
------------------------------------------

The coil pins sit 13.7 um from Q1 and 2.2 um from the Q2 and Q3 group, which adds an estimated 8 to 16 pH of lead to L_M. The sparam bench at fast_cold on the extracted core gave a least Rollett K of 3.38 at L_M = 100 pH, 2.26 at 115 pH and -0.07 at 130 pH (bandwidth 42.8, 39.6 and 37.1 GHz). The coil and its leads together must therefore stay under about 125 pH, and the drawn coil is specified as 100 pH less the lead.

Detector ramp narrower than the flips' hysteresis
-------------------------------------------------

To save CPU time the balance ramp of the detector bench was cut from 8% each way to 5%. The latch and the peak detectors together flip about 2.7% above the balance on the rising ramp and 2.5% below it on the falling one, and mismatch moves the balance itself by up to 2%. In the clean-clone CI run of that change, 3 of the 30 mismatch samples (17, 20 and 27) never flipped inside the ramp and gave no figure, while the other 27 spanned -1.89 to +2.07%. The ramp now spans 7% each way at the same 1% in 20 ns: the row's 4%, the 2.5% of hysteresis and 0.5% of margin. A sample takes about 35% longer than at 5%.

Replica base and collector coupled along the core's south edge
--------------------------------------------------------------

On the first extraction of gain_core the code step of the bias loop overshot 10.6 to 12.0% at the four corners, against 2.9% on the schematic at slow_cold, and missed the 10% row. All of the excess was in the step down from 1000 to 0100. The idac and rc wires ran side by side on M3 along the south edge for 370 um, 0.5 um apart, which put 31 fF from the replica's base to its collector, across the loop. Deleting that one capacitor from the extracted netlist brought slow_cold to 4.6%; turning off the helper's self-heating (which the extraction keeps, DR15) changed nothing (11.9%). idac now runs 0.9 um lower, 1.6 um from rc, with a vss line on M3 between the two wires, tied to the dummies' ground sheets by M4 over rc. The coupling fell to 0.2 fF, and the vbb bench on the new extraction gave 6.6 to 7.9% over the four corners.

Gain hump near 0.2 GHz, not reduced
-----------------------------------

abs(S21) rises 1.1 to 1.6 dB above its 1 GHz value between 0.18 and 0.3 GHz at every corner, and S11 reaches -10.4 dB there at slow_hot. The far-end base termination returns to vbb, and above the bias loop's bandwidth vbb is held only by the helper follower and the 20 pF, so the termination looks larger than 50 ohm until the capacitor takes over. Four trials on the schematic at slow_hot (sparam bench, hand-edited copies of one run's netlist, revision 96d9dce; hump in the high range at code 0, 1.40 dB as built): an ideal 1 nF on vbb took it to 0.06 dB, which confirms the cause; 3 ohm and 10 ohm in series with one of the three vbb capacitors gave 1.38 and 1.32 dB; twice the current in R_pd, about 4 mW more, gave 1.06 dB. No trial was free: the fixes that work cost MIM area or supply current, and both change the bias loop, whose code-step row has 2% of margin on the extraction. The hump was left as built at that revision. It is cured by a termination return of its own ("Slope and hump of the response at the corners" below).

Trim rows missed at the crossings of passives against transistors
-----------------------------------------------------------------

The first run of the crossings on the extracted core (revision 138d5a0fb1) missed two trim rows: the largest step was 0.37 dB at fast_mos_slow_passives (rppd wcs, -40 C) and the span above the mid code 1.49 dB at slow_mos_fast_passives (rppd bcs, 85 C). The LSB current was a copy of the external PTAT current, and R_SH turned it into the vbb step, so the step followed the rppd corner and rppd's temperature coefficient as well as T: 1.28 mV at -40 C against 1.48 to 1.76 mV at 85 C. A dB step goes nearly as the vbb step over V_T, so cold corners got large steps and hot ones small spans, and no scale of the LSB met both. Normalised as step times T over the vbb step, the eight corners and crossings lay within 7% of each other, so a vbb step proportional to T alone leaves a window of about 3% either side for both rows.

trim_dac now makes its own LSB: Qa and seven separate Qb at equal currents set V_T ln 7 across Rx, twelve rppd segments of R_SH's own 2 um by 1.74 um, and a cascoded diode of three units takes a third of that current as the gate of every branch. The vbb step is then V_T ln 7 / 36 (1.45 mV at tt), independent of the sheet resistance and of its temperature coefficient. With the trim bench at the four CI corners and the four crossings, the largest step is 0.33 dB and the least span 1.57 dB.

The first cut started its core with a constant 0.5 uA from the PTAT input into the pmos gates. At slow_cold the core took 300 to 440 ns to come up, after the calibration had read the gain before trim at code 1000, which came out at 8.62 dB against the 8.8 dB row. A switched start-up replaced it: a 1/40 copy of the 50 uA PTAT mirror, about 1.25 uA, holds a 2 um nmos on, which pulls the gates down until the core runs, and one unit of the new LSB then holds its gate near ground. In a hand-edited copy of the vbb deck at slow_cold the core was up 150 ns after the supply ramp started and settled by 200 ns, and the constant error current of the first cut is gone.

Model of the lines: coil loss and the sense path's load
-------------------------------------------------------

The first cut of kinline/model.py took the loss of a line section as R/(2 Z_i) + G Z_i/2 beside the lossless image impedance and phase. At tt it read 0.36 to 0.37 dB below the transistors at every code. The tap voltages along the base line showed why: the coil model keeps its series resistance constant (Q = 12 at 20 GHz), so below about 5 GHz R is larger than omega L and the low-loss forms do not hold. The model now takes the image impedances and the propagation of each section from its complex series impedance and shunt admittance, which reduce to the textbook forms without loss. It then read 0.27 dB above the transistors, and its input impedance was 57.5 ohm at 1 GHz against 55.8 ohm. The sense path hangs on both pins (R_s to the input sense amplifier, the coupled divider on out), so the cell benches now include a run of the sense path alone, whose admittance on each pin the model puts beside the line, with the half coils' end capacitance on the pins and the far ends. The model then agreed with the transistors to 0.02 to 0.16 dB over the 16 codes at the four corners (model bench, one run each by `signoff sim`, revision 48d9eaf).

Group delay variation at slow_hot
---------------------------------

On the model the group delay varies by 8.28 ps from 1 to 15 GHz at slow_hot, over the 8 ps of the stretch row group_delay, and by 7.3 to 7.7 ps at the other three corners (same runs). The row is a stretch row and gates nothing. No change was tried, because the interstage coils that shape the delay also hold the bandwidth at slow_hot, which has 1.9 GHz of margin on the extraction. Most of the figure turned out to be numerical ("Group delay scattered by the model bench's 1 F ports" below).

Controller flow: slack at each corner and the density rules
-----------------------------------------------------------

The stock flow's metrics give the worst slack over all corners, and in the OpenROAD build of this machine report_worst_slack no longer takes -corner (STA-0562). A hook after the final report writes the setup and hold slack of each corner into the finish metrics with sta::worst_slack_scene, and the flow bench reads those. The flow's own DRC target runs the kit deck with its whole-die density rules, which a 140 um block without fill fails 15 times; the bench runs the same deck with the density rules off, and density is left to the chip's fill. KLayout and the flow's image step wrote into the user's home and /tmp, so the flow script points HOME and XDG_RUNTIME_DIR into its run folder.

Slope and hump of the response at the corners
---------------------------------------------

On the extracted core of revision 20e8e5d abs(S21) fell 2.8 dB from 1 to 18 GHz at slow_hot, code 0, and rose 0.1 dB at fast_cold, code 15, besides a hump of 1.1 to 1.6 dB near 0.2 GHz at every corner. The ripple from 0.1 to 18 GHz was 4.4 dB at slow_hot, and the largest rise above the 1 GHz value up to 67 GHz was 7.3 dB at fast_cold (low range, code 15, near 60 GHz).

The model, with one term removed at a time (kinline.model_terms on model bench runs of that revision at slow_hot and fast_cold), split the fall at 18 GHz, code 0, as follows.

================================================ ========== ===========
term                                             slow_hot   fast_cold
================================================ ========== ===========
collector termination against the line           -0.90 dB   +0.29 dB
base termination against the line                -0.52 dB   +0.47 dB
cells' input conductance                         -0.39 dB   -0.12 dB
delay mismatch of the two lines                  -0.32 dB   -0.30 dB
coil loss, both lines                            -0.34 dB   -0.39 dB
sense path load on the pins                      -0.26 dB   -0.42 dB
cells' own roll-off of Y21                       -0.08 dB   +0.08 dB
whole, model (transistors)                       -2.73 dB   -0.23 dB
                                                 (-2.81 dB) (-0.28 dB)
================================================ ========== ===========

The cells' roll-off moves only 0.16 dB between the corners. The terminations move 2.2 dB. rppd is 10% high at the slow corners (R_TB 54.3 ohm and R_TC 55.3 ohm at slow_hot) while the taps' capacitance grows with hbt and cap at wcs, so the lines fall to 47.5 ohm (base) and 45.1 ohm (collector). Terminations above their lines add reflections that sum in phase at low frequency and not at 18 GHz. At fast_cold the terminations (45.6 ohm) sit below lines of 53 and 49 ohm and tilt the gain up. Every kit resistor moves with the res corner in the same direction, so no choice of material tracks the lines.

The remedy sets the lines' impedance above the terminations at the typical corner, so the slow and the fast corners tilt by about the same amount either way. Trials on hand-edited copies of the sparam deck with the extracted core (high and low range, codes 0 and 15) gave the following, each with an ideal 1 nF on vbb in place of the real return.

- Damping across L_M alone (25, 40, 60 ohm) took the 60 GHz peak at fast_cold down to 0.5 to 1.6 dB and left slow_hot within 0.2 dB of where it was, so the interstage coil is not the slope's cause.
- A capacitor across each Re (1 to 3 pF) lifted fast_cold, code 15, twice as much as slow_hot, code 0 (DR23).
- L_M of 150 to 250 pH moved slow_hot at 18 GHz by less than 0.2 dB.
- Terminations lowered to 46, 43 and 40 ohm balanced the corners, but cost 0.7 to 1.4 dB of gain at 1 GHz at slow_hot.
- Line sections of 190, 205, 220, 240 and 250 pH in place of 172 pH gave the same balance with the gain unchanged. With 240 pH and rsil of 30 ohm (tt) across each L_M, the ripple is 1.47 to 1.72 dB and the peak at most 1.87 dB over the four corners.

The hump comes from vbb's impedance behind R_TB (13 to 33 ohm near 0.2 GHz). R_TB now returns to a node vt of its own, bypassed by 200 pF of sg13_lv_nmos gate (16 devices of 100 um by 10 um, 12.3 fF/um2, eight times cap_cmim) and fed from vbb through 30 ohm of rppd. 100 pF left 0.5 to 0.7 dB at 0.1 GHz and 200 pF 0.1 dB. Behind 20 ohm the code step of the bias loop overshot 9.9% at slow_cold against the 10% row, behind 30 ohm 6.3%, behind 40 ohm 4.8%. The price is that the in pin follows a code step in 35 to 39 ns to 10% (vbb bench, settle_ns) against 18 to 21 ns before, still inside the 60 ns of a bit. The gain array and the capacitor bank stay schematic with the lines, as the terminations do.

rsil for the damping resistors gives 21 ohm at fast_cold and 38 ohm at slow_hot, so the damping is strongest where the coil peaks. With all of this (revision de1e048, signoff sim of the sparam bench on the extracted core) the four corners read as follows.

========== ========== ========= ============ =========
corner     ripple     peak      bandwidth    least K
========== ========== ========= ============ =========
tt         0.58 dB    0.47 dB   48.9 GHz     16.8
slow_cold  1.47 dB    0.07 dB   36.1 GHz     20.7
slow_hot   1.64 dB    0.07 dB   35.2 GHz     18.5
fast_cold  1.72 dB    1.87 dB   62.5 GHz     14.9
========== ========== ========= ============ =========

Q3 held off without bleeds
--------------------------

The four 2.2 kohm bleeds that held each Q3 collector at 0.88 vcc in the high range drew about 1 mA a cell. The Q3 collector resistors now return to vq, which range_switch ties to vcc through a 300 um sg13_hv_pmos in the low range and holds at 0.85 vcc with a 3 k over 17 k rppd divider (0.13 mA) in the high range. The power bench at tt reads 44.0 mW against 53.8 mW, 9.8 mW less. Q3 keeps under 1.6 V of V_CE in both ranges: the range bench gives 1.51 V at fast_cold and the cal bench 1.42 V for every device at the end of the run (revision de1e048).

Group delay scattered by the model bench's 1 F ports
----------------------------------------------------

gd_var_ps moved by up to 1.9 ps from one code to the next (6.5 to 8.3 ps over the 16 codes at slow_hot, revision 20e8e5d), while the transistors' own S21 gave 3.5 to 3.6 ps. The cell and sense decks held their ports with 1 F capacitors, so the tap's diagonal in the AC matrix was about omega times 1 F, and every capacitance added to it was rounded to about 0.2 fF. The extracted C_in, C_out and the sense path's admittances carried that jitter from point to point, which the derivative of the phase turns into picoseconds. With 1 mF ports the roughness of Y11 fell about 700 times and adjacent codes agree within 0.03 ps. A finer grid changed nothing on clean data (10 MHz against 100 MHz, 0.01 ps).

Gain before trim at the crossings of passives against transistors
-----------------------------------------------------------------

At fast_mos_slow_passives the cal bench read the gain before trim as 11.67 dB against the specification's 8.8 to 11.2 dB (``make crossings``, revision acbdafa2d6). That crossing differs from fast_cold, where the row is met, only in the res and cap corners. On the trim bench at code 1000 (revision 20e8e5d, extracted core) both gave the same bias (Q1 0.998 mA, replica 176 uA, vbb 0.855 V) and 10.28 against 10.97 dB. The bias is free of rppd by design, but R_TC (45.4 against 54.7 ohm) sits in parallel with the load. On hand-edited copies of the crossing's deck R_TC set to its fast_cold value took 0.74 dB off, R_TB 0.08 dB, and the larger Re accounts for -0.15 dB. CI's corners move rppd with the transistors, so the +0.33 dB that each +10% of sheet resistance gives partly cancels the transistors' own spread. The crossings add the two. After the line changes of revision de1e048 the cal bench read 11.42 dB at fast_mos_slow_passives and 8.60 dB at slow_mos_fast_passives, 2.8 dB apart against a 2.4 dB window.

Four fifths of the replica current now come from the LSB reference of trim_dac, which goes as T over rppd: eight never-switched LSB units (Mq, cascoded by Mqc) feed a pmos diode Pq, and Pr copies four times that into iref, 0.17 mA at tt. Pi falls to 40 uA, and the replica current at tt stays 217 uA. For each 10% of sheet resistance the cells carry about 6% less current. A first cut hung ten copies of the core pmos on nb, whose gate capacitance slowed the reference after start-up, so a hand-edited cal deck read 11.18 dB at fast_mos_slow_passives while the gain was still settling at 340 ns. The copy is taken from nlsb, behind the filter that already settles by 250 ns. With the change (``make crossings``, revision 52f83953b4) the gain before trim is 9.12 to 10.95 dB at the four crossings. The input mirror of the PTAT current (Mp) has no cascode, so the 50 uA is 5 to 6% higher at -40 C than at 85 C; a cascode on ncas gives it a second, dead operating point, so it was left.

S-parameter sweep short of 67 GHz
---------------------------------

The no_peaking row takes the largest rise of abs(S21) up to 67 GHz, and kinline.sparam now refuses a file that stops below 67 GHz. The sparam and core benches swept `sp dec 40 0.1e9 70e9`, whose last point on the 40-a-decade grid is 66.8 GHz, so the first `make test` after the change failed core_bandwidth with no value at any corner. Both benches now sweep to 71 GHz, which ends at 70.8 GHz for one point more.

Calibration gain set by the solver's rejected steps
---------------------------------------------------

While the calibration transient was being made cheaper, the gain at the tone moved by up to 0.2 dB between runs that differed only in solver settings, and it stayed put in time within each run (gain_pretrim_db and gain_db at the same code agree within 0.005 dB). The runs fell into two groups. Those in which ngspice rejected many steps scattered, and those with no rejected step agreed with each other whatever the step size and tolerance. Hand-edited copies of the cal deck at tt (revision 34c5827, extracted core) gave the gain before trim as follows.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - settings
     - accepted steps
     - rejected steps
     - gain before trim
   * - as landed: reltol 1e-4, chgtol 1e-14, at most 25 ps
     - 66,352
     - 24,347
     - 9.957 dB
   * - as landed, 5 ps, to 345 ns
     - 70,207
     - 1,007
     - 10.024 dB
   * - reltol 1e-3
     - 33,445
     - 4,426
     - 10.115 dB
   * - chgtol 1e-12
     - 31,607
     - 2,002
     - 10.172 dB
   * - controller outputs as sources, no event instance, to 345 ns
     - 16,591
     - 2,766
     - 10.143 dB
   * - chgtol 1e-11, at most 25 ps
     - 30,094
     - 0
     - 10.023 dB
   * - chgtol 1e-11, abstol 1e-10, 10 ps
     - 73,963
     - 0
     - 10.024 dB
   * - chgtol 1e-11, 5 ps
     - 84,510
     - 4
     - 10.023 dB
   * - chgtol 1e-11, 5 ps, reltol 1e-5
     - 84,511
     - 5
     - 10.023 dB
   * - reltol 1e-3, 10 ps
     - 74,274
     - 447
     - 10.025 dB

The 5 ps runs ended at 490 ns with a time step too small on the vddl branch, so their counts stop there. An RC driven by a 1 GHz sine shows the rejections alone: with one idle d_pulldown in the deck it takes 7,814 steps and rejects 2,007, without it 6,013 and none, and trtol, reltol and the integration method change nothing while chgtol of 1e-11 removes them. The landed bench therefore read the gain 0.07 dB low at tt and 0.10 dB low at slow_hot. The cause inside ngspice was not found.

The cal bench sets chgtol to 1e-11. With steps of at most 25 ps it rejects none, and against the same settings with 10 ps steps it agrees within 0.002 dB at every corner (same revision, four corners, runs of the deck as committed and of the 10 ps copy):

.. list-table::
   :header-rows: 1
   :widths: 12 26 26 16 20

   * - corner
     - gain before trim (dB), landed / now / 10 ps
     - calibrated gain (dB), landed / now / 10 ps
     - code, landed / now
     - CPU time, landed / now
   * - tt
     - 9.957 / 10.023 / 10.024
     - 9.957 / 10.026 / 10.027
     - 8 / 8
     - 416 / 146 s
   * - slow_cold
     - 9.547 / 9.544 / 9.545
     - 10.322 / 10.320 / 10.322
     - 12 / 12
     - 475 / 171 s
   * - slow_hot
     - 9.138 / 9.218 / 9.219
     - 9.999 / 10.095 / 10.096
     - 12 / 12
     - 391 / 146 s
   * - fast_cold
     - 10.865 / 10.880 / 10.881
     - 10.417 / 10.430 / 10.431
     - 6 / 6
     - 469 / 166 s

cycles stays 28 at every corner, and the largest V_CE and V_BC of the cells move by less than 1 mV. The gain figures move by more than 0.02 dB at tt and at slow_hot. That is the size of the landed bench's error, so the change was kept, and every calibration figure recorded before it carries that error, the tone sweep's and the crossings' among them. The CPU times are /usr/bin/time around single ``signoff sim`` runs with up to eight runs on the machine.

Cuts of the calibration transient that were not kept
-----------------------------------------------------

Each was tried at tt on a hand-edited copy of the landed deck (revision 34c5827).

- reltol of 1e-3: 57% less CPU time, gain 0.16 dB higher (table above).
- The tone started at 250 ns instead of at the supply ramp: 14% less CPU time, gains within 0.004 dB, but the largest forward V_BC of the cells fell from 40 to 25 mV, because the largest comes while the tone is on during the bias's start-up.
- The clock started at 295 ns: 3% less CPU time, gain before trim 0.49 dB lower.
- reltol of 1e-3 before 290 ns and between 345 and 670 ns, with ``stop when`` and ``option reltol`` between the parts: ngspice keeps the tolerance that the analysis started with, so the run equalled the reltol 1e-3 run.
- trtol of 20 and 40: results identical to the bit, because the rejected steps do not come from the truncation error check that trtol scales.

Detector runs in one transient
------------------------------

Each detector run was a transient with steps of at most 40 ps over the balance ramp (620 ns) and a second one for the code step (120 ns), 45 to 56 CPU-s. The code step now comes first in the same transient, at 60 ns, 7% below the balance where the ramp starts, and the ramp follows from 120 ns, with steps of at most 80 ps. The runs of the two decks (revision 34c5827 against the deck as committed, the 30 mismatch samples at tt and the four corners) compare as follows.

- In 21 of the 30 samples error_pct agrees within 0.002%, and in 9 one flip moved by one clock decision, 0.25% of error_pct. The worst sample (sample 20) reads 2.302% in both, and the 30 samples span -2.141 to 2.302% in both.
- At the corners error_pct moved from 0.312 to 0.556% (tt), -0.269 to -0.272% (slow_cold), -0.310 to -0.310% (slow_hot) and 1.668 to 1.421% (fast_cold), one clock decision or less.
- step_recover_ns stays 0 at every corner; step_peak_pct, now taken 7% below the balance, reads 0.17 to 0.59 against 0.29 to 0.57.
- A run takes 24 to 33 CPU-s, 42 to 47% less; the 31 runs at tt took 862 CPU-s against 1,538.

Steps of 80 ps alone, with the code step still in a second transient, saved 20 to 25%.

Bias loop and model benches
---------------------------

The vbb bench held its steps at 20 ps over 0.9 us without a tone, 65 to 85 CPU-s a corner. With steps of at most 100 ps the truncation error control still resolves the code step's edges: the overshoot moves by at most 0.023% (6.966 to 6.989% at slow_hot) and the settling by at most 0.007 ns at the four corners (revision 34c5827 against the CI run of 1075d86), for 15 CPU-s at tt.

The model bench takes 33 to 57 CPU-s a corner, of which the cell deck took 14 and the whole amplifier's 16 codes 16 at tt (signoff sim at revision 1075d86). The cell deck ran in the same time with KLU as with the sparse solver that its noise analysis needs. The bench takes under a minute a corner and was left as it is.

Sense path asleep after calibration
-----------------------------------

The controller's sense_on is high from reset until done. Through sense_enable, a level shifter to vcc, it drives a 160 um sg13_hv_nmos under each sense amplifier's tail resistor, and a kit clock gate (sg13g2_lgcp_1) stops the latch clock low. The sense amplifiers' bias dividers and coupling capacitors stay on, so the impedance on the in and out pins is the same in both states: the 1 GHz gain moves by 0.002 to 0.004 dB when the sense path sleeps (range bench, four corners). The tails are 12.0 um long instead of 12.4 um, for the switch's 10 ohm at tt. Asleep the whole circuit takes 29.0 mW at tt, code 15, against 44.2 mW awake (power bench). The four peak detectors and the preamp keep their bias, 0.65 mW in all, for the reasons in the next three notes.

Peak detectors switched off
---------------------------

With a switch under each detector's divider and discharge resistor, the bases rose to vcc asleep and the hold capacitors, with no path left but the followers, followed them to 2.50 V at tt, against 1.69 V awake. At wake the 10 uA discharge took about 190 ns to bring them down, and the wake read 275 ns at tt. With the divider left on and only the discharge switched, the holds still floated up, to 2.37 V, and the wake read 255 ns (245 ns with the 2 pF coupling of the last note). A high-side switch over the divider and the followers let every node fall to ground, but at wake the preamp's pairs then saw 2.5 V of V_CE, and the wake still read 245 ns. All of these ran on hand-edited copies of the detector deck at tt on the schematic. The detectors now stay biased, 33 uA each.

Preamp switched off
-------------------

With the preamp's tails switched off, the follower bases rose to vcc while the 15 kohm collector resistors still dropped 0.42 V, so the followers sat at 0.44 V of forward V_BC asleep (range bench, tt). A pmos across each collector resistor cured that, but at wake the pairs' common emitters, which had floated up with the tails off, took about 3 ns to come down, and for those 3 ns the followers saw 0.42 V of forward V_BC and the pairs 1.55 V of V_CE at tt (detector bench). The preamp takes 0.31 mW and now stays biased.

Wake set by the detector coupling
---------------------------------

At wake each sense amplifier's outputs fall by the tail current times the load, and the step reaches the detector bases through their 4 pF coupling capacitors, which recover through the 10 kohm bias divider with 40 ns. The in-side amplifier's loads are 6% longer, so its step is 6% larger, and the difference does not cancel in the balance: the error sat at 8.3% for 50 ns and then decayed with about 45 ns, and the wake read 215 ns at tt and 245 ns at slow_cold. With 2 pF the coupling time constant is 20 ns and 0.9 of the signal still reaches the bases: the wake read 135 ns at tt, 165 ns at slow_cold and slow_hot and 105 ns at fast_cold, and the detector slope is 4% lower (2.41 against 2.52 mV per percent at tt). With one sense_amp on each side (next note) the two steps are equal, and the wake reads 85 ns at tt, 105 ns at slow_cold and slow_hot and 75 ns at fast_cold (CI run of revision 825fe4a).

The detector run now starts asleep, and its transient is 970 ns against 680 ns, because the wake is watched for 335 ns before the code step and the ramp. With the new devices of the sense path (the clock gate, the level shifter and the switches) every nanosecond also costs about 12% more: the calibration at tt took 172 CPU-s against 154 with the same 30,094 time points and the same iterations. In the CI run of revision 4318f58 the detector bench took 43 to 59 CPU-s a run and 26.5 CPU-min over its 34 runs, against 25 to 40 CPU-s and 16.4 CPU-min at revision 1075d86.

The 30 mismatch samples of the detector bench span -1.14 to +1.81% with the sense path's new devices, against -2.14 to +2.30% before (signoff sim at tt on the schematic, against the CI run of revision 1075d86). They are not the same draws: single samples moved by up to 3.7% while the four corners moved by one clock decision (0.25%) or less, so the added devices changed which draw each device takes. The spread over the 30 is 0.92% (one standard deviation) against 1.11%.

Flip skewed above 10 dB by the in-side sense amplifier
------------------------------------------------------

The in-side sense amplifier had load resistors 6% longer than the out side's (14.0 against 13.198 um of rppd), which gave it 4.1% more gain. The aim was a flip half a trim step above 10 dB, so that the search, which ends on the code below the flip, would land near 10 dB. The skew was in fact about one step: the flip lay at a pin ratio of 3.304, +4.5% of 3.162, with nominal devices at tt. The detector bench hid it, because it ramped the out tone about the designed balance of 3.29 and printed the flip's distance from that balance.

The bench now centres its ramp on a pin ratio of 3.162 and prints the flip in percent of it (signoff sim at tt, schematic sense path, revision bb7e2e2). On the old circuit 12 of the 30 mismatch samples found no rising flip within +7% and stopped, and 3 of the 18 others read 4.25 to 4.50%, so detector_error failed. A half-step skew of 1.8% on top of the 30 samples' spread of -1.75 to +1.25% would leave about 1% of the 4%, so no skew is kept. Both sides are now the same sense_amp. Over the 30 samples the error lies between -1.75% and +1.25% (mean -0.21%, standard deviation 0.92%), and at the four corners between -0.50% and +0.75% (CI run of revision 825fe4a). The calibrated gain reads 9.57 to 10.11 dB over the corners against 10.04 to 10.44 dB before, and the gain before trim is unchanged. The cal bench's largest forward V_BC at slow_cold moved from 0.178 to 0.173 V, and the range, power and model figures moved in their fourth digit or less.

The trim bench at the crossing of slow transistors with fast passives then found no operating point at code 9, with iptat at nan. A nodeset of 1.2 V on iptat in the benches' fixture cured it, while a higher iteration limit and more gmin steps did not.

Latch-up ties and wide-metal slots that the kit's deck passes
-------------------------------------------------------------

The kit's KLayout deck passes an N+ diffusion outside NWell when any part of it lies within 20 um of a substrate tie (LU.b), and it does not apply the 0.6 um of M5.f to a slot inside one merged polygon. Read as the rules are written, every part of the diffusion must lie within 20 um of a tie and every slot beside metal over 10 um wide must be 0.6 um, and the core broke both. The pull-down Md and Mdc had diffusion up to 29.9 um from the nearest tie, and the bottom plates of the vbb capacitors stood 0.3 um apart over runs of 60.6 to 63.6 um, joined by the vss bus into one polygon. A 1 by 20 um ptap1 now runs along Md on its ground bar, which brings the farthest diffusion to 14.5 um, and the plates sit on one M5 sheet. The extracted core gains 2.8 fF of wiring capacitance, most of it on vbb and iref to vss, and its bandwidth at slow_hot reads 36.77 GHz as before (`signoff run signoff/core.toml`).
