# The read deck on PRBS7 at the lanes' codes, still and clocked

These runs separate the model's error against the lane (review finding D17) into what the model
misses of a still read path and what the clocked slicers add. The attempts and the change that
followed are in doc/attempts/model_match_kick.md.

## What was run

- Lane benches before the change, `python3 benches/lane.py --corner CORNER --folder ...` at tt, ss_hot
  and ff_cold on bc7d648, schematic, 181 bits a channel (128 compared), codes trained by rd_train on
  the run's own model. Their lane.dat files give each lane's eye and its clk_e phase.
- The block runs' read deck (dqslice/blocks.py, read_deck) on each lane's boost and VREF codes and ZQ
  codes, driven from the DRAM with two periods of PRBS7 and eight more bits (80 ps edges), the eye
  taken over the second period (127 bits). The DRAM's bit k leaves at 2 ns + k UI, as in the lane.
  - still: the slicer clocks held, as in the block runs; at ss_hot only, through benches/kick_read.py's
    deck at its 10 ps step.
  - clocked: clk_e and clk_o at 1 GHz in antiphase, each through the slicer run's two-stage buffer,
    with the clk_e pin at the lane's own clk_e phase against the DRAM bit boundary (within 1 ps).
    ss_hot through kick_read.py's deck at 10 ps, tt and ff_cold by hand at the read deck's 30 ps bound.
- At ss_hot the clocked deck's departure from the still one was fitted at each delay after the clock
  rises against the still level and the decision at the rise (both channels).
- The prototypes of attempts 1 to 4: the small pulse and the 24-bit burst in separate clocked
  transients at each lane's clk_e phase and codes, by hand with the read deck's stimulus and a VREF
  code chosen for the small pulse.
- The lane bench after the change at tt, ss_hot and ff_cold, on the commits of this record, and the
  blocks bench (`python3 benches/blocks.py --corner ss_hot`).
- The blocks bench at ff_cold and tt on a copy of the tree with tests/faults/eq_bias_resistor.patch
  applied (`patch -p1`): eye_mv 62.2 and 44.9 mV.

These hand runs are not reproduced by a make target. The eq is the schematic throughout.

## Results

| corner, channel, boost | clk_e against the model's centre | still deck | clocked deck | lane |
|---|---|---|---|---|
| ss_hot, long, 5 | -11.0 ps | 716.2 mV, 0.776 UI | 634.9 mV, 0.767 UI | 617.8 mV, 0.759 UI |
| ss_hot, short, 3 | -24.3 ps | 891.8 mV, 0.844 UI | 820.2 mV, 0.840 UI | 802.8 mV, 0.838 UI |
| tt, long, 2 | | | 841.2 mV, 0.902 UI | 820.7 mV, 0.893 UI |
| tt, short, 3 | | | 988.4 mV, 0.894 UI | 984.7 mV, 0.892 UI |
| ff_cold, long, 7 | | | 822.2 mV, 0.839 UI | 827.2 mV, 0.841 UI |
| ff_cold, short, 4 | | | 1063.4 mV, 0.917 UI | 1080.1 mV, 0.917 UI |

With the clk_e pin 28 ps later, the clocked deck at ss_hot read 677.2 mV on the long channel, and
17 ps later than each lane's phase it read 649.2 and 833.8 mV at ss_hot, 854.4 and 956.3 mV at tt and
820.5 and 1040.8 mV at ff_cold (long, short).

The fit at ss_hot on the long channel; a positive figure with a decision moves the level towards it:

| after the rise | 25 ps | 50 ps | 75 ps | 100 ps | 200 ps | 300 ps | 400 ps | 500 ps |
|---|---|---|---|---|---|---|---|---|
| share of the level | -0.11 | -0.23 | -0.24 | -0.16 | +0.06 | +0.02 | +0.01 | +0.03 |
| with the decision, mV | -28 | -24 | +15 | +26 | +11 | +32 | +20 | +3 |
| with the previous decision, mV | +14 | +10 | +8 | +10 | +2 | -5 | -5 | -3 |

The residual of the fit is 1 to 6 mV.

## Not run

- The still deck at tt and ff_cold.
- The clocked deck with deser8 on the slicer outputs and the lane's own DQS path driving the clocks,
  which would account for the last 2.7 %.
- Any of it on the extracted eq.
- The fault at ss_hot, and the blocks bench at tt and ff_cold without it.
