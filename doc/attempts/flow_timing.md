# The logic's slack at the slow corner

The byte's logic (rtl/dqslice_ctrl.sv) goes through the kit's stock OpenROAD flow on sky130hd with
flow/run.sh (`make flow`): synthesis with Yosys and read_slang, floorplan, placement, clock trees,
global and detailed routing, fill and the final report. It is timed at the kit's slow Liberty (ss,
1.60 V, 100 °C) and fast Liberty (ff, 1.95 V, -40 °C) with a 5 % derate, a 125 MHz core clock, the
250 MHz write byte clock (tx_clk, rising with clk) and eight 250 MHz read FIFO clocks (rx_clk, of any
phase). The Gray pointers of the read FIFO get one write period, a FIFO word one core period, and no
crossing is timed in hold. The flow's own make lvs is left out, because it fails as installed, and
flow/corner_report.tcl writes each corner's worst setup and hold slack, which benches/flow.py reads with
the routing and antenna violations from the flow's own reports.

Every run below was made by hand on this machine with two OpenROAD threads.

## Attempt 1: the stock flow on the RTL as it was

- Core at 40 % utilisation, 0.60 placement density, the kit's full-adder cells for adders.
- Setup slack at the slow corner: -13.1 ns after placement, -10.8 ns after the clock-tree step's
  repair, -11.2 ns during the repair after global routing, where the run was stopped.
- The worst path is the PRBS checker's error sum: 17.5 ns of logic from rd_train's word count through
  the restart, the 48 flags of a word, their count in full-adder cells and a rippled 16-bit add.

## Attempt 2: the checker in three stages, Yosys's own adders

- The checker registers the word, counts its flags in three groups of 16, sums them and adds the sum,
  and a judge ends only once its checker has settled. rd_train compares a closing window one state
  before it keeps it, and a boost's result one state before it keeps it. ADDER_MAP_FILE is empty, so
  Yosys builds prefix adders in place of the full-adder cells.
- Setup slack at the slow corner: -1.1 ns after placement, -0.37 ns after the clock trees, -0.81 ns
  after global routing. The worst paths were rd_train's VREF search (the searched bit's index as
  next_bit less one, into an 8-way select) and the closing window's width against the widest so far.
- The run was stopped in detailed routing.

## Attempt 3: window bookkeeping in two states, derate at every step

- A closing window is registered in one state and compared in the next, and the searched bit's index
  is a register of its own. ORFS writes each step's SDC with write_sdc, which drops
  set_timing_derate, so flow/derate.tcl applies the derate again in every timing step.
- At 30 % utilisation and 0.45 density the flow met both corners with no routing or antenna
  violation: setup 0.116 ns and hold 0.280 ns at the slow corner, setup 2.079 ns and hold 0.116 ns
  at the fast one, 27,492 cells in a 594,516 µm² core. It took 4,132 CPU s and 37 minutes, 3,183 CPU s
  of it in detailed routing. At 22 % and 0.35 the slow corner's setup ended at -0.091 ns.
- The logic bench passed its 18 cases on this RTL. In the clean-clone CI run of e4c779a, which carried
  it and was stopped after the lanes, rd_train took five more core cycles a judge and one more a boost,
  so every later judge read another part of the PRBS7 period. At codes on a window's edge that moved the
  windows by one code: on the long channel at ss_hot rd_train chose DQS code 109 in place of 110, where
  the lane's eye is 599 mV in place of 627 mV and the model lies 21.2 % above it against the 20 % of row
  model_match_height, and at ff_cold it chose boost 6 and DQS code 100 in place of boost 5 and code 57.
  Row model_match_height had been met, so this RTL is not in the design.

## Attempt 4: the long paths broken without moving a cycle

- rd_train's judge reads a sticky error flag from each checker, the OR of a word's 48 flags,
  registered in the cycle where the error sum used to land. The sum goes on for the PRBS monitor
  alone, behind three more registers (the flags, three groups of sixteen, their sum) and only while
  training is idle.
