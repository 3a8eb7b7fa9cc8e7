# The model's low eye (D11)

The model's PRBS7 eye was lower than the transistor lane's on every channel and corner (16.5 to 18.4 % in
height on the long channel). The cause is the eq's compression at the data rate. A full-swing pulse
measures the main cursor already compressed, while the eye's inner levels sit where the eq is close to
linear, so the superposition of that pulse under-states the eye. The read run now gives a small-signal
pulse for the superposition and the eq's output transfer, taken from two full-swing pulses in the same
transient, which the model applies to the superposed waveform.

Every run below is a schematic ngspice run (one thread) from build/ of this branch. Codes are given as
boost, VREF, DQS code and swap. "Read deck" is the block run's deck (dqslice/blocks.py, slicers at
static clocks), and "lane" is benches/lane.py.

## Runs that found the cause

### Pulse amplitude

Read deck, tt, long channel, boost 7, VREF 32. The DRAM source sent the old pair of pulses (high, then low
40 ns later) at a share of the swing from the mean, and the odd pulse was scaled back to the full swing.
The model's eye is the PRBS7 superposition of that pulse.

| pulse, share of the swing | main cursor (mV) | sum of cursors (mV) | model eye (mV) | model eye (UI) |
|---|---|---|---|---|
| 1 (the old block run) | 905 | 435 | 604.4 | 0.737 |
| 0.5 | 1132 | | 771.0 | 0.778 |
| 0.1 | 1218 | 639 | 833.6 | 0.789 |

The main cursor loses 26 % at full swing and the postcursors 15 %. The eq's even-order part is small: at a
share of 0.1 the high and the low pulse differ by 0.3 % at the peak, so one small pulse is enough.

### The read deck with PRBS7

The same deck driven with two periods of PRBS7 from the DRAM source (80 ps edges), the second period
compared (tt, VREF 32, boost 7 on the long channel and 2 on the short one):

