# The slicers' kick on the eq outputs

Review finding D10 recorded that the slicers kick the eq outputs at every clock rise. With the legs on
the ZQ codes the long lane at ss_hot trained to boost 6 and read a 575 mV eye where the model, whose
block runs hold the slicer clocks still, gave 694 mV (row model_match_height, 20.7 % against 20; CI run
of b3893c9, doc/attempts/model_match_height_ss_hot.md). These runs measure the kick, and what the size of
the slicer's input pair does to it and to the slicer.

## The run

`make review-kick` (benches/kick_read.py) runs the read path of the block runs (idle driver with its
termination at the ZQ codes, pad, ESD, VREF DAC, eq, both slicers) at ss_hot on the long channel, boost 6,
VREF code 31, with two periods of PRBS7 from the DRAM model and the eye taken over the second (127 bits),
schematic, at a 10 ps step.

- still: the slicer clocks are held, one slicer evaluating and one precharging, as in the block runs.
- clocked: clk_e and clk_o at 1 GHz in antiphase, each from its own two-stage buffer with real edges,
  the clk_e pin placed at three phases against the still run's eye centre.

For each clocked run, measure.kick_share gives the share of the level that the kick takes at each delay
after the clk_e and clk_o rises: the slope of (clocked - still) against still over the rises
(tests/test_measure.py has its known answers). A share of -0.3 pulls the level 30 % of the way to zero.

## Results

Each row is one `make review-kick` with circuits/slicer.sp at that input pair (the 40 um one is the
design before this change, the 20 um one an intermediate step). ZQ codes 50 and 54 in all.

| input pair | still eye (mV, UI) | clocked eye, clk_e at +3 / +28 / +53 ps from the still centre (mV) | share at 25 / 50 / 75 / 100 / 150 / 200 ps | CPU s |
|---|---|---|---|---|
| 40/0.25 um | 668.3, 0.754 | 598.4 / 627.3 / 641.6 | -0.166 / -0.303 / -0.236 / -0.129 / -0.052 / +0.049 | 879 |
| 32/0.25 um | 694.1, 0.762 | 654.2 / 686.3 / 689.4 | -0.171 / -0.285 / -0.202 / -0.098 / -0.000 / +0.090 | 604 |
| 20/0.25 um | 725.8, 0.776 | 721.2 / 733.6 / 725.5 | -0.164 / -0.231 / -0.125 / -0.028 / +0.076 / +0.086 | 888 |

- With the 40 um pair the kick took 30 % of the swing 50 ps after the rise and still 5 % at 150 ps, and
  the clocked eye was 4 to 10 % under the still one, the more so the earlier the clock. The lane's clock
  sits about 9 ps before the still centre (its kicked eye centre lies 15 ps later than the still one,
  which is most of the lane's centre_err_ps), between the 549 and 595 mV that the hand runs below gave
  with the pin 27 and 2 ps before it.
- A smaller pair draws less charge and loads the eq less: the still eye rises by 26 mV at 32 um and 58 mV
  at 20 um, and the kick is over by 150 ps at 32 um and down to 3 % at 100 ps at 20 um. At 32 um the
  clocked eye is 5.7 % under the still one at the earliest phase and within 1.1 % at the later ones; at
  20 um within 1 % at all three.

## Other fixes tried

These runs used the same deck by hand before benches/kick_read.py existed: VREF at code 32 (the deck's
own operating-point code), the clk_e pin 2 ps before the still centre, one PRBS7 period measured. They are
not reproduced by a make target.

| slicer | clocked eye (mV) | what happened |
|---|---|---|
| 40/0.25 um, as it was | 595.4 | differential kick 116 mV, common-mode dip 149 mV at 50 ps |
| 40/0.25 um, cross-coupled half-width lvt devices from each input to the other pair drain | 520.0 | differential kick down to 5 mV at 50 ps, common-mode dip unchanged; their gate load cut the eq's swing |
| 40/0.25 um, cross-coupled MIM capacitors 1.8, 2.2 and 2.6 um square | 559.7, 552.0, 574.7 | differential kick down to 8 mV at 2.6 um, common-mode dip up to 185 mV |
| 28/0.25 um | 705.6 | |
| 40/0.15 um | 700.9 | |
| 20/0.25 um | 737.5 | |

Neutralisation cancels the differential part of the kick but adds to the common-mode part and to the
load, and the eye fell. The pair's area sets both.

## The slicer at the edges of its common mode

The slicer's own bench (benches/slicer_tb.sp: 5 mV of alternating overdrive at common modes of 0.9, 1.15
and 1.4 V, with a 200 mV bit of each sign ahead of 5 mV against it, a deser8 flop on each output) was run
with `python3 benches/crossed.py --check slicer --corner ...` at the three locked and the four crossed
corners, on copies of the tree with circuits/slicer.sp at each size. The eq's output common mode is 1.19
to 1.32 V over the corners (bench eq_ac), so 1.4 V is about 80 mV above the highest.

