# Read lanes with a 25 dB board as the long channel

A board of the user's own takes the place of the long or short channel through the whole read flow:
the block runs, the model, rd_train and the transistor lane. We ran the flow at ss_hot with the
generated 25 dB board (tests/cases/chan_25db.sp, 1.12 m of board, 24.95 dB at 1 GHz, 8.27 ns of
group delay) as the long channel and the project's short channel as the short one.

## Runs

All three are schematic runs at ss_hot against the 240 Ω ZQ resistor (pull-up 50, pull-down 54),
with 128 bits compared a lane.

| run | command | commit | pre-roll | simulated bits |
|---|---|---|---|---|
| A | `make lane CORNER=ss_hot LONG_CHANNEL=tests/cases/chan_25db.sp` | 6386a55 | 37 bits, compared words one word after it | 181 |
| B | `make lane CORNER=ss_hot LONG_CHANNEL=tests/cases/chan_25db.sp` | 9e89cbe | 37 bits, compared words 17 bits after it (the board's delay) | 190 |
| C | `python3 benches/lane.py --corner ss_hot --long-channel tests/cases/chan_25db.sp --preroll-scale 2 --folder build/lane/ss_hot_25db_preroll2` | 9e89cbe | 74 bits, 17 bits after it | 227 |

Run B is the flow as committed. Run C differs from it in the pre-roll alone.

## Trained codes

The block runs and rd_train gave the same codes in all three runs.

| channel | boost | VREF | DQS | swap | byte window (codes) | bit 0 window (codes) |
|---|---|---|---|---|---|---|
| 25 dB board | 7 | 39 | 102 | 0 | 15 | 17 |
| short | 3 | 31 | 107 | 1 | 23 | 25 |

## 25 dB board

| figure | A | B | C |
|---|---|---|---|
| errors in 128 bits | 15 | 11 | 0 |
| eye (mV) | 129.7 | 125.1 | 119.1 |
| eye (UI) | 0.683 | 0.683 | 0.718 |
| clk_e from the eye centre (ps) | −71.6 | −69.3 | −75.8 |
| clk_o after clk_e (ps) | 587.0 | 583.9 | 568.9 |
| kickback, differential (mV) | 79.6 | 79.6 | 80.8 |
| model eye (mV), error | 157.5, +21.5 % | 157.5, +25.9 % | 157.5, +32.3 % |
| model phase error (ps) | 81.3 | 79.0 | 85.5 |
| lane CPU (s) | 281 | 247 | 440 |
| command CPU (s) | 892 | 840 | 1204 |

Every error of run B lies in the first 17 compared bits (bits 0, 1, 3, 4, 6, 7, 10, 11, 12, 14 and
16 of the window), and the last 111 bits are clean. With twice the pre-roll the same codes read no
error. The lane on this board is therefore still settling at the end of a 37-bit pre-roll, which
was set from the closed-loop LFEQ pole and checked on the long and short channels (review R9). The
strobe settles slowly too: clk_o follows clk_e by 587, 584 and 569 ps as the compared window moves
later, against 500 ± 15 ps, and the DQS block run on the same board gives 449 ps at code 0
(review record "DQS block run on a 25 dB board").

The model reads the eye 22 to 32 % above the transistor lane and puts its centre about 80 ps away,
so on this board it is outside the 20 % that the model rows hold on the project's channels.

## Short channel

The short lane is the same in runs A and B, since its lead stays one word: 0 errors in 128 bits,
802.8 mV, 0.838 UI, clk_e 45.1 ps ahead of the eye centre, clk_o 499.7 ps after clk_e, model error
+11.1 % in height and 9.7 ps in phase.

## One netlist through the flow

In run A every deck of the long channel names the board's file and its subcircuit: the read batch
(`read_long_70123456.sp`), both DQS runs (`dqs_long.sp`, and `dqs_long_late.sp` with the swap after
the late first rise), and the lane's operating point and transient. Each includes
`tests/cases/chan_25db.sp` and instantiates `chan_25db`, and no deck of the run names chan_long. The
block-run file lists the same path under `channels`, and the short channel's decks all include
channels/chan_short.sp.

Not run: the 25 dB board at tt and ff_cold, and a pre-roll between 37 and 74 bits.
