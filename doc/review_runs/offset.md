# Slicer offset under mismatch

The offset bench (`benches/offset.py`, bench `offset` in signoff/dqslice.toml) measures both half-rate
slicers of a read lane in one mismatch sample. It makes two ngspice runs, and every device of the sample
is drawn from the seed that signoff writes into the run's header.

- An operating point of the eq (boost 7, LFEQ on, the pad at 0.7 VDDQ behind 24 ohm) with the real
  vref_dac at codes 31, 32 and 33 gives the eq's output common mode at code 32 and the VREF step as the
  slicers see it, the change of the eq's differential output for one code.
- The two slicers sit at that common mode, each on its own input pair through 300 ohm, clocked by clk_e
  and clk_o (half a period apart) through a two-stage driver with real edges. The output that reaches
  deser8 carries its deser8 input flop (clocked on the other phase, as the retime and first odd flops
  are) and the other output is left open, as in dq_rx.
- Each slicer's threshold is found by bisection over -50 to +50 mV in 10 steps (0.1 mV left). A step is
  a transient of two clock cycles from the operating point, where the first decision on a 50 mV input
  sets the last decision and the second is on the input under test. The search runs once after a low
  and once after a high decision. The offset is the middle of the two thresholds and the hysteresis is
  their difference.

The bench prints `before_mv`, the larger |offset| of the two slicers, and `after_mv`, the residual after
VREF training, as max over the slicers of |offset_i - step * round(mean offset / step)|. The VREF sweep
of rd_train centres the code on the window in which both slicers decide right, which lies at their mean
offset, and the code lands on a whole step. The step is taken at the slicer input (4.9 to 6.0 mV over
the corners, the DAC's 8.1 to 9.1 mV through the eq's gain from vref). With the DAC's own step the worst
`after_mv` at each corner is the same, since in those samples the mean offset rounds to code zero either
way. It also prints each slicer's offset and hysteresis, the common mode, both steps, the mismatch
threshold shift (delvto) of the input pair and the latch pair of each slicer, the seed and `cpu_s`.

## Runs

Schematic, from the project's root:

    signoff sim signoff/dqslice.toml offset --corner CORNER --samples 10 -j 2

`-j 2` keeps two ngspice processes at once. Signoff gives sample k the seed k (1 to 10) at every corner,
so the three corners show the same ten dice. The delvto columns include the corner's own threshold
shift.

### tt

| sample (seed) | offset e (mV) | offset o (mV) | hysteresis e, o (mV) | before_mv | after_mv | VREF step (mV) | eq cm (V) | xslice_e.xinp delvto (mV) | xslice_o.xlatchnn delvto (mV) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -0.34 | -5.66 | 2.7, 2.6 | 5.66 | 4.98 | 5.32 | 1.264 | -1.695 | 3.660 | 9.8 |
| 2 | -10.45 | -1.81 | 3.8, 3.1 | 10.45 | 4.95 | 5.50 | 1.247 | -2.485 | 6.148 | 9.3 |
| 3 | 1.86 | 3.91 | 3.6, 3.0 | 3.91 | 3.57 | 5.43 | 1.252 | -0.979 | -2.888 | 8.9 |
| 4 | 8.98 | 2.05 | 3.8, 3.0 | 8.98 | 3.49 | 5.49 | 1.261 | 2.079 | -5.499 | 10.2 |
| 5 | 8.50 | 1.56 | 3.6, 3.2 | 8.50 | 3.77 | 5.33 | 1.260 | 1.533 | -5.635 | 10.0 |
| 6 | -4.74 | 3.03 | 3.7, 3.2 | 4.74 | 4.74 | 5.52 | 1.243 | 1.058 | 6.620 | 9.0 |
| 7 | -4.20 | 5.37 | 3.8, 3.2 | 5.37 | 5.37 | 5.37 | 1.242 | 0.836 | -12.823 | 7.0 |
| 8 | -11.82 | 10.89 | 3.6, 2.0 | 11.82 | 11.82 | 5.40 | 1.257 | -2.579 | -5.316 | 9.6 |
| 9 | -0.68 | -9.42 | 3.6, 2.9 | 9.42 | 4.80 | 5.49 | 1.253 | 0.257 | 8.414 | 7.8 |
| 10 | -1.61 | 3.81 | 3.5, 3.4 | 3.81 | 3.81 | 5.41 | 1.256 | -0.037 | -12.016 | 7.2 |

