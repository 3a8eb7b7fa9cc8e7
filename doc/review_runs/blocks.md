# Block runs and the model's read rows

The `blocks` bench (`python3 benches/blocks.py`) simulates the read path's blocks in transistors at one
corner, writes the block-run file and runs the statistical model on it. `python3 -m dqslice.blocks
--corner CORNER --out FILE` writes the block-run file alone. Every run is a schematic ngspice run with one
thread, and nothing is cached.

## Block runs

| run | deck | gives |
|---|---|---|
| read path, one process per channel running each of its boost codes in turn | PWL DRAM source behind 40 ohm with the lane's 80 ps edges, dram_pad, channel, dq_drv idle with its termination on (four pu_legs at trim 32), esd, vref_dac at code 32, eq, both slicers at static clocks (one evaluating, one precharging) | mean output at VREF 32, a pulse at a tenth of the swing scaled to a full swing, the eq's output against the small-signal superposition at the main cursors of a full-swing PRBS7 burst, and the vref gain from operating points at VREF 31 and 33 (long channel) |
| VREF DAC | the DAC alone, one operating point a code | 64 levels |
| slicer | twelve slicers at the eq's output common mode (aperture steps, sensitivity levels of 1 to 50 mV, offset ramp), each with its own two-stage clock buffer, inputs through 300 ohm, a deser8 flop on each output | offset, sensitivity, aperture, clock to output, sampling delay |
| DQS path, one per channel read | both DQS pads driven from the DRAM model through the channel, dqs_slice at code 0, the byte clock load of eight DQ bits, swap set part way through | clk_e and clk_o rise after the rising DRAM boundary, both swap states, for that channel |
| code step | the DQS bench's code-stepping deck (slice without a channel) at codes 0, 8, 16, 24, 32, 64, 96 and 127, every node of both lines saved | added delay of each of the 128 codes, from the stage delays (dqslice/codestep.py) |

Each read run starts from an operating point with the DRAM driver at the pattern's mean level and 3 ns
later sends a one-UI pulse at a tenth of the swing. 27.2 ns after that it sends 24 full-swing bits of
PRBS7, which reach the eq 0.5 ns after the small pulse's window (one channel delay and 26.7 ns) closes,
and it ends one channel delay and 12.5 ns after the burst leaves, at a 30 ps step bound. The file's
pulse is the small one, read against the eq's output over the UI before it leaves the source and scaled
to a full swing, and the file's transfer pairs the small-signal superposition with the eq's output within
50 ps of each bit's main cursor (doc/attempts/model_match_height_short.md). The long and short channels run at every boost code and the 12 dB channel at code 7, the
only code its row reads (`--every-code` runs all eight).

The aperture comes from input steps that cross the clock edge in 5 ps increments. A step from -a to +b
flips the decision where the slicer's sampling weight ahead of the step is b/(a+b), so steps of 45 to 5 mV
and 5 to 45 mV give the 10 % and 90 % points and the equal step gives the sampling delay. The offset is
the nominal one (no mismatch), read from a 0.3 mV-a-cycle ramp.

Several choices in the decks came from failed or slow first runs.

- ngspice's expansion of the kit's device subcircuits grows about with the square of the number of read
  paths in a deck. One read path cost 8 CPU s, two cost 24 s and four 68 s, so each read path runs in
  its own process.
- With static clocks deser8 only loads the slicer outputs, which the eq does not see, and it doubled the
  transient cost of a pulse. The read deck leaves it out.
- With a step bound of 100 ps the pulse was up to 150 mV off the one at 10 ps. At a 20 ps bound the
  PRBS7 eye by superposition (long channel, boost 7, tt) is 595.6 mV and 0.76 UI, against 594.6 mV and
  0.78 UI at 5 ps and 597.2 mV and 0.77 UI at 10 ps, at half the cost of 10 ps.
- With bypass on, the operating point at ff_cold put vref at VDDQ, and the vref gain came out as zero.
  The read decks now run without bypass, and a read run fails when its transient does not start within
  1 mV of the operating point.
- The slicer's kickback through the 300 ohm inputs crosses any level at the pin more than once, so the
  step and ramp times are taken at the source.
- From the split start the first clock rise at the slicer pin comes 157 ps (tt) early. A window fixed in
  time took that rise in at ss_hot (158 ps of spread). The DQS delay first came from the rises from 1.8 ns
  after the first one.
