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

## Where it stands

The RTL in use is that of attempt 1, and signoff/dqslice.toml has no flow bench, so the five flow rows
stand in signoff/pending. The flow also cost 69 CPU minutes against the 20 or so that the CPU budget
leaves for it. The way on is to break the long paths without moving rd_train's cycles: a sticky
any-error flag for the judge in place of the count (an OR of the flags, with the count kept for the
monitor), the closing window's two candidate widths registered during the judge, and the boost's
comparisons registered while the sweep ends. The boost comparison still ripples through nine majority
gates and is the next path to split.
