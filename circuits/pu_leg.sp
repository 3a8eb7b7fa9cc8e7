* GATES
.subckt pu_leg_nand a b y vddq vss wn=0.42 wp=0.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xpa y a vddq vddq sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
xpb y b vddq vddq sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
.ends pu_leg_nand

.subckt pu_leg_inv a y vddq vss wn=0.42 wp=0.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xp y a vddq vddq sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
.ends pu_leg_inv

.subckt pu_leg pad en t0 t1 t2 t3 t4 t5 vddq vss

* BRANCH ENABLES
xnf en vddq nf vddq vss pu_leg_nand wn=1.5 wp=1.5  $ light load on en, drives the 9 um buffer
xn5 en t5 n5 vddq vss pu_leg_nand wn=0.42 wp=0.42  $ minimum, t5 is static
xn4 en t4 n4 vddq vss pu_leg_nand wn=0.42 wp=0.42  $ minimum
xn3 en t3 n3 vddq vss pu_leg_nand wn=0.42 wp=0.42  $ minimum
xn2 en t2 n2 vddq vss pu_leg_nand wn=0.42 wp=0.42  $ minimum
xn1 en t1 n1 vddq vss pu_leg_nand wn=0.42 wp=0.42  $ minimum
xn0 en t0 n0 vddq vss pu_leg_nand wn=0.42 wp=0.42  $ minimum

* BUFFERS
xbf nf bf vddq vss pu_leg_inv wn=3 wp=6  $ fanout about 3 into the gate driver (inv_delay_tt.csv)
xb5 n5 b5 vddq vss pu_leg_inv wn=1 wp=2  $ scaled with branch 5
xb4 n4 b4 vddq vss pu_leg_inv wn=0.42 wp=0.84  $ scaled with branch 4
xb3 n3 b3 vddq vss pu_leg_inv wn=0.42 wp=0.42  $ minimum
xb2 n2 b2 vddq vss pu_leg_inv wn=0.42 wp=0.42  $ minimum
xb1 n1 b1 vddq vss pu_leg_inv wn=0.42 wp=0.42  $ minimum
xb0 n0 b0 vddq vss pu_leg_inv wn=0.42 wp=0.42  $ minimum

* GATE DRIVERS
xdf bf gf vddq vss pu_leg_inv wn=4 wp=24  $ wn sets the turn-on ramp, wp the faster turn-off of a 121 um gate
xd5 b5 g5 vddq vss pu_leg_inv wn=1.4 wp=8.4  $ 0.35 of the fixed driver
xd4 b4 g4 vddq vss pu_leg_inv wn=0.7 wp=4.2  $ 0.18 of the fixed driver
xd3 b3 g3 vddq vss pu_leg_inv wn=0.42 wp=2.1  $ scaled with branch 3
xd2 b2 g2 vddq vss pu_leg_inv wn=0.42 wp=1  $ scaled with branch 2
xd1 b1 g1 vddq vss pu_leg_inv wn=0.42 wp=0.5  $ scaled with branch 1
xd0 b0 g0 vddq vss pu_leg_inv wn=0.42 wp=0.42  $ minimum

* SWITCHES
xswf sf gf vddq vddq sky130_fd_pr__pfet_01v8 w=121 l=0.15 nf=24 ad=17.54 as=19.01 pd=128 ps=138.6  $ 8.9 % of the branch at every corner
xsw5 s5 g5 vddq vddq sky130_fd_pr__pfet_01v8 w=42.6 l=0.15 nf=8 ad=6.177 as=7.721 pd=44.92 ps=56.15  $ 32 LSB widths, same share as the fixed switch
xsw4 s4 g4 vddq vddq sky130_fd_pr__pfet_01v8 w=21.3 l=0.15 nf=4 ad=3.088 as=4.633 pd=22.46 ps=33.69  $ 16 LSB widths
xsw3 s3 g3 vddq vddq sky130_fd_pr__pfet_01v8 w=10.6 l=0.15 nf=2 ad=1.537 as=3.074 pd=11.18 ps=22.36  $ 8 LSB widths
xsw2 s2 g2 vddq vddq sky130_fd_pr__pfet_01v8 w=5.32 l=0.15 nf=1 ad=1.543 as=1.543 pd=11.22 ps=11.22  $ 4 LSB widths
xsw1 s1 g1 vddq vddq sky130_fd_pr__pfet_01v8 w=2.66 l=0.15 nf=1 ad=0.7714 as=0.7714 pd=5.9 ps=5.9  $ 2 LSB widths
xsw0 s0 g0 vddq vddq sky130_fd_pr__pfet_01v8 w=1.33 l=0.15 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24  $ LSB, 1.1 % of the fixed width

* POLY BRANCHES
xrf pad sf vss sky130_fd_pr__res_high_po_5p73 l=3.75  $ 5.73 um keeps the head small, 286 ohm with the head
xr5 pad s5 vss sky130_fd_pr__res_high_po_2p85 l=5.87  $ 894 ohm branch less its switch
xr4 pad s4 vss sky130_fd_pr__res_high_po_1p41 l=5.85  $ 1.79 k branch less its switch
xr3 pad s3 vss sky130_fd_pr__res_high_po_0p69 l=5.78  $ 3.57 k branch less its switch
xr2 pad s2 vss sky130_fd_pr__res_high_po_0p35 l=5.56  $ 7.15 k branch less its switch
xr1 pad s1 vss sky130_fd_pr__res_high_po_0p35 l=11.9  $ 14.3 k branch less its switch
xr0 pad s0 vss sky130_fd_pr__res_high_po_0p35 l=24.75  $ 28.6 k LSB branch less its switch

.ends pu_leg
