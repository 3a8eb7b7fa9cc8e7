# Lane pre-roll run (R9)

The read lane on the long channel was run twice at tt in transistors (schematic), with its pre-roll of five time constants of the closed-loop LFEQ pole and with twice that, by `make review-r9`. The eye moved by 0.33 % in height and 0.11 % in width, within the 2 % that the review asks.

| pre-roll | bits compared | errors | eye (mV) | eye (UI) | CPU (s) |
|---|---|---|---|---|---|
| 74 bits | 136 | 0 | 626.4 | 0.769 | 416 |
| 147 bits | 136 | 0 | 628.4 | 0.768 | 483 |

This file is written by benches/preroll_check.py.
