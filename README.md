# kinline-amp

kinline-amp is a 0.1 to 18 GHz distributed gain stage for the receive path of an optical link, on IHP SG13G2. Four emitter-degenerated npn13G2 cascode cells are tapped along lumped 50 ohm base and collector lines. Each cell has an interstage coil L_M between its common-emitter and common-base devices (the bandwidth-enhanced cascode of "Evolution of Broadband Amplifier Design", section on the cascode distributed amplifier), and cap_cmim padding on the collector tap equalises the delay of the two lines ("Distributed Amplifiers: A quick review", synthetic lines). At reset release a successive-approximation search trims the bias current until the voltage gain at a 50 mV, 1 GHz tone is 10 dB. A pin selects a second range 6 dB lower, in which a common-base pair in each cell steers half of the signal current to the supply.

```
              base line, 4 sections of 172 pH, R_TB 50 ohm to vbb
 in ──┬── L/2 ──●── L ──●── L ──●── L ──●── L/2 ── R_TB ── vbb ◄── bias_mirror ◄── trim_dac ◄── iptat
      │         │       │       │       │                                            ▲ code[3:0]
      │       gain_cell x4: Q1 (CE, Re) ─ L_M ─ Q2 to the line, Q3 to vcc            │
      │         │       │       │       │                                            │
 vcc ── R_TC ── L/2 ──●── L ──●── L ──●── L ──●── L/2 ──┬── out                      │
      │         collector line, padded to the base line │                            │
  sense_network: R_s from in, 1/3.162 divider from out ─┘                            │
      └─► sense_amp x2 ─► peak_detector x4 ─► preamp ─► strongarm ─► cmp ─► kinline_cal
                                                        range_lo, done ─► range_switch ─► Q3 bases
 vcc ─► casc_bias ─► vcas, voff
```

## Results

All figures are from the schematic (no block is drawn yet), simulated by `signoff sim signoff/kinline.toml BENCH --corner tt` on this revision. doc/datasheet.rst gives the same figures at the other three corners. The specification's limits are in signoff/kinline.limits.toml.

| figure | value at tt | limit | bench |
|---|---|---|---|
| calibrated gain at the 1 GHz tone | 9.75 dB | 9 to 11 dB | cal |
| gain at the mid code before trim | 10.19 dB | 8.8 to 11.2 dB | cal |
| trim code after calibration | 6 (0110) | | cal |
| cycles from reset release to done | 28 | 32 at most | cal |
| 3-dB bandwidth, both ranges, codes 0 and 15 | 59.0 GHz | 18 GHz at least | sparam |
| worst S11, 0.5 to 15 GHz | -14.4 dB | -8 dB at most | sparam |
| worst S22, 0.5 to 15 GHz | -23.1 dB | -8 dB at most | sparam |
| least Rollett K, 0.1 to 60 GHz | 6.76 | above 1 | sparam |
| largest abs(delta), 0.1 to 60 GHz | 0.082 | below 1 | sparam |
| total power, code 15, high range | 53.3 mW | 80 mW at most | power |
| sense path error at the 50 mV tone, no mismatch | -0.22 % | within 4% | detector |
| trim span above the mid code | 1.65 dB | 1.5 dB at least | trim |
| trim span below the mid code | 2.18 dB | 1.5 dB at least | trim |
| largest trim step | 0.29 dB | 0.35 dB at most | trim |
| gm (Re + re) at the mid code | 0.28 | 1 at most | trim |
| low range below high range, codes 0, 8, 15 | 5.79 to 5.86 dB | 5.4 to 6.6 dB | range |
| noise figure at 10 GHz, estimated from .noise | 4.81 dB | 7 dB (stretch) | noise |

The detector row of the specification is judged over a fixed-seed 30-sample mismatch run at tt: -2.67% to +1.77% over the 30 samples (signoff run in `bash .ci/run` on a clean clone of this revision). Every corner of the run in CI is printed by `signoff run`; the rows that are not met yet are listed in signoff/pending with their figures.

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
| rst_n | vddl | input | low resets the search, its release starts calibration |
| range_lo | vddl | input | high selects the low range once calibration is done |
| done | vddl | output | calibration finished |
| code[3:0] | vddl | output | trim code |

Reset must be released no earlier than 300 ns after both supplies are valid. The search starts at code 1000, decides one bit every seven cycles and raises done 28 cycles after reset release. The range pin is ignored until done, because calibration runs in the high range.

## Use

The project needs the machine's tools on PATH: ngspice 45 with Verilator d_cosim, xschem, Verilator, Icarus Verilog, Python 3 with the packages in requirements.txt, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine. signoff judges the benches against the specification's limits; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the pending list.

| command | what it does |
|---|---|
| `make` | netlists the xschem cells into build/cells and builds the controller for d_cosim |
| `make calibrate` | runs the start-up calibration at tt and prints the trimmed code and gain |
| `make test` | runs the Python tests, then `signoff run` on each configuration in signoff/ |
| `bash .ci/run` | installs what the tests use and runs `make test` |

## Layout of the sources

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf cells |
| netlist/ | hand-written SPICE: coil model, gain array, bias, sense path, top level |
| logic/ | the SystemVerilog search, its d_cosim wrapper and its make fragment |
| benches/ | ngspice decks run by signoff |
| kinline/ | measurement code run after the benches (S-parameters, junction voltages) |
| tests/ | pytest tests of the measurement code; tests/cases holds the inputs the project writes |
| doc/ | datasheet, design review and design notes |

## Open items

signoff/pending lists every row of the specification that is not met or not built yet, with its reason. In this revision these are the model with its agreement row and the stretch row on group delay, the OpenROAD flow of the controller, the drawn core (so every row marked "extracted core" is judged on the schematic), and the planted faults.

These checks are open outside signoff:

- The largest V_CE of the gain cells over the calibration run is 1.70 V at slow_cold and 1.71 V at fast_cold, above the 1.6 V that every npn13G2 must keep. No row covers it yet, and the device that sets it has not been found.
- The crossings of the specification's ranges outside CI have not been run: fast and hot at low supply, and slow transistors with fast passives. The bias alone was run at 2.625 V and 85 C only before its follower current was raised.
- The latch alone has not been shown to keep its offset under 5 mV. One 10-sample run of the latch gave 5.7 mV. The 30-sample detector run includes the latch.

CI wall time: 1582 s on 8 cores, for `bash .ci/run` on a clean clone, measured before the d_cosim smoke test (about 30 s) joined the Python tests. The calibration transient takes 16 to 20 CPU-min a corner, more than the plan's 5, because the whole circuit holds 184 npn13G2 (162 of them in the sense path) and each run covers 730 ns in 25 ps steps. A detector sample takes about 3 CPU-min against the plan's 2. On 2 cores the same work should take roughly four times as long, which has not been tried.
