# Model eye height against the transistor lane

The model's PRBS7 eye is the superposition of the read run's small-signal pulse, mapped through the
eq's output transfer from the same run (dqslice/model.py). The row model_match_height_short compares
its height at the lane's trained codes with the transistor lane's eye at the slicer input at its best
phase (benches/lane.py, measure_lane). The limit is 20 %, and we aim for 10 % on both channels at
every corner.

Every attempt below is held against the lanes of one CI run, kept with the block-run file, the
trained codes and the lane waveforms of each corner. The circuits have not changed since, so the
lanes are not run again. For each attempt the read runs (both channels, all eight boost codes) were
run at tt, ss_hot and ff_cold, and their read part replaced the one in the CI block-run file of that
corner. Errors are signed, model minus lane, as shares of the lane's figure. The centre is the
clk_e edge against the eye centre, model minus lane, as the lane bench gives it.

| corner | long channel codes (boost, VREF, DQS, swap) | short channel codes | lane eye, long | lane eye, short |
|---|---|---|---|---|
| tt | 3, 31, 81, 0 | 4, 31, 46, 0 | 746.2 mV, 0.856 UI | 862.3 mV, 0.869 UI |
| ss_hot | 2, 31, 109, 0 | 3, 31, 108, 0 | 670.8 mV, 0.912 UI | 774.4 mV, 0.837 UI |
| ff_cold | 7, 31, 57, 0 | 3, 31, 58, 0 | 769.8 mV, 0.792 UI | 1082.5 mV, 0.903 UI |

## Reference without kickback

To separate the model's own error from what no block run holds, we ran the read deck (static slicer
clocks, as in the block run) with two periods of PRBS7 at each lane's boost code and measured the
second period as the lane is measured. This "static deck" is the eq's output without the clocked
slicers.

| channel | corner | static deck | lane | lane against static deck | lane kickback, differential | clk_e against the lane's eye centre |
|---|---|---|---|---|---|---|
| long | tt | 868.8 mV, 0.878 UI | 746.2 mV | -14.1 % | 166 mV | -45 ps |
| short | tt | 914.5 mV, 0.872 UI | 862.3 mV | -5.7 % | 178 mV | -37 ps |
| long | ss_hot | 756.0 mV, 0.935 UI | 670.8 mV | -11.3 % | 168 mV | -39 ps |
| short | ss_hot | 893.3 mV, 0.860 UI | 774.4 mV | -13.3 % | 176 mV | -45 ps |
| long | ff_cold | 756.9 mV, 0.797 UI | 769.8 mV | +1.7 % | 160 mV | -5 ps |
| short | ff_cold | 992.2 mV, 0.907 UI | 1082.5 mV | +9.1 % | 183 mV | -33 ps |

The lane's eye has a notch at each clock rise, where the slicer kicks the eq outputs towards each
other, and a rebound 100 to 150 ps later, when the latch has resolved. At tt and ss_hot the notch
falls near the eye centre and the lane's best height comes from about 50 ps ahead of it (tt long:
748.9 mV at -50 ps, 560.5 mV at the centre). At ff_cold on the short channel the rebound lifts the
levels, and the best height (1082.5 mV at +125 ps) lies 91 mV above the best ahead of the notch
(991.2 mV at -50 ps). The clocked slicers thus move the lane's eye by -14 to +9 % from the static
deck, by corner and channel, and a model without kickback cannot follow that. A model equal to the
static deck would be +16.4, +6.1, +12.7, +15.4, -1.7 and -8.3 % off the lane in the order of the
table.

## Attempt 1: the eq's DC transfer

A .dc sweep of the DRAM source through the read deck gave the eq's static curve, applied to the
small-signal superposition. At tt on the long channel (boost 7) the model came out 14.5 % above the
read deck driven with PRBS7. The LFEQ loop linearises the afeq stage at DC, while at the data rate
the stage compresses from about 300 mV, so the DC curve misses the compression. Dropped
(doc/review_runs/model_error.md).

