Design review
=============

The plan was reviewed before any circuit was drawn, against the specification and its locked limits.
Each finding below was shown with a worked case, and the plan was changed to meet it without easing a
limit. The last column names the test or run that covers the finding in this project. Where that test
belongs to a part that is not built yet, the row says so, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model placed the sample through the delay-line table alone. The DQS receiver and two clock
       buffers add 90 to 125 ps each at ss, so the trained sample falls outside a 250 ps eye at ss_hot
       while the height and width comparisons still pass.
     - read_prbs at ss_hot
     - The model takes the sampling instant from a transistor run of the whole DQS path, pad to slicer
       clock pin with the byte's clock load, at every code and swap state. Row model_match_phase holds
       the eye centre within 50 ps.
     - lane.centre_err_ps at every corner. Not built yet: the lane prints sample_offset_ps (clk_e rise
       against the transistor eye centre) until the model exists.
   * - R2
     - A VREF DAC of 0.55 to 0.95 VDDQ puts mid-code at 0.75 VDDQ, 86 to 110 mV above the eye centre at
       ss_hot, so the first DQS sweep finds no window and flags a bit whose eye is a legal 90 mV.
     - read_prbs with trained codes
     - The DAC spans 0.55 to 0.85 VDDQ with code 32 at 0.70 VDDQ. Training starts there and repeats the
       DQS sweep at the trained VREF.
     - vref_dac bench (code 32 and range at every corner). Not built yet: the cocotb case at the ss_hot
       model with RTT at 66 ohm and a 90 mV eye.
   * - R3
     - ZQ had no VDDQ/2 reference. At the DAC's lowest code the pull-up lands at 196 ohm and the
       termination at 49 ohm, while the pull-down copies the error and ron_pd hides it.
     - rtt
     - A matched res_high_po divider (zq_ref) sets the comparator threshold at VDDQ/2.
     - Not built yet: the zq bench prints the threshold and rtt at every corner.
   * - R4
     - The eq input range stopped at 0.72 V. At ss_hot with RTT at 66 ohm the low level is 0.645 V, six
       zeros on the short channel reach it, and the tail leaves saturation. dqs_rx shares the common
       mode.
     - read at ss on the short channel
     - eq and dqs_rx accept 0.35 VDDQ to VDDQ with every device saturated at every corner. The short
       channel runs on transistors at every corner.
     - ``make review-r4`` (eq DC sweep at ss_hot from 0.60 V, doc/review_runs/eq_range.md) and the dqs
       bench, whose receiver keeps every biased device saturated from a 0.60 V common mode to VDDQ
       less 75 mV at three corners. lane_short at every corner and the make target that runs lane and
       lane_short at ss_hot with RTT at 66 ohm come with the lane in the configuration and with ZQ.
   * - R5
     - A 600 ps range against a 500 ps UI clips the window for 40 % of DQ-to-DQS phases, bits choose
       different copies and the byte's common window is empty. MIM loads move 2.9 times from slow to
       fast, leaving about 540 ps at ff.
     - dqs_range and read at ff
     - MOS-gate loads with a slow/fast ratio of at most 2.3, and a swap input that moves the sample by
       one UI. Training marks windows that touch code 0 or 63 and takes one copy for the byte.
     - dqs bench (rows dqs_monotonic, dqs_step, dqs_range at every corner). Not built yet: the cocotb
       sweep of the DQ-to-DQS phase over one UI and the stuck-bit case.
   * - R6
     - The self-synchronising PRBS7 checker predicts b[n-6] xor b[n-7], so an all-zero stream counts no
       errors, and a shorted DQ or a dead DQS trains as a 64-code eye.
     - the failure flag
     - The checker also counts a run of more than 7 ones or 6 zeros as an error.
     - Not built yet: cocotb cases with one DQ held at 0, one at 1 and DQS stopped. The lane's own
       compare counts an all-zero stream as errors (tests/test_measure.py).
   * - R7
     - A 5-bit trim at 2 % spans 1.52:1 between its spare codes, against 1.42:1 of poly over the corners
       plus about 2 codes of comparator offset, so a 20 % switch share runs off the end at a corner.
     - ron_pd and rtt margin
     - A 6-bit trim with the switch at most 10 % of the leg.
     - benches/leg_trim.py (every code at three corners, at least 9 spare codes at each end). Not built
       yet: zq.pu_code and zq.pd_code at every corner.
   * - R8
     - The timing allowances leave 112.5 ps against the 150 ps that the stretch row asks at 1e-12, and a
       90 mV eye leaves 4 mV a side after half a VREF code and vref coupling.
     - stretch unmet at the limit
     - Design targets of 0.6 UI and 100 mV at ss_hot, with the budgets stated per side.
     - Not built yet: blocks.margin_ui at ss_hot and the model's unit test with a known eye and jitter.
   * - R9
     - The CPU count missed eqjit, the lanes' repeated block runs and the model fault, and a 43-bit
       pre-roll is only 1.9 LFEQ time constants, leaving 15 % of the start-up in the compared bits.
     - 30 minute aim
     - Each lane starts at the pattern's mean level and pre-rolls five LFEQ time constants. Benches
       print their CPU time.
     - ``make review-r9`` (lane at tt with twice the pre-roll, eye within 2 %, recorded in
       doc/review_runs/lane_r9.md by benches/preroll_check.py). Not run yet, because the two lanes
       cost about an hour of CPU. Every lane and write log prints cpu_s.
   * - R10
     - Biasing ncap below afeq does not keep it stable. If its negative conductance exceeds the afeq load
       conductance at ff_cold the output latches.
     - every read row at ff
     - The criterion is negative conductance below the load conductance at every corner and code.
     - ``make review-r10`` (eq output impedance and start-up transient at ff_cold,
       doc/review_runs/eq_stability.md).
   * - S1
     - deser8 has no reset and the self-synchronising checker passes at any bit offset, so two DQs can
       train clean and still return words shifted against each other.
     - wrong data after training
     - After the final codes, rd_train slips each DQ until a known marker aligns across the byte, with a
       time-out and a fail flag.
     - Not built yet: an RTL case with unequal divider phases. The lane compare searches latency and
       word boundary, so it cannot show this case.
   * - S2
     - With a permitted RTT of 54 ohm, 3 sigma of slicer offset and 10 mV of eq offset, every delay code
       fails at 0.70 VDDQ, so the VREF sweep never starts and a good bit is flagged.
     - false failure flag
     - When a boost code shows no window at 0.70 VDDQ, rd_train repeats its delay sweep at other VREF
       codes across the DAC before it rejects the code.
     - Not built yet: an RTL case with an offset eye.
   * - S3
     - Swap moves the sample by exactly one UI, where the eye repeats, so it adds no new phase. At
       ff_cold with 600 ps of range a 350 ps eye centred at 130 ps is clipped at both ends, and training
       keeps a narrower whole eye below 0.5 UI.
     - wrong eye chosen at ff
     - A whole eye of width W fits at any skew only if the range is at least one UI plus W. A 7-bit code
       with at least 1 ns of range at ff_cold keeps the 25 ps step.
     - Open: dqs_dly has a 6-bit code in this version. Listed in signoff/pending with the RTL skew sweep.