### ss_hot

| sample (seed) | offset e (mV) | offset o (mV) | hysteresis e, o (mV) | before_mv | after_mv | VREF step (mV) | eq cm (V) | xslice_e.xinp delvto (mV) | xslice_o.xlatchnn delvto (mV) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.05 | -5.52 | 1.8, 2.3 | 5.52 | 5.00 | 4.95 | 1.195 | 28.751 | 25.996 | 7.8 |
| 2 | -9.86 | -1.66 | 1.7, 1.1 | 9.86 | 4.73 | 5.14 | 1.180 | 27.961 | 28.485 | 6.8 |
| 3 | 1.95 | 4.49 | 1.7, 1.3 | 4.49 | 3.10 | 5.05 | 1.184 | 29.468 | 19.449 | 7.5 |
| 4 | 9.38 | 2.69 | 1.9, 2.0 | 9.38 | 4.26 | 5.11 | 1.193 | 32.525 | 16.838 | 8.7 |
| 5 | 9.18 | 2.00 | 1.9, 2.1 | 9.18 | 4.21 | 4.97 | 1.192 | 31.979 | 16.702 | 8.2 |
| 6 | -4.49 | 3.32 | 1.7, 1.9 | 4.49 | 4.49 | 5.16 | 1.177 | 31.504 | 28.957 | 8.9 |
| 7 | -3.96 | 6.01 | 1.6, 1.6 | 6.01 | 6.01 | 5.02 | 1.174 | 31.282 | 9.513 | 8.0 |
| 8 | -12.16 | 13.23 | 2.0, 2.1 | 13.23 | 13.23 | 5.03 | 1.189 | 27.867 | 17.020 | 8.7 |
| 9 | -0.54 | -10.21 | 1.8, 1.4 | 10.21 | 5.08 | 5.12 | 1.185 | 30.703 | 30.750 | 9.8 |
| 10 | -1.37 | 4.25 | 1.9, 2.3 | 4.25 | 4.25 | 5.04 | 1.188 | 30.409 | 10.320 | 8.0 |

### ff_cold

| sample (seed) | offset e (mV) | offset o (mV) | hysteresis e, o (mV) | before_mv | after_mv | VREF step (mV) | eq cm (V) | xslice_e.xinp delvto (mV) | xslice_o.xlatchnn delvto (mV) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -0.39 | -5.18 | 5.4, 5.6 | 5.18 | 5.18 | 5.86 | 1.333 | -32.141 | -18.677 | 10.3 |
| 2 | -8.98 | -1.81 | 5.2, 5.3 | 8.98 | 4.22 | 6.02 | 1.314 | -32.931 | -16.189 | 10.7 |
| 3 | 1.17 | 3.96 | 5.2, 5.5 | 3.96 | 3.96 | 5.97 | 1.320 | -31.425 | -25.224 | 8.3 |
| 4 | 7.86 | 2.10 | 5.3, 5.5 | 7.86 | 3.94 | 6.04 | 1.329 | -28.367 | -27.835 | 9.5 |
| 5 | 7.67 | 1.32 | 5.5, 5.5 | 7.67 | 4.55 | 5.87 | 1.328 | -28.913 | -27.972 | 10.1 |
| 6 | -4.35 | 2.88 | 5.1, 5.3 | 4.35 | 4.35 | 6.02 | 1.309 | -29.388 | -15.716 | 9.8 |
| 7 | -3.32 | 5.08 | 5.2, 5.2 | 5.08 | 5.08 | 5.87 | 1.309 | -29.610 | -35.160 | 10.5 |
| 8 | -10.21 | 10.35 | 5.3, 5.4 | 10.35 | 10.35 | 5.93 | 1.325 | -33.025 | -27.653 | 10.3 |
| 9 | -0.44 | -9.62 | 5.3, 5.5 | 9.62 | 5.58 | 6.02 | 1.321 | -30.189 | -13.923 | 10.6 |
| 10 | -1.17 | 3.22 | 5.4, 5.4 | 3.22 | 3.22 | 5.95 | 1.324 | -30.483 | -34.353 | 10.3 |

