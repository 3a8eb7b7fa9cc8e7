# Lane pre-roll run (R9)

Both read lanes were run at ss_hot in transistors (schematic) on the hand-picked codes, with twice the pre-roll of 2.5 time constants of the closed-loop LFEQ pole (37 bits), by `make review-r9` (218 bits simulated, 854 and 851 CPU s). Each eye was measured after the single and after the double pre-roll in that one transient. Twice the pre-roll moved the eye by at most 0.00 % on the long channel and 0.00 % on the short one, within the 2 % that the review asks.

| channel | pre-roll | bits compared | errors | eye (mV) | eye (UI) |
|---|---|---|---|---|---|
| long | 37 bits | 128 | 0 | 598.9 | 0.768 |
| long | 74 bits | 128 | 0 | 598.9 | 0.768 |
| short | 37 bits | 128 | 0 | 922.0 | 0.877 |
| short | 74 bits | 128 | 0 | 922.0 | 0.877 |

This file is written by benches/preroll_check.py.
