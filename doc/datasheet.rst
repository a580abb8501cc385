kinline-amp datasheet
=====================

kinline-amp is a four-cell distributed amplifier on IHP SG13G2 for the receive path of an optical link. Its voltage gain is 10 dB from 0.1 to 18 GHz, set at start-up by its own calibration, and a pin selects a second range 6 dB lower. It drives a 50 ohm load from a 50 ohm source through external coupling capacitors of 100 pF.

Four emitter-degenerated npn13G2 cascode cells are tapped along lumped 50 ohm base and collector lines of four sections each. Each cell carries an interstage coil between its common-emitter and common-base devices, which extends the bandwidth of the cascode ("Evolution of Broadband Amplifier Design", section on the cascode distributed amplifier), and cap_cmim padding on each collector tap equalises the delay of the two lines ("Distributed Amplifiers: A quick review", synthetic lines). The bias current of the cells follows a 4-bit trim code through a DAC and a mirror whose replica sets the base line's DC level. A matched pair of peak-to-peak detectors compares the output with the input scaled by 10 dB, and a StrongARM latch hands the result to a successive-approximation search, which sets the code once after reset.

The response is shaped at its causes. The terminations are rppd, which sits 10% high at the slow corners while the taps' capacitance grows there, so terminations above the lines' impedance would tilt the gain down at the slow corners and up at the fast ones. The lines' sections are 240 pH, which puts their impedance above the 50 ohm terminations at the typical corner, so both tilts are about equal and opposite. Each interstage coil is damped by an rsil resistor, 21 ohm at fast_cold and 38 ohm at slow_hot, which holds down the coil's resonance with the cascode node where the transistors are fastest. The far-end base termination returns to a node of its own, bypassed by 200 pF of thin-oxide gate and fed from vbb through 30 ohm, so vbb's impedance above the bias loop's bandwidth no longer lifts the gain near 0.2 GHz. In the high range each Q3 collector returns to vq, which range_switch holds at 0.85 vcc for 0.13 mA in place of four bleeds of 1 mA each, and ties to vcc in the low range.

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
   * - rst_n low before a recalibration
     - 300 ns or more
   * - source and load
     - 50 ohm, each through 100 pF

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - domain
     - direction
     - description
   * - in
     - RF
     - input
     - 50 ohm input, DC at vbb (about 0.83 V), to be AC-coupled
   * - out
     - RF
     - output
     - 50 ohm output, DC near vcc less 0.3 V, to be AC-coupled
   * - vcc
     - 2.375 to 2.625 V
     - supply
     - analog supply
   * - vddl
     - 1.08 to 1.32 V
     - supply
     - latch and logic supply
   * - gnd
     -
     - ground
     - common ground and substrate
   * - iptat
     - vcc
     - input
     - PTAT bias current, 20 uA at 27 C, into the pin
   * - clk
     - vddl
     - input
     - 100 MHz clock for the latch and the search
   * - rst_n
     - vddl
     - input
     - low resets the search and wakes the sense path, and its release starts calibration
   * - range_lo
     - vddl
     - input
     - high selects the low range once calibration is done
   * - done
     - vddl
     - output
     - calibration finished, sense path asleep
   * - code[3:0]
     - vddl
     - output
     - trim code

Calibration
-----------

Reset must be released no earlier than 300 ns after both supplies are valid, so that the bias loop, the cascode bias and the detectors have settled. On release the search sets code 1000. Each bit gets six clock cycles of settling and is decided on the seventh from the latch output of the previous edge: a decision of 1 means the output-side amplitude is the larger, so the bit under test is cleared, and the next bit is set. Four bits take 28 cycles, and done rises 28 cycles after reset release at every corner. The code then holds until the next reset.

Once done rises the controller lowers sense_on, its output to the sense path: the sense amplifiers' tails are switched off through sense_enable, a level shifter to vcc, and a kit clock gate stops the latch clock low. vbb, the code and range_lo are not touched by the mode. The sense network and the sense amplifiers' input networks stay on the pins with the same bias, so the 1 GHz gain moves by at most 0.004 dB when the sense path sleeps (mode_step). Holding rst_n low wakes the sense path at once, and the wake takes 75 to 105 ns over the four corners (wake), so a reset of 300 ns or more before release starts a new calibration from a settled sense path. The four peak detectors and the preamp stay biased asleep, 0.65 mW in all, because switched off they left nodes floating that slowed the wake or put their devices past the V_BC and V_CE goals at wake (design notes).

Calibration always runs in the high range, so range_lo is ignored until done. The gain does not follow range_lo at once: after a return to the high range it settles over a time set by range_switch's level shifter, which is not characterised. The tone that the search trims against must be present at in during the 28 cycles: 50 mV peak at 1 GHz gives a calibrated gain near 10 dB. Both sides of the sense path are the same circuit, so the comparator flips at an output-to-input amplitude ratio of 3.162 (10 dB) within the sense path's error. The search ends on the code below the flip, and each decision sees the flips' hysteresis of about 2.5% either side of the balance, close to a trim step. The calibrated gain lies from 0.43 dB below to 0.11 dB above 10 dB over the four corners (characteristics).