- The DQS run set its swap at 14 ns, so a board channel of about 4.8 ns left two clock rises before it
  and the run stopped. The swap and the end of the run now follow the channel's group delay over 0.1 to
  1 GHz, taken by nodal analysis of the channel netlist (dqslice/channel.py, netlist_delay: 1.02, 3.34
  and 3.99 ns for the short, long and 12 dB channels against 0.98, 3.23 and 3.88 ns of line delay). The
  later clock's first rise comes within DQS_PATH (4.2 ns, against 3.97 ns at ss_hot on the long channel)
  of the first edge reaching the pad. Two rises are taken in each swap state.
- Through a lossy channel the pad's mean level settles over several rises: on the long channel at tt
  clk_e came 8.5 ps early at the second rise and 1.3 ps at the fifth, and on the 5 ns board 14 ps early
  at the second. The rises counted before the swap start one channel delay (at least 0.8 ns) after the
  first rise. Counting from 0.8 ns put clk_e 4.6 ps early on the long channel at tt and 5 ps at ss_hot.
- tests/cases/chan_board_5ns.sp (5.19 ns of line delay, 5.31 ns of group delay, 12.6 dB at 1 GHz) is
  written by `make test-cases` and run at tt by tests/test_blocks.py. Its DQS run covers 20.2 ns with the
  swap at 17.2 ns and gives clk_e at 8063.9 / 8560.5 ps and clk_o at 8560.9 / 8064.8 ps (swap 0 / 1).
- The read runs' windows were fixed in time from the DRAM launch, so a longer channel left less of the
  window for the LFEQ tail. Each window now runs one channel delay and then a fixed time.

## Results

The figures below are from the model on each corner's block runs, with 5 ps rms jitter and 3 mV rms noise
for the statistical rows. The rows ask for at least 90 mV and 0.5 UI on the long channel and 90 mV on the
short one. `margin_1e12` (0.3 UI) and `channel_12db` (-12) are stretch rows.

| corner | eye_mv | eye_ui | long codes (boost, vref, dqs, swap) | short_eye_mv | short codes (boost, vref) | margin_ui | log10_ber_12db | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 659.6 | 0.907 | 2, 36, 47, 0 | 801.7 | 0, 34 | 0.651 | -300 | 2070 |
| ss_hot | 541.8 | 0.874 | 2, 32, 80, 0 | 717.0 | 0, 30 | 0.593 | -300 | 1767 |
| ff_cold | 733.6 | 0.899 | 3, 42, 15, 1 | 410.4 | 7, 38 | 0.641 | -300 | 1664 |

Every row is met at every corner. The 12 dB estimate sits at the model's floor of 1e-300 at its best VREF
code and phase. On the short channel at ff_cold boost 7 gives the widest eye (0.859 UI) and so is taken,
though lower codes give a taller one. Block figures:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pulse peak, long channel, boost 0 / 7 (mV) | 1002 / 905 | 950 / 877 | 1031 / 919 |
| pulse peak, 12 dB channel, boost 7 (mV) | 840 | 818 | 854 |
| mean output, long channel, boost 0 / 7 (mV) | 64.8 / 21.8 | -9.7 / -3.7 | 174.8 / 51.0 |
| vref gain, boost 0 / 7 | -1.88 / -0.63 | -1.63 / -0.62 | -2.36 / -0.66 |
| VREF DAC, codes 0 / 32 / 63 (VDDQ) | 0.550 / 0.702 / 0.850 | 0.551 / 0.703 / 0.850 | 0.549 / 0.702 / 0.850 |
| slicer offset, nominal (mV) | 1.6 | 0.8 | 2.9 |
| slicer sensitivity (mV) | 2 | 1 | 5 |
| slicer aperture, 10 to 90 % (ps) | 50 | 60 | 44 |
| slicer sampling delay after the clock pin (ps) | 13 | 20 | 6 |
| slicer clock to output at 5 mV (ps) | 174 | 215 | 149 |
| clk_e rise after the DRAM boundary, swap 0 / 1 (ps) | 6060 / 6560 | 6802 / 7301 | 5526 / 6024 |
| clk_o rise after the DRAM boundary, swap 0 / 1 (ps) | 6560 / 6061 | 7302 / 6804 | 6024 / 5526 |
| DQS code range, largest step (ps) | 1808, 18.0 | 2289, 23.7 | 1454, 18.0 |