- A closing window's width and clipping, for a passing and for a failing code, are registered in the
  first cycle of each wait, and their comparisons with the sweep's best window and with the best
  boost so far in the second. S_RESULT and S_BOOST_END then read pass_q and registers alone. The
  searched bit's index and the first window's centre are registers of their own.
- rd_train in Icarus around the block runs of the clean-clone CI run of 6e579ee (the lane's and the
  blocks bench's, both channels, three corners) gave the same codes, widths, heights and cycle counts
  as the RTL of attempt 1, and the logic bench passed its 18 cases.
- After synthesis, with ideal wires, the worst core path had +0.21 ns at the slow corner, against
  -0.57 ns for the RTL of attempt 3.
- At 30 % utilisation and 0.45 density the flow met both corners with no routing or antenna
  violation: setup 0.2075 ns and hold 0.2429 ns at the slow corner, setup 1.9439 ns and hold
  0.1575 ns at the fast one, 30,552 cells (8,700 of them taps) in a 658,839 µm² core. It took
  4,165 CPU s and 38 minutes, beside two other flows on the machine. Detailed routing took 3,104 CPU s,
  of which 785 were two pin-access passes (one before the antenna repair's second routing) and
  1,969 the first routing, whose first four passes started from 11,667, 5,531, 5,140 and 501
  violations.

## Cost of the flow

The flow of attempt 4 costs about 69 CPU minutes. Five more runs on the same RTL, each beside other
flows on the machine, bound what its configuration can save:

- At 45 % utilisation and 0.50 density, and at 55 % and 0.60, global routing took the same 560 to
  600 CPU s and the first detailed-routing pass more CPU (10:21 and 11:52 min against 9:19), since
  the cells pack closer. Both runs were stopped in detailed routing.
- At 22 % and 0.30 the first detailed routing took 27.9 CPU minutes, and at 30 % and 0.45 again 30.8,
  against 26.6 in attempt 4 (less its pin access), so a sparser core saves nothing that a loaded
  machine can show.
- Pin access costs 370 to 410 CPU s a pass, once in global routing and once in every detailed
  routing. Detailed routing with `-no_pin_access` reuses the global router's access points and saves
  a pass, but the antenna repair's second routing then aborts on the new diodes, which have none
  (signal 6 at 30 % and at 22 %), so that switch is not in flow/config.mk.
- One OpenROAD thread takes the same CPU as two (9:24 against 9:19 min for the first pass).

## Attempt 5: routing trials from one placed design

The RTL of attempt 4 went once through synthesis, floorplan, placement and clock trees (372 CPU s:
158 in global placement, 58 in the clock-tree step, 37 in Yosys), and each trial below routed a copy
of that folder with the ORFS steps do-5_1_grt, do-5_2_route and finish. Two trials ran at a time at
two threads each, beside two ngspice runs for most of the hour, so every CPU figure reads high. In
every trial the stock antenna repair after global routing gave way to flow/antenna_grt.tcl in
POST_GLOBAL_ROUTE_TCL (repair_antennas -ratio_margin, with MAX_REPAIR_ANTENNAS_ITER_GRT empty),
detailed routing ran with the stock arguments and -no_pin_access (-droute_end_iter 64 -verbose 1
-drc_report_iter_step 5), and the stock repair after it was skipped (SKIP_ANTENNA_REPAIR_POST_DRT).
A layer adjustment other than sky130hd's 0.2 was set again before global routing for the trial.

- Global routing took 500 to 660 CPU s in every trial, 330 to 360 of them in its one pin-access pass
  (180 to 197 s at two threads); the margin's repair took 43 to 56 s, 102 s at a margin of 80 %.
  Detailed routing on those access points ran without a pin-access pass of its own.
- Stock layers (0.2 on met1 to met5), margin 30 %: the first three passes ended at 11,302, 5,597 and
  5,179 violations, in 9:01, 7:42 and 7:25 CPU min; 6,057 of the first pass's violations were shorts on
  met1 and 1,847 spacing faults on met1, where the global routes had filled 34 % of met1 and met2 and
  7 % of met3. Passes one and two cost nearly as much as the first, whatever their violations. The run
  was stopped there.
- met1 at 0.4, margin 30 %: 9,971, 3,999, 3,697, 402, 40, 3, 3 and 0 violations, the first four passes
  in 8:02, 6:36, 6:29 and 5:50 CPU min; detailed routing 1,758 CPU s, the flow 2,701. But 17 nets broke
  met1's side-area ratio of 400 (414 to 1,527), where the global routes had given them 87 to 830 on
  their worst layer: detailed routing laid long met1 wires the global routes did not have. Setup and
  hold 0.2065/0.2517 ns slow, 1.9668/0.1577 ns fast, 30,579 cells.
- met1 at 0.6 and met2 at 0.3, margin 30 % (127 diodes): 7,586, 2,334, 2,132, 203, 19 and 0
  violations, the first four passes in 6:52, 5:43, 5:42 and 4:26; detailed routing 1,433 CPU s, the
  flow 2,408, met3 now 20 % full. 23 nets broke met1's side-area ratio. Setup and hold 0.1661/0.2608 ns
  slow, 1.9871/0.1568 ns fast, 30,647 cells.
- met1 at 0.4, margin 60 % (413 diodes; one net kept its violation after the five iterations of the
  repair), with flow/antenna_drt.tcl in POST_DETAIL_ROUTE_TCL: 10,043, 4,757, 4,113, 414 and then under
  100 violations, the first four passes in 8:23, 7:08, 6:28 and 4:55. Seven nets broke a ratio, so the
  hook ran the stock repair: seven diodes and a second routing without -no_pin_access, which took 6:29
  CPU min for its pin access and 3:28 for its passes. 0 routing and 0 antenna violations, detailed
  routing 2,424 CPU s, the flow 3,428. Setup and hold 0.1911/0.2552 ns slow, 1.9571/0.1599 ns fast,
  30,939 cells.
- met1 at 0.8 and met2 at 0.4, margin 60 % (1,051 diodes): 5,885, 1,044, 840, 36 and 2 violations,
  the first routing in 19:41 CPU min. Five nets broke a ratio, and one again after the first repair, so
  the hook routed twice more (6:50 and 6:18 of pin access, 3:16 and 3:24 of passes). 0 and 0, detailed
  routing 2,523 CPU s, the flow 3,548, but the slow corner's setup fell to 0.0669 ns (hold 0.2185 ns;
  1.9944/0.1536 ns fast), 31,576 cells.
- The same at a margin of 80 %: 4,753 diodes, the first routing in 18:47 CPU min, one net still broke
  a ratio and the hook routed once more; 0 and 0 violations and the flow in 2,911 CPU s, but the slow
  corner's setup was -0.3857 ns, 35,273 cells. The diodes' load costs the slow paths more than the
  margin saves in routing.
- No margin brought the antenna violations after detailed routing to zero: 17 at 30 %, 7 at 60 %
  (met1 at 0.4), 5 at 60 % and 1 at 80 % (met1 at 0.8). So -no_pin_access cannot stand with the
  stock repair skipped outright; flow/antenna_drt.tcl keeps the stock repair for what remains, at
  about 600 CPU s a round (half of it pin access), in place of a pin-access pass in every routing.
- Fill is off on sky130hd (6_1_fill copies the database, 1.5 CPU s), the GDS merge in KLayout took
  4 CPU s, the fill cells 2 s, and the final report with its extraction and both corners 62 to 73 s,
  which the slack rows read. None of these steps is worth taking out.
- rd_train's eight checkers count the 48 flags of each word for the ERRORS register alone (639 cells
  each). The count is that register's definition, its three pipeline registers set its documented
  timing, and registering the word in place of its flags would repeat the flag logic to save 25
  flip-flops a checker, so the logic was left as it is: detailed routing, not the cell count, is the
  cost.