.. list-table::
   :header-rows: 1

   * - step
     - time
   * - supplies valid
     - 0
   * - reset release
     - 300 ns or later
   * - decision of code[3], [2], [1], [0]
     - cycles 7, 14, 21, 28 after release
   * - done, sense path asleep
     - cycle 28 after release
   * - sense path awake after rst_n falls
     - 105 ns or less
   * - trim step
     - 0.3 dB a code, 16 codes

Calibration against tone amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The search trims against whatever tone is present at in during its 28 cycles, and the calibrated gain depends on the amplitude of that tone, because the tone raises the cells' mean current and the sense path compresses at large amplitudes. ``make tone-sweep`` runs the calibration at 25, 35, 50, 70 and 100 mV peak at a matched in pin at the four corners, on the extracted core (revision 5fd245c1d0, doc/tone_sweep.rst, whose circuits and cal bench are those of the characteristics' run). The calibrated gain stays within 9.5 to 10.5 dB at every corner from 25 mV, the lowest tone swept, to 87.2 mV peak at the in pin, and above 87.2 mV slow_cold rises above 10.5 dB. At 100 mV the calibration ends at 9.90 to 10.88 dB, but the gain cells pass the 0.3 V goal of forward V_BC at every corner. Calibration should therefore be run with a tone between 25 and 70 mV peak at the pin. The edges are interpolated between the swept tones, with the gain taken as linear in the logarithm of the amplitude.

Characteristics
---------------

Every figure in this section comes from one run of `signoff run signoff/kinline.toml` and `signoff run signoff/core.toml` in `bash .ci/run` on a clean clone of revision 825fe4a, with gain_core (the four gain cells and their bias mirror) extracted from its layout (capacitance only) and every other block simulated from its schematic. Corners: tt (2.5 V, 1.2 V, 27 C), slow_cold (ss, wcs, 2.375 V, 1.08 V, -40 C), slow_hot (ss, wcs, 2.375 V, 1.08 V, 85 C), fast_cold (ff, bcs, 2.625 V, 1.32 V, -40 C). The crossings column gives the least and most over the four crossings of the page "Crossings of the operating ranges" (fast and hot at each end of the supply, slow transistors against fast passives and the reverse), run once outside CI at revision adfe817526, whose circuits and benches are those of 825fe4a. Total power is specified and run at tt alone.

The calibration figures agree within 0.002 dB with the same transient at 10 ps steps (design notes). The calibrated gain is taken after done with the sense path asleep. Total power is 44.2 mW at tt, code 15, while the sense path is awake and 29.0 mW after done (power bench).

.. include:: characteristics.rst

The noise figure row is the high range at code 8. In the low range the noise figure is higher, and at slow_hot it exceeds the 7 dB stretch figure: the noise bench with low_range set reads 6.26 dB at tt and 7.25 dB at slow_hot (signoff sim of revision 9cc7110 outside CI, extracted core).

Sense path error over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector row of the specification is judged over a fixed-seed 30-sample mismatch run at tt, in which every npn13G2 and resistor of the sense path draws its own mismatch. The error is the out/in pin amplitude ratio at the flip over 3.162 (10 dB), less 1, the mean of the rising and the falling flip of a ramp of the out tone 7% either side of 3.162. Over the 30 samples it lies between -1.75% and +1.25%, with a mean of -0.21% and a standard deviation of 0.92% (same run), against the limit of 4% either way. Each run starts asleep and wakes at 10 ns, as after a reset.

The latch bench holds the StrongARM alone at its input common mode of 0.70 V, driven through the preamp's output dividers and 1 pF filter capacitors from ideal follower sources, and clocked through a kit buffer and the clock gate. It finds the two flip points of a differential input ramped up and down in 0.2 mV steps, and the offset is their mean. Over 30 fixed-seed samples at tt the offset lies between -9.0 and +11.1 mV, with a mean of 0.65 mV and a standard deviation of 4.66 mV (same run), inside the project's row of 15 mV either way (latch_offset). The flips lie about 5.2 mV either side of the offset: the latch carries about 10 mV of hysteresis, whose cause was not analysed.

Model
~~~~~

kinline/model.py computes the amplifier from the synthetic-line equations. Each section of the base line is a coil with its series loss and a shunt of the coil ends and the cell's Y11, each section of the collector line the same with the cell's Y22, and both are chains of constant-k T-sections whose image impedances and propagation follow from those elements. The forward gain is the sum over the four cells of the cell's Y21 times the base-line voltage at its tap times the collector-line transfer from that tap, into the measured terminations, the bench's ports and the sense path's load on both pins. The cell's Y-parameters come from a bench of one cell inside the extracted core at each of the 16 codes, at the same corner and in the same run.