At ff_cold the slicer resolves 5 mV but not 3 mV on the pattern that follows a large bit with a small one
against it, which is the architecture's figure with no room left.

The tt and ff_cold rows come from the decks as they now stand. The ss_hot run, and a first tt run, were
made with bypass on in the read decks (their operating points put vref at 0.703 and 0.702 VDDQ, as the DAC
gives) and with the offset ramp read at the slicer pin. That tt run gave 660.2 mV, 0.908 UI, 798.2 mV and
0.647 UI in the four model rows, within 0.7 % of the run without bypass. The DQS line changed between the
runs, and its code-stepping run went from a 20 ps to a 10 ps step bound.

### DQS path through each channel

Each channel read gets its own DQS run, and the model samples that channel with it. Rise of each clock
after the rising DRAM boundary, swap 0 / swap 1, in ps (DQS runs by hand with the final windows, one
process each):

| corner | long clk_e | long clk_o | short clk_e | short clk_o |
|---|---|---|---|---|
| tt | 6061.1 / 6559.5 | 6559.4 / 6061.4 | 3705.2 / 4204.8 | 4204.8 / 3705.1 |
| ss_hot | 6802.1 / 7300.9 | 7301.0 / 6803.6 | 4442.0 / 4941.9 | 4941.9 / 4442.0 |
| ff_cold | 5526.3 / 6024.2 | 6024.2 / 5526.3 | 3171.5 / 3671.5 | 3671.6 / 3171.6 |

The long channel's figures are within 1 ps of the committed 20 ns run at tt (6060.2 / 6559.6 and
6559.6 / 6061.3) and of the CI run's at ss_hot and ff_cold. The short channel's strobe comes 2.36 ns
(tt) earlier, as its DQ pulse does.


## Model against the transistor lane at tt

The transistor lane at tt, on hand-picked codes (boost 7, VREF 32, DQS 42 on the 6-bit line), measured
626.4 mV and 0.769 UI (Lane pre-roll run). The model's PRBS7 eye on the long channel at boost 7 and
VREF 32 from the tt block runs is 604.4 mV and 0.737 UI, 3.5 % lower in height and 4.2 % narrower (595.4 mV
and 0.731 UI from the first tt run, with bypass). The specification's model rows allow 20 %, so
superposition of the odd pulse holds on these codes. The model prefers boost 2 on the long channel
(659.6 mV, 0.907 UI at tt), where the transistor lane has not yet run.

## Cost of the first form

The first form of the block runs cost 28 to 35 CPU min a corner by hand and 41 to 44 in the CI run, far
over the 5 CPU min planned (CPU s by part below, first three columns).

| part | runs | tt | ss_hot | ff_cold | tt, eight-code step |
|---|---|---|---|---|---|
| read path | 17 | 338 | 354 | 453 | 310 |
| DQS path | 1 | 64 | 75 | 77 | 71 |
| slicer | 1 | 30 | 20 | 33 | 27 |
| VREF DAC | 1 | under 5 | under 5 | under 5 | under 5 |
| code step | 1 | 1695 | 1382 | 1143 | 156 |
| whole block run | | 2070 | 1767 | 1664 | 568 |

The code-stepping run through all 128 codes took over three quarters of the time: it simulated the DQS
slice (termination legs, receiver and the 7-bit line) with the byte's clock load for 789 ns at tt, 919 ns
at ss_hot and 712 ns at ff_cold. It now steps eight codes in about 60 ns and builds the rest from the
delay of every stage of both lines (dqslice/codestep.py and doc/design_notes.md, Block runs). Against the
full 128-code sweep of the same deck in the CI run the added delays are within 4.2 ps at tt (rms 1.7 ps),
7.8 ps at ss_hot (2.5) and 5.5 ps at ff_cold (2.2); the eight-code run alone cost 120, 133 and 119 CPU s
(`/tmp` runs of `dqslice.blocks.code_step_delays`, not kept). The dqs bench still sweeps all 128 codes
for the dqs rows.