| channel | read deck with PRBS7 | old model (full-swing pulse) | small-signal superposition |
|---|---|---|---|
| long | 734.2 mV, 0.799 UI | 604.4 mV, 0.737 UI | 833.6 mV, 0.789 UI |
| short | 954.6 mV (levels at the main cursor's phase) | 627.9 mV | 1738.6 mV |

The static-clock deck gives the lane's eye within 1 % (741.0 mV on the long channel at VREF 31, below),
so the slicer kickback, the sampling phase and the DQS path do not explain an 18 % error. The error is
in the superposition.

At the eye centre every bit of the long-channel PRBS run sits closer to the mean than the small-signal
superposition puts it, and more so the farther out the level:

| small-signal superposition (mV) | read deck with PRBS7 (mV) | last seven bits |
|---|---|---|
| -799.1 | -485.7 | 1111110 |
| -605.6 | -433.7 | 0101010 |
| -420.5 | -365.0 | 0101000 |
| 449.8 | 391.7 | 1101111 |
| 614.2 | 452.3 | 1101011 |
| 838.0 | 511.8 | 1000001 |

The outer levels stop near ±490 mV, which is the afeq pair's tail current (700 uA) in its 700 ohm loads.

### The eq's DC transfer (failed)

A .dc sweep of the DRAM source from -0.9 to 2.7 V in the same deck (tt, long, boost 7) gives an output
that is linear to about ±400 mV (0.374 V/V at the mean) and then stops at ±490 mV. The small-signal pulse
with this curve as a static output nonlinearity gives 840.6 mV, 14.5 % above the PRBS run, because the
curve hardly compresses at the inner levels. At DC the LFEQ feedback pair linearises the afeq stage
(loop gain 0.6 to 1), but above the Rf-Cf zero (about 20 MHz) the loop is gone, and at the data rate the
afeq pair compresses from about 300 mV. The DC sweep was dropped.

### The transfer at the data rate

Along the leading edge of a full-swing pulse the eq's output against the small-signal superposition is
nearly one curve (rising and falling edges agree within about 5 mV at the same level). That curve, taken
from a high and a low full-swing pulse, applied to the small-signal superposition gives 686.2 mV and
0.788 UI on the long channel (tt, VREF 32), 6.5 % and 1.4 % under the PRBS run. What remains is that
long runs, whose low-frequency content the LFEQ loop still linearises, compress less than an edge.

## The change

- The read run sends a one-UI pulse at a tenth of the swing from the mean, then, 30 ns later, a full-swing
  pulse to the high level and 8 ns after that one to the low level. The transient ends 8 ns after the
  low pulse (46.2 ns in all, against 80.2 ns), at a 30 ps step bound.
- The file's pulse is the small pulse scaled to the full swing. `read.CHANNEL.BOOST.transfer` holds
  `in`, the eqp - eqn that the small pulse's superposition gives over the leading edge of both full-swing
  pulses (the high pulse's tail under the low one included), and `out`, the eq's output there. Both rise
  at every point; a read run fails when the output falls by more than 1 mV as the superposition rises.
- dqslice/model.py superposes the pulse as before and maps the waveform through the transfer before the
  eye, the decisions and the statistical eye. Beyond the measured levels the end values hold, which
  touches only the outer levels. The transfer is required, and a file with a transfer that does not rise
  fails.

## Model error before and after

At tt the lanes ran on codes trained by rd_train on the old model. At ss_hot and ff_cold there was time
only for lanes on fixed codes (boost 7 on the long channel and 2 on the short one, VREF 31, DQS code 47,
swap 0, no training), whose clock lands 115 to 140 ps ahead of the eye centre. The old model is the
full-swing odd pulse of the old read deck and the new one the new read run (30 ns, 30 ps), both at the
lane's boost code. The rest of the block-run file (VREF levels and gain, DQS path) is the tt lanes' own,
so the phase is given only at tt. Errors are signed, model minus lane, as shares of the lane's figure.
Every lane compared 136 bits (234 simulated) with no error. The new run on the long channel at tt had
the 40 ns window at 30 ps, and its pulse was cut at 30 ns.

| channel | corner | codes | lane eye | lane CPU s | before: height, width, phase | after: height, width, phase |
|---|---|---|---|---|---|---|
| long | tt | 7, 31, 46, 0 (trained) | 741.0 mV, 0.779 UI | 854 | -18.4 %, -6.4 %, 19.5 ps | -7.6 %, +0.4 %, 19.2 ps |
| short | tt | 2, 31, 46, 0 (trained) | 934.0 mV, 0.897 UI | 826 | -20.7 %, -11.4 %, 18.2 ps | -4.5 %, -1.8 %, 15.7 ps |
| long | ss_hot | 7, 31, 47, 0 (fixed) | 598.7 mV, 0.768 UI | 797 | -11.8 %, -12.8 % | +11.4 %, -2.4 % |
| short | ss_hot | 2, 31, 47, 0 (fixed) | 922.7 mV, 0.872 UI | 733 | -28.7 %, -17.7 % | -6.4 %, -2.8 % |
| long | ff_cold | 7, 31, 47, 0 (fixed) | 821.9 mV, 0.795 UI | 943 | -23.4 %, -5.1 % | -15.8 %, -1.2 % |

The short channel at ff_cold was not run.

The read deck with PRBS7 (static clocks, VREF 32) against the new model at the same codes:

| channel, corner, boost | read deck with PRBS7 | new model | lane |
|---|---|---|---|
| long, tt, 7 | 734.2 mV, 0.799 UI | 686.2 mV, 0.788 UI (-6.5 %, -1.4 %) | 741.0 mV, 0.779 UI |
| long, ss_hot, 7 | 678.1 mV, 0.769 UI | 666.7 mV, 0.749 UI (-1.7 %, -2.6 %) | 598.7 mV, 0.768 UI |
| long, ff_cold, 7 | 752.3 mV, 0.798 UI | 692.1 mV, 0.786 UI (-8.0 %, -1.5 %) | 821.9 mV, 0.795 UI |

Against the read deck the new model is 1.7 to 8.0 % low in height and 1.4 to 2.6 % in width at the three
corners, where the old one was 17.7 % and 7.8 % low at tt. The lanes on fixed codes, though, sit 11.7 %
under the deck at ss_hot and 9.2 % over it at ff_cold, against 1 % at tt on trained codes. The lane
differs from the deck in its clocked slicers, whose kickback (D10) lands 115 ps ahead of the eye centre
on these fixed codes, and in the DQS path on the same supplies. That difference is in no block run, so
the model's +11.4 % at ss_hot and -15.8 % at ff_cold are not the eq's compression. Lanes on trained
codes at ss_hot and ff_cold are needed to tell. The same PRBS7 deck on the short channel gave a
misaligned eye measurement (one decision error at VREF 32) and is not used.

## The read run's cost

Read deck, tt, long channel, boost 7, with the VREF gain's three operating points, the old deck and the
new one run one after the other in one process (build/probe/cost.py), so both saw the same load. The
machine was shared, and the netlist expansion took 5.8 to 6.7 s against about 4 s on a quiet machine.

| deck | simulated | step bound | timepoints | Newton iterations | CPU s |
|---|---|---|---|---|---|
| old (two full-swing pulses) | 80.2 ns | 20 ps | 4046 | 8467 | 40.3 |
| new (small pulse, then two full-swing pulses) | 46.2 ns | 30 ps | 1601 | 3513 | 21.7 |

The transient takes 41 % of its old iterations. With the old run at about 20 CPU s on a quiet machine
(4 s of expansion), the new one comes to about 4 + 16 × 0.41 = 10.6 CPU s, a little over the aim of 10.

Each saving was held against the model's eye (tt, superposition with the transfer):

| change | channel, boost | eye height | eye width |
|---|---|---|---|
| pulse cut from 40 to 30 ns (the stored pulse truncated) | long 7 at tt and ss_hot, short 2 at tt | under 0.1 % | under 0.1 % |
| 40 ns at 20 ps to 30 ns at 30 ps (two runs) | short 2 | +0.16 % | -0.14 % |
| step bound 20 to 30 ps, 40 ns (two runs) | long 7 | -0.28 % | -0.01 % |
| step bound 20 to 40 ps, 40 ns (two runs), rejected | long 7 | -0.79 % | -0.22 % |

One small pulse in place of an odd pair costs 0.3 % at the peak from the eq's even-order part. A step
response in place of the pulse was not tried, since the full-swing pulses for the transfer are needed in
any case.