## Results

| corner | sigma, even slicer (mV) | sigma, odd slicer (mV) | sigma, both (20 values, mV) | sigma of the difference (mV) | worst before_mv | worst after_mv | cpu_s a run |
|---|---|---|---|---|---|---|---|
| tt | 6.89 | 5.76 | 6.35 | 9.98 | 11.82 | 11.82 | 7.0 to 10.2 |
| ss_hot | 7.03 | 6.45 | 6.75 | 10.74 | 13.23 | 13.23 | 6.8 to 9.8 |
| ff_cold | 6.00 | 5.59 | 5.78 | 9.10 | 10.35 | 10.35 | 8.3 to 10.7 |

- The slicer misses its budget of sigma(offset) <= 5 mV at every corner: 6.35 mV at tt, 6.75 mV at
  ss_hot and 5.78 mV at ff_cold over 20 slicers each. Ten samples leave about 20 % of uncertainty on a
  sigma, but no corner comes near 5 mV.
- A least-squares fit over the 20 slicers of each corner gives the offset as 1.04 to 1.15 times the
  input pair's delvto difference plus 0.36 to 0.43 times the latch NMOS pair's, with 0.2 to 0.5 mV rms
  left over. The latch pair (4/0.18 um) draws a difference of 11.4 mV sigma against 2.5 mV for the input
  pair, so it gives 4.1 to 4.9 mV of the offset sigma and the input pair 2.6 to 2.9 mV. Meeting 5 mV needs
  a larger latch pair. This bench leaves circuits/slicer.sp as it is.
- After training, the worst residual is 13.2 mV (ss_hot, sample 8, where the slicers sit at -12.2 and
  +13.2 mV). The budget is 15 mV per side. Half the difference of the two slicers has a sigma of 4.6 to
  5.4 mV, so at 3 sigma it reaches 13.7 mV at ff_cold, 15.0 mV at tt and 16.1 mV at ss_hot, against
  15 mV, and well above the 10.6 mV that the design review expected.
- The hysteresis is 2.0 to 3.8 mV at tt, 1.1 to 2.3 mV at ss_hot and 5.1 to 5.6 mV at ff_cold. It is not
  part of the offset figures, but a slicer whose threshold follows its last decision loses that much of
  the vertical eye on data.
- A run costs 7 to 11 CPU s with four other jobs on the machine (about 1.5 s of it the operating points),
  so the 10 samples of the CI run cost about 90 CPU s.

In CI only tt runs. A row with samples and no corners key is simulated at the typical corner alone
(`signoff help spec`: samples run "at the typical corner or its corners"), and the rows
slicer_offset_before and slicer_offset_after have no corners key. Run without `--corner`, the command
above simulated the ten samples at tt alone and repeated the tt record exactly. The ss_hot and ff_cold
records come from `--corner`, and adding those corners to CI needs a corners key in the locked limits.

## With the 32/0.25 um input pair

The tables above are of the 40/0.25 um input pair. The pair is now 32/0.25 um, because the larger one's
gate charge took 30 % of the eq's swing at each clock rise (doc/review_runs/slicer_kickback.md). The same
command at the three corners, ten samples each:

| corner | sigma, even slicer (mV) | sigma, odd slicer (mV) | sigma, both (20 values, mV) | sigma of the difference (mV) | worst before_mv | worst after_mv | cpu_s a run |
|---|---|---|---|---|---|---|---|
| tt | 6.72 | 5.98 | 6.36 | 10.09 | 11.91 | 11.91 | 6.1 to 9.9 |
| ss_hot | 7.65 | 7.16 | 7.45 | 11.62 | 14.75 | 14.75 | 5.5 to 6.5 |
| ff_cold | 6.56 | 6.12 | 6.32 | 9.99 | 11.33 | 11.33 | 8.8 to 10.7 |

The sigma is unchanged at tt and rose by 10 % at ss_hot and ff_cold; half the slicers' difference at
3 sigma is 15.1, 17.4 and 15.0 mV against the 15 mV budget. A 20/0.25 um pair, tried on the way, gave
7.28, 8.08 and 8.06 mV. The latch pair, which carried most of the sigma before, is unchanged.

