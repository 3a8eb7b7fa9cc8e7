# Lanes at ss_hot with the termination at 66 ohm

Finding R4 of the design review asks for both read lanes at the slow corner with the termination at
the top of its ±10 % row, where the low level falls to about 0.645 V and the eq's input range is
tested hardest. `make review-rtt66` runs the lane bench at ss_hot with a 264 ohm ZQ resistor in place
of the 240 ohm one (`benches/lane.py --corner ss_hot --zq-ohm 264`), so ZQ calibration trims the four
termination legs to 66 ohm. The block runs, the model and rd_train then run at those codes, and both
transistor lanes run on their trained codes. Everything is schematic, 181 bits simulated a lane, 37 of
them pre-roll, and 128 compared.

## Result

ZQ stopped at pull-up code 37 and pull-down code 40 (29 and 29 against 240 ohm at tt; the zq bench
measured rtt at 65.75 and 65.58 ohm at these codes, doc/review_runs/zq.md).

| figure | long channel | short channel |
|---|---|---|
| trained codes (boost, VREF, DQS, swap) | 2, 31, 109, 0 | 5, 31, 107, 0 |
| PRBS7 errors | 0 of 128 | 0 of 128 |
| eye at the slicer input | 667 mV, 0.895 UI | 736 mV, 0.807 UI |
| model error in height, width, centre | 10.5 %, 2.3 %, 18.0 ps | 14.1 %, 3.3 %, 14.5 ps |
| clk_e against the transistor eye centre | −38.5 ps | −52.0 ps |
| energy | 7.90 pJ/bit | 7.90 pJ/bit |
| CPU a simulated bit | 3.57 s | 3.47 s |

Both lanes read without error. The eyes are within 1 % of those of the CI run of 0f1d9e6 at 60 ohm
(671 and 740 mV), because the eq's input common mode moves with the low level and the termination
change is small against the channel's loss. The bench took 2,096 CPU s (block runs 719, training 67,
ZQ 28, lanes 646 and 628).
