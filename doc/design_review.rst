Design review
=============

The plan of kinline-amp was reviewed against the specification before design work, by working concrete cases through it at the worst corner. Each finding below was fixed in the plan or in the circuits, or stays open for the reason given. Findings DR1 to DR11 come from that review, SR1 to SR4 from a second reading of the plan, and D1 onward from simulations of the first circuits.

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
