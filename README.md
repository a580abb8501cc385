# kinline-amp

kinline-amp is a 0.1 to 18 GHz distributed gain stage for the receive path of an optical link, on IHP SG13G2. Four emitter-degenerated npn13G2 cascode cells are tapped along lumped 50 ohm base and collector lines. Each cell has an interstage coil L_M between its common-emitter and common-base devices (the bandwidth-enhanced cascode of "Evolution of Broadband Amplifier Design", section on the cascode distributed amplifier), and cap_cmim padding on the collector tap equalises the delay of the two lines ("Distributed Amplifiers: A quick review", synthetic lines). At reset release a successive-approximation search trims the bias current until the voltage gain at a 50 mV, 1 GHz tone is 10 dB. A pin selects a second range 6 dB lower, in which a common-base pair in each cell steers half of the signal current to the supply. The lines' sections are 240 pH, so their impedance sits above the 50 ohm terminations at the typical corner, and the slow and fast corners tilt the response by about the same amount in opposite directions. The far-end base termination returns to 200 pF of thin-oxide gate, fed from vbb through 30 ohm, and rsil damping across each L_M is strongest at the cold, fast corner. abs(S21) stays within 2 dB from 0.1 to 18 GHz and rises at most 2 dB above its 1 GHz value up to 67 GHz at every corner. Once calibration is done the sense amplifiers' tails and the latch clock are switched off, and the circuit takes 29.0 mW at code 15 against 44.2 mW while it calibrates.

```
              base line, 4 sections of 240 pH, R_TB to vt: 200 pF of gate, 30 ohm to vbb
 in ──┬── L/2 ──●── L ──●── L ──●── L ──●── L/2 ── R_TB ── vt ── vbb ◄── bias_mirror ◄── trim_dac ◄── iptat
      │         │       │       │       │                                                  ▲ code[3:0]
      │       gain_cell x4: Q1 (CE, Re) ─ L_M ∥ R_M ─ Q2 to the line, Q3 to vq             │
      │         │       │       │       │                                                  │
 vcc ── R_TC ── L/2 ──●── L ──●── L ──●── L ──●── L/2 ──┬── out                            │
      │         collector line, padded to the base line │                                  │
  sense_network: R_s from in, 1/3.162 divider from out ─┘                                  │
      └─► sense_amp x2 ─► peak_detector x4 ─► preamp ─► strongarm ─► cmp ─► kinline_cal
            ▲ tails                                       ▲ clock               │ sense_on
            └── sense_enable: level shift to vcc ─────────┴─────────────────────┤
                                                        range_lo, done ─► range_switch ─► Q3 bases, vq
 vcc ─► casc_bias ─► vcas, voff
```
## Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of revision 825fe4a, with gain_core (the four gain cells and their bias mirror) extracted from its layout and every other block simulated from its schematic; the model's figures come from the same run, with its cell parameters taken from the extracted core. doc/datasheet.rst gives the same run's figures at all four corners, and signoff/kinline.limits.toml and signoff/core.limits.toml hold the specification's limits. Rows marked (project) are the project's own, beyond the specification, in signoff/kinline.toml, and gate like the specification's. The last lines of that run were `SIGNOFF PASS core` and `SIGNOFF PASS kinline`, with signoff/pending empty, and its five planted faults were each caught.

The core's layout at revision f0c076e differs from that run's by a substrate tie along the bias pull-down and one M5 sheet under the vbb capacitors (doc/design_notes.rst). A clean-clone run of `bash .ci/run` at f0c076e, with an empty HOME, ended `SIGNOFF PASS core` and `SIGNOFF PASS kinline` with signoff/pending empty, and gave every figure of the table below at the digits shown.

