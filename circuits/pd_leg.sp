* GATES
.subckt pd_leg_nand a b y vddq vss wn=0.42 wp=0.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xpa y a vddq vddq sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
xpb y b vddq vddq sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
.ends pd_leg_nand

.subckt pd_leg_inv a y vddq vss wn=0.42 wp=0.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xp y a vddq vddq sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
.ends pd_leg_inv

.subckt pd_leg pad en t0 t1 t2 t3 t4 t5 vddq vss

* BRANCH ENABLES
xnf en vddq nf vddq vss pd_leg_nand wn=2.4 wp=1.6  $ fanout 2.5 into the 12 um gate driver (inv_delay_tt.csv)
xn5 en t5 n5 vddq vss pd_leg_nand wn=0.42 wp=0.42  $ minimum, t5 is static
xn4 en t4 n4 vddq vss pd_leg_nand wn=0.42 wp=0.42  $ minimum
xn3 en t3 n3 vddq vss pd_leg_nand wn=0.42 wp=0.42  $ minimum
xn2 en t2 n2 vddq vss pd_leg_nand wn=0.42 wp=0.42  $ minimum
xn1 en t1 n1 vddq vss pd_leg_nand wn=0.42 wp=0.42  $ minimum
xn0 en t0 n0 vddq vss pd_leg_nand wn=0.42 wp=0.42  $ minimum

* GATE DRIVERS
xif nf gf vddq vss pd_leg_inv wn=6 wp=6  $ wp sets the turn-on ramp of the 40 um gate, wn turns it off
xi5 n5 g5 vddq vss pd_leg_inv wn=2 wp=2  $ 0.35 of the fixed driver
xi4 n4 g4 vddq vss pd_leg_inv wn=1 wp=1  $ 0.18 of the fixed driver
xi3 n3 g3 vddq vss pd_leg_inv wn=0.5 wp=0.5  $ scaled with branch 3
xi2 n2 g2 vddq vss pd_leg_inv wn=0.42 wp=0.42  $ minimum
xi1 n1 g1 vddq vss pd_leg_inv wn=0.42 wp=0.42  $ minimum
xi0 n0 g0 vddq vss pd_leg_inv wn=0.42 wp=0.42  $ minimum

* SWITCHES
xswf sf gf vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ 6.3 % of the branch at tt, 8.0 % at ss_hot
xsw5 s5 g5 vss vss sky130_fd_pr__nfet_01v8 w=14.1 l=0.15 nf=4 ad=2.044 as=3.067 pd=15.26 ps=22.89  $ 32 LSB widths, same share as the fixed switch
xsw4 s4 g4 vss vss sky130_fd_pr__nfet_01v8 w=7.04 l=0.15 nf=2 ad=1.021 as=2.042 pd=7.62 ps=15.24  $ 16 LSB widths
xsw3 s3 g3 vss vss sky130_fd_pr__nfet_01v8 w=3.52 l=0.15 nf=1 ad=1.021 as=1.021 pd=7.62 ps=7.62  $ 8 LSB widths
xsw2 s2 g2 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 nf=1 ad=0.5104 as=0.5104 pd=4.1 ps=4.1  $ 4 LSB widths
xsw1 s1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34  $ 2 LSB widths
xsw0 s0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46  $ LSB, 1.1 % of the fixed width

* POLY BRANCHES
xrf pad sf vss sky130_fd_pr__res_high_po_5p73 l=3.89  $ 5.73 um keeps the head small, 294 ohm with the head
xr5 pad s5 vss sky130_fd_pr__res_high_po_2p85 l=6.07  $ 894 ohm branch less its switch
xr4 pad s4 vss sky130_fd_pr__res_high_po_1p41 l=6.04  $ 1.79 k branch less its switch
xr3 pad s3 vss sky130_fd_pr__res_high_po_0p69 l=5.97  $ 3.57 k branch less its switch
xr2 pad s2 vss sky130_fd_pr__res_high_po_0p35 l=5.74  $ 7.15 k branch less its switch
xr1 pad s1 vss sky130_fd_pr__res_high_po_0p35 l=12.25  $ 14.3 k branch less its switch
xr0 pad s0 vss sky130_fd_pr__res_high_po_0p35 l=25.45  $ 28.6 k LSB branch less its switch

.ends pd_leg
