# Eq benches: eq_ac and eqjit

Both benches simulate the schematic eq (ctle, afeq and ncap) behind the read pad as the lane has it: the
40 ohm DRAM driver, the dq_drv termination legs with ODT on at trim code 32 (`dqslice.blocks.TRIM_CODE`,
the `trim_code` argument of each deck builder and `--trim` on the command line), the esd cell, the vref_dac
and both slicers. The slicers sit at static clocks, one evaluating and one precharging, as in the block
runs, so their kickback (review finding D10) is not in either bench. Codes reach the blocks through 1 kohm.

## eq_ac

One ngspice process runs an operating point with the DRAM driver at its mean level (the pad settles at
0.70 VDDQ) and then an ac sweep (40 points a decade, 100 kHz to 10 GHz) at every boost code with LFEQ off
and on. Gain is the differential output over the pad voltage, so the ESD series resistor and the eq's
input capacitance are inside it. The CTLE pair is fitted as in doc/review_runs/eq_ac.md, and the LFEQ
zero is fitted at every code to the LFEQ-on response over the LFEQ-off one, each code printed as one
`lfeq_zero_mhz` value.

The runs below are `signoff sim -j 1 signoff/dqslice.toml eq_ac`, which takes each row's corners, so the
bench ran at tt, ss_hot and ff_cold.

| corner | boost, code 0 (dB) | boost, code 7 (dB) | CTLE zero, lowest (GHz) | CTLE pole, highest (GHz) | LFEQ zero (MHz) | ngspice CPU (s) | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | -0.27 | 8.84 | 0.214 | 0.629 | 16.6 to 17.1 | 18.0 | 19.6 |
| ss_hot | -1.32 | 7.16 | 0.156 | 0.422 | 13.1 to 13.5 | 20.6 | 22.0 |
| ff_cold | -0.27 | 9.55 | 0.301 | 0.914 | 21.5 to 22.4 | 53.2 | 54.8 |

Both boost rows are met at ss_hot (at most 2 dB and at least 6 dB), and the three fit rows are inside
their bounds at every corner. Against the earlier deck with an ideal 24 ohm source at the eq input, the
boost moved by at most 0.22 dB (code 0 at ss_hot, -1.10 to -1.32 dB). The CTLE zero at ss_hot keeps only
6 MHz of margin over 150 MHz. Single-corner runs (`--corner`) gave the same figures.

The bench costs 20 to 55 CPU s a corner. ff_cold costs most, in this run and in a single-corner
one (57 s). Its log carries 9,489 model parameter warnings against 3 at tt,
and at every corner each of the 17 operating points (the first one and one for each ac run) needs gmin
stepping.

## eqjit

The DRAM driver sends PRBS15 (seed 0x1234, which places the longest runs of 15 ones and 14 zeros among
the measured bits) at 2 Gb/s with 80 ps linear edges through the long channel (`channels/chan_long.sp`)
into the pad. The eq runs at the long channel's trained codes at tt from the lane's CI run, boost 2 and
VREF 31, once with LFEQ off and once with it on, as two ngspice processes at once. Each process finds its
operating point with the driver at the stream's mean level, then runs the transient with bypass on. A
transient that starts more than 1 mV from that operating point fails the bench.

The pre-roll is 160 bits, five time constants of a 10 MHz zero, the lowest that the LFEQ row allows (the
fitted zero is 16.6 MHz at tt). The measured window holds the next 1,000 bits. It opens half a UI after
the first measured boundary reaches the pad, with the channel's delay taken from its netlist (3.34 ns),
so another channel moves the window with it. Jitter is taken from the zero crossings of outp - outn
against a 500 ps grid whose phase is fitted (dqslice/jitter.py), as the latest minus the earliest
crossing.

`signoff sim signoff/dqslice.toml eqjit` gave at tt:

| figure | LFEQ off | LFEQ on |
|---|---|---|
| peak-to-peak jitter (ps) | 155.2 | 81.4 |
| rms jitter (ps) | 35.5 | 18.9 |
| crossings measured | 463 | 463 |
| ngspice CPU (s) | 258 | 270 |

The 463 crossings in each run are exactly the transitions among the measured bits, so no edge was lost
and no runt crossed zero. LFEQ removes 73.8 ps of peak-to-peak jitter, so lfeq_jitter_gain is met. The
bench simulated 1,164 bits (160 of pre-roll, 1,000 measured and 4 after them) in each process and cost
530 CPU s in all, against an aim of about 600.

The step bound is 25 ps with bypass. On a 100-bit window run by hand, a step bound of 10 ps without
bypass cost 165 CPU s a process against 76 to 80, and gave 119.8 and 52.9 ps of jitter against 118.8 and
52.1 ps, so the gain moved by 0.2 ps.

## Corners that signoff runs

signoff's spec check takes the corners of a run from each row's `corners` key, and a row without the key
needs every corner. A bench runs once for each corner that any of its rows needs. The three eqjit rows all
name tt, so eqjit runs at tt alone. `signoff sim signoff/dqslice.toml eqjit` without `--corner` made
only the tt run. A whole `signoff run` was not made. eq_ac runs at all three corners, because its three
fit rows carry no corners key.

## Open points

- Neither bench has the slicers' kickback on the eq outputs, because both hold the slicer clocks static.
- signoff/pending still lists eq_boost_lowest, eq_boost_highest and lfeq_jitter_gain as having no bench.
  signoff fails a pending row under which nothing fails, so those rows must go when these benches land.