| figure | value at tt | worst corner | limit | bench |
|---|---|---|---|---|
| calibrated gain at the 1 GHz tone | 9.80 dB | 9.57 dB (slow_cold) | 9 to 11 dB | cal |
| gain at the mid code before trim | 10.02 dB | 10.88 dB (fast_cold) | 8.8 to 11.2 dB | cal |
| trim code after calibration | 7 | 8 (slow_cold), 12 (slow_hot), 3 (fast_cold) |  | cal |
| cycles from reset release to done | 28 | 28 (tt) | 32 at most | cal |
| 3-dB bandwidth, both ranges, codes 0 and 15 (bandwidth, bandwidth_margin) | 48.5 GHz | 34.0 GHz (slow_hot) | 18 GHz at least, 25 GHz at least (project) | sparam |
| worst S11, 0.5 to 15 GHz | -20.4 dB | -15.8 dB (fast_cold) | -8 dB at most | sparam |
| worst S22, 0.5 to 15 GHz | -21.2 dB | -17.6 dB (fast_cold) | -8 dB at most | sparam |
| least Rollett K, 0.1 to 60 GHz | 16.78 | 14.42 (fast_cold) | above 1 | sparam |
| largest abs(delta), 0.1 to 60 GHz | 0.094 | 0.103 (slow_hot) | below 1 | sparam |
| abs(S21) ripple, 0.1 to 18 GHz (flatness) | 0.56 dB | 1.73 dB (fast_cold) | 2 dB at most (project) | sparam |
| largest rise above the 1 GHz value, to 67 GHz (no_peaking) | 0.41 dB | 1.83 dB (fast_cold) | 2 dB at most (project) | sparam |
| total power, code 15, high range, sense path awake | 44.2 mW | tt only | 80 mW at most | power |
| power after done, sense path asleep, code 15 (power_operating) | 29.0 mW | tt only | 35 mW at most (project) | power |
| change of the 1 GHz gain when the sense path sleeps, codes 0, 8, 15 (mode_step) | 0.003 dB | 0.004 dB (slow_cold) | 0.05 dB at most (project) | range |
| wake of the sense path to within 0.25% of its balance (wake) | 85 ns | 105 ns (slow_cold, slow_hot) | 300 ns at most (project) | detector |
| sense path error at the 50 mV tone, flip against 10 dB at the pins, no mismatch | -0.25% | +0.75% (fast_cold) | within 4% | detector |
| trim span above the mid code | 1.74 dB | 1.65 dB (slow_cold) | 1.5 dB at least | trim |
| trim span below the mid code | 2.32 dB | 2.22 dB (slow_hot) | 1.5 dB at least | trim |
| largest trim step | 0.310 dB | 0.324 dB (fast_cold) | 0.35 dB at most | trim |
| gm (Re + re) at the mid code | 0.28 | 0.33 (slow_cold) | 1 at most | trim |
| low range below high range, least, codes 0, 8, 15 | 5.73 dB | 5.66 dB (slow_hot) | 5.4 dB at least | range |
| low range below high range, most, codes 0, 8, 15 | 5.85 dB | 5.89 dB (fast_cold) | 6.6 dB at most | range |
| vbb overshoot on a code step | 6.66% | 6.99% (slow_hot) | 10% at most | vbb |
| in-pin settling to 10% of a code step | 36.0 ns | 38.9 ns (slow_cold) |  | vbb |
| noise figure at 10 GHz, high range, code 8, estimated from .noise | 4.63 dB | 5.39 dB (slow_hot) | 7 dB (stretch) | noise |
| largest V_CE of the gain cells over calibration | 1.45 V | 1.55 V (fast_cold) | 1.6 V (goal) | cal |
| 3-dB bandwidth of the core alone, between lumped lines | 51.7 GHz | 36.8 GHz (slow_hot) | 18 GHz at least | core |
| model against transistors, S21 at 1 GHz, worst of 16 codes | 0.112 dB | 0.254 dB (slow_hot) | 0.5 dB at most | model |
| group delay variation, 1 to 15 GHz, on the model | 4.04 ps | 6.24 ps (slow_hot) | 8 ps (stretch) | model |
| the same between the pins, without the coupling capacitors | 1.74 ps | 4.44 ps (fast_cold) |  | model |
| noise figure at 10 GHz, on the model | 4.18 dB | 4.93 dB (slow_hot) | (beside the noise bench) | model |
| controller: routing and DRC violations | 0 | once | 0 | flow |
| controller: worst setup or hold slack, slow and fast corners | | 0.36 ns (slow), 0.13 ns (fast) | 0 ns at least | flow |

