# Model eye against the lane with the slicers' kick

Review finding D17 read the model as above the transistor eye at every corner. The lane bench prints
eye_mv_err_pct without its sign, and with the sign (model minus lane, as a share of the lane's figure)
the model was above at ss_hot and on the long channel at tt, and below on the short channel at tt and
at ff_cold. Both signs come from one cause: the slicers kick the eq outputs at every clock rise, and
no block run had them clocked.

Every lane figure below is from `python3 benches/lane.py --corner CORNER --folder ...` (the lane bench
that `signoff sim signoff/dqslice.toml lane` runs), schematic, 181 bits a channel with 128 compared, each
channel on the codes that rd_train found on that run's own model. None of the lanes read a bit wrong.

## Before

Branch at bc7d648, before the change.

| corner | long: boost, lane eye (mV, UI), model (mV, UI) | height | width | centre | short: boost, lane eye, model | height | width | centre |
|---|---|---|---|---|---|---|---|---|
| tt | 2, 820.7, 0.893; 879.3, 0.879 | +7.1 % | -1.6 % | 22.5 ps | 3, 984.7, 0.892; 905.6, 0.856 | -8.0 % | -4.0 % | 15.2 ps |
| ss_hot | 5, 617.8, 0.759; 733.3, 0.755 | +18.7 % | -0.5 % | 14.3 ps | 3, 802.8, 0.838; 891.7, 0.823 | +11.1 % | -1.8 % | 9.7 ps |
| ff_cold | 7, 827.2, 0.841; 819.8, 0.818 | -0.9 % | -2.6 % | 9.5 ps | 4, 1080.1, 0.917; 986.0, 0.877 | -8.7 % | -4.4 % | 8.5 ps |

## Where the gap is

The read deck was run on two periods of PRBS7 at each lane's codes, with the slicers held still and
with them clocked at the phase of the lane's own clk_e (doc/review_runs/model_kick.md). The eye is
that of the second period.

| corner, channel | model | still deck | clocked deck | lane |
|---|---|---|---|---|
| ss_hot, long | 733.3 | 716.2 | 634.9 | 617.8 |
| ss_hot, short | 891.7 | 891.8 | 820.2 | 802.8 |
| tt, long | 879.3 | | 841.2 | 820.7 |
| tt, short | 905.6 | | 988.4 | 984.7 |
| ff_cold, long | 819.8 | | 822.2 | 827.2 |
| ff_cold, short | 986.0 | | 1063.4 | 1080.1 |

- The model is within 2.4 % of the still deck at ss_hot, so the transfer fit does not over-correct large
  eyes.
- The clocked deck is within 2.7 % of the lane at every corner. What is left (deser8 on the slicer
  outputs, the DQS path's clock edges) is small and has no one sign.
- The kick takes the eye 11.4 and 8.0 % under the still deck at ss_hot, but at ff_cold the short
  channel's lane eye is 9.5 % over the still model.

Fitting the clocked deck's departure from the still one at ss_hot, against the level and the decision
at each clock rise, gives two parts. Over the first 100 ps after the rise the kick pulls the outputs
20 to 24 % of the way to zero. Once the latch has resolved, the slicer pushes them 25 to 35 mV towards
its decision until its clock falls, and that push is still 10 to 17 mV into the next bit. The pull
lowers an eye whose best phase lies just ahead of the clock (ss_hot, long channel at tt). The push
raises the levels after the decision, and where the lane's best phase lies there (short channel at
tt and ff_cold) the lane's eye is taller than a still one.

## Attempts

Attempts 1 to 4 were built from hand runs at each lane's own clk_e phase and held against the lanes
above.

1. **The small pulse and the burst with the slicers clocked, VREF code 32.** On the long channel the
   model read 601.4 mV at ss_hot (lane 617.8). On the short channel the eq's mean sits 3 to 8 mV from
   the slicer threshold, the small pulse's undershoot took the decisions across it, and each flipped
   latch pushed the outputs by tens of mV, twenty times that once scaled to the full swing: the
   fourth to sixth postcursors came out at -164 to -135 mV against -54 to -27 mV still. Rejected.
2. **The still pulse with a transfer from a clocked burst.** 661 mV (+7.0 %) on the long channel at
   ss_hot and 749 mV (-6.7 %) on the short one, but moving the transfer's samples by 20 to 40 ps or
   narrowing them to the main cursor moved the heights by 140 mV on the long channel and 240 mV on
   the short one. A level map cannot hold a kick
   that changes within the UI. Rejected.
3. **The clocked small pulse with its decisions held, and the transfer from a clocked burst.** A VREF
   code that puts the mean clear of the undershoot holds every decision; the clocked pulse replaces the
   still one from two UIs ahead of the peak to four after it. Heights -2.3 and +1.9 % at ss_hot and
   -8.3 and -3.4 % at tt, but -12.1 and -18.8 % at ff_cold, where the push after the decision sets the
   lane's eye. Rejected.
4. **Attempt 3 with a push pulse.** The push is linear in the bits at the eq output, so a pulse that
   each bit adds after the transfer is fitted to the clocked burst by least squares. Heights -4.1,
   +1.6 % (ss_hot), +1.6, -1.3 % (tt) and -5.2, -2.5 % (ff_cold). Fitted on every sample, it narrowed
   the short channel's eye by 5.6 to 9.3 % against the clocked deck; fitted within 150 ps of the main
   cursors, by 2.2 to 5.2 %, with the heights unchanged. Taken, with the next step.
5. **The kick at each code's own clock.** With the kick held at the read run's phase, a DQS sweep on
   the model sees it in the same place at every code. The kicked eye's centre lies 32 to 44 ps after
   the clock, and the model's own DQS windows on that model put the clock 12 to 19 ps later than on
   the still model, on
   a kick that the circuit would have moved with it. The model's decisions and error rates now take
   the kick moved to each clock: the level the slicer decides on is the still waveform plus the kick
   as the read run had it the same time after its own clock.

## The change, not taken into the design

The change below was built and run on the schematic (the "After" table), and then withdrawn: in
clean-clone CI runs on the extracted eq ngspice 45 aborted in its clocked decks at ff_cold, and the
clocked runs took the CI run over its 200 CPU min (doc/design_notes.md, Model). The lane's figures in
CI are those of the still model.


- Each code of the read runs is run twice. The still run is unchanged and gives the mean, the VREF
  gain, the still pulse and transfer. A second process per channel then runs each code with clk_e and
  clk_o from the slicer run's two-stage buffers, with deser8 flops on the slicer outputs, the clk_e
  pin at the slicer's sample delay ahead of the centre of the still pulse's linear PRBS7 eye, which
  is where training on the still response puts it (dqslice/blocks.py, plan_clocked). The clock lands
  within 1.2 ps of its aim.
- The clocked small pulse runs at the VREF code that puts the mean a quarter of the small pulse's peak
  clear of its lowest excursion, and the run fails if either slicer changes its decision. The clocked
  burst runs at code 32.
- The file's read entry gains `clocked`: the pulse (still, with the clocked UIs about its peak), the
  transfer and the push from the clocked burst, and the clock phase. The model's eye, and so rows
  model_eye_mv and model_match_*, is that of the clocked waveform. Decisions and the statistical eye
  take the still waveform plus the kick moved to each clock. A file without `clocked` (the logic
  bench's made file) reads as before.

## After

| corner | long: boost, lane eye (mV, UI), model (mV, UI) | height | width | centre | short: boost, lane eye, model | height | width | centre |
|---|---|---|---|---|---|---|---|---|
| tt | 3, 809.7, 0.876; 780.1, 0.855 | -3.7 % | -2.4 % | 2.9 ps | 5, 926.6, 0.871; 906.6, 0.839 | -2.2 % | -3.6 % | 3.4 ps |
| ss_hot | 2, 673.5, 0.902; 702.1, 0.896 | +4.2 % | -0.6 % | 3.0 ps | 5, 786.5, 0.810; 814.4, 0.739 | +3.5 % | -8.7 % | 12.5 ps |
| ff_cold | 6, 873.1, 0.845; 824.2, 0.821 | -5.6 % | -2.9 % | 0.1 ps | 4, 1087.3, 0.918; 1026.7, 0.878 | -5.6 % | -4.3 % | 0.3 ps |

Every height is within 6 % on both channels at the three corners, from +18.7 to -8.7 % before, and
every width within 9 %. The widest miss is the short channel's width at ss_hot, where the model's
eye is 8.7 % narrower than the lane's. The centre error fell from 8.5 to 22.5 ps to 0.1 to 12.5 ps.
The codes moved, because rd_train now trains on the clocked model: at ss_hot the long channel takes
boost 2 where it took 5, at tt 3 where it took 2.

The blocks bench at ss_hot (`python3 benches/blocks.py --corner ss_hot`) gives eye_mv 697.0, eye_ui
0.920 and margin_ui 0.535 on the clocked model.

With the planted eq bias fault (tests/faults/eq_bias_resistor.patch applied to a copy of this tree),
the blocks bench gives eye_mv 62.2 mV at ff_cold and 44.9 mV at tt, under row model_eye_mv's 90 mV. The
first try at ff_cold stopped: the starved eq's clocked level differed by 0.6 to 1.6 mV from one UI to
the next against a small pulse of 7 to 14 mV, over the 5 % then allowed, though no drift. The
healthy runs differ by up to 3.3 mV, the step control's noise on the kick's edges, so the check now
allows 5 mV or 5 % of the pulse, whichever is more. ss_hot was not run with the fault.

## What it costs

The clocked runs take 1.6 to 1.7 times the still runs of the same block run (lane benches above: 85.3
and 74.7 s against 49.5 and 44.9 s at ss_hot, 65.3 and 66.8 s against 45.3 and 37.9 s at tt, elapsed on
a shared machine; 54,910 and 54,701 Newton iterations against 41,414 and 37,123 at ss_hot). On a quiet
machine the lane bench's block run at ss_hot took 220 CPU s before, so it now comes to about 355, some
60 % more, and the blocks bench adds one clocked run on the 12 dB channel. Shorter bursts were held
against the same prototypes and rejected: with 21 or 16 bits in place of 24 the heights moved by up
to 8 points.

## Left open

- The short channel's eye width at ss_hot (-8.7 %). The push fitted near the main cursors still
  narrows the short channel's eye by 2 to 5 % against the clocked deck.
- rd_train still puts the lane's clock 3 to 12 ps from where the model expects it (centre_err_ps),
  mostly the DQS path's own error.
- The runs are on the schematic eq; the extracted eq needs the same lanes again.
