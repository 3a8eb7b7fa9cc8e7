# ZQ calibration

The zq bench calibrates the pull-up and pull-down trim codes on the schematic at one corner, with
zq_cal's RTL closing its loop on transistor tables, and then checks the codes on the driver and
termination legs. We ran it with `signoff sim signoff/dqslice.toml zq --corner CORNER` from the project
root, at tt, ss_hot and ff_cold, against the 240 ohm board resistor.

## How the bench works

- One ngspice process steps the pull-up replica on the ZQ pin through every code (an operating point
  a code) and then runs a 63 ns transient in which a ramp of 1 mV a cycle is fed into two zq_cmp
  instances (the slicer cell, clocked at 1 GHz through a two-inverter driver and loaded by two
  deser8_flop inputs). One ramp passes through the pin's ESD cell and one goes straight onto the
  compared node, each through 120 ohm, and each comparator has its own zq_ref. The threshold of each
  is the middle of the band between its last low and first high decision.
- zq_cal runs in Icarus under cocotb with SETTLE at 32 cycles and random comparator values before
  each code settles (seed 7). The comparator is `node(code) > threshold`, with the pin's threshold
  while cmp_sel is 0 and the replica node's while it is 1. When the loop first holds cmp_sel at 1, the
  test runs ngspice on the replica node (pull-up at the code that the loop holds, pull-down through
  every code). The bench checks that the loop stops where both tables cross the thresholds.
- Two processes then run at once. One measures six pd_legs and four pu_legs in parallel at the found
  codes, with the pad source at 0.5 and 0.8 VDDQ. The other steps each compared node through the
  found code and two codes either side, eight clock cycles a code, and reads the comparator's
  majority over the last three cycles of each code.
- The board resistor is an ideal resistor, since it is a 1 % part off the chip. Every code reaches the
  legs through 1 kohm, and the supplies come from the corner header.

## Results

| corner | pu code | pd code | threshold at pin (mV) | at replica (mV) | ron_pd at 0.5 / 0.8 VDDQ (ohm) | rtt at 0.5 / 0.8 VDDQ (ohm) | flip (codes, pu / pd) | spare codes (pu / pd) | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 29 | 29 | 1.14 | 2.64 | 40.08 / 40.18 | 59.82 / 59.65 | +1 / +1 | 29 / 29 | 23.8 |
| ss_hot | 50 | 54 | 0.39 | 1.16 | 39.62 / 39.77 | 59.68 / 59.52 | 0 / 0 | 13 / 9 | 27.3 |
| ff_cold | 12 | 9 | 2.49 | 3.86 | 39.83 / 39.88 | 59.30 / 59.13 | 0 / +1 | 12 / 9 | 34.7 |

Thresholds are given against VDDQ/2. A flip of +1 means that the comparator in the code-stepping run
changed its decision one code after the code where the loop stopped. Every flip lies within one code,
and both codes stay at least 9 codes from either end of the trim, against the 2 that R7 asks for.
The rows ron_pd (36 to 44 ohm) and rtt (54 to 66 ohm) hold at all three corners.

The bench's CPU time covers its whole command, of which the ngspice runs and the Icarus process take
22 to 33 s.

## 66 ohm termination

With a 264 ohm board resistor at ss_hot (`python3 benches/zq.py --corner ss_hot --resistor 264`), the
loop stopped at codes 37 and 40. The termination came out at 65.75 and 65.58 ohm and the driver
pull-down at 43.85 and 44.01 ohm (at 0.5 and 0.8 VDDQ), against 66 and 44 ohm for a 264 ohm
reference. Both flips were 0, and the bench took 32.1 CPU s.

## Fault

tests/faults/zq_ref_unit_length.patch draws one unit of zq_ref's lower side 12.8 um long instead of
22.8 um. The reference then sits about 50 mV low, the pull-up is trimmed about 12 % weak, and rtt
lands at 66.1 to 66.8 ohm at the three corners while ron_pd holds. In a copy of the project,
`signoff run` with the faults check caught it on spec:rtt (66.79 ohm at ss_hot, and all 6 values,
from 66.07 to 66.79 ohm, outside the row). A unit drawn on 1.41 um poly, about half the resistance of a unit, moves the
reference about 60 mV and runs the pull-up out of codes at ss_hot, where the calibration sets its
fail flag and the bench stops without a figure, so signoff reads it as a missing value and not as a
failed row.
