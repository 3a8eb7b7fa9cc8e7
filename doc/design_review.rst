Design review
=============

The plan was reviewed before any circuit was drawn, against the specification and its locked limits.
Each finding below was shown with a worked case, and the plan was changed to meet it without easing a
limit. The last column names the test or run that covers the finding in this project. Where that test
belongs to a part that is not built yet, the row says so, and the part stands in signoff/pending.

Rows D1 to D7 come from a later review of the first lane, in which every netlist and bench was read,
short block runs were made at one corner each and the lane's CPU time was profiled. Rows G1 to G5 come
from a review of the planned DQS-path change (gate, idle state and 7-bit delay line), which moved the
gate out of this version. Rows D8 to D13 come from a review of the trained lanes at three corners (read
as waveforms, and run on channels the project had not seen), and rows B1 to B4 from a review of the
budget change that followed it. Rows D14 to D18 come from a review of the corners work, read as
netlists and as the lanes' logs and eyes of a clean-clone CI run on an idle machine, with the lane
trained and run on generated channels of 15, 20 and 25 dB.
Rows D19 to D23 come from a review of the closing work (the drawn eq and the flow), read as netlists,
plots and the logs of a clean-clone CI run on an idle machine, with the lane also run on boards and
corners the project had not seen and on codes trained at tt with tt devices at another supply or
temperature.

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
     - lane.centre_err_ps at every corner (row model_match_phase). The block runs measure the whole
       DQS path through the long channel at code 0 in both swap states, with the byte clock load, and
       the model compares the clk_e pin edge against the eye centre as the lane does.
   * - R2
     - A VREF DAC of 0.55 to 0.95 VDDQ puts mid-code at 0.75 VDDQ, 86 to 110 mV above the eye centre at
       ss_hot, so the first DQS sweep finds no window and flags a bit whose eye is a legal 90 mV.
     - read_prbs with trained codes
     - The DAC spans 0.55 to 0.85 VDDQ with code 32 at 0.70 VDDQ. Training starts there and repeats the
       DQS sweep at the trained VREF.
     - vref_dac bench (code 32 and range at every corner) and the rtl bench case r2_rtt66_eye90mv: the
       pad's mean moved to the 66 ohm centre and every pulse scaled to a 90 mV eye; it trains with no
       flag.
   * - R3
     - ZQ had no VDDQ/2 reference. At the DAC's lowest code the pull-up lands at 196 ohm and the
       termination at 49 ohm, while the pull-down copies the error and ron_pd hides it.
     - rtt
     - A matched res_high_po divider (zq_ref) sets the comparator threshold at VDDQ/2.
     - zq bench at every corner (rows ron_pd and rtt, with the comparator's threshold printed as
       threshold_mv), doc/review_runs/zq.md. The planted fault tests/faults/zq_ref_unit_length.patch
       draws one zq_ref unit short, and row rtt catches it.
   * - R4
     - The eq input range stopped at 0.72 V. At ss_hot with RTT at 66 ohm the low level is 0.645 V, six
       zeros on the short channel reach it, and the tail leaves saturation. dqs_rx shares the common
       mode.
     - read at ss on the short channel
     - eq and dqs_rx accept 0.35 VDDQ to VDDQ with every device saturated at every corner. The short
       channel runs on transistors at every corner.
     - ``make review-r4`` (eq DC sweep from 0.60 V at every corner, doc/review_runs/eq_range.md) and
       lane_short at every corner. ``make review-r4-dqs`` steps dqs_rx, driven behind 24 ohm at the
       smallest DQS pad swing and loaded by dqs_dly and the byte clock load, from 0.35 VDDQ to VDDQ at
       every corner: every device stays saturated, by 159 mV or more (xtail at ss_hot), and the edges
       move by 1.6 ps or less (doc/review_runs/dqs_rx_range.md). ``make review-rtt66`` runs both lanes
       at ss_hot with ZQ against 264 ohm, so the termination trims to 66 ohm: 0 errors of 128 bits on
       both channels, eyes of 667 and 736 mV (doc/review_runs/rtt_66.md).
   * - R5
     - A 600 ps range against a 500 ps UI clips the window for 40 % of DQ-to-DQS phases, bits choose
       different copies and the byte's common window is empty. MIM loads move 2.9 times from slow to
       fast, leaving about 540 ps at ff.
     - dqs_range and read at ff
     - MOS-gate loads with a slow/fast ratio of at most 2.3, and a swap input that moves the sample by
       one UI. Training marks windows that touch code 0 or 63 and takes one copy for the byte.
     - dqs bench (rows dqs_monotonic, dqs_step, dqs_range at every corner) and the rtl bench cases
       g4_skew_000ps to g4_skew_438ps (eight DQ-to-DQS skews over one UI at the ff_cold step) and
       r6_dq_stuck_low.
   * - R6
     - The self-synchronising PRBS7 checker predicts b[n-6] xor b[n-7], so an all-zero stream counts no
       errors, and a shorted DQ or a dead DQS trains as a 64-code eye.
     - the failure flag
     - The checker also counts a run of more than 7 ones or 6 zeros as an error.
     - rtl bench cases r6_dq_stuck_low, r6_dq_stuck_high and r6_dqs_stopped, each flagged. The lane's
       own compare counts an all-zero stream as errors (tests/test_measure.py).
   * - R7
     - A 5-bit trim at 2 % spans 1.52:1 between its spare codes, against 1.42:1 of poly over the corners
       plus about 2 codes of comparator offset, so a 20 % switch share runs off the end at a corner.
     - ron_pd and rtt margin
     - A 6-bit trim with the switch at most 10 % of the leg.
     - benches/leg_trim.py (every code at three corners, at least 9 spare codes at each end) and the zq
       bench, which prints zq.pu_code and zq.pd_code (stretch rows) and the spare codes at every
       corner: 9 or more at each end. No row bounds the spare codes (signoff/pending, zq_margins).
   * - R8
     - The timing allowances leave 112.5 ps against the 150 ps that the stretch row asks at 1e-12, and a
       90 mV eye leaves 4 mV a side after half a VREF code and vref coupling.
     - stretch unmet at the limit
     - Design targets of 0.6 UI and 100 mV at ss_hot, with the budgets stated per side.
     - lane.margin_ui at every corner (stretch row margin_1e12) and the model's unit test
       test_margin_takes_each_timing_allowance_once in tests/test_model.py.
   * - R9
     - The CPU count missed eqjit, the lanes' repeated block runs and the model fault, and a 43-bit
       pre-roll is only 1.9 LFEQ time constants, leaving 15 % of the start-up in the compared bits.
     - 30 minute aim
     - Each lane starts at the pattern's mean level and pre-rolls five LFEQ time constants. Benches
       print their CPU time.
     - ``make review-r9`` (lane at tt with twice the pre-roll, recorded in doc/review_runs/lane_r9.md
       by benches/preroll_check.py): the eye moved by 0.33 % in height and 0.11 % in width at the
       first pre-roll of five time constants of the closed-loop LFEQ pole (21.7 MHz at ss_hot, 74
       bits). A first run moved the eye by 2.1 %, because DQS was parked before its first edge and its
       duty cycle drifted with the channel's slowest skin branch; DQS now starts at its running mean.
       The same criterion then set a shorter pre-roll (doc/review_runs/lane_cost.md): windows of one
       long-channel transient at tt and ss_hot show 37 bits (2.5 time constants) moving the eye by
       0.00 % when doubled, and 18 bits by 2.09 % in width at tt, so the lanes pre-roll 37 bits.
       ``make review-r9`` now runs both lanes at ss_hot with 74 bits and measures the eye after 37 and
       after 74 in the one transient: 0.00 % on both channels (hand-picked codes, 128 bits compared,
       218 simulated). Every bench prints cpu_s.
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
     - rtl bench case s1_deser_phases (word boundaries 0, 5, 11, 2, 15, 7, 9 and 13 across the byte,
       every DQ aligned to the marker). The lane compare searches latency and word boundary, so it
       cannot show this case.
   * - S2
     - With a permitted RTT of 54 ohm, 3 sigma of slicer offset and 10 mV of eq offset, every delay code
       fails at 0.70 VDDQ, so the VREF sweep never starts and a good bit is flagged.
     - false failure flag
     - When a boost code shows no window at 0.70 VDDQ, rd_train repeats its delay sweep at other VREF
       codes across the DAC before it rejects the code.
     - rtl bench case s2_offset_eye: no setting at VREF code 32 passes, and every bit trains at VREF
       12 to 15.
   * - S3
     - Swap moves the sample by exactly one UI, where the eye repeats, so it adds no new phase. At
       ff_cold with 600 ps of range a 350 ps eye centred at 130 ps is clipped at both ends, and training
       keeps a narrower whole eye below 0.5 UI.
     - wrong eye chosen at ff
     - A whole eye of width W fits at any skew only if the range is at least one UI plus W. A 7-bit code
       with at least 1 ns of range at ff_cold keeps the 25 ps step.
     - dqs bench: 1444 ps of range at ff_cold and a largest step of 23.3 ps at ss_hot
       (doc/review_runs/dqs_7bit.md), and the rtl bench cases g4_skew_000ps to g4_skew_438ps.
   * - D1
     - The dqs bench loads clk_e and clk_o with a 6 um tail and 4 um of precharge, where the slicers
       present 32 um and 18 um. With the byte's real load at ss_hot, the dqs_dly edges at code 0 take
       278 and 304 ps (20 to 80 %) and the insertion delay rises by 97 ps, so the dqs figures and the
       model's DQS table would be about 100 ps off.
     - model_match_phase and read at ss_hot
     - The clock drivers are sized and tapered for the real load, and every bench uses one shared model
       of the real clock pins.
     - dqs bench with byte_clock_load (dqslice/clockload.py, built from the slicer and deser8 leaves)
       at three corners, doc/review_runs/dqs_7bit.md. The clock edge at the slicer pin at ss_hot is
       98 ps rising and 90 ps falling (20 to 80 %), from drivers of 6/15 um and then 28/70 um.
   * - D2
     - The pd2nw_05v5 model of the upper pad clamp places 600e-12 ohm between the pad and an inner node.
       Each point then needs about 12 Newton iterations, and the lane costs 14.4 CPU s a bit, too slow
       for CI.
     - every read row in CI
     - The upper clamp in circuits/esd.sp is the PDK's ESD diode cell
       sky130_fd_pr__diode_pd2nw_05v5_esd (area 26, which the cell scales by 1.54 to the same 40 um2
       junction) and has no such resistance. The lane runs with KLU, and with bypass from a nodeset
       taken from a first operating-point run.
     - The lane log prints its CPU seconds a bit (cpu_s and cpu_s_per_bit from benches/lane.py, in the
       signoff benches lane and lane_short).
   * - D3
     - Ten slicer offset samples at ss_hot, at the eq output common mode, give a sigma of about 5.6 mV
       against a budget of 5 mV. Seeds 1 and 2, and seeds 4 and 5, returned identical samples.
     - read margin
     - The offset bench runs in the configuration at every corner (rows slicer_offset_before and
       slicer_offset_after) and shows that its samples are independent.
     - offset bench (rows slicer_offset_before and slicer_offset_after, ten samples at tt in CI),
       doc/review_runs/offset.md. The identical pairs were not a seeding fault: the hand deck read the
       offset in 0.4 mV steps, and two pairs of samples whose devices drew differently landed in the
       same step. The bench prints each sample's draws, and all ten differ at each corner. The sigma
       still misses its budget (6.35, 6.75 and 5.78 mV at tt, ss_hot and ff_cold), listed in
       signoff/pending as slicer_offset_sigma.
   * - D4
     - The ser8 bench loads its output with about 20 fF, while the predrv input is about 80 fF, so the
       ser8 duty figure reads better than it is.
     - write margin
     - The ser8 deck drives the whole write driver (predrv and twelve legs at code 32) into the DRAM
       termination.
     - ``make ser8-dcd`` at three corners (doc/review_runs/ser8_dcd.md): DCD 7.2, 8.3 and 6.8 ps at
       tt, ss_hot and ff_cold against 10 ps; at ss_hot the lows are 16.5 ps longer than the highs.
   * - D5
     - The read figures in the README have no stored log, and no bench run by CI produces them.
     - figures without a source
     - Every README figure names the bench that makes it and its log.
     - The README table, where each figure names its bench and the log that bench prints to
       (build/signoff/dqslice/spec/BENCH/CORNER/command.log).
   * - D6
     - Between bursts the termination holds both DQS pads at VDDQ, and at tt dqs_rx sits at its balance
       point. A disturbance of +/-10 mV at 37 MHz on one pad then gives three clock edges in 60 ns.
       These clock the slicers and deser8, which has no reset, and the word boundary is lost.
     - burst reads
     - Reads stay continuous in this version, as the benches run them. The burst mode (gate, idle
       state and flush) follows once the specification is built (see G1 to G3).
     - Stated in the architecture. No test in this version.
   * - D7
     - Through the long channel clk_o rises a median 462 ps after clk_e at ss_hot (449 to 471 ps) and
       478 ps after it at ff_cold, against 500 +/- 15 ps. The short channel at tt gives 498 ps. The
       error grows with the loss of the DQS channel and with the corner, and the dqs bench, run without
       a channel and with a light load, cannot see it. At ss_hot the receiver output (xdqs.clk) is high
       for 492 ps of 1000, so dqs_rx accounts for about 8 ps and the delay line with its drivers for
       about 30 ps at code 42.
     - odd-bit timing and the model's phase
     - The spacing is held within the budget at every corner and code with the real load. The dqs bench
       drives the DQS pads through the long channel and prints the spacing.
     - dqs bench through the long channel with the byte clock load: clk_o rises 499.3 to 502.6 ps
       after clk_e over every code at the three corners (doc/review_runs/dqs_7bit.md). Much of the
       first error came from the lane bench, which parked DQS before its first edge, so the duty cycle
       still drifted with the channel's slowest skin branch (about 160 ns) in the compared bits. The
       lanes print clock_spacing_ps as well.
   * - G1
     - With a gate, a BL8 burst delivers one strobe edge a bit, but deser8 needs further edges to
       capture bit 7 and load its word. A reset held while the gate is closed also clears the bits still
       in the line (about 5 edges at ss_hot near code 127).
     - burst reads
     - Gating and bursts move to the burst mode, with a flush of the last half-word. Reads stay
       continuous in this version.
     - No test in this version. The burst mode comes later.
   * - G2
     - Starting from the parked level, the first preamble edges arrive 70 to 100 ps late and 33 to 57 ps
       early compared with the steady edges that training sees.
     - first bit of a burst at ss_hot
     - In the burst mode, a DQS table measured with a gated strobe, or a fixed boost ahead of dqs_rx.
     - No test in this version. The burst mode comes later.
   * - G3
     - An intentional offset of 30 to 45 mV in dqs_rx shortens the high phase by 22 to 36 ps, where the
       DCD budget is 10 ps.
     - duty budget
     - In the burst mode, symmetric hysteresis or an offset that the gate enable removes.
     - No test in this version. The burst mode comes later.
   * - G4
     - If the delay line grows to 7 bits while rd_train still clips at code 63, a whole window exists
       for only about 21 % of DQ-to-DQS phases at ff_cold.
     - read at ff_cold
     - The bounds and code registers of rd_train follow the width of the delay code.
     - rtl/rd_train.sv takes the code width as a parameter (7 bits). rtl bench cases g4_skew_000ps to
       g4_skew_438ps: a whole window is chosen at every skew, and no bit is marked clipped.
   * - G5
     - A 128-code DQS table rebuilt by every lane bench at three corners adds about 180 CPU min, and the
       longer line adds about 550 FETs to the lane.
     - CI time aim
     - The table comes from one run of the whole path at code 0 and one code-stepping run of the line
       alone. The static devices cost little with bypass.
     - dqslice/blocks.py: the whole path at code 0 in both swap states, and one code-stepping run
       through the slice without the channel (a run of the line alone gave added delays up to 107 ps
       off). The run steps eight codes and saves every node of both lines; dqslice/codestep.py builds
       each of the 128 codes from the stage delays, within 4.2, 7.8 and 5.5 ps of a full sweep at tt,
       ss_hot and ff_cold, for about 2 CPU min in place of 22 to 33. A block run cost 568 CPU s at tt
       by hand against the 5 min planned (signoff/pending, block_run_cost). Bench CPU seconds are
       printed in the CI log.
   * - D8
     - The DQS block run set its swap at 14 ns and counted clock rises from fixed times. A board
       channel with about 4.8 ns of delay brought the first clock rise near 10 ns, and the block run
       stopped with two rises where three were needed, so nothing could train on that channel.
     - every read on a longer channel
     - Every time window of a block run follows the channel's group delay, taken from its netlist by
       nodal analysis (dqslice/channel.py netlist_delay): the DQS run's swap and end, the rises it
       counts (from one channel delay after the first), and the read runs' pulse spacing.
     - tests/test_blocks.py, the simulation test on tests/cases/chan_board_5ns.sp (5.31 ns of group
       delay, 12.6 dB, made by ``make test-cases``): the DQS block run at tt measures both swap
       states. A unit test holds the read windows to the channel delay.
   * - D9
     - The model took its DQS table through the long channel only. On the short channel the data
       arrives about 2.25 ns earlier, so the model's phase was 130 to 136 ps off and the trained code
       put clk_e 88 to 124 ps after the transistor eye centre.
     - timing margin, and the model's phase on any channel but the long one
     - The DQS path at code 0 runs through every channel that the model samples, and the block-run
       file holds one strobe a channel (format dqslice-blocks-2). The model samples each channel with
       its own.
     - Rows model_match_phase and model_match_phase_short at every corner (lane bench), and
       tests/test_model.py (each channel samples with its own strobe; a channel without one fails).
   * - D10
     - At each clk_e edge the slicers kick the eq outputs by a median 108 mV differential and 194 mV
       common mode at tt, settling in about 150 ps, inside the sampling aperture.
     - margin near the limit
     - Recorded at three corners. On the ZQ codes it cost the long lane at ss_hot 13 % of its eye, and
       the model missed it by 20.7 %. Cross-coupled neutralisation cancelled the differential kick but
       deepened the common-mode dip and loaded the eq, and the eye fell further. A 20/0.25 um pair took
       the kick out of the eye but missed 5 mV at a 1.4 V common mode at ff_cold, as did 24 and 28 um.
       The input pair is now 32/0.25 um, whose kick is over by 150 ps; the offset sigma is 6.3 to 7.5 mV
       (signoff/pending, slicer_offset_sigma).
     - The lane prints kickback_diff_mv and kickback_cm_mv on both channels (dqslice/measure.py
       kickback, tests/test_measure.py). `make review-kick` (benches/kick_read.py) runs the read path
       with the slicers still and clocked and prints the kick's share of the level after the clock
       (measure.kick_share); doc/review_runs/slicer_kickback.md. The CI figures are in the README.
   * - D11
     - The model's eye was lower than the transistor eye on every channel and corner but the lossiest,
       by 16.5 to 18.4 % in height on the long channel and 24 to 54 % on the short one, and more so
       the larger the eye.
     - model_match_height on a lossier channel or at a crossed corner
     - The eq compresses at the data rate. A full-swing pulse measured its main cursor already
       compressed, so superposition understated the inner eye. The read run now takes a pulse at a
       tenth of the swing and the eq's output against the small-signal superposition at the main
       cursors of 24 full-swing PRBS7 bits, and the model applies that transfer after the
       superposition. The eq's DC transfer overstated the eye by 14.5 %, because the LFEQ loop
       linearises the stage at DC, and a transfer from the edges of two isolated pulses stopped at the
       peak of one pulse and left the short channel 21.2 % low at ff_cold.
     - doc/review_runs/model_error.md and doc/attempts/model_match_height_short.md; rows
       model_match_height and model_match_width on both channels at every corner (CI run of 8651ff9:
       0.9 to 14.0 % in height, the rest mostly the slicers' kickback). On the ZQ codes (CI runs of
       6252878 and b3893c9) training picked boost 6 on the long channel at ss_hot and the height missed
       at 20.7 % (doc/attempts/model_match_height_ss_hot.md). With the smaller slicer input pair (D10)
       the lanes read 0.9 to 18.7 % from the model in height at the three corners, the most on the long
       channel at ss_hot, where the clocked slicers still take up to 6 % of the eye at boost 6 and the
       model has none of it (`make review-kick`, doc/review_runs/slicer_kickback.md).
   * - D12
     - The CI run cost 301 CPU min, where a 2-core machine allows about 200 in CI's 120 min.
     - every landing on a 2-core machine
     - One lane bench a corner for both channels with one set of block runs and a shorter transient,
       cheaper block runs, and the logic bench on block-run input made without transistors, whose
       PRBS checkers judge a word only when it is valid. The dqs bench has no measured saving.
     - .ci/run prints the CPU seconds of every bench and fault run and their sum, and fails on a log
       without a cpu_s line. The sum was 387 CPU min in the CI run of 958dbba, with the zq, eq_ac,
       eqjit and offset benches and the zq fault, above 200 (signoff/pending, cpu_budget).
   * - D13
     - Read energy charged the whole DQS path to one DQ bit, where the field quotes a byte's energy
       per bit with the strobe shared by eight bits.
     - none (the row reads the conservative figure)
     - The lane prints dq_path_mw, strobe_path_mw and energy_byte_pj beside energy_pj, on both
       channels. The byte clock load has its own supply, and energy_pj counts it.
     - Lane logs. The lane's first run also showed that the clock load put each deser8 clock
       inverter's NMOS across the supply (about 5 mW); its output is now a node of the load
       (tests/test_clockload.py).
   * - B1
     - The first budget took the dqs bench for 128 separate runs. It is one code-stepping transient,
       and one period a code lets an edge in flight see two codes.
     - the budget was unreachable as written
     - The dqs budget is 12 CPU min a corner, reached only by measured savings checked against the
       present transient at ss_hot on every code.
     - doc/review_runs/dqs_cost.md: an overlapped sweep at ss_hot came 8.5 ps and then 4.3 ps off the
       sequential run (limit 2 ps), and a deck without the channel saved nothing. The bench keeps its
       schedule (signoff/pending, dqs_cost).
   * - B2
     - Every lever of the lane-cost study was already in the lane deck, so a budget of 2 CPU s a bit
       had nothing behind it.
     - the whole specification does not fit a 2-core machine
     - The budget counts a saving only once a run has measured it.
     - doc/review_runs/lane_cost.md and doc/review_runs/blocks.md, section Cost; .ci/run CPU sum.
   * - B3
     - With two lanes at once, a RUSAGE_CHILDREN difference around one of them counts the other too.
     - the budget's evidence would be wrong
     - Each ngspice process's CPU from os.wait4 on that process, and the bench's cpu_s from one
       difference of its own and its children's CPU around the whole command.
     - tests/test_spice.py: two overlapping children of 0.4 and 1.6 CPU s, in both orders, each get
       their own.
   * - B4
     - A kickback taken over 200 ps after each clk_e rise also catches the next data edge.
     - a misleading figure near the limit
     - Each kick is taken from the level just before the rise, over 150 ps, only where the bit equals
       the next one (and the one before).
     - tests/test_measure.py: synthetic waves with data edges and with kicks after rises only, kicks
       of both signs, garbled input.
   * - D14
     - The pending list put CI at 387 CPU min, the lane at 36 to 38 CPU min a corner and the dqs bench
       at 46 to 56. The same commit on an idle machine took 146.8 CPU min (the lane 1.60 to 1.87 CPU s
       a bit). The earlier figures came from runs beside other simulations.
     - four cost rows wrong, and work spent on a budget that was met
     - CPU figures come only from a .ci/run with nothing else on the machine. Rows that meet their
       budget leave signoff/pending, and the rest quote that run.
     - .ci/run's CPU sum in the final CI run of each change (README, Results).
   * - D15
     - ``benches/lane.py --long-netlist FILE`` reached the transistor lane only, while the block runs,
       the model and rd_train kept chan_long. A 25 dB board read 29 of 128 bits in error at ss_hot on
       the long channel's codes.
     - a user's own channel is trained on another channel
     - ``--long-channel`` and ``--short-channel`` (``make lane LONG_CHANNEL=... SHORT_CHANNEL=...``)
       carry one netlist through the block runs, the model, training and the lane. The decks use the
       file's own subcircuit name, and a file that holds no single two-port subcircuit fails before ZQ
       calibration starts.
     - tests/test_lane_bench.py: one run's block-run and lane decks name the same channel file (deck
       text, no ngspice). doc/review_runs/lane_25db.md: ``make lane CORNER=ss_hot
       LONG_CHANNEL=tests/cases/chan_25db.sp``, whose five long-channel decks all include that file.
   * - D16
     - Through a generated 25 dB board (1.12 m, 8.3 ns) at ss_hot, clk_o first rose 5.24 ns after the
       pad edge, past the fixed 4.2 ns that placed the DQS run's swap, and the block runs stopped with
       "1 clock rises between 2.2e-08 and 2.32e-08 s, 2 needed".
     - blocks the lane on a channel past about 20 dB
     - The DQS run reads both clocks' first rises, and where the later one passes the bound it runs
       again with the swap placed after it. The compared words of a lane also wait for the channel's
       delay where it is longer than a word.
     - tests/test_blocks.py: the window arithmetic with a first rise 5.2 ns after the pad edge (two
       counted rises in each swap state) and the repeat rule. doc/review_runs/dqs_25db.md: the DQS block
       run on that board at ss_hot. The lane on that board trains and runs, and reads 11 of 128 bits in
       error on the 37-bit pre-roll and none with twice the pre-roll (doc/review_runs/lane_25db.md), so
       the pre-roll rule for such a board is still open.
   * - D17
     - The model read above the transistor eye in height by 7.1, 18.7 and 0.9 % on the long channel at
       tt, ss_hot and ff_cold, 1.3 points from its row at ss_hot. The lane printed the error without
       its sign; with it, the model was above at ss_hot and on the long channel at tt and below on the
       short channel at tt and on both at ff_cold. Both signs come from the slicers, which the block
       runs hold still: after each clock rise they pull the eq outputs 20 to 24 % towards zero for
       about 100 ps, and once latched they push them 25 to 35 mV towards the decision.
     - an optimistic model lets training and the 1e-12 estimate err unsafe
     - The lane prints the signed errors (eye_mv_model_over_pct, eye_ui_model_over_pct). A second,
       clocked read run of each code put the model within 5.6 % of the schematic lanes, but its decks
       made ngspice 45 abort at ff_cold in clean-clone CI and took the CI run over 200 CPU min, so it
       is not in the design; the still model stays, within its 20 % rows.
     - Rows model_match_height and model_match_width on both channels at every corner, on the
       extracted eq (README, Results). doc/attempts/model_match_kick.md (five attempts, schematic
       lanes before and after) and doc/review_runs/model_kick.md (still and clocked read decks);
       signoff/pending, model_kick.
   * - D18
     - dqslice/zq.py ran the zq_cal RTL through tb/runner, so the library climbed to the testbench, and
       it took CODE_OHM from dqslice/blocks.py, which imported zq back.
     - makes the library hard to read and to reuse
     - The ZQ loop around the RTL (calibrate, trim_codes and the loop run) is tb/zq_cal.py, and a
       bench hands BlockRun its calibration. CODE_OHM is in dqslice/registers.py.
     - tests/test_imports.py reads the import statements of dqslice, tb and benches and fails on a
       circle or an import from dqslice into tb or benches; the zq bench at tt prints the same codes
       and ohms. The DQS code-stepping deck is dqslice/dqs.py, which benches/dqs_bench.py and
       dqslice/codestep.py both import, so that test sees it; the decks it writes are the same text as
       before the move.
   * - D19
     - Trained at tt (long channel boost 2, VREF 31, DQS 46, swap 0; short 5, 31, 81, 0) and run on
       those codes with tt devices at 1.71 V, the clk_e rise moved +290 ps (long) and +323 ps (short)
       against the eye centre. The long lane read 24 of 128 bits in error, and the short one read none
       only because the lane's bit check takes the best of every alignment, after the sample had
       slipped one UI against the trained word boundary. At 125 °C the moves were +61 and +90 ps, at
       −40 °C −30 and −48 ps, without errors. The DQS path is an inverter chain of 2.7 ns at code 0 at
       tt (3.3 to 3.8 ns at the trained codes) whose delay moves about 8.5 % for 5 % of VDD, while the
       DQ path from the pad to the slicer input is a few hundred ps.
     - a supply drop within the specification after training breaks the read
     - A drift figure (the largest absolute change of the DQS delay less the DQ delay over 1.71 and
       1.89 V by −40 and 125 °C, tt and ss devices, codes 0, 127 and the trained ones, both swap
       states) of at most 75 ps, re-centring in rd_train, the lane's word alignment printed, and a DQS
       path that drifts less (a DLL is the lever that follows supply and temperature together).
     - Not built yet: signoff/pending, read_drift.
   * - D20
     - On a 25 dB board (8.3 ns) that the project had not seen, the lane trained at ss_hot read 19 of
       128 bits in error with the slicer-input eye open (127 mV, 0.70 UI), clk_o 589 ps after clk_e
       against 500 ± 15 ps, and the model 21.2 % over the lane. The project's own 25 dB board read 11
       errors on the 37-bit pre-roll and none with twice it. On a 20 dB board the lane read no error
       (240 mV, 0.79 UI, clk_o at 527 ps, model +13.1 %).
     - the read fails past about 20 dB
     - A pre-roll and a compared window that follow the channel's settling, and the DQS duty cycle
       held through a lossy channel (dqs_rx_duty).
     - Not built yet: signoff/pending, lossy_board and dqs_rx_duty.
   * - D21
     - On both project channels every VREF code passes at the trained delay (the DAC moves the slicer
       input by 391 mV against a 627 mV eye at ss_hot), so rd_train returns code 31 on every channel
       and corner, while the offset bench's after_mv is the residual of a VREF centred on the two
       slicers' mean offset, which training does not produce there.
     - a datasheet figure that training does not deliver
     - The datasheet's offset section gives the code that training chose on each channel and corner,
       bit 0's VREF window in codes and the worst offset left at that code (offset.residual_at_code),
       and says where training finds no VREF edge. The lane prints the window (vref_height_codes).
     - dqslice/datasheet.py's offset section from the lane and offset benches of each CI run, and its
       tests in tests/test_datasheet.py; tests/test_offset.py for the residual at a code (known
       answer, sign, both orders, garbled input).
   * - D22
     - The Makefile installed requirements.txt with pip into whatever python3 came first. With a Debian
       system Python (PEP 668) ``make lane`` stopped at set-up with "externally-managed-environment";
       this image's pyenv Python hid it.
     - a new user cannot start
     - The packages go in a virtual environment under build/, which every make target and signoff's
       benches use (its bin first on PATH).
     - doc/review_runs/newcomer.md: ``make lane`` and the unit tests in a fresh clone with
       /usr/bin/python3 (3.13) as python3 and an empty HOME (608 unit tests passed, the lane reached
       its figures, the trained codes of the CI run of 60a6ccf); ``make test`` through the venv in
       the clean-clone CI run of a451048.
   * - D23
     - The flow cost 69 to 79 CPU min where the budget planned about 20. With it the CI run took
       261.4 CPU min (ed75ab1), and a trial of the same sign-off pinned to two CPUs ended SIGNOFF PASS
       after 130.5 min at 236.4 CPU min, past the 120 min that CI allows.
     - the whole specification cannot be signed off in one CI run on a 2-core machine
     - The model's rows print from the lane bench's own block runs, and the blocks bench leaves the
       sign-off. The flow's global router keeps 60 % of met1 and 30 % of met2 free, its antenna repair
       after global routing takes a 60 % ratio margin, and detailed routing reuses the global router's
       access points, with the stock repair and a second routing only where antennas remain: 50.3 CPU
       min by hand with every flow row met (doc/attempts/flow_timing.md, attempts 5 and 6). A schedule of
       the dqs bench's codes from their own operating points was estimated and saves nothing
       (doc/review_runs/dqs_cost.md).
     - .ci/run's CPU sum with the flow in the sign-off: the clean-clone CI run of a451048 ended
       SIGNOFF PASS on both configurations in 41 min at 206.1 CPU min (flow 54.4), still 6 over 200, so
       signoff/pending keeps cpu_budget with every lever tried.
   * - D24
     - The datasheet gave neither the write bench's DRAM end and pad load nor read training's
       patterns.
     - wrong-end write margin, training failing on other patterns
     - Both are stated.
     - the datasheet of the clean-clone CI run of a8e1669

Crossed corners
---------------

Before the corners were taken as closed, each block's shortest bench was run once at four crossings
that the specification's ranges allow and the locked corners leave out: ss_cold, ff_hot_low (1.71 V),
ff_rc_high and ss_rc_low (``make crossed``, doc/review_runs/crossed_corners.md, schematic except the
eq, whose checks run on its extraction, outside CI). Every block worked at every crossing, and ZQ held
ron_pd and rtt. Four budgets were missed, and each stands in signoff/pending: the extracted eq's lowest
boost code gives 3.67 dB at ss_cold against the 2 dB that its row asks at ss_hot (crossed_eq_boost), the ser8 output has 16.1 ps of duty-cycle distortion
at ss_cold against 10 ps (crossed_ser8_dcd), the pad edges reach 221 ps at ss_cold (predrv_budget), and
the legs' trim switch takes 10.2 to 12.7 % of a leg at three crossings against the 10 % of R7
(crossed_leg_switch).