In the low range the noise figure is higher, and at slow_hot it exceeds the 7 dB stretch figure: the noise bench with low_range set reads 6.26 dB at tt and 7.25 dB at slow_hot (signoff sim of revision 9cc7110 outside CI, extracted core).

The detector row of the specification is judged over a fixed-seed 30-sample mismatch run at tt, as the out/in pin amplitude ratio at the comparator's flip over 3.162 (10 dB), less 1: -1.75% to +1.25% over the 30 samples (mean -0.21%, standard deviation 0.92%). Both sides of the sense path are the same sense_amp, so the flip sits at 10 dB within this error. The search ends on the code below the flip, and the calibrated gain lies from 0.43 dB below to 0.11 dB above 10 dB over the four corners. The latch alone, at its input common mode of 0.70 V and its real clock path, has an input offset of -9.0 to +11.1 mV over 30 fixed-seed samples at tt (mean 0.65 mV, standard deviation 4.66 mV), inside the project's latch_offset row of 15 mV either way (latch bench).

With the controller's event-driven instance in the circuit, ngspice rejected about a quarter of the calibration's time steps at the default charge tolerance, and the gain then depended on the rejections. The cal bench sets chgtol to 1e-11, rejects no step, and agrees within 0.002 dB at every corner with the same run at 10 ps steps (doc/design_notes.rst). The calibrated gain is taken after done, with the sense path asleep.

After done the controller's sense_on falls, and the sense amplifiers' tails (6.3 mA at tt) and the latch clock are switched off: at tt, code 15, the circuit takes 29.0 mW asleep against 44.2 mW while it calibrates. The sense network and the sense amplifiers' inputs stay on the pins in both states with the same bias, so the gain moves by at most 0.004 dB when the sense path sleeps. The four peak detectors and the preamp stay biased asleep (0.65 mW), because switched off they left nodes floating that slowed the wake or put their devices past the V_BC and V_CE goals at wake (doc/design_notes.rst). A reset of 300 ns or more wakes the sense path before a new calibration: the wake takes 75 to 105 ns over the four corners.

The drawn core (doc/gain_core.png) is 979 um by 72 um. `signoff run signoff/core.toml` finds no DRC error and an LVS match, and the core alone between lumped lines has a bandwidth of 36.8 GHz at its worst corner, slow_hot. The resistance of the emitter paths is computed by hand in layout/gain_core.tcl, because the extraction is capacitance only: 0.22 ohm of wiring in series with Re in each Q1 emitter path, and 0.91 ohm in the replica's, 4.1 times Q1's for a device of a quarter of its size.

The crossings (doc/crossings.rst, `make crossings` at revision adfe817526, whose circuits and benches are those of 825fe4a) meet every row that the trim, range, sparam, vbb and cal benches print, the project's rows among them. The calibration against tone amplitude (doc/tone_sweep.rst, `make tone-sweep` at revision 5fd245c1d0, whose circuits and cal bench are those of 825fe4a) stays within 9.5 to 10.5 dB at every corner for tones from 25 mV, the lowest swept, to 87.2 mV peak at the pin.

## Ports

| port | domain | direction | description |
|---|---|---|---|
| in | RF | input | 50 ohm input, DC at vbb, AC-coupled by 100 pF outside |
| out | RF | output | 50 ohm output, AC-coupled by 100 pF outside |
| vcc | 2.375 to 2.625 V | supply | analog supply |
| vddl | 1.08 to 1.32 V | supply | latch and logic supply |
| gnd | | ground | common ground and substrate |
| iptat | vcc | input | PTAT bias current, 20 uA at 27 C, into the pin |
| clk | vddl | input | 100 MHz clock for the latch and the search |
| rst_n | vddl | input | low resets the search and wakes the sense path, its release starts calibration |
| range_lo | vddl | input | high selects the low range once calibration is done |
| done | vddl | output | calibration finished, sense path asleep |
| code[3:0] | vddl | output | trim code |

