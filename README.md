# arldqslice

arldqslice is one DQ slice, with its byte's DQS slice, of a DDR-style memory-controller PHY at
2 Gb/s per pin in SKY130 at 1.8 V (VDD and VDDQ, ±5 %, junction −40 to 125 °C). Writes go through
an 8:1 serialiser and a segmented pseudo-open-drain driver. Reads land on a 60 Ω termination to
VDDQ, an inductorless equaliser that runs pseudo-differentially against a VREF DAC, two half-rate
StrongARM slicers and a 1:8 deserialiser, clocked by a DQS receiver and a switched-load delay line.
The equaliser (switched-RC CTLE, active-feedback stage with a low-frequency equalisation pair, and a
negative-capacitance load) sets the design apart.

## Block diagram

```
WRITE  d[7:0] @250M -> ser8 (tclk 1 GHz) -> predrv -> 6 PU + 6 PD legs (pu_leg, pd_leg) --+
                                                                                          pad -- esd -- channel -- DRAM model
READ   q[7:0] <- deser8 <- slicer even (clk_e) <-+                                       |   (40 ohm driver, 250 fF)
                       <- slicer odd  (clk_o) <-+-- eq (ctle, afeq, ncap) <-- core <-----+
                                                    ^                        ODT: 4 PU legs = 60 ohm
                                        vref_dac ---+
DQS    dqs_p/n pads -- esd, 4 PU legs each -- dqs_rx -- dqs_dly (code, swap) -- clk_e, clk_o
```

## Results

Every figure below is from ngspice on the schematic netlists (no block is drawn yet), at the corner
named, from the bench named in the last column. Signoff benches print their figures to
build/signoff/dqslice/spec/BENCH/CORNER/command.log in a `signoff run` (`make test`, CI). The
corners are tt (27 °C, 1.8 V), ss_hot (125 °C, 1.71 V, resistors and capacitors high) and ff_cold
(−40 °C, 1.89 V, low). The read lanes run on hand-picked codes (boost 7, VREF 32, DQS 42, trims 32
on the long channel, boost 2 on the short one) until training exists.

| row | limit | tt | ss_hot | ff_cold | source and run |
|---|---|---|---|---|---|
| read, PRBS7 errors, long channel | 0 | 0 of 136 bits | 0 of 136 bits | 0 of 136 bits | schematic, bench lane (234 bits simulated, 74 of them pre-roll) |
| read rate | 1.99 to 2.01 Gb/s | 2.0000 | 2.0000 | 2.0000 | schematic, bench lane, from the DQS period at the receiver |
| read eye at the slicer input, long channel | ≥ 90 mV and 0.5 UI at ss_hot (extracted) | 626 mV, 0.769 UI | 615 mV, 0.771 UI | 780 mV, 0.773 UI | schematic, bench lane, differential, 136 bits |
| read energy | ≤ 14 pJ/bit at tt | 6.51 pJ/bit | 5.47 pJ/bit | 7.70 pJ/bit | schematic, bench lane, DQS path charged to the bit, termination excluded |
| read, PRBS7 errors, short channel | 0 | 0 of 136 bits | 0 of 136 bits | 0 of 136 bits | schematic, bench lane_short (234 bits simulated) |
| read eye at the slicer input, short channel | | 889 mV, 0.898 UI | 768 mV, 0.878 UI | 1003 mV, 0.918 UI | schematic, bench lane_short |
| clk_o rise after clk_e rise, long channel | 500 ± 15 ps (budget) | 501.1 ps | 502.1 ps | 501.4 ps | schematic, bench lane (median over the compared bits) |
| clk_o rise after clk_e rise, short channel | 500 ± 15 ps (budget) | 500.3 ps | 500.3 ps | 500.1 ps | schematic, bench lane_short |
| clk_e rise against the eye centre, long channel | | −40.9 ps | +20.4 ps | +50.0 ps | schematic, bench lane, DQS code 42 at every corner |
| write, PRBS7 errors, long channel | 0 | 0 of 136 bits | 0 of 136 bits | 0 of 136 bits | schematic, bench write (168 bits simulated) |
| write rate | 1.99 to 2.01 Gb/s | 1.9999 | 1.9998 | 1.9999 | schematic, bench write |
| write eye at the DRAM pad | | 187 mV, 0.51 UI | 123 mV, 0.40 UI | 253 mV, 0.55 UI | schematic, bench write |
| DQS delay, non-monotonic steps | 0 | 0 | 0 | 0 | schematic, bench dqs (64 codes, both edges) |
| DQS delay step | ≤ 25 ps at ss_hot | 16.9 ps | 20.6 ps | 15.8 ps | schematic, bench dqs |
| DQS delay range | ≥ 600 ps at ff_cold | 880 ps | 1126 ps | 703 ps | schematic, bench dqs |
| eq boost, code 0, LFEQ off | ≤ 2 dB at ss_hot | −0.28 dB | −1.10 dB | −0.21 dB | schematic, `make eq-ac`, doc/review_runs/eq_ac.md (the row asks for the extracted eq) |
| eq boost, code 7, LFEQ off | ≥ 6 dB at ss_hot | 8.85 dB | 7.23 dB | 9.55 dB | schematic, `make eq-ac`, doc/review_runs/eq_ac.md |
| long channel loss at 1 GHz | 9.8 to 10.2 dB | 10.001 dB | | | ngspice ac of the RLGC ladder, bench channel |
| short channel loss at 1 GHz | 2.8 to 3.2 dB | 2.999 dB | | | bench channel |
| long channel pulse against scikit-rf | ≤ 5 % | 0.075 % | | | bench channel |

