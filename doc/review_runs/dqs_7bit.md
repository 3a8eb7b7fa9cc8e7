# DQS path with the 7-bit delay line

The delay line now has 128 unit slots a line (16 stage pairs with four slots a node) for 127 units,
a four-bit row thermometer and output drivers sized for the byte's real clock load. The drivers are
an inverter of 6/15 µm followed by 28/70 µm, against one 6/18 µm stage before. dqs_dly has 1,032
FETs, against 540 for the 6-bit line.

The dqs bench drives the DQS pads from the DRAM model (PWL source behind 40 Ω with 80 ps edges, 250 fF
pad) through the long channel, with the four termination legs of each pad at trim code 32. The DQS
sources start at their running mean split by 2 % of VDDQ, and the first code window follows a 20 ns
pre-roll. clk_e and clk_o carry the byte clock load of eight DQ bits (eight slicer pins and eight
deser8 pins a clock, taken from the slicer and deser8 netlists, and 120 fF of clock spine). One
transient steps the code from 0 to 127 and then runs the swapped windows at codes 127 and 0. Each
window lasts until the last measured edge of its code has left the line, and the bench fails if an
edge leaves after the next code change.

## Runs

Schematic, `python3 benches/dqs_bench.py --corner X`, one ngspice process a corner with a 10 ps step
bound. The three corners ran at once on a machine shared with other simulations, which inflates the
CPU seconds.

| figure | tt | ss_hot | ff_cold | limit or budget |
|---|---|---|---|---|
| nonmonotonic_steps (four edges) | 0 | 0 | 0 | 0 at every corner |
| step_max_ps | 17.21 | 23.30 | 15.18 | ≤ 25 at ss_hot |
| smallest step (ps) | 9.8 | 11.4 | 7.5 | |
| range_ps | 1798 | 2297 | 1444 | ≥ 600 (specification), ≥ 1000 (design) at ff_cold |
| delay_code0_ps, pad to clk_e | 2688 | 3427 | 2155 | |
| spacing_min_ps, clk_o rise after clk_e rise | 499.74 | 499.26 | 499.55 | 485 |
| spacing_max_ps | 502.16 | 502.59 | 502.47 | 515 |
| dcd_ps, clk_o rise delay against clk_e rise delay | 0.60 | 0.92 | 0.55 | |
| duty_error_ps, rise against fall delay of one clock | 6.81 | 14.60 | 9.01 | |
| rx_duty_error_ps, receiver high time against 500 ps | 11.85 | 12.17 | 9.07 | |
| swap_error_ps | 0.41 | 0.37 | 0.17 | |
| clock_rise_ps, 20 to 80 % at the pins, code 0 | 83.2 | 97.9 | 70.0 | |
| clock_fall_ps | 70.3 | 89.8 | 52.7 | |
| power_mw, receiver and line at code 64 | 11.10 | 9.92 | 12.44 | |
| simulated_ns | 792 | 922 | 715 | |
| cpu_s | 1747 | 1992 | 1660 | about 900 (aim) |

The spacing holds within 2.6 ps of 500 ps at every code and corner. The duty error comes from the
receiver, whose clk stays high about 12 ps long through the long channel. Only rising edges sample,
and clkb rises on time (rx_dcd_ps under 0.3 ps), so the spacing does not see it.

The bench misses its cost aim by a factor of about two. The line is 3.1 ns long at ss_hot, so a code
window lasts 5 to 8 ns, and the whole run holds about 1,500 devices that switch on every DQS edge.

## Lane at tt

`python3 benches/lane.py --channel long --corner tt --dqs 47`, schematic, long channel. Code 42 was
chosen for the 6-bit line, where it put clk_e 41 ps early of the eye centre. Code 47 was taken from
the tt sweep above as the code whose delay, modulo the DQS period, lies 41 ps later than that of
code 42 on the old line.

| figure | value |
|---|---|
| errors | 0 of 136 bits |
| eye at the slicer input | 757 mV, 0.783 UI |
| sample_offset_ps (clk_e rise against the eye centre) | +4.9 |
| clock_spacing_ps | 500.9 |
| energy_pj | 10.94 pJ/bit (limit 14) |
| cpu_s_per_bit | 2.46 (234 bits, 575 CPU s) |

## Earlier runs

- A first pass with a 20 ps step bound gave the same range and spacing, but single code delays at
  ff_cold moved by up to 6 ps, so steps read 4.7 to 19.8 ps where a 10 ps bound gives 7.5 to 15.2 ps.
  The 10 ps bound costs about 15 % more CPU time.
- A scratch run of the line at code 127 at ss_hot showed clk_o 402 ps after clk_e. Those were the first
  edges out of a 5.4 ns line after the start. The steady edges are 500 ps apart, and the bench now
  measures each code only after the pre-roll and its own settling time.
