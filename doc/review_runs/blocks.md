# Block runs and the model's read rows

The `blocks` bench (`python3 benches/blocks.py`) simulates the read path's blocks in transistors at one
corner, writes the block-run file and runs the statistical model on it. `python3 -m dqslice.blocks
--corner CORNER --out FILE` writes the block-run file alone. Every run is a schematic ngspice run with one
thread, and nothing is cached.

## Block runs

| run | deck | gives |
|---|---|---|
| read path, one per channel and boost code | PWL DRAM source behind 40 ohm with the lane's 80 ps edges, dram_pad, channel, dq_drv idle with its termination on (four pu_legs at trim 32), esd, vref_dac at code 32, eq, both slicers at static clocks (one evaluating, one precharging) | mean output at VREF 32, the odd pulse, and the vref gain from operating points at VREF 31 and 33 (long channel) |
| VREF DAC | the DAC alone, one operating point a code | 64 levels |
| slicer | twelve slicers at the eq's output common mode (aperture steps, sensitivity levels of 1 to 50 mV, offset ramp), each with its own two-stage clock buffer, inputs through 300 ohm, a deser8 flop on each output | offset, sensitivity, aperture, clock to output, sampling delay |
| DQS path | both DQS pads driven from the DRAM model through the long channel, dqs_slice at code 0, the byte clock load of eight DQ bits, swap set part way through | clk_e and clk_o rise after the rising DRAM boundary, both swap states |
| code step | the DQS bench's code-stepping deck (slice without a channel) at codes 0, 8, 16, 24, 32, 64, 96 and 127, every node of both lines saved | added delay of each of the 128 codes, from the stage delays (dqslice/codestep.py) |

Each read run starts from an operating point with the DRAM driver at the pattern's mean level, sends a
one-UI pulse to the high level and 40 ns later one to the low level, and runs 40 ns after each. The file's
pulse is the first response minus the second, so the even-order distortion cancels and the pulse is that of
a full swing. The long and short channels run at every boost code and the 12 dB channel at code 7, the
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
  time took that rise in at ss_hot (158 ps of spread). The DQS delay now comes from the rises from 1.8 ns
  after the first one.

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

## Model against the transistor lane at tt

The transistor lane at tt, on hand-picked codes (boost 7, VREF 32, DQS 42 on the 6-bit line), measured
626.4 mV and 0.769 UI (Lane pre-roll run). The model's PRBS7 eye on the long channel at boost 7 and
VREF 32 from the tt block runs is 604.4 mV and 0.737 UI, 3.5 % lower in height and 4.2 % narrower (595.4 mV
and 0.731 UI from the first tt run, with bypass). The specification's model rows allow 20 %, so
superposition of the odd pulse holds on these codes. The model prefers boost 2 on the long channel
(659.6 mV, 0.907 UI at tt), where the transistor lane has not yet run.

## Cost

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

## Fault

The planted fault for this bench, tests/faults/eq_bias_resistor.patch, draws the eq's bias reference
resistor 200 um long instead of 20 um. It is a [[fault]] of signoff/dqslice.toml on model_eye_mv, so
`signoff run` re-runs the blocks bench at every corner on a patched copy.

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
