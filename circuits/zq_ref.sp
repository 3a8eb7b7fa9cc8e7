.subckt zq_ref vddq vss half sense

* DIVIDER
* Each side is four equal series units, so the two sides can be interleaved in layout and
* share the poly's gradient. The 0.69 um width keeps the unit's heads near 5 % of it.
xtop1 vddq top1 vss sky130_fd_pr__res_high_po_0p69 l=22.8  $ 11.3 k at tt, 90 k in all keeps the divider near 20 uA
xtop2 top1 top2 vss sky130_fd_pr__res_high_po_0p69 l=22.8  $ same unit
xtop3 top2 top3 vss sky130_fd_pr__res_high_po_0p69 l=22.8  $ same unit
xtop4 top3 half vss sky130_fd_pr__res_high_po_0p69 l=22.8  $ same unit
xbot1 half bot1 vss sky130_fd_pr__res_high_po_0p69 l=22.8  $ matches xtop1
xbot2 bot1 bot2 vss sky130_fd_pr__res_high_po_0p69 l=22.8  $ matches xtop2
xbot3 bot2 bot3 vss sky130_fd_pr__res_high_po_0p69 l=22.8  $ matches xtop3
xbot4 bot3 vss vss sky130_fd_pr__res_high_po_0p69 l=22.8  $ matches xtop4

* DECOUPLING
* The comparator's input pair kicks both of its gates at every clock edge. Through the
* divider's 22.5 k, or through the 120 ohm to 270 ohm behind the compared node with only tens
* of fF on it, the two kicks differ by about 100 mV at the decision. Equal MIMs on half and
* on sense (the comparator's other input) make the kicks small and alike.
xdecap half vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44  $ about 4 pF, so a 60 fF gate moves half by under 10 mV
xsensecap sense vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44  $ matches xdecap, about 1 ns behind the 270 ohm of the ZQ pin and its ESD resistor

* WIRES
cw_half half vss 3f  $ 20 um from the divider to the comparator input
cw_sense sense vss 3f  $ matches cw_half

.ends zq_ref