## Why a bisection and not a ramp

A slow ramp reads the threshold after a run of decisions of one sign, so it reads the offset plus half the
hysteresis. The nominal slicer shows this. The bisection puts its threshold within 0.2 mV of zero, with
3.1 to 3.7 mV of hysteresis at tt, 1.9 mV at ss_hot and 5.4 mV at ff_cold, while the block runs' rising
ramp reads 1.6, 0.8 and 2.9 mV of nominal offset (doc/review_runs/blocks.md), about half the hysteresis
at each corner.

The first version of this bench used a coarse rising ramp (2.5 mV a decision) and a fine one (0.4 mV) over
the coarse result, with both slicers on one input pair as in the lane. At tt, sample 3 failed ("the
decisions never flip along the ramp"). The coarse ramp read about +9 mV, and the fine ramp that began
4 mV below it decided high from its first cycle. On the same sample, slow ramps (0.6 mV a decision) read
4.97 and 5.86 mV rising and 0.70 and 1.00 mV falling with a shared input pair, and 2.58 and 5.27 mV
rising and 0.11 and 2.79 mV falling with a pair for each slicer. On a shared pair the precharge kick of one
slicer lands on the other's sampling instant and depends on its last decision, which nearly doubles the
hysteresis. That coupling belongs to the lane's kickback and is left to the lane bench. The bisection
gives 1.86 and 3.91 mV for that sample, within about 0.5 mV of the middle of the separate-pair ramps.

## Independence of the samples

Signoff writes the kit's `_mm` section (MC_MM_SWITCH=1) and `.option seed=N` into each run's header, with
N = 10000 x `--seed` + sample + 1, that is 1 to 10 by default. The kit draws AGAUSS values into each
MOSFET's delvto and each poly resistor's body and heads as the netlist is expanded, in netlist order. ngspice seeds its generator
from N at every parse, so every process with the same seed and the same netlist draws the same values.
The bench therefore keeps both slicers in one deck (two decks would give both slicers the same dice and
an after_mv of zero), sets no seed of its own (a second `seed=` option would seed again) and prints the
draws. In each of the three records above the ten samples have ten different draws (all eight printed
delvto values differ from sample to sample) and ten different pairs of offsets. A second run of tt
sample 8 by hand, with that run's header and cells, repeated its offsets exactly.

The ten samples of the design review came from benches/slicer_offset.sp run by hand at ss_hot with
MC_MM_SWITCH=1 and `.option seed=N`. With the inputs at the eq's output common mode at ss_hot (1.187 V),
that deck reads seeds 1 and 2 alike and seeds 4 and 5 alike, as the review found, but the devices drew
differently:

| seed | deck offset_mv | xinp - xinn delvto (mV) | xlatchnp - xlatchnn delvto (mV) | 1.15 x pair + 0.43 x latch (mV) |
|---|---|---|---|---|
| 1 | -0.397 | -0.687 | +0.468 | -0.59 |
| 2 | -0.397 | -2.312 | +4.893 | -0.55 |
| 4 | 6.349 | -1.647 | -11.612 | -6.89 |
| 5 | 6.349 | -2.385 | -10.467 | -7.24 |

The last column is the offset that the ss_hot fit above predicts (the deck prints the opposite sign and
adds half the hysteresis). Seeds 1 and 2 land 0.04 mV apart and seeds 4 and 5 0.35 mV apart, inside the
deck's 0.4 mV step, so different dice gave the same printed value. The offsets of two samples differ
by about 10 mV sigma, so any given pair of samples falls within one step about 3 % of the time. At the
deck's own 1.15 V the same seeds read -0.79 and -0.40 mV, and 5.56 and 5.95 mV.

We also saw that the first value drawn in a deck nearly repeats between seeds 1 and 2: in four different
decks it agreed within 0.02 to 0.13 mV against a spread of several mV, and the values after it did not.
We did not trace the cause inside ngspice, which takes its generator's starting state from rand() after
srand(N). The first instance of the search deck is a clock buffer, and that of the operating-point deck
the DAC's bottom bar, which only sets the range, so no matched device takes that draw. Signoff itself
gives every sample its own seed, and we found no repeated seed or draw from signoff.