## Attempt 2: transfer from the edges of two isolated full-swing pulses

The read run sent the small pulse and then one full-swing pulse to the high level and one to the low
level, and the transfer was the least-squares rising curve through the leading edge of each. The
read run simulated 46.3 ns on the long channel and 39.4 ns on the short one. This is the CI run's
model.

| channel | corner | model | height | width | centre | height against static deck |
|---|---|---|---|---|---|---|
| long | tt | 828.5 mV, 0.840 UI | +11.0 % | -1.8 % | +23.2 ps | -4.6 % |
| short | tt | 750.5 mV, 0.847 UI | -13.0 % | -2.6 % | +19.7 ps | -17.9 % |
| long | ss_hot | 750.0 mV, 0.905 UI | +11.8 % | -0.7 % | +18.5 ps | -0.8 % |
| short | ss_hot | 813.4 mV, 0.822 UI | +5.0 % | -1.9 % | +14.9 ps | -8.9 % |
| long | ff_cold | 692.2 mV, 0.785 UI | -10.1 % | -0.9 % | +10.6 ps | -8.5 % |
| short | ff_cold | 852.5 mV, 0.874 UI | -21.2 % | -3.2 % | +8.5 ps | -14.1 % |

Verdict: the short channel fails the limit at ff_cold. Against the static deck the model is 9 to
18 % low on the short channel, where the superposition runs to about ±1.2 V. The transfer ends at
the peak of an isolated pulse (about 520 mV from the mean at tt), and the model's waveform is cut
flat there over ±100 ps. In a PRBS stream the levels go higher, because a run's later bits carry
low-frequency content that the LFEQ loop still linearises.

## Attempt 3: transfer from a full-swing PRBS7 burst, every sample

The two pulses were replaced by a burst of full-swing PRBS7 bits (from bit 114 of the period:
101010 1111111 000000 1 0000, which holds both longest runs, alternate bits and a lone one). The
burst leaves the source while the small pulse's window is still open and reaches the eq 0.5 ns
after it closes. The small pulse's superposition of the burst's bits gives `in` at every sample on
the file's grid, the eq's output gives `out`, and the transfer is the least-squares rising curve
over all samples from the first bit's leading edge to the last bit's main cursor (24 bits).

The points do not lie on one curve. On each full-swing edge the eq's output lags the
superposition, and the edges trace loops up to 27 % of the swing wide on the short channel (the
existing check allows 10 %). With the check lifted:

| channel | corner | model | height | width | centre | height against static deck |
|---|---|---|---|---|---|---|
| long | tt | 806.5 mV, 0.827 UI | +8.1 % | -3.3 % | +22.4 ps | -7.2 % |
| short | tt | 855.4 mV, 0.834 UI | -0.8 % | -4.1 % | +19.9 ps | -6.5 % |
| long | ss_hot | 708.3 mV, 0.892 UI | +5.6 % | -2.1 % | +19.0 ps | -6.3 % |
| short | ss_hot | 800.2 mV, 0.799 UI | +3.3 % | -4.6 % | +10.7 ps | -10.4 % |
| long | ff_cold | 713.8 mV, 0.779 UI | -7.3 % | -1.7 % | +10.1 ps | -5.7 % |
| short | ff_cold | 850.9 mV, 0.862 UI | -21.4 % | -4.5 % | +8.9 ps | -14.2 % |

Verdict: rejected. The edge samples outnumber the level samples, and where they share an input
(600 to 1000 mV on the short channel) they pull the curve under the levels that the eye is made
of. The short channel at ff_cold is no better than in attempt 2.

## Attempt 4: the same burst, samples at the main cursors only (taken)