A read lane costs 1.5 to 2.0 CPU s a simulated bit in the signoff run, with every bench and corner
running at once on 8 cores, and 1.79 at tt on the long channel (about 7 CPU minutes a lane;
`cpu_s_per_bit` in each lane log). The whole CI run took 12 minutes on 8 cores. A lane at
tt with twice the pre-roll moved the eye by 0.33 % in height and 0.11 % in width
(doc/review_runs/lane_r9.md, `make review-r9`).

The driver legs trim to 240 Ω within 0.6 % at every corner (benches/leg_trim.py, codes 28 and 29
at tt, 49 and 53 at ss_hot, 11 and 9 at ff_cold), and the pin capacitance is 931 fF at ss_hot
(benches/leg_pincap.py). The trim codes in the lanes are hand-picked (32) until ZQ calibration
exists.

Only `signoff run signoff/dqslice.toml` judges the design, and only its last line SIGNOFF PASS means
signed off. The run currently ends SIGNOFF OPEN: every row not yet met, and every part not yet built,
stands in signoff/pending with its reason.

## Set-up and use

The project needs ngspice (45), Python 3.11, the SKY130 PDK under `$PDK_ROOT` and the `signoff`
command, which the project uses and does not contain. The Python packages are pinned in
requirements.txt and installed by the make targets below.

| command | what it does |
|---|---|
| `make lane` | the read lane at tt on the long channel, in transistors, printing errors, bits, rate, eye, energy and its CPU seconds (about 7 CPU minutes) |
| `make test` | the unit tests, then `signoff run signoff/dqslice.toml` |

Other targets: `make write` (the write lane), `make lane-short`, `make channels` (regenerates
channels/ from dqslice/channel.py), `make tables` (gm/ID and inverter delay tables in
sizing/tables), `make review` (review runs R4, R9 and R10, recorded in doc/review_runs) and
`make plots`. Set `CORNER=ss_hot` or `CORNER=ff_cold` for another corner.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written subcircuit a leaf block, and the levels above (eq, dq_drv, dq_rx, dq_slice, dqs_slice) |
| channels/ | RLGC ladders of the long, short and 12 dB channels, generated by dqslice/channel.py |
| benches/ | lane, write and channel benches, block benches, the DRAM bench model, and behavioural views used only to bring the lane up |
| dqslice/ | measurement code (eye, bit errors, rate, energy), PRBS, corners and the channel model |
| sizing/ | gm/ID and delay tables from ngspice runs on the kit |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes, the review table, review-run records and plots |
| tests/ | unit tests of the measurement and bench code |