| input pair, latch NMOS | wrong decisions of 10 at 1.4 V | clock to output over 250 ps (worst, at 1.4 V) |
|---|---|---|
| 40/0.25, 4/0.18 um (before) | none | none (244 ps at ff_hot_low, doc/review_runs/crossed_corners.md) |
| 20/0.25, 4/0.18 um | 5 at ff_cold, ff_hot_low and ff_rc_high | 299 ps at ss_cold |
| 24/0.25, 4/0.18 um | 5 at ff_cold and ff_rc_high | 274 ps at ss_cold |
| 28/0.25, 4/0.18 um | 5 at ff_cold and ff_rc_high | none (246 ps) |
| 32/0.25, 4/0.18 um | none | none (247 ps at ss_hot and ss_rc_low) |
| 20/0.25, 6/0.18 um | 5 at ff_cold and ff_rc_high | 271 ps at ss_cold |
| 20/0.25, 8/0.18 um | none | 319 ps at ff_cold, 250 to 269 ps at ss_hot, ss_cold, ff_hot_low and ss_rc_low |
| 20/0.25, 6/0.25 um | 1 at tt, 5 at ff_cold, ff_hot_low and ff_rc_high | 478 ps at tt, 341 to 381 ps at the slow corners |

At 0.9 and 1.15 V every size decides every bit. At 1.4 V and the fast corners half the decisions of a
narrower pair come out wrong, and a wider or longer latch NMOS either leaves them wrong or slows the
output past the 250 ps budget. The pair is 32/0.25 um, the
narrowest size tried that holds both at every corner.

## The lanes

`signoff sim signoff/dqslice.toml lane --corner CORNER`, schematic, 181 bits simulated a channel
(128 compared), each channel on its own trained codes.

| corner | long: boost, eye (mV, UI), model (mV), height error | short: boost, eye (mV, UI), model (mV), height error | kickback diff, cm (mV, long) |
|---|---|---|---|
| tt | 2, 820.7, 0.893, 879.3, 7.1 % | 3, 984.7, 0.892, 905.6, 8.0 % | 158, -168 |
| ss_hot | 5, 617.8, 0.759, 733.3, 18.7 % | 3, 802.8, 0.838, 891.7, 11.1 % | 152, -154 |
| ff_cold | 7, 827.2, 0.841, 819.8, 0.9 % | 4, 1080.1, 0.917, 986.0, 8.7 % | 156, -200 |

Every row of the lane bench is met at the three corners with the 32 um pair, with 0 errors of 128 bits on
both channels. At ss_hot rd_train now picks boost 5 on the long channel, and there the model lies 18.7 %
over the lane, inside the 20 % of row model_match_height but close to it: part of the kick is still in
the lane's eye (the clocked deck at boost 6 read 5.7 % under the still one at the earliest phase), and the
model has none of it.

With the 20/0.25 um pair the same bench read:

| corner | long: boost, eye (mV, UI), model (mV), height error | short: boost, eye (mV, UI), model (mV), height error | kickback diff, cm (mV, long) |
|---|---|---|---|
| tt | 2, 936.8, 0.901, 876.1, 6.5 % | 2, 1044.0, 0.913, 914.3, 12.4 % | 132, -133 |
| ss_hot | 2, 754.4, 0.888, 780.6, 3.5 % | 0, 925.7, 0.910, 921.1, 0.5 % | 127, -125 |
| ff_cold | 6, 899.2, 0.851, 862.4, 4.1 % | 5, 1058.8, 0.915, 966.7, 8.7 % | 134, -164 |

## What it cost

The slicer's input-referred offset (benches/offset.py, 10 fixed-seed samples at each corner,
doc/review_runs/offset.md): the sigma over both slicers is 6.36, 7.45 and 6.32 mV at tt, ss_hot and
ff_cold with the 32 um pair, 7.28, 8.08 and 8.06 with the 20 um one, against 6.35, 6.75 and 5.78 with the
40 um one.