Reset must be released no earlier than 300 ns after both supplies are valid, and a recalibration needs rst_n held low for 300 ns or more, so that the sense path is awake when the search starts. The search starts at code 1000, decides one bit every seven cycles and raises done 28 cycles after reset release. The range pin is ignored until done, because calibration runs in the high range. With done the sense path sleeps, and the code, vbb and the range pin are not touched by it.

## Views

cells/kinline_amp.sym is the xschem symbol of the macro with these ports. Its SPICE view is netlist/kinline_analog.spice, whose controller ports (cmp and the ctl_ inputs) connect to kinline_cal as benches/cal.sp shows; in simulation the controller runs in Verilator d_cosim. `make layout` writes a LEF abstract of the drawn core, build/layout/gain_core.lef, with every pin on its metal and the rest of the metal as obstruction, and signoff's lef check compares it with the layout. `make touchstone` runs the S-parameter bench at the four corners and leaves sixteen two-port files in build/touchstone/, named kinline_amp_<corner>_<high|low>_code<NN>.s2p, for both ranges at codes 00 and 15: port 1 is at in and port 2 at out, both 50 ohm, with the bench's 100 pF coupling capacitors included, from 0.1 to 70.8 GHz at 40 points a decade, with the sense path asleep and the gain core extracted. The files are not committed.

## Use

The project needs the machine's tools on PATH: ngspice 45 with Verilator d_cosim, xschem, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with the packages in requirements.txt, the KLayout Python module in $PYTHON_EXE (default /opt/eda/bin/python3) for the kit's PCells, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine. signoff judges the benches, the layout and the faults against the specification's limits; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list.

| command | what it does |
|---|---|
| `make` | netlists the xschem cells into build/cells, builds the controller for d_cosim and draws the core into build/layout/gain_core.gds |
| `make layout` | makes the kit's device cells from its PCells, runs layout/gain_core.tcl in Magic, and writes the core's LEF abstract with layout/lef.py |
| `make layout-picture` | redraws doc/gain_core.png from the GDS |
| `make calibrate` | runs the start-up calibration at tt and prints the trimmed code and gain |
| `make test` | runs the Python tests, then `signoff run` on each configuration in signoff/ |
| `make flow` | takes the controller through the stock OpenROAD flow into build/flow and prints its violations and the slack at the slow and fast corners |
| `make model-sweep` | runs the model bench at the four corners in both ranges, outside CI (MODEL_JOBS runs at a time, 2 by default), and writes doc/model_sweep.csv and doc/model_sweep_mid.csv |
| `make plots RUN=FOLDER REVISION=REV` | redraws the datasheet's curves from a finished run of signoff/kinline.toml and the model sweep's tables |
| `make crossings` | runs the trim, range, sparam, vbb and cal benches at the four crossings of crossings/crossings.toml, outside CI (CROSSING_JOBS runs at a time, 2 by default), and writes doc/crossings_results.rst |
| `make tone-sweep` | runs the calibration at the four corners with the tone at 25, 35, 50, 70 and 100 mV peak at the pin, outside CI (TONE_JOBS runs at a time, 2 by default), and writes doc/tone_sweep.rst, doc/tone_sweep.csv and doc/tone_sweep.png |
| `make touchstone` | writes the S-parameter files of both ranges at codes 0 and 15 at the four corners into build/touchstone/, outside CI (TOUCHSTONE_JOBS runs at a time, 2 by default) |
| `make cpu-table` | tabulates each bench's CPU time over the last signoff runs in build/signoff, from the line with which every deck ends |
| `bash .ci/run` | installs what the tests use and runs `make test`, then `make cpu-table` |

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells and of gain_core, with the symbols that gain_core uses and the symbol of the macro, kinline_amp |
| netlist/ | hand-written SPICE: coil model, gain array with its terminations, damping resistors and termination return, bias, sense path, analog top level |
| layout/ | the Magic script of the drawn core, the PCell step, the LEF writer and the picture's generator |
| logic/ | the SystemVerilog search, its d_cosim wrapper and its make fragment |
| flow/ | the script, settings and constraints that take the search through the stock OpenROAD flow |
| benches/ | ngspice decks run by signoff; fixture.spice is the supply, reference and controller fixture that six of them share; the make fragment of the Touchstone files |
| kinline/ | the model of the synthetic lines, its bench and its term-by-term split, and measurement code run after the benches (S-parameters, junction voltages, log reading, the tone sweep's table, the benches' CPU time) |
| crossings/ | the crossing corners and the writer of their results page |
| signoff/ | the configurations, the locked limits files and the pending list |
| tests/ | pytest tests of the model and the measurement code; tests/cases holds the inputs the project writes, tests/faults the planted faults, each a patch that signoff applies to a copy |
| doc/ | datasheet and its generators, the model sweep's and the tone sweep's tables, crossings, design review and design notes |

