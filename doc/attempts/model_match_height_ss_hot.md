# Model eye height at ss_hot on the ZQ codes

With the legs on the codes that ZQ calibration finds, the long lane at ss_hot missed row
model_match_height with the slicer's 40/0.25 um input pair, until attempt 5 below. In the CI run of 6252878 the model's PRBS7 eye at the lane's codes is 694.1 mV and
the transistor lane's is 575.0 mV, 20.7 % apart against the 20 % limit. Every other model_match row
holds at every corner in that run (long channel 4.3 and 6.7 % at tt and ff_cold, short channel 2.9 to
14.2 %). The figures are schematic, 181 bits simulated and 128 compared.

## What changed

ZQ trims the termination at ss_hot with pull-up code 50 and pull-down code 54, where the lanes ran at
code 32 before. The block runs follow the same codes, and rd_train on the model now chooses boost 6
on the long channel, where it chose boost 2 at code 32 and again with the termination at 66 ohm
(doc/review_runs/rtt_66.md). The choice is nearly a tie in the model's own decision windows: bit 0
passes delay codes 95 to 118 at boost 6 (388 ps) and 98 to 120 at boost 2 (376 ps). The model's eyes
at VREF code 31 are

| boost | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| height (mV) | 570 | 687 | 725 | 656 | 665 | 690 | 694 | 683 |
| width (UI) | 0.700 | 0.828 | 0.856 | 0.815 | 0.734 | 0.729 | 0.734 | 0.727 |

At boost 2 the model had matched the lane within 10.5 % (66 ohm run) and 10.2 % (code 32). At boost 6
the lane's eye is 575 mV.

## Where the model departs

Sampled at the model's eye centre, the lane's levels of the compared bits lie within 42 mV rms of the
model's. The bits that set the eye are a one after a lone zero (10111101, 01111101: 316 and 317 mV
against 389 and 380 mV in the model) and a zero after a lone one (11000010, 00100010: −259 and
−267 mV against −328 and −341 mV). The lane's eq gives less of the high-frequency swing that boost 6
asks for than the superposed small pulse, and the lane's eye also carries the slicers' kickback
notch at each clock rise (161 mV differential at ss_hot, the same as at boost 2), which no block run
holds.

The read deck with static slicer clocks, driven with two periods of PRBS7 at ss_hot on the ZQ codes
and measured over the second (as in doc/attempts/model_match_height_short.md), gives 659.7 mV and
0.764 UI at boost 6 and 735.3 mV and 0.892 UI at boost 2 (81 and 98 CPU s). The model is thus 5.2 %
over the static deck at boost 6 and 1.4 % under it at boost 2, and the clocked slicers take the lane
12.8 % under the static deck at boost 6, in line with the 11 to 14 % measured at tt and ss_hot before.
Most of the miss is the kickback, and the rest the eq's large-signal response at boost 6.

## Attempts

Each attempt was held against the lanes of the CI run of 6252878 at their own codes: the read runs
were made again at the corner with the attempt in place, their read part replaced that of the CI
block-run file, and the model's eye was compared with the CI lane's.

1. **A larger pulse.** The pulse left the DRAM at the full swing from the mean to the high level
   (PULSE_SHARE 1.0 in place of 0.1), so that superposition carries the eq's large-signal response to a
   lone bit. At boost 6 the model read 690.3 mV (20.0 % over the lane), and at tt on the long
   channel at boost 2 it read 789.6 mV (3.7 %). The boost 2 eye at ss_hot fell from 725 to 646 mV,
   which moves the model's choice of codes as well.
2. **Half the swing** (PULSE_SHARE 0.5). 693.5 mV at boost 6 (20.6 %), 792.2 mV at tt (4.0 %).
3. **A UI-spaced high-frequency term fitted on the burst.** The superposed waveform x was replaced by
   x + b(x(t) − x(t − UI)) before the eq's transfer, with b fitted per boost code by the least spread of
   the burst's main cursors about their rising curve. Against the lanes, b of −0.09 at ss_hot boost 6
   and −0.02 at tt boost 2 would bring both within 4 %, but the burst gave −0.05 and −0.15, which leave
   ss_hot 12.7 % high and put tt 31 % low. Twenty-four bits do not fix b to the 0.01 that the eye needs.

4. **The slicers' kick.** The block run's slicer deck gives the kick on a slicer's inputs through
   300 ohm as a share of its input level (about 0.36 of it, toward zero, 125 ps after the clock source
   rises, and a rebound of 0.28 at 175 ps). Added to the model's waveform at every clk_e and clk_o
   rise of the trained codes, scaled by the level there, it moved the model's eye at ss_hot boost 6
   from 694.1 to between 693.0 and 706.5 mV (1 to 1.5 times the kick, the rise taken at the clock pin
   or 40 ps before it) and at tt from 794.4 to between 821.8 and 864.5 mV. The rebound lifts the
   levels that the model's best phase uses, so this form of the kick does not close the gap.

5. **A slicer pair that kicks less** (design change, review finding D10). The read path run with its
   slicers clocked (`make review-kick`, doc/review_runs/slicer_kickback.md) showed that the 40/0.25 um
   input pair's kick took 30 % of the eq's swing 50 ps after each clock rise, so that the clocked eye
   was 4 to 10 % under the still one that the block runs see. Neutralisation at the pair drains made it
   worse. A 20/0.25 um pair brought the long lane at ss_hot to 754.4 mV against the model's 780.6 mV
   (3.5 %), but the slicer then missed 5 mV at a 1.4 V common mode at ff_cold. With the 32/0.25 um pair
   that holds every corner and common mode, the lane bench (`signoff sim signoff/dqslice.toml lane
   --corner ss_hot`, 181 bits a channel, schematic) trains the long channel to boost 5 and reads
   617.8 mV against the model's 733.3 mV: 18.7 %. tt and ff_cold read 0.9 to 8.7 % on both channels.
   The row is met, close to its limit.

The first four, on the model, did not meet the row: the gap at boost 6 was the eq's large-signal
response to patterns with lone bits together with the kickback notch, which no block run held. The
fifth, on the design, shortens the notch, and the row is met again at every corner; the CI figures are
in the README. What is left at ss_hot is the part of the kick within 150 ps of the clock, which a model
needs from a clocked block run to follow.