## Attempt 6: the routing of flow/config.mk, measured whole

- flow/fastroute.tcl takes 60 % off met1 and 30 % off met2 (20 % off met3 to met5, as the kit does);
  it is FASTROUTE_TCL, so it holds from the floorplan on. flow/antenna_grt.tcl repairs antennas after
  global routing with a ratio margin of 60 % in up to ten iterations, detailed routing runs with
  -no_pin_access, and flow/antenna_drt.tcl does the stock repair and second routing only for the
  antennas that remain. The 5 % derate and both slack margins are as before.
- `python3 benches/flow.py --folder build/flow_final` from scratch, at two threads, with one trial
  finishing beside it for its first minutes and the machine otherwise quiet: all five rows met, 0 routing
  and 0 antenna violations, setup and hold 0.1507/0.2879 ns at the slow corner and 2.0226/0.1537 ns at
  the fast one, 31,262 cells in the same 658,839 µm² core (236,184 µm² of cells). cpu_s = 3,017.7, that
  is 50.3 CPU minutes against 69 to 79, in 28 minutes.
- By step (CPU s): synthesis 42, floorplan 28, placement 257 (global placement 157), clock trees 63,
  global routing 518 (pin access 348, 176 s at two threads; the margin's repair 46 s, 664 diodes, no
  net left), detailed routing 2,006, fill cells, fill and GDS 9, final report 72.