## Open items

signoff/pending is empty: every row of the specification and every row of the project's own is built and met at every corner, on the extracted core where the row asks for it. These are open:

- The gain array's termination return (200 pF of sg13_lv_nmos gate and 30 ohm), the rsil damping resistors across the interstage coils and the terminations stay schematic with the lumped lines, outside the drawn core. The capacitor bank is about 16,000 um2 of gate.
- The in pin follows a code step to within 10% in 34 to 39 ns (vbb bench, settle_ns), against 18 to 21 ns before the termination return was added, because vt settles through 30 ohm into 200 pF. That is inside the 60 ns of a bit, and the calibration meets its rows at every corner and crossing, but the plan's 10 ns time constant for the in pin is no longer held.
- The calibration lands within 9.5 to 10.5 dB only for tones up to 87.2 mV peak at the pin, swept from 25 mV (doc/tone_sweep.rst). At 100 mV it ends 9.90 to 10.88 dB, but the gain cells pass the 0.3 V goal of forward V_BC at every corner (cal_cell_vbc).
- The calibrated gain lies 0.43 dB below 10 dB at slow_cold and 0.11 dB above it at slow_hot. The flips' hysteresis of about 2.5% either side of the balance is close to a trim step, and where each decision of the search falls within it was not analysed.
- The LSB reference of trim_dac now sets four fifths of the replica current, so its own mismatch reaches the gain before trim. The mismatch run covers the sense path alone, so that share is not simulated. Calibration removes it only within the trim's span: a die whose gain before trim lies further below 10 dB than the span reaches ends at code 15, below 10 dB.
- The plan switches the peak detectors and the preamp off after done as well. They stay biased, 0.65 mW of the 29.0 mW, because switched off they left floating nodes that made the wake 245 to 275 ns at tt or put the preamp's devices at 0.42 V of forward V_BC and 2.5 V of V_CE at wake (doc/design_notes.rst).
- The latch's offset over 30 samples has a standard deviation of 4.66 mV, just under the plan's 5 mV, and its widest sample, 11.1 mV, is 3.9 mV inside the row. Its flips lie about 5.2 mV either side of the offset, a hysteresis whose cause was not analysed.
- The symbol kinline_amp has no SPICE subcircuit with its own pins: its view is the analog top level kinline_analog with the controller beside it in d_cosim, as the cal bench connects them.
- The detector bench's 30 mismatch samples are new draws, because the sense path's new devices changed which draw each device takes, so single samples do not compare with runs before revision 4799930.
- The extraction merges the interdigitated Q2 and Q3 fingers of each cell into shared devices, so those fingers share one mismatch draw in the extracted runs.
- ngspice's `show` tables cut device names to 24 characters, so the device that kinline/soa.py names beside each largest V_CE or V_BC is cut short (q.xdut.xarr.xcore.xmi, say). The figures are still the largest over every device, because devices that print alike are pooled, not dropped.
- The model and flow benches have not been run at the crossings.
- The CI time of the slower CI machine has not been measured there; by the ratio of 2.8 it is about 193 CPU-min (next section).
- The cause inside ngspice of the rejected steps that set the calibration's gain (design notes, "Calibration gain set by the solver's rejected steps") was not found. The cal bench avoids them with its charge tolerance, and the other benches hold no event-driven instance.

## CI time

The whole of CI must stay within 75 CPU-min measured here on a clean clone, and within 40 minutes of wall time on two cores of this machine (`taskset -c 0,1 bash .ci/run`). One earlier CI machine took 2.8 times this machine's CPU time for the same work and CI stops at 120 minutes, so 40 minutes on two cores here is about 110 minutes on two cores of that kind.

