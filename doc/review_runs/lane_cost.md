# Lane length and cost

The read lane simulates an operating point and then one transient of pre-roll, compared words and spare
words. Since the lane bench now runs both channels with one set of block runs, the transient length
is the main cost left in it. We cut it in two places and measured each cut before keeping it.

## Method

Two lanes were run on the long channel with the hand-picked codes (boost 7, VREF 32, DQS 47, swap 0),
schematic, with twice the pre-roll of that time (147 bits, 307 bits simulated), by
`python3 benches/lane.py --hand-picked --preroll-scale 2 --corner CORNER` at 31082e9, at tt and ss_hot
(ss_hot has the lowest closed-loop LFEQ pole, 21.7 MHz). The DRAM stream is always the start of one
PRBS7 sequence, so up to the end of a shorter run its sources are those of the long run. A window of the
long run that starts later is therefore the run with a longer pre-roll, and the run cut short at a
given length is the shorter run. Every figure below is lane.measure_lane on those two transients.

## Pre-roll

The pre-roll was five time constants of the LFEQ pole (74 bits). The eye after each pre-roll, 136 bits
compared:

| pre-roll | tt eye | ss_hot eye |
|---|---|---|
| 18 bits | 748.9 mV, 0.767 UI | 589.5 mV, 0.757 UI |
| 28 bits | 756.8 mV, 0.783 UI | 599.1 mV, 0.768 UI |
| 37 bits | 756.8 mV, 0.783 UI | 599.1 mV, 0.768 UI |
| 74 bits | 756.8 mV, 0.783 UI | 599.1 mV, 0.768 UI |
| 147 bits | 757.4 mV, 0.782 UI | 598.4 mV, 0.768 UI |

Doubling the pre-roll from 37 to 74 bits moves the eye by 0.00 % at both corners, and from 18 to 37 bits
by 1.05 % in height and 2.09 % in width at tt (1.64 % and 1.43 % at ss_hot), which fails the 2 % of
review case R9. We keep 2.5 time constants (37 bits), one doubling above the pre-roll that fails. The
lane starts from an operating point at the pattern's mean level, so little is left to settle.

## Compared and spare words

A PRBS7 period is 127 bits, so 16 words (128 bits) cover it, against 17 before. The spare words were
three. The first compared word edge comes after the pre-roll and one more word, and up to a word later
by its phase, so the last compared edge comes at most 16 + 8 × 15 bits after the pre-roll. Two spare
words leave at least one word after it. Cut short at 181 bits (37 of pre-roll, 16 compared words, 2
spare), the same transients read 0 of 128 bits in error with 756.8 mV and 0.783 UI at tt and 599.1 mV
and 0.768 UI at ss_hot, the eyes of the 37-bit window above.

## Result

A lane transient is 181 bits instead of 234, 23 % shorter. The lanes of these runs cost 3.6 CPU s a bit
at tt and 3.4 at ss_hot on a machine loaded to about twice its cores, against 2.2 to 2.8 in CI, so the
cut saves roughly 120 to 150 CPU s a lane in CI, or 12 to 15 CPU min over the six lanes of three
corners. The block runs are now made once a corner for both channels.

## The lane bench at tt

`python3 benches/lane.py --corner tt` at this change ran the block runs for both channels, rd_train on
each channel and both lanes at once (181 bits each, schematic), on the same loaded machine. The lane
CPU is each lane's own two ngspice processes, and the whole is this process and every child it reaped.

| part | CPU s |
|---|---|
| block runs, both channels (16 read runs, 2 DQS paths, code step, VREF, slicer) | 1256 |
| rd_train on the model, long and short channel | 252 |
| long lane (operating point and transient) | 713 (3.94 a bit) |
| short lane | 654 (3.61 a bit) |
| whole bench | 2880 |

Both lanes read 0 of 128 bits in error (long 741.0 mV, 0.779 UI; short 934.0 mV, 0.897 UI).
