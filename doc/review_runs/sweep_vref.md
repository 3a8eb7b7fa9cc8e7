# Read lane VREF sweep at ss_hot

The long-channel read lane was run in transistors at ss_hot at 9 VREF codes from 0 to 63, with boost 5, DQS code 110 and swap 0 held at the values that rd_train found on the model of the corner's block runs. The eq is the netlist that Magic extracted from build/gds/eq.gds (`signoff extract signoff/dqslice.toml eq`), as signoff simulates it in the lane bench, and the other leaves are schematic. ZQ calibration, one set of block runs for both channels and rd_train on each ran once, and each code then ran the long lane alone, up to 4 lanes at a time, each with one ngspice thread. A lane simulates 181 bits (37 of pre-roll) and the lane's own checker compares 128 of them. The short channel was not run.

The runs were made by `python3 benches/lane_sweep.py --corner ss_hot --jobs 4 --sweep dqs --sweep vref` on commit 766e5ee.

## Result

ZQ stopped at pull-up code 50 and pull-down code 54, and rd_train chose boost 5, VREF code 31, DQS code 110 and swap 0 on the long channel. From the trained code 31, none of the codes swept below it read errors (down to 0), and none of the codes swept above it read errors (up to 63).

Codes 0 to 63 read without error, at least 511 mV of VREF at the DAC output or 391 mV at the slicer input.

| code | VREF (mV) | errors | bits compared | bits simulated | eye (mV) | eye (UI) | clk_e from eye centre (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 0 | 942.3 | 0 | 128 | 181 | 557.2 | 0.402 | -25.0 | 295 |
| 8 | 1007.2 | 0 | 128 | 181 | 586.8 | 0.486 | -20.8 | 276 |
| 16 | 1072.0 | 0 | 128 | 181 | 610.2 | 0.564 | -17.7 | 321 |
| 24 | 1136.9 | 0 | 128 | 181 | 623.5 | 0.643 | -16.0 | 312 |
| 31 (trained) | 1193.7 | 0 | 128 | 181 | 626.7 | 0.712 | -15.5 | 299 |
| 40 | 1266.6 | 0 | 128 | 181 | 619.6 | 0.710 | -12.7 | 328 |
| 48 | 1331.5 | 0 | 128 | 181 | 603.8 | 0.626 | -14.8 | 317 |
| 56 | 1396.4 | 0 | 128 | 181 | 580.2 | 0.543 | -18.2 | 261 |
| 63 | 1453.1 | 0 | 128 | 181 | 552.6 | 0.469 | -22.7 | 277 |

The eye is the lane's own measurement at the slicer input (eqp against eqn) over the compared bits. Its height is the widest vertical opening over the UI, and its width is taken at zero differential, where the slicers decide.

VREF enters the eq against the pad, so a code away from the eye's middle moves the differential off zero and narrows the width before it takes any height. The VREF column is the DAC output of the corner's block runs. One code moves it by 8.11 mV on average, and at boost 5 the block runs give -0.765 V/V from VREF to the slicer input, so the whole DAC shifts the differential by about 391 mV. In the model rd_train found bit 0 passing over 64 VREF codes at its trained delay.

The lanes took 2688 CPU s in all (299 a code). ZQ took 10 CPU s, the block runs 254 and training 23.

doc/plots/margin_scan_ss_hot.png shows the errors and the eye against the code for this sweep and the other one, drawn from the same runs.

This file up to its Notes is written by benches/lane_sweep.py, which keeps the Notes when it runs again.

## Notes

- Both sweeps ran in one command (`make sweeps`), which took 6,235 CPU s and 27 minutes on 4 cores:
  ZQ, block runs and training 287 CPU s, and 20 lanes 5,936 CPU s (the trained code's lane serves
  both records). Every lane finished and was counted.
- No errors were found at any VREF code. The DAC spans 942 to 1,453 mV (0.55 to 0.85 VDDQ at
  1.71 V), and at boost 5 it moves the slicer input by about 391 mV, against an eye 627 mV tall at the
  trained code, so at ss_hot the DAC cannot reach either edge of the eye and this sweep has no error
  edge to find.
- The width at zero differential is the margin figure here. It is widest at codes 31 and 40 (0.712 and
  0.710 UI) and falls by about 0.010 UI a code on both sides, to 0.402 UI at code 0 and 0.469 UI at
  code 63. The height falls only to 553 mV. A straight line through the outer points would close the
  width some 40 to 45 codes past either end of the DAC, which is an extrapolation and was not run.
- The model agrees: rd_train found bit 0 passing at all 64 VREF codes at its trained delay.
