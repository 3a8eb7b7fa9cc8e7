# Read lane DQS delay sweep at ss_hot

The long-channel read lane was run in transistors at ss_hot at 12 DQS delay codes from 97 to 125, with boost 5, VREF code 31 and swap 0 held at the values that rd_train found on the model of the corner's block runs. The eq is the netlist that Magic extracted from build/gds/eq.gds (`signoff extract signoff/dqslice.toml eq`), as signoff simulates it in the lane bench, and the other leaves are schematic. ZQ calibration, one set of block runs for both channels and rd_train on each ran once, and each code then ran the long lane alone, up to 4 lanes at a time, each with one ngspice thread. A lane simulates 181 bits (37 of pre-roll) and the lane's own checker compares 128 of them. The short channel was not run.

The runs were made by `python3 benches/lane_sweep.py --corner ss_hot --jobs 4 --sweep dqs --sweep vref` on commit 766e5ee.

## Result

ZQ stopped at pull-up code 50 and pull-down code 54, and rd_train chose boost 5, VREF code 31, DQS code 110 and swap 0 on the long channel. From the trained code 110, errors start at code 97 below it (5 of 128), and errors start at code 121 above it (17 of 128).

Codes 99 to 119 read without error, 342 ps of clk_e delay in the block runs' DQS table, and the first codes with errors lie 409 ps apart.

| code | added clk_e delay (ps) | errors | bits compared | bits simulated | eye (mV) | eye (UI) | clk_e from eye centre (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| 97 | 1774.0 | 5 | 128 | 181 | 703.4 | 0.737 | -239.3 | 308 |
| 99 | 1806.8 | 0 | 128 | 181 | 709.0 | 0.737 | -203.5 | 275 |
| 101 | 1840.0 | 0 | 128 | 181 | 696.8 | 0.739 | -171.2 | 302 |
| 103 | 1873.1 | 0 | 128 | 181 | 653.6 | 0.737 | -135.2 | 289 |
| 106 | 1923.0 | 0 | 128 | 181 | 598.1 | 0.730 | -85.7 | 276 |
| 110 (trained) | 1994.5 | 0 | 128 | 181 | 626.7 | 0.712 | -15.5 | 299 |
| 114 | 2063.8 | 0 | 128 | 181 | 660.9 | 0.719 | 50.6 | 301 |
| 117 | 2115.8 | 0 | 128 | 181 | 657.6 | 0.737 | 101.6 | 297 |
| 119 | 2148.8 | 0 | 128 | 181 | 661.8 | 0.733 | 144.3 | 303 |
| 121 | 2183.3 | 17 | 128 | 181 | 673.0 | 0.727 | 179.5 | 295 |
| 123 | 2218.2 | 25 | 128 | 181 | 686.3 | 0.718 | 209.6 | 310 |
| 125 | 2252.8 | 9 | 128 | 181 | 701.2 | 0.730 | 245.2 | 291 |

The eye is the lane's own measurement at the slicer input (eqp against eqn) over the compared bits. Its height is the widest vertical opening over the UI, and its width is taken at zero differential, where the slicers decide.

The delay column is the added clk_e delay over code 0 from the corner's block runs (the code-stepping run of the delay line). The clk_e column is the lane's own clk_e rise against the transistor eye centre, negative ahead of it. At the trained boost and VREF the model passes bit 0 over codes 97 to 120 in rd_train's own delay sweep. Past an edge the error count need not grow with the code, because the checker compares at the shift of the sent bits that fits best, and a clock late by most of a UI reads the next bit.

The lanes took 3547 CPU s in all (296 a code). ZQ took 10 CPU s, the block runs 254 and training 23.

doc/plots/margin_scan_ss_hot.png shows the errors and the eye against the code for this sweep and the other one, drawn from the same runs.

This file up to its Notes is written by benches/lane_sweep.py, which keeps the Notes when it runs again.

## Notes

- Both sweeps ran in one command (`make sweeps`), which took 6,235 CPU s and 27 minutes on 4 cores:
  ZQ, block runs and training 287 CPU s, and 20 lanes 5,936 CPU s (the trained code's lane serves
  both records). Every lane finished and was counted.
- The trained code sits 11 codes (188 ps) above the last clean code below it and 9 codes (154 ps)
  under the last clean code above it, within a code of the middle of codes 99 to 119. Each edge is
  known to 2 codes, about 35 ps.
- By the lane's own clk_e figure the error-free range runs from 203.5 ps ahead of the eye centre to
  144.3 ps after it (348 ps), and errors start between 203.5 and 239.3 ps ahead and between 144.3 and
  179.5 ps after. With the eye about 0.73 UI wide (about ±183 ps), both edges fit a slicer that
  samples some 20 to 39 ps after the clk_e pin crossing.
- The model's window of bit 0 (codes 97 to 120) is 2 codes wider than the lane's at the lower end,
  where the lane reads 5 errors at code 97, and agrees within a code at the upper end.
- The eye height moves with the code while the width stays at 0.71 to 0.74 UI: 598 and 627 mV at
  codes 106 and 110, against 654 to 709 mV at every other code.
  The signal into the eq is the same at every code, so this fits the slicers' kick on the eq outputs
  (doc/review_runs/slicer_kickback.md) landing inside the eye when clk_e is near its centre.
- The block-run file of this run equals that of the lane bench at ss_hot in the CI run of 60a6ccf
  (apart from its CPU and paths), and the lane at the trained code gave the same figures as that
  bench's long lane (0 errors, 626.7 mV, 0.712 UI, clk_e 15.5 ps ahead), so the by-hand set-up with
  build/extracted/eq.spice simulates the netlist that signoff gives the lane bench.
