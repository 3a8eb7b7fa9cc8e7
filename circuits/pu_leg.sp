.subckt pu_leg pad en t0 t1 t2 t3 t4 t5 vddq vss

* FIXED BRANCH
xgate_n gf en vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ turn-on ramp of the 113 um gate plus the trim gates behind the pass devices
xgate_p gf en vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ turn-off within one stage of pu_a, light load on pu_a
xswf sf gf vddq vddq sky130_fd_pr__pfet_01v8 w=113.4 l=0.15 nf=24 ad=16.44 as=17.81 pd=120.3 ps=130.3  $ 9.5 % of the fixed branch at every corner
xrf pad sf vss sky130_fd_pr__res_high_po_2p85 l=1.25  $ 286 ohm at tt, narrow poly keeps its area off the pad

* TRIM GATES
* A branch gate follows gf through xpass while its trim bit is set and sits at vddq
* otherwise. xoff lifts it as soon as en falls, ahead of gf.
xpass0 g0 t0 gf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a few fF of gate
xhold0 g0 t0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xoff0 g0 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a few fF of gate
xpass1 g1 t1 gf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a few fF of gate
xhold1 g1 t1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xoff1 g1 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a few fF of gate
xpass2 g2 t2 gf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a few fF of gate
xhold2 g2 t2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xoff2 g2 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a few fF of gate
xpass3 g3 t3 gf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a few fF of gate
xhold3 g3 t3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xoff3 g3 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ scaled with the branch gate
xpass4 g4 t4 gf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled with the branch gate
xhold4 g4 t4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xoff4 g4 en vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ scaled with the branch gate
xpass5 g5 t5 gf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled with the branch gate
xhold5 g5 t5 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xoff5 g5 en vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ scaled with the branch gate

* TRIM BRANCHES
xsw0 s0 g0 vddq vddq sky130_fd_pr__pfet_01v8 w=1.405 l=0.15 nf=1 ad=0.4074 as=0.4074 pd=3.39 ps=3.39  $ LSB, held above the binary width so that it stays under 9.5 %
xr0 pad s0 vss sky130_fd_pr__res_high_po_0p35 l=24.75  $ 25.6 k at tt, LSB branch less its switch
xsw1 s1 g1 vddq vddq sky130_fd_pr__pfet_01v8 w=2.717 l=0.15 nf=1 ad=0.7879 as=0.7879 pd=6.014 ps=6.014  $ 2 LSB widths, held above binary for the same reason
xr1 pad s1 vss sky130_fd_pr__res_high_po_0p35 l=11.9  $ 12.8 k branch less its switch
xsw2 s2 g2 vddq vddq sky130_fd_pr__pfet_01v8 w=4.984 l=0.15 nf=1 ad=1.445 as=1.445 pd=10.55 ps=10.55  $ 4 LSB widths
xr2 pad s2 vss sky130_fd_pr__res_high_po_0p35 l=5.56  $ 6.5 k branch less its switch
xsw3 s3 g3 vddq vddq sky130_fd_pr__pfet_01v8 w=9.931 l=0.15 nf=2 ad=1.44 as=2.88 pd=10.51 ps=21.02  $ 8 LSB widths
xr3 pad s3 vss sky130_fd_pr__res_high_po_0p35 l=2.3  $ 3.25 k branch less its switch
xsw4 s4 g4 vddq vddq sky130_fd_pr__pfet_01v8 w=19.95 l=0.15 nf=4 ad=2.893 as=4.34 pd=21.11 ps=31.67  $ 16 LSB widths
xr4 pad s4 vss sky130_fd_pr__res_high_po_0p69 l=2.33  $ 1.62 k branch less its switch
xsw5 s5 g5 vddq vddq sky130_fd_pr__pfet_01v8 w=39.91 l=0.15 nf=8 ad=5.787 as=7.234 pd=42.23 ps=52.79  $ 32 LSB widths
xr5 pad s5 vss sky130_fd_pr__res_high_po_1p41 l=2.32  $ 812 ohm branch less its switch

* WIRES
cw_pad pad vss 3f  $ 20 um of pad strap along the poly heads
cw_sf sf vss 1.2f  $ 8 um from the fixed switch to its poly
cw_gf gf vss 6f  $ 40 um of gate strap across 24 fingers
cw_en en vss 5f  $ 35 um from the pin to the inverter and the xoff gates

.ends pu_leg