The model bench compares the model's S21 at 1 GHz with a simulation of the whole amplifier at each of the 16 codes in the high range: the worst difference is 0.112 dB at tt, 0.094 dB at slow_cold, 0.254 dB at slow_hot and 0.047 dB at fast_cold (same run; limit 0.5 dB). `make model-sweep` runs the same bench in both ranges (doc/model_sweep.csv, revision 593aa35b45, whose circuits and model decks are those of 1075d86 apart from the line that prints each deck's CPU time): in the low range the difference is 0.16 dB or less at every corner. The model's noise figure at 10 GHz counts the two terminations and each cell's collector noise with its base on 25 ohm, and leaves out the coils' loss. It reads 0.38 to 0.47 dB below the noise bench's .noise of the whole amplifier at the four corners (4.18 against 4.63 dB at tt, 4.93 against 5.39 dB at slow_hot, same run). The noise bench includes the coils' loss and the sense path, which the model leaves out.

Controller
~~~~~~~~~~

The search, kinline_cal, is placed and routed by the stock OpenROAD flow (flow/run.sh) in a 140 um by 140 um block with a 100 um core, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the kit's cells with a 10 ns clock and a derate of 5% early and late. It holds 68 cells of 1098 um2: 11 flip-flops, 35 gates, 4 inverters, a clock inverter, 14 timing repair buffers and 3 clock buffers. The worst slack is 5.42 ns for setup and 0.36 ns for hold at the slow corner, and 5.64 ns for setup and 0.13 ns for hold at the fast corner. The routed block has no routing DRC or antenna violation and passes the kit's minimal DRC deck with the density rules left to the chip's fill (same run).

Views
-----

cells/kinline_amp.sym is the xschem symbol of the macro, with the ports of the table above. Its SPICE view is netlist/kinline_analog.spice with the controller kinline_cal connected as in benches/cal.sp; in simulation the controller runs in Verilator d_cosim. `make layout` writes the LEF abstract of the drawn core, build/layout/gain_core.lef, whose 26 pins lie on their labelled metal and whose other metal is obstruction; signoff's lef check holds it to the layout. `make touchstone` writes Touchstone files of both ranges at codes 0 and 15 at the four corners into build/touchstone/, from 0.1 to 70.8 GHz with 50 ohm ports behind the 100 pF coupling capacitors, on the extracted core with the sense path asleep.

Curves
------

.. figure:: sparam_corners.png

   abs(S21) in both ranges at codes 15 (solid) and 0 (dashed), with abs(S11) and abs(S22) at code 15, at the four corners from 0.1 to 67 GHz, on the extracted core (sparam bench, same run). Drawn by doc/plots.py through `make plots`.

.. figure:: tone_sweep.png

   Calibrated gain (solid) and gain before trim at code 1000 (dashed) against the tone amplitude at a matched in pin, at the four corners, with the 9.5 to 10.5 dB band shaded green and the window gray. Extracted core, from doc/tone_sweep.csv (`make tone-sweep` at revision 5fd245c1d0). Drawn by doc/plots.py.

.. figure:: gain_code.png

   abs(S21) at 1 GHz against code at the four corners in both ranges: the line model (lines) beside the whole amplifier on transistors (circles), extracted core, from doc/model_sweep.csv (`make model-sweep` at revision 593aa35b45). Drawn by doc/plots.py.

.. figure:: calibration_tt.png

   Start-up calibration at tt in the high range: the code and done against time, and the gain at the 50 mV, 1 GHz tone demodulated over 10 ns windows, from the supply ramp through reset release at 350 ns to done, after which the sense path sleeps (cal bench, same run, extracted core). Drawn by doc/plots.py.

.. figure:: model_vs_transistors.png

   abs(S21) at code 8 in both ranges at the four corners, the line model (solid) against the whole amplifier on transistors (dashed), with their difference below, extracted core, from doc/model_sweep_mid.csv (`make model-sweep` at revision 593aa35b45). Drawn by doc/plots.py.

.. figure:: gain_core.png

   The drawn core, 979 um by 72 um: the vbb capacitors and the bias mirror at the west end, then the four cells at a 156 um pitch, each with its coil bay to the east. Drawn by layout/picture.py from the GDS that `make layout` writes.

Notes on the curves
-------------------

abs(S21) stays within 0.2 dB of its 1 GHz value from 0.1 to 1 GHz at every corner. From 1 to 18 GHz it falls at the slow corners and rises at the fast ones, because the terminations move against the lines' impedance with the corner. Above 20 GHz the interstage coils lift the fast corners, and the rsil damping keeps that lift under 2 dB up to 67 GHz. The 3-dB bandwidth is set by the slow, hot corner in the high range at code 0. The flatness, no_peaking and bandwidth_margin rows are the project's own, beyond the specification, and gate like its rows.

The group delay on the model varies by less than the 8 ps of its stretch row at every corner, both with the bench's two 100 pF coupling capacitors (gd_var_ps) and between the pins (gd_var_amp_ps). The capacitors fill the dip of the amplifier's own delay near 1 GHz, so the figure with them is not always the larger one.
