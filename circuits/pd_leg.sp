.subckt pd_leg pad en t0 t1 t2 t3 t4 t5 vddq vss

* FIXED BRANCH
* en drives the fixed switch and the shared small-branch switch directly, so predrv sizes
* the pull-down edge and its interlock senses the real gate.
xswf sf en vss vss sky130_fd_pr__nfet_01v8 w=33.68 l=0.15 nf=8 ad=4.884 as=6.104 pd=36 ps=45  $ 9.6 % of the fixed branch at ss_hot, 7.8 % at tt
xrf pad sf vss sky130_fd_pr__res_high_po_2p85 l=1.32  $ 294 ohm at tt, narrow poly keeps its area off the pad

* SMALL BRANCHES
* The four smallest branches share one enable switch and carry a static trim switch each, which
* saves a NAND and an inverter per branch. Each switch takes half of the 9.5 % share, so the
* stack adds about 10 um of NMOS behind the poly.
xsws z en vss vss sky130_fd_pr__nfet_01v8 w=11.12 l=0.15 nf=2 ad=1.612 as=3.225 pd=11.7 ps=23.4  $ carries 15 LSB at 4.75 %
xsw0 s0 t0 z vss sky130_fd_pr__nfet_01v8 w=0.889 l=0.15 nf=1 ad=0.2578 as=0.2578 pd=2.358 ps=2.358  $ LSB at 4.75 %, held above binary for its share
xr0 pad s0 vss sky130_fd_pr__res_high_po_0p35 l=25.45  $ 26.3 k at tt, LSB branch less its switches
xsw1 s1 t1 z vss sky130_fd_pr__nfet_01v8 w=1.63 l=0.15 nf=1 ad=0.4727 as=0.4727 pd=3.84 ps=3.84  $ 2 LSB at 4.75 %, held above binary for its share
xr1 pad s1 vss sky130_fd_pr__res_high_po_0p35 l=12.25  $ 13.2 k branch less its switches
xsw2 s2 t2 z vss sky130_fd_pr__nfet_01v8 w=3.112 l=0.15 nf=1 ad=0.9025 as=0.9025 pd=6.804 ps=6.804  $ 4 LSB at 4.75 %
xr2 pad s2 vss sky130_fd_pr__res_high_po_0p35 l=5.74  $ 6.7 k branch less its switches
xsw3 s3 t3 z vss sky130_fd_pr__nfet_01v8 w=5.928 l=0.15 nf=1 ad=1.719 as=1.719 pd=12.44 ps=12.44  $ 8 LSB at 4.75 %
xr3 pad s3 vss sky130_fd_pr__res_high_po_0p35 l=2.39  $ 3.34 k branch less its switches

* LARGE BRANCHES
xna4 n4 en m4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fanout about 3 into the gate inverter
xnb4 m4 t4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static input
xpa4 n4 en vddq vddq sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fanout about 3 into the gate inverter
xpb4 n4 t4 vddq vddq sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ static input
xin4 g4 n4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ switch off within two stages of en
xip4 g4 n4 vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ switch on within two stages of en
xsw4 s4 g4 vss vss sky130_fd_pr__nfet_01v8 w=5.928 l=0.15 nf=1 ad=1.719 as=1.719 pd=12.44 ps=12.44  $ 16 LSB widths
xr4 pad s4 vss sky130_fd_pr__res_high_po_0p69 l=2.43  $ 1.67 k branch less its switch
xna5 n5 en m5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ fanout about 3 into the gate inverter
xnb5 m5 t5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ static input
xpa5 n5 en vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout about 3 into the gate inverter
xpb5 n5 t5 vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static input
xin5 g5 n5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ switch off within two stages of en
xip5 g5 n5 vddq vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ switch on within two stages of en
xsw5 s5 g5 vss vss sky130_fd_pr__nfet_01v8 w=11.87 l=0.15 nf=4 ad=1.722 as=2.583 pd=13.03 ps=19.55  $ 32 LSB widths
xr5 pad s5 vss sky130_fd_pr__res_high_po_1p41 l=2.42  $ 835 ohm branch less its switch

* WIRES
cw_pad pad vss 3f  $ 20 um of pad strap along the poly heads
cw_sf sf vss 1.2f  $ 8 um from the fixed switch to its poly
cw_en en vss 5f  $ 35 um from the pin to the switch gates and the NAND inputs

.ends pd_leg
