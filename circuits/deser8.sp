.subckt deser8_flop d ck q vdd vss

* INPUT STAGE, OPEN WHILE CK IS LOW
xinputp inputmid d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up, 2:1 against the nfet
xinputck sample ck inputmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-up
xinputn sample d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* PRECHARGED STAGE
xprechargep evaluate ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores the node within the low half
xevaluaten evaluate sample evalmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down, doubled
xevaluateck evalmid ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down, doubled

* OUTPUT LATCH, OPEN WHILE CK IS HIGH
xlatchp qb evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 against the stack
xlatchck qb ck latchmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down, doubled
xlatchn latchmid evaluate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pull-down, doubled

* OUTPUT
xoutputn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ FO4 into 15 fF of wire (inv_delay_ss_hot.csv)
xoutputp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2:1 for equal edges
.ends deser8_flop


.subckt deser8 de do clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 clk_div4 vdd vss

* CLOCK BUFFERS
* The flops are true single-phase, so each group needs one clock. The
* buffers keep the edges near 50 ps, which the precharged stage relies on.
xevenbn evenckb clk_e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the divider and the second stage
xevenbp evenckb clk_e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 for equal edges
xevenn evenck evenckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight flops and the spine, about FO4
xevenp evenck evenckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2:1 for equal edges
xoddbn oddckb clk_o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same input load as clk_e
xoddbp oddckb clk_o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 for equal edges
xoddn oddck oddckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one flop
xoddp oddck oddckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 for equal edges

* EVEN LANE
* de is first caught on the clk_o rise, midway through its bit, and then
* moved onto clk_e so that both lanes shift on the same edge.
xretime de oddck even0 vdd vss deser8_flop
xeven1 even0 evenck even1 vdd vss deser8_flop
xeven2 even1 evenck even2 vdd vss deser8_flop
xeven3 even2 evenck even3 vdd vss deser8_flop
xeven4 even3 evenck even4 vdd vss deser8_flop

* ODD LANE
xodd1 do evenck odd1 vdd vss deser8_flop
xodd2 odd1 evenck odd2 vdd vss deser8_flop
xodd3 odd2 evenck odd3 vdd vss deser8_flop
xodd4 odd3 evenck odd4 vdd vss deser8_flop

* DIVIDE BY FOUR
* A two-stage Johnson counter has no illegal state, so it needs no reset.
* It runs on the falling edge of clk_e to put the word load halfway between
* two shifts.
xdividea countbn evenckb counta vdd vss deser8_flop
xdivideb counta evenckb countb vdd vss deser8_flop
xcountinvn countbn countb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcountinvp countbn countb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 for equal edges

* WORD CLOCK
* The word register loads on the falling edge of clk_div4, so q is steady
* for 2 ns on either side of the rising edge that the core uses.
xwordn wordck counta vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight flops and wire, about FO4
xwordp wordck counta vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2:1 for equal edges

* WORD REGISTER
xword0 even4 wordck q0 vdd vss deser8_flop
xword1 odd4 wordck q1 vdd vss deser8_flop
xword2 even3 wordck q2 vdd vss deser8_flop
xword3 odd3 wordck q3 vdd vss deser8_flop
xword4 even2 wordck q4 vdd vss deser8_flop
xword5 odd2 wordck q5 vdd vss deser8_flop
xword6 even1 wordck q6 vdd vss deser8_flop
xword7 odd1 wordck q7 vdd vss deser8_flop

* DIVIDED CLOCK OUTPUT
xdivbn divb counta vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage of the output buffer
xdivbp divb counta vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 for equal edges
xdivn clk_div4 divb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 30 fF of wire and the core clock pin, FO4
xdivp clk_div4 divb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2:1 for equal edges

* WIRE LOADS
cw_evenck evenck vss 12f $ 80 um clock spine
cw_evenckb evenckb vss 4f $ 25 um
cw_oddck oddck vss 4f $ 25 um
cw_wordck wordck vss 12f $ 80 um
cw_clk_div4 clk_div4 vss 30f $ 200 um to the core
cw_q0 q0 vss 15f $ 100 um to the core
cw_q1 q1 vss 15f $ 100 um to the core
cw_q2 q2 vss 15f $ 100 um to the core
cw_q3 q3 vss 15f $ 100 um to the core
cw_q4 q4 vss 15f $ 100 um to the core
cw_q5 q5 vss 15f $ 100 um to the core
cw_q6 q6 vss 15f $ 100 um to the core
cw_q7 q7 vss 15f $ 100 um to the core
.ends deser8
