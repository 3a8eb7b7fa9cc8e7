# The slicers' kick on the eq outputs

Review finding D10 recorded that the slicers kick the eq outputs at every clock rise. With the legs on
the ZQ codes the long lane at ss_hot trained to boost 6 and read a 575 mV eye where the model, whose
block runs hold the slicer clocks still, gave 694 mV (row model_match_height, 20.7 % against 20; CI run
of b3893c9, doc/attempts/model_match_height_ss_hot.md). These runs measure the kick and what the input
pair's size does to it.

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

Both runs come from `make review-kick`, the second with circuits/slicer.sp as it was before the pair
changed (40/0.25 um). ZQ codes 50 and 54 in both.

| input pair | still eye (mV, UI) | clocked eye, clk_e at +3 / +28 / +53 ps from the still centre (mV) | share at 25 / 50 / 75 / 100 / 150 / 200 ps | CPU s |
|---|---|---|---|---|
| 40/0.25 um | 668.3, 0.754 | 598.4 / 627.3 / 641.6 | -0.166 / -0.303 / -0.236 / -0.129 / -0.052 / +0.049 | 879 |
| 20/0.25 um | 725.8, 0.776 | 721.2 / 733.6 / 725.5 | -0.164 / -0.231 / -0.125 / -0.028 / +0.076 / +0.086 | 888 |

- With the 40 um pair the kick took 30 % of the swing 50 ps after the rise and still 5 % at 150 ps, and
  the clocked eye was 4 to 10 % under the still one, the more so the earlier the clock. The lane's clock
  sits about 9 ps before the still centre (its kicked eye centre lies 15 ps later than the still one,
  which is most of the lane's centre_err_ps), between the 549 and 595 mV that the hand runs below gave
  with the pin 27 and 2 ps before it.
- With the 20 um pair the kick is over within 100 ps, and the clocked eye is within 1 % of the still one
  at every phase. The still eye itself rose by 58 mV, because the eq drives half the gate load.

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
load, and the eye fell. The pair's area sets both, so the pair is now 20/0.25 um.

## The lanes with the 20 um pair

`signoff sim signoff/dqslice.toml lane --corner CORNER`, schematic, 181 bits simulated a channel
(128 compared), each channel on its own trained codes:

| corner | long: boost, eye (mV, UI), model (mV), height error | short: boost, eye (mV, UI), model (mV), height error | kickback diff, cm (mV, long) |
|---|---|---|---|
| tt | 2, 936.8, 0.901, 876.1, 6.5 % | 2, 1044.0, 0.913, 914.3, 12.4 % | 132, -133 |
| ss_hot | 2, 754.4, 0.888, 780.6, 3.5 % | 0, 925.7, 0.910, 921.1, 0.5 % | 127, -125 |
| ff_cold | 6, 899.2, 0.851, 862.4, 4.1 % | 5, 1058.8, 0.915, 966.7, 8.7 % | 134, -164 |

Every row of the lane bench is met at the three corners, with 0 errors on both channels. The lane's
kickback figure, the largest excursion within 150 ps of a quiet clk_e rise, fell by about a fifth (161
to 127 mV at ss_hot); what changed most is how long the kick lasts (a share of -0.13 at 100 ps before,
-0.03 now).

## What it cost

The slicer's input-referred offset rose (benches/offset.py, 10 fixed-seed samples at each corner,
doc/review_runs/offset.md): the sigma over both slicers is 7.28, 8.08 and 8.06 mV at tt, ss_hot and
ff_cold, against 6.35, 6.75 and 5.78 with the 40 um pair. The slicer's aperture at ss_hot fell from 60
to 40 ps and its clock to output rose from 215 to 220 ps (block runs of the lane).