The last column is `python3 -m dqslice.blocks --corner tt` with the eight-code step, 568 CPU s in all:
the model on it gives the same eye (659.6 mV, 0.907 UI, boost 2, VREF 36, DQS 47) as the CI run's tt
block runs, with swap 1 in place of 0 and the sample 0.76 ps from the eye centre in place of 0.63. A
block run is now about 9.5 CPU min at tt by hand, still about twice the 5 planned: the 17 read runs
cost 13 to 24 CPU s each at 4,000 points of a 20 ps bound (signoff/pending, block_run_cost). The runs
were made on a machine shared with other simulations, so the times are upper figures.

## Cost

The lane bench runs one block run a corner for both channels: every boost code on the long and short
channels, the DQS path through each of them, the code step, the slicer and the VREF DAC. The blocks bench
runs READ_PLAN, which adds one read on the 12 dB channel at code 7. Every CPU figure below is that of one
ngspice process, taken by os.wait4 (`spice.run_with_cpu`), so runs that overlap in threads count once,
and a block run's `cpu_s` is their sum. The runs were made by hand (`BlockRun(setup, {"long": all,
"short": all}, jobs=2).run()`) on a machine shared with other simulations at a load of 12 to 19 on
8 cores. There a read run that costs about 20 CPU s on a quiet machine cost 40 to 55, so CPU seconds are
compared only between runs made in the same hour, and ngspice's iteration counts, which the load does
not move, are given beside them.

| part | before, tt | after, tt | after, ss_hot | iterations before → after, tt |
|---|---|---|---|---|
| reads (16) | | 505 | 450 | 136,143 → 109,507 |
| DQS path, long channel | | 77 | 78 | 8,343 → 6,817 |
| DQS path, short channel | | 64 | 59 | 8,553 → 4,977 |
| code step | | 235 | 265 | 29,068 → 21,515 |
| slicer | | 73 | 66 | 22,177 → 22,177 |
| VREF DAC | | 3 | 3 | |
| whole block run | 1328 | 957 | 920 | |

The before column is the committed code (block run at tt, 09:17 to 09:47 on the shared machine), whose
total came from RUSAGE_CHILDREN; it had no per-run figure. The after columns are one block run at each
corner, with the DQS rows from separate runs of the final windows (the block runs still counted rises
from 0.8 ns after the first, at 75 and 71 CPU s at tt and 79 and 76 at ss_hot). At tt the after run
cost 28 % less CPU than the before run, with 20 % fewer iterations in the reads, so the lane's block
run is about 7.5 CPU min a corner on a quiet machine (10.3 CPU min for the committed code at the quiet
figures of 20 CPU s a read, 141 for the code step, 63 a DQS run and 31 for the slicer, scaled by 0.72),
against the 6 aimed at. The blocks bench adds one read run on the 12 dB channel (about 20 CPU s quiet).
The reads are over half of it. Their stimulus then changed to the small-signal pulse and two full-swing
edges (46 ns on the long channel at a 30 ps bound, about half the transient of the two 40 ns pulses),
which doc/review_runs/model_error.md measures; at that stimulus the 30 ps bound moved the eye by 0.28 %.

The 25 ps bound was held on the row it was chosen for. On the other tt eyes of the after run against the
before run it moved the long channel at boost 0 (a 248 mV eye) by −2.0 % in height and the short channel
at boost 7 by −0.7 % in height and width; the long channel at boost 7 and the short one at boost 0 moved
by 0.4 % or less.

Run side by side, the committed DQS deck (20 ns on the long channel) cost 95.7 CPU s and the new one
(16.3 ns) 87.5. Each simulated ns costs about 2.2 CPU s, so about 52 CPU s of a run is fixed: parsing and
expanding the slice, its 7-bit delay line and the byte clock load (29 CPU s in a parse-only run of the
deck) and the operating point. Every channel pays it, so the two runs (the short one simulates 11.6 ns)
cost about 1.7 times one run of the committed deck, more than the aim of less than one and a bit.

Levers tried, at tt on the long channel at boost 7 unless named (model figures are the PRBS7 eye by
superposition on the tt block runs, 604.4 mV and 0.737 UI before):

| lever | CPU s (runs side by side) | iterations | effect | taken |
|---|---|---|---|---|
| read step bound 20 → 25 ps | 55.0 → 40.0 (not side by side) | 8,467 → 6,800 | eye −0.27 % in height, +0.02 % in width; largest pulse change 4.4 mV | yes |
| read step bound 30 ps | 36.0 | 5,711 | eye −0.61 %, −0.07 % | no, over 0.5 % |
| read step bound 50 ps | 34.0 | 5,624 | eye −20.2 %, −6.9 % | no |
| read, trtol=1 and a 100 ps bound | 55.0 → 46.2 | 6,797 | pulse tail off by 8 to 16 mV where it is 1 to 8 mV; eye −5.0 %, +1.1 % | no |
| read, bypass=1 | 55.0 → 48.2 | 12,630 | eye −1.5 %, −0.8 % | no |
| the eight codes of a channel in one ngspice process | parse and expansion of a read deck alone: 6.2 | | seven of eight expansions a channel saved; same pulses to the digit | yes |
| code step, 4 ns preroll in place of 21 | ss_hot: 333.7 → 248.7 | 31,133 → 23,934 | worst code 0.20 ps at ss_hot, 0.26 ps at tt against the 21 ns preroll | yes |
| code step, 4 ns preroll and the code change 0.75 ns ahead of the launch in place of 1.25 | tt: 191.4 | 20,408 | codes 36 to 60 off by up to 4.4 ps (clk_e, code 57) and 2.0 ps (clk_o, code 63) | no |
| DQS windows from the channel's delay | see above | long 8,343 → 6,817 | clk_e and clk_o within 1 ps of the committed run at tt | yes |
| DQS, rises counted from 0.8 ns after the first | long 75.4, short 71.0 | long 5,336 | clk_e 4.6 ps early on the long channel at tt, 5 ps at ss_hot | no |

Without a channel the code step's clocks settle within 0.3 ps by the fourth rise, which is why the short
preroll holds. With the code change 0.75 ns ahead of the launch the thermometer is still settling when
the edge passes. The slicer deck's twelve instances each give a figure the model reads (three aperture
steps for the aperture and sampling delay, seven sensitivity levels, the 5 mV one also for the clock to
output, and the offset ramp), and the 20 and 50 mV levels are what the eq-bias fault needs, so it was
left as it is.

## Fault

The fault now draws the bias reference in res_xhigh_po, in the layout and the schematic, and its row is
eq_boost_highest on the eq_ac bench at ss_hot (one run of about 20 CPU s in place of three block runs
of about 5 CPU min each). On a patched copy of 234b962 the extracted eq's highest boost fell from 7.60
to -4.57 dB there. Under the earlier form of the fault the blocks bench went as follows.

The planted fault for this bench, tests/faults/eq_bias_resistor.patch, drew the eq's bias reference
resistor 200 um long instead of 20 um. It was a [[fault]] of signoff/dqslice.toml on model_eye_mv, so
`signoff run` re-ran the blocks bench at every corner on a patched copy.

- In the CI run of the eight-code step, the patched blocks bench printed eye_mv = 45.4 and
  short_eye_mv = 72.8 at tt and 31.2 and 62.3 at ss_hot, against the rows' 90 mV. At ff_cold it stopped:
  the eq's output common mode rose to 1.575 V, where the slicer missed 8 mV, the largest level its deck
  then ran, so the row had no figure and signoff did not count the fault as caught (CI failed).
- The slicer deck now also runs 20 and 50 mV. On a patched copy at ff_cold
  (`python3 benches/blocks.py --corner ff_cold`) the slicer resolves 20 mV, and the bench printed
  eye_mv = 58.9, short_eye_mv = 88.3 and margin_ui = -0.022, for 569 CPU s.
- In the CI run after that change the patched bench printed eye_mv = 45.4, 31.2 and 58.9 mV at tt, ss_hot
  and ff_cold, and signoff counted the fault as caught (faults 2 of 2).
- The long channel's eye stayed 0.815 UI wide at tt (a first run by hand, with the 128-code step), so
  model_eye_ui still passes under this fault.

### The small pulse at ss_hot

In the CI run of 16d518c the patched bench printed eye_mv = 56.9 at tt and 71.3 at ff_cold, but no
figure at ss_hot. The model refused the block run because the small pulse on the short channel at
boost 6 kept 2.06 % of its peak in its last UI (limit 2 %). We ran the read deck of that batch on a
patched copy at ss_hot (short channel, boost 6 and 7) as the block run sends it, and with the DRAM
source held at its mean. Levels are eqp - eqn against the operating point, before scaling to a full
swing.

| run | boost 6 | boost 7 |
|---|---|---|
| small pulse, peak | 6.15 mV | 6.08 mV |
| small pulse, last UI | 0.126 mV (2.06 %) | 0.115 mV (1.89 %) |
| no pulse, first 1.5 ns | -1.89 to +0.82 mV | -1.97 to +0.82 mV |
| no pulse, 2.5 ns to the end (39.4 ns) | +0.125 to +0.128 mV | +0.114 to +0.116 mV |
| small pulse less the no-pulse run, peak and last UI | 6.01 mV, 0.015 % | 5.96 mV, 0.013 % |

- The pulse itself settles within about 6 ns. The tail that the model saw is a step between the
  operating point and the level at which the transient rests, and it is the same with no pulse.
  With no pulse the output holds that level within 3 uV for 37 ns, and the bias node moves by 12 uV at
  most, so it is neither a slow settling of the LFEQ loop or the bias decap nor a low-frequency
  oscillation.
- At a 10 ps step bound and with gear integration the step (0.125 and 0.114 mV) and the burst (1.7 to
  2.0 mV down, 0.8 to 1.0 mV up) are the same, so they are not noise at the step bound.
- With reltol at 1e-6 (vntol 0.1 nV, abstol 1 fA) the operating point lands on the resting level
  (-3.308 mV against -3.422 mV at boost 7), and the step is gone. The default operating point leaves
  the starved ctle's tail nodes (0.61 V) 0.43 to 0.56 mV off, inside the default reltol of 1e-3, and
  the output 0.11 mV off. The burst remains, from 0.9 to 2.3 ns. Without the fault the deck held at
  its mean stays within 0.3 uV of its operating point.

The read run now waits 3 ns before the small pulse, and the pulse is read against the output's mean
over the UI before it leaves the source. The run fails when the output moves by more than 1 % of the
small pulse's peak over that UI. The file's mean is still the operating point. Figures at ss_hot, the
healthy ones from the bench on the committed code and on the change, run one after the other:

| figure | healthy, before | healthy, after | patched, after |
|---|---|---|---|
| eye_mv | 750.182 | 750.176 | 38.1 |
| eye_ui | 0.90500 | 0.90499 | 0.747 |
| short_eye_mv | 962.116 | 962.208 | 71.0 |
| short_eye_ui | 0.89636 | 0.89597 | 0.785 |
| margin_ui | 0.63530 | 0.63529 | -0.031 |
| long codes (boost, vref, dqs, swap), short codes | 2, 34, 26, 0 and 0, 33 | 2, 34, 26, 0 and 0, 33 | 7, 37, 85, 0 and 2, 47 |
| block run, CPU s | 870 | 821 | 869 |
| transient iterations, reads / whole block run | 57,551 / 114,574 | 60,638 / 117,661 | |

Under the fault the short channel at boost 6 now keeps 0.023 % of its peak in its last UI, and no
read is above 0.15 %. The healthy pulses moved by 0.29 mV at most (short channel, boost 0, 2.66 V
peak). The 3 ns add 5.4 % to the reads' iterations and 2.7 % to the block run's. The CPU seconds
came from a machine shared with other simulations, which the iterations do not depend on.

On the patched copy at tt and ff_cold the bench now prints eye_mv = 56.5 and 72.2 mV and short_eye_mv =
84.9 and 94.9 mV (margin_ui 0.191 and -0.022). There the operating point lies within 0.04 mV of the
resting level, and the same runs read against the operating point give the same rows within 0.1 %. The
burst, though, is there at ff_cold too. Before the change it fell on the first 0.5 ns of the small
pulse, ahead of its arrival, and the patched ff_cold bench on the committed code gave
precursors of up to 33 mV (full-swing scale) where the pulse is now flat, and eye_mv = 71.3 and
short_eye_mv = 92.4 mV. The short channel's eye at ff_cold stays above 90 mV under this fault with
either measurement, and the fault's row is eye_mv.

With the full-swing burst in place of the two pulses (doc/attempts/model_match_height_short.md), the
CI run of 8651ff9 re-ran the patched blocks bench at every corner and signoff counted the fault as
caught (faults 2 of 2):

| corner | eye_mv | short_eye_mv | CPU s |
|---|---|---|---|
| tt | 47.9 | 63.2 | 807 |
| ss_hot | 28.6 | 45.2 | 847 |
| ff_cold | 65.9 | 68.9 | 973 |
