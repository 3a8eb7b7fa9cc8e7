# Cost of the dqs bench

The dqs bench (`python3 benches/dqs_bench.py --corner CORNER`) is one code-stepping transient through the
long channel, dqs_rx, dqs_dly and the byte clock load. It holds every code until the last of its four
measured edges has left the line, which at ss_hot means 6 to 8 ns a code and 922 simulated ns. An
overlapped sweep halved the simulated time, but it moved delays by up to 4.3 ps against the sequential
run at ss_hot, more than the 2 ps that dqs_step's margin allows. It was measured on a branch of the
bench and not kept, so the bench's schedule is the sequential one, and its cost stands in
signoff/pending (dqs_cost).

## Overlapped sweep

A step from code c to c + 1 switches exactly one unit, on one node of each line (the same node on both).
An edge that has passed that node before the unit line starts to move, or reaches it after the unit
line has settled, sees one code only. Each code's rise and fall are therefore placed so that

- the code before has both its measured edges past the switching node at least GUARD (120 ps) before the
  unit line can first move, DECODE (150 ps) after the code change,
- the code after reaches that node at least GUARD after SETTLED (1.0 ns), when the unit line is within
  2 % of its swing,
- every unit that the binary code can pass through on the way (flipping part of the changing bits) is
  treated as moving, and no measured edge may be at its node between DECODE and SETTLED. Across a row
  the row rails and every column line move together, and other unit lines moved by up to 0.6 V.

The time an edge reaches a node comes from a line model (a lead, a stage delay and a delay for every unit
switched on before the node) with a spread of 4 % at ss_hot and 6 % at tt and ff_cold. The model was
fitted to a partial sweep at ss_hot (codes 0 to 24, every node of both lines and every unit line probed)
and is within 50 ps of every node there. A window may start on a fall as well as on a rise. Jumps and the swap windows keep the old
schedule, behind every measured edge leaving the line.

The measurement is unchanged except for the launch. Each window's clk edge at the line input must lie
within 100 ps of the plan, and every measured edge must cross the line within the code's line bound
(LINE_BOUND, and no more than 10 % under its code-0 value), or the bench fails. The spacing of a window
that starts on a fall takes the pad fall after its rise, which is where the old schedule took it.

Unit-line timing at ss_hot, from the partial sweep:

| quantity | value |
|---|---|
| code change to the unit line's first 10 % | 195 to 425 ps |
| code change to 90 % of the swing | 350 to 840 ps |
| code change to 98 % of the swing | 380 to 1170 ps |
| other unit lines of the same row, a step within a row | 0.2 V or less |
| other unit lines, a step across a row | up to 0.6 V |

## Comparison at ss_hot

Every run below is the dqs bench at ss_hot (schematic, long channel, 128 codes and both swap windows) on
a machine loaded with eight or more ngspice runs at once, which puts about 3.6 CPU s on a simulated ns
against about 2.2 on a quiet one. The difference is the largest over the 128 codes and the four edges
against the sequential run, from the printed tables (0.1 ps resolution).

| run | simulated ns | cpu_s | largest difference | step_max_ps | spacing_min/max_ps | dcd_ps |
|---|---|---|---|---|---|---|
| sequential, the bench as it is | 922.3 | 3457 | | 23.30 | 499.26 / 502.59 | 0.92 |
| overlapped, SETTLED 0.7 ns, no glitch rule within a row | 328.5 | 1399 | 8.5 ps, code 106, e_rise | 26.75 | 490.00 / 509.22 | 10.23 |
| overlapped, SETTLED 1.0 ns, glitch rule on every step | 451.5 | 1546 | 4.3 ps, code 119, o_rise | 23.52 | 496.65 / 504.02 | 3.90 |

The first overlapped run failed. Its edges came out 0.75 ps early on average and more than 2 ps off in
106 of the 512 delays, mostly early, because a unit line 0.7 ns after its code change still sits a few
percent of its swing short and its unit loads the node less. Codes 106, 108 and 110 were 6 to 8.5 ps
late on e_rise, where a step inside row 13 passes through a neighbouring code. Both rules above (SETTLED
1.0 ns and the glitch rule within a row) come from this run.

The second run also failed. Its delays average 0.44 ps early, 44 of the 512 are more than 2 ps off
(from -4.3 to +2.7 ps), and swap_error rose from 0.37 to 2.80 ps. At 451 ns it would also cost about
17 CPU min on a quiet machine (2.2 CPU s a ns), over the 12-minute budget, so a longer SETTLED cannot
rescue it. The same schedule at tt (421.4 ns, 1325 CPU s) gave step_max 18.33 ps, range 1796.73 ps,
spacing 497.73 to 503.17 ps and dcd 2.65 ps, against 0.60 ps from the sequential run in dqs_7bit.md.

## Levers that were not taken

- A leaner deck. Short runs of three code windows at ss_hot took 186 CPU s for 43.3 ns with the long
  channel and 179 CPU s for 40.1 ns without it, so the channel's share is within the noise of a loaded
  machine. Dropping it, the DRAM pads or the termination would also change the pad edges, hence every
  delay from the pad and the spacing that the bench must measure through the channel. Device evaluation
  in the slice takes about 70 % of the transient.
- Shorter sequential windows were not run. A unit line needs up to 1.17 ns to settle within 2 % at
  ss_hot, so SETTLE cannot shrink much, and trimming the whole-ns rounding and the margin leaves each
  code well over 5 ns at ss_hot.
- The pre-roll stays at 20 ns and the step bound at 10 ps.

## A schedule of codes from their own operating points

Each code could instead start from its own operating point, with the code static from the start
(an `alter` of the code sources and a fresh `tran` a code, in one ngspice process), so that no unit
line has to settle. We estimated this from the line bounds of the bench (LINE_BOUND, 5 to 8 % above the
measured delay) before building it. Such a code still pays its line delay and a period, and it then
needs a pre-roll of its own, because each `tran` starts from the split DQS level again.

| corner | sequential windows (ns) | own operating points, without pre-roll (ns) | pre-roll a code that uses up the saving (ns) |
|---|---|---|---|
| ss_hot | 875 | 698 | 1.4 |
| tt | 748 | 576 | 1.3 |
| ff_cold | 674 | 493 | 1.4 |

From the split start the first clock edge through the long channel came 157 ps early, and the pad's
duty cycle takes the bench's 20 ns pre-roll to settle within 1 ps. A pre-roll of one or two periods a
code would already cancel the saving, and every code would also pay its own operating point. This
schedule was therefore not built, and the sequential one stays.