`bash .ci/run` on a clean clone of revision 825fe4a, with an empty HOME, took 631 s of wall time on this machine's 8 cores and 68.8 CPU-min (4078 s user, 52 s system, from /usr/bin/time around `make test`). The same revision on two cores of this machine (`taskset -c 0,1 bash .ci/run`, empty HOME) took 2184 s (36 min 24 s) of wall time for `make test` and 70.9 CPU-min (4205 s user, 51 s system). Both runs ended SIGNOFF PASS for both configurations. That leaves 6.2 CPU-min and 3.6 minutes on two cores under the ceiling.

The clean-clone run of revision f0c076e (empty HOME, 8 cores) took 1531 s of wall time for `make test` and 171.5 CPU-min (10208 s user, 82 s system), 2.5 times the CPU time of 825fe4a and over the ceiling. f0c076e changes only the core's substrate tie and M5 sheet, and 042fcea has the circuits and benches of 825fe4a. Run side by side on the otherwise idle machine in the same session, the vbb bench at tt took 28.6 CPU-s at f0c076e and 30.3 CPU-s at 042fcea (the deck's own line), with figures that agree to the fourth digit. In the CI run of f0c076e the vbb bench took 39 to 55 CPU-s a corner against 19 to 25 in that of 825fe4a. The machine therefore ran slower in that session, and the ceiling was not measured again on a machine as fast as before. No two-core run was made of f0c076e.

Every deck ends by printing the CPU time of its ngspice, which kinline/cputime.py reads from /proc, because ngspice's own rusage gives elapsed time and in a CI run the runs wait for cores. `make cpu-table` sums those lines over a finished signoff run, and CI prints the table. From the 8-core run of 825fe4a:

| configuration | bench | runs | CPU-s a run | CPU-min in all |
|---|---|---|---|---|
| kinline | detector (4 corners, 30 mismatch samples at tt) | 34 | 46 to 85 | 30.9 |
| kinline | cal | 4 | 191 to 242 | 14.2 |
| kinline | latch (30 mismatch samples at tt) | 30 | 5 to 10 | 3.7 |
| kinline | model (fault model_tap_to_vcc) | 4 | 41 to 53 | 3.1 |
| kinline | model | 4 | 38 to 49 | 2.9 |
| kinline | trim (fault trim_msb_half) | 4 | 23 to 46 | 2.4 |
| kinline | power | 1 | 138 | 2.3 |
| kinline | trim | 4 | 25 to 37 | 2.2 |
| kinline | range | 4 | 20 to 24 | 1.5 |
| kinline | vbb | 4 | 19 to 25 | 1.4 |
| kinline | sparam | 4 | 6 to 7 | 0.4 |
| kinline | noise | 4 | 2 to 3 | 0.2 |
| core | core | 4 | 2 to 3 | 0.2 |
| all | | 105 | | 65.4 |

The other 3.4 CPU-min are the builds, the Python tests, the core's extraction, DRC and LVS, the logic bench and its two faults, the controller's flow and signoff itself. A run takes more CPU time in CI than alone on the machine.

CI took 56.5 CPU-min and 515 s on 8 cores at revision 4318f58, and 30 min 5 s on two cores at revision 4799930. The circuits of 825fe4a differ from those only in the in-side sense amplifier's load resistors and in a nodeset of the benches' fixture, yet the benches that this revision does not touch took 30 to 40% more CPU time than at 4318f58 (the latch's 30 samples 3.7 against 2.4 CPU-min, the power bench 138 against 99 CPU-s), and the detector at tt on the circuit of 066571a took 57 CPU-s alone in this session against 48 CPU-s in the earlier measurement. This machine therefore ran slower in these runs than in the earlier ones. The earlier revisions were not rerun to size the difference. The cuts that brought the calibration, detector and vbb benches down from 67.3 to 82.7 CPU-min before revision 2c24f64 are in doc/design_notes.rst.

By the ratio of 2.8 the whole of CI would take about 193 CPU-min on the slower machine, some 102 minutes on two of its cores (36.4 minutes here times 2.8), against CI's 120; that has not been measured.