- Detailed routing: the first routing took 21:44 CPU min, its passes ending at 7,854, 2,535, 2,009,
  172, 21, 6 and 0 violations (6:49, 5:37, 5:24 and 3:25 for the first four). Nine nets then broke an
  antenna ratio, so flow/antenna_drt.tcl inserted nine diodes and routed again: 6:39 of pin access and
  3:18 of passes (70, 34, 3, 0). Against attempt 4 that saves the second pin-access pass of the first
  routing (about 390 s) and about 660 s of first routing, but the repair round still costs 600 s.

## Where it stands

The RTL in use is that of attempt 4, and flow/config.mk holds the routing of attempt 6: the layer
adjustment and the 60 % antenna margin cut the first detailed routing by a third, and -no_pin_access
drops its pin-access pass, while flow/antenna_drt.tcl keeps the stock repair for the few antennas that
no margin removed, so that row stays at 0 without a margin that costs timing (80 % left the slow corner
at -0.39 ns). The flow is a signoff bench again. In the clean-clone CI run of a451048 on an otherwise
idle 8-core machine it met all five rows with the figures of attempt 6 (0 and 0 violations, setup and
hold 0.1507/0.2879 ns slow and 2.0226/0.1537 ns fast, 31,262 cells) in 54.4 CPU minutes, and both
configurations ended SIGNOFF PASS. That run took 206.1 CPU minutes in all, 6 over the 200 of a 2-core
machine, so cpu_budget stays in signoff/pending.

Levers not yet tried:
- Pin access for the repair's new diodes without a whole pass: the repair round is 600 CPU s, 400 of
  them a pin-access pass for a handful of diodes. A pin_access run at the start of detailed routing,
  kept in memory for a second `detailed_route -no_pin_access`, might cover the diodes incrementally;
  it would cost its pass in every run, and is worth it only where the round is needed in most runs.
- The margin and the layers together once more: the margin cleared every antenna after global routing,
  and 5 to 9 nets still broke met1's side-area ratio after detailed routing. A margin on met1 alone, or
  the global routes kept off met1 for long nets, might remove the round.
- Global placement (157 CPU s) and the repair steps were not touched; no trial of density or
  utilisation was made, after attempt 4's record.