The transfer is fitted to the samples within ±50 ps of each bit's main cursor (the small pulse's
peak), 21 samples a bit. A run of samples that the fit pools into one level becomes one point at
their mean input, so a long flat stretch keeps its place. The check now allows 35 % of the swing.
A healthy eq's levels lie within 11 % of the curve (boost 0 on the long channel at ff_cold), but
with the planted eq bias fault (tests/faults/eq_bias_resistor.patch) the starved eq's levels
scatter by 22 to 30 % on the short channel (tt, ss_hot and ff_cold, every boost code), and that
read run must still give the model its small eye, or signoff cannot see the fault. At tt the
model's short-channel eye on the faulted reads is 52 to 59 mV (boost 0, 4 and 7), under the row's
90 mV. The long channel was not run with the fault. A falling output or a level far from the others at its
input still fails the run (tests/test_blocks.py).

| channel | corner | model | height | width | centre | height against static deck |
|---|---|---|---|---|---|---|
| long | tt | 804.6 mV, 0.827 UI | +7.8 % | -3.4 % | +22.9 ps | -7.4 % |
| short | tt | 917.8 mV, 0.843 UI | +6.4 % | -3.0 % | +19.8 ps | +0.4 % |
| long | ss_hot | 739.2 mV, 0.883 UI | +10.2 % | -3.2 % | +18.4 ps | -2.2 % |
| short | ss_hot | 896.1 mV, 0.805 UI | +15.7 % | -3.9 % | +10.9 ps | +0.3 % |
| long | ff_cold | 758.5 mV, 0.787 UI | -1.5 % | -0.6 % | +10.6 ps | +0.2 % |
| short | ff_cold | 997.4 mV, 0.886 UI | -7.9 % | -1.9 % | +8.4 ps | +0.5 % |

Against the static deck the model is now within 0.5 % on the short channel and within 7.4 % on the
long one. Against the lane the worst height error is 15.7 % (short channel at ss_hot), down from
21.2 %. What remains against the lane follows the kickback table above: on the short channel at
ss_hot the model matches the static deck and the lane lies 13.3 % under it.

Variants were held against the static deck on the same waveforms:

- Bursts of 30 and 40 bits moved the short channel's heights by under 1 %. On the long channel at
  tt the error against the static deck went from -7.4 % (24 bits) to -5.5 % (30) and -2.3 % (40),
  as more patterns come in. We kept 24 bits for the run's length.
- Windows of ±0 and ±25 ps moved the short channel's heights by under 0.7 % against ±50 ps, and
  the long channel's by up to 4.2 % (ss_hot, -6.3 % at ±0 ps).
- At ±75 ps the short channel's edges enter the window at ff_cold, and the height there fell by
  9 to 11 %. At ±125 ps it fell by 15 to 16 %. ±50 ps is the widest window that stays clear of the edges
  at every corner.
- A 40-bit run cut to 24 bits and a 24-bit run gave heights within 1.2 % (the step control differs
  after the 24th bit).

## The read run's cost

Read deck, tt, boost 7 with the VREF gain's three operating points, the old and the new deck run
side by side (one ngspice thread each) on the shared machine:

| channel | deck | simulated | timepoints | iterations | CPU s |
|---|---|---|---|---|---|
| long | two full-swing pulses | 46.3 ns | 1,605 | 3,521 | 30.0 |
| long | 24-bit burst | 43.2 ns | 1,630 | 3,871 | 31.4 |
| short | two full-swing pulses | 39.4 ns | 1,387 | 3,189 | 31.6 |
| short | 24-bit burst | 40.9 ns | 1,582 | 3,885 | 35.0 |

The burst takes the place of the two pulses. It is 3.1 ns shorter on the long channel and 1.6 ns
longer on the short one, and its eleven edges cost 10 to 22 % more iterations than the pulses'
four, so a read run costs 5 to 11 % more CPU.

## Left open

- The lane's eye is shaped by the slicers' kickback, which no block run holds (the read deck's
  slicers sit at static clocks). The aim of 10 % is missed at ss_hot on both channels (+10.2 and
  +15.7 %), where the lane lies 11 to 13 % under the static deck.
- The centre error (8 to 23 ps) and the width error (-0.6 to -3.9 %) did not change materially.
