* GATES
.subckt dqs_dly_inv a y vdd vss wn=0.42 wp=1.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum for static decode
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ 3x the nmos for equal edges
.ends dqs_dly_inv

.subckt dqs_dly_nand2 a b y vdd vss wn=0.84 wp=1.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ doubled for the two-high stack
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ one pmos pulls up alone
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches xpa
.ends dqs_dly_nand2

* Both inputs see the same stack position, so the swapped and plain paths match.
.subckt dqs_dly_nand2s a b y vdd vss wn=1.68 wp=3.36
xna1 y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ two half stacks with a and b in either order, together as strong as one wn device
xnb1 mid1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna1
xnb2 y b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna1
xna2 mid2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ one pmos pulls up alone
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches xpa
.ends dqs_dly_nand2s

.subckt dqs_dly_nor2 a b y vdd vss wn=0.42 wp=0.84
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ static decode, minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ static decode, speed does not matter
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches xpa
.ends dqs_dly_nor2

.subckt dqs_dly_nand3 a b c y vdd vss wn=0.42 wp=0.42
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ static decode, minimum
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ static decode, minimum
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches xpa
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches xpa
.ends dqs_dly_nand3

.subckt dqs_dly_nor3 a b c y vdd vss wn=0.42 wp=0.84
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ static decode, minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna
xpa y a mid1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ static decode, speed does not matter
xpb mid1 b mid2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches xpa
xpc mid2 c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches xpa
.ends dqs_dly_nor3

* y = !(a1 & a2 | b)
.subckt dqs_dly_aoi21 a1 a2 b y vdd vss wn=0.42 wp=0.84
xna1 y a1 mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ static decode, minimum
xna2 mid a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna1
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna1
xpa1 top a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ static decode, speed does not matter
xpa2 top a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches xpa1
xpb y b top vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches xpa1
.ends dqs_dly_aoi21

* y = !((a1 | a2) & b)
.subckt dqs_dly_oai21 a1 a2 b y vdd vss wn=0.42 wp=0.84
xna1 y a1 mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ static decode, minimum
xna2 y a2 mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna1
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ matches xna1
xpa1 y a1 top vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ static decode, speed does not matter
xpa2 top a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches xpa1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ matches xpa1
.ends dqs_dly_oai21

* THREE-BIT THERMOMETER
* Line lk is low when the three bits count k or more. The row decoder is drawn wider, since its lines
* carry unit channels.
.subckt dqs_dly_therm3 b0 b1 b2 l1 l2 l3 l4 l5 l6 l7 vdd vss scale=1
xg1 b0 b1 b2 l1 vdd vss dqs_dly_nor3 wn={0.42*scale} wp={0.84*scale}
xg2 b1 b2 l2 vdd vss dqs_dly_nor2 wn={0.42*scale} wp={0.84*scale}
xg3 b1 b0 b2 l3 vdd vss dqs_dly_aoi21 wn={0.42*scale} wp={0.84*scale}
xg4 b2 l4 vdd vss dqs_dly_inv wn={0.42*scale} wp={1.26*scale}
xg5 b1 b0 b2 l5 vdd vss dqs_dly_oai21 wn={0.42*scale} wp={0.84*scale}
xg6 b2 b1 l6 vdd vss dqs_dly_nand2 wn={0.84*scale} wp={0.42*scale}
xg7 b2 b1 b0 l7 vdd vss dqs_dly_nand3 wn={0.42*scale} wp={0.42*scale}
.ends dqs_dly_therm3

* FOUR-BIT THERMOMETER
* Lines 1 to 7 are the three-bit lines gated low by b3, line 8 is b3 inverted, and lines 9 to 15 are
* the three-bit lines forced high unless b3 is set. The last gates drive the row rails, which hold the
* unit lines of full rows against the node edges, hence their width.
.subckt dqs_dly_therm4 b0 b1 b2 b3 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss
xlow b0 b1 b2 m1 m2 m3 m4 m5 m6 m7 vdd vss dqs_dly_therm3
xupperb b3 upperb vdd vss dqs_dly_inv wn=0.42 wp=1.26
xupper upperb upper vdd vss dqs_dly_inv wn=1.68 wp=5.04 $ fans out to fifteen row gates
xt1 m1 t1 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xt2 m2 t2 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xt3 m3 t3 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xt4 m4 t4 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xt5 m5 t5 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xt6 m6 t6 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xt7 m7 t7 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xl1 t1 upper l1 vdd vss dqs_dly_nor2 wn=1.68 wp=3.36
xl2 t2 upper l2 vdd vss dqs_dly_nor2 wn=1.68 wp=3.36
xl3 t3 upper l3 vdd vss dqs_dly_nor2 wn=1.68 wp=3.36
xl4 t4 upper l4 vdd vss dqs_dly_nor2 wn=1.68 wp=3.36
xl5 t5 upper l5 vdd vss dqs_dly_nor2 wn=1.68 wp=3.36
xl6 t6 upper l6 vdd vss dqs_dly_nor2 wn=1.68 wp=3.36
xl7 t7 upper l7 vdd vss dqs_dly_nor2 wn=1.68 wp=3.36
xl8 upper l8 vdd vss dqs_dly_inv wn=1.68 wp=5.04
xl9 t1 upper l9 vdd vss dqs_dly_nand2 wn=3.36 wp=1.68
xl10 t2 upper l10 vdd vss dqs_dly_nand2 wn=3.36 wp=1.68
xl11 t3 upper l11 vdd vss dqs_dly_nand2 wn=3.36 wp=1.68
xl12 t4 upper l12 vdd vss dqs_dly_nand2 wn=3.36 wp=1.68
xl13 t5 upper l13 vdd vss dqs_dly_nand2 wn=3.36 wp=1.68
xl14 t6 upper l14 vdd vss dqs_dly_nand2 wn=3.36 wp=1.68
xl15 t7 upper l15 vdd vss dqs_dly_nand2 wn=3.36 wp=1.68
.ends dqs_dly_therm4

* UNIT SELECT
* A unit line follows the row above it unless its column is reached, when it follows its own row. Both
* rows agree except in the partly filled row, so the line always copies a driven rail through a full
* transmission gate.
.subckt dqs_dly_mux col colb own above y vdd vss
xownn y col own vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the low rail that turns the unit on, 2x minimum so the on line stays near vss while the node edges kick it
xownp y colb own vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ passes the high rail, 3x minimum so a line that turns off recovers quickly
xaboven y colb above vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xownn
xabovep y col above vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches xownp
.ends dqs_dly_mux

* The first row has vss for its own rail, so an nmos alone passes it.
.subckt dqs_dly_mux_first col colb above y vdd vss
xownn y col vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xownn of dqs_dly_mux
xaboven y colb above vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xownn
xabovep y col above vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches xownp of dqs_dly_mux
.ends dqs_dly_mux_first

* The last row has vdd above it, so a pmos alone passes it.
.subckt dqs_dly_mux_last col colb own y vdd vss
xownn y col own vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xownn of dqs_dly_mux
xownp y colb own vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches xownp of dqs_dly_mux
xabovep y col vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches xownp
.ends dqs_dly_mux_last

* STAGE PAIR
* A unit is one nmos gate capacitor, its channel on an active-low unit line. Off, the line sits at vdd,
* no channel forms and only the overlap remains. On, it loads a falling node more than a rising one, so
* units take turns at loading the falling and the rising node of an edge, and rising and falling edges
* never differ by more than one unit. Slots 0 to 3 load the inner node and slots 4 to 7 the outer one.
.subckt dqs_dly_pair in out enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss
xinnern inner in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the unit step with the unit gate area
xinnerp inner in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the nmos, which evens a unit's load on a falling and a rising node at ss_hot, and the flip cancels the inverter's own skew
xoutern out inner vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xinnern
xouterp out inner vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xinnerp
xunit0 enb0 inner enb0 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.42 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 0.71 um2 of gate, about 18 ps a unit at ss_hot and 11 at ff_cold
xunit1 enb1 inner enb1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.42 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ matches xunit0
xunit2 enb2 inner enb2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.42 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ matches xunit0
xunit3 enb3 inner enb3 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.42 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ matches xunit0
xunit4 enb4 out enb4 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.42 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ matches xunit0
xunit5 enb5 out enb5 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.42 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ matches xunit0
xunit6 enb6 out enb6 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.42 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ matches xunit0
xunit7 enb7 out enb7 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.42 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ matches xunit0
.ends dqs_dly_pair

.subckt dqs_dly clk clkb c0 c1 c2 c3 c4 c5 c6 swap clk_e clk_o vdd vss

* CODE DECODE
* Unit k is on when the code is k or more. Row r of eight units is full when the upper bits exceed r, and
* partly on (the lower bits decide) when they equal r. Unit 8r sits on rowb(r) directly.
xrows c3 c4 c5 c6 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 rowb8 rowb9 rowb10 rowb11 rowb12 rowb13
+ rowb14 rowb15 vdd vss dqs_dly_therm4
xcols c0 c1 c2 colb1 colb2 colb3 colb4 colb5 colb6 colb7 vdd vss dqs_dly_therm3 scale=4
xcol1 colb1 col1 vdd vss dqs_dly_inv wn=1.68 wp=5.04 $ sixteen transmission gates a column
xcol2 colb2 col2 vdd vss dqs_dly_inv wn=1.68 wp=5.04
xcol3 colb3 col3 vdd vss dqs_dly_inv wn=1.68 wp=5.04
xcol4 colb4 col4 vdd vss dqs_dly_inv wn=1.68 wp=5.04
xcol5 colb5 col5 vdd vss dqs_dly_inv wn=1.68 wp=5.04
xcol6 colb6 col6 vdd vss dqs_dly_inv wn=1.68 wp=5.04
xcol7 colb7 col7 vdd vss dqs_dly_inv wn=1.68 wp=5.04

* UNIT LINES
xsel1 col1 colb1 rowb1 enb1 vdd vss dqs_dly_mux_first
xsel2 col2 colb2 rowb1 enb2 vdd vss dqs_dly_mux_first
xsel3 col3 colb3 rowb1 enb3 vdd vss dqs_dly_mux_first
xsel4 col4 colb4 rowb1 enb4 vdd vss dqs_dly_mux_first
xsel5 col5 colb5 rowb1 enb5 vdd vss dqs_dly_mux_first
xsel6 col6 colb6 rowb1 enb6 vdd vss dqs_dly_mux_first
xsel7 col7 colb7 rowb1 enb7 vdd vss dqs_dly_mux_first
xsel9 col1 colb1 rowb1 rowb2 enb9 vdd vss dqs_dly_mux
xsel10 col2 colb2 rowb1 rowb2 enb10 vdd vss dqs_dly_mux
xsel11 col3 colb3 rowb1 rowb2 enb11 vdd vss dqs_dly_mux
xsel12 col4 colb4 rowb1 rowb2 enb12 vdd vss dqs_dly_mux
xsel13 col5 colb5 rowb1 rowb2 enb13 vdd vss dqs_dly_mux
xsel14 col6 colb6 rowb1 rowb2 enb14 vdd vss dqs_dly_mux
xsel15 col7 colb7 rowb1 rowb2 enb15 vdd vss dqs_dly_mux
xsel17 col1 colb1 rowb2 rowb3 enb17 vdd vss dqs_dly_mux
xsel18 col2 colb2 rowb2 rowb3 enb18 vdd vss dqs_dly_mux
xsel19 col3 colb3 rowb2 rowb3 enb19 vdd vss dqs_dly_mux
xsel20 col4 colb4 rowb2 rowb3 enb20 vdd vss dqs_dly_mux
xsel21 col5 colb5 rowb2 rowb3 enb21 vdd vss dqs_dly_mux
xsel22 col6 colb6 rowb2 rowb3 enb22 vdd vss dqs_dly_mux
xsel23 col7 colb7 rowb2 rowb3 enb23 vdd vss dqs_dly_mux
xsel25 col1 colb1 rowb3 rowb4 enb25 vdd vss dqs_dly_mux
xsel26 col2 colb2 rowb3 rowb4 enb26 vdd vss dqs_dly_mux
xsel27 col3 colb3 rowb3 rowb4 enb27 vdd vss dqs_dly_mux
xsel28 col4 colb4 rowb3 rowb4 enb28 vdd vss dqs_dly_mux
xsel29 col5 colb5 rowb3 rowb4 enb29 vdd vss dqs_dly_mux
xsel30 col6 colb6 rowb3 rowb4 enb30 vdd vss dqs_dly_mux
xsel31 col7 colb7 rowb3 rowb4 enb31 vdd vss dqs_dly_mux
xsel33 col1 colb1 rowb4 rowb5 enb33 vdd vss dqs_dly_mux
xsel34 col2 colb2 rowb4 rowb5 enb34 vdd vss dqs_dly_mux
xsel35 col3 colb3 rowb4 rowb5 enb35 vdd vss dqs_dly_mux
xsel36 col4 colb4 rowb4 rowb5 enb36 vdd vss dqs_dly_mux
xsel37 col5 colb5 rowb4 rowb5 enb37 vdd vss dqs_dly_mux
xsel38 col6 colb6 rowb4 rowb5 enb38 vdd vss dqs_dly_mux
xsel39 col7 colb7 rowb4 rowb5 enb39 vdd vss dqs_dly_mux
xsel41 col1 colb1 rowb5 rowb6 enb41 vdd vss dqs_dly_mux
xsel42 col2 colb2 rowb5 rowb6 enb42 vdd vss dqs_dly_mux
xsel43 col3 colb3 rowb5 rowb6 enb43 vdd vss dqs_dly_mux
xsel44 col4 colb4 rowb5 rowb6 enb44 vdd vss dqs_dly_mux
xsel45 col5 colb5 rowb5 rowb6 enb45 vdd vss dqs_dly_mux
xsel46 col6 colb6 rowb5 rowb6 enb46 vdd vss dqs_dly_mux
xsel47 col7 colb7 rowb5 rowb6 enb47 vdd vss dqs_dly_mux
xsel49 col1 colb1 rowb6 rowb7 enb49 vdd vss dqs_dly_mux
xsel50 col2 colb2 rowb6 rowb7 enb50 vdd vss dqs_dly_mux
xsel51 col3 colb3 rowb6 rowb7 enb51 vdd vss dqs_dly_mux
xsel52 col4 colb4 rowb6 rowb7 enb52 vdd vss dqs_dly_mux
xsel53 col5 colb5 rowb6 rowb7 enb53 vdd vss dqs_dly_mux
xsel54 col6 colb6 rowb6 rowb7 enb54 vdd vss dqs_dly_mux
xsel55 col7 colb7 rowb6 rowb7 enb55 vdd vss dqs_dly_mux
xsel57 col1 colb1 rowb7 rowb8 enb57 vdd vss dqs_dly_mux
xsel58 col2 colb2 rowb7 rowb8 enb58 vdd vss dqs_dly_mux
xsel59 col3 colb3 rowb7 rowb8 enb59 vdd vss dqs_dly_mux
xsel60 col4 colb4 rowb7 rowb8 enb60 vdd vss dqs_dly_mux
xsel61 col5 colb5 rowb7 rowb8 enb61 vdd vss dqs_dly_mux
xsel62 col6 colb6 rowb7 rowb8 enb62 vdd vss dqs_dly_mux
xsel63 col7 colb7 rowb7 rowb8 enb63 vdd vss dqs_dly_mux
xsel65 col1 colb1 rowb8 rowb9 enb65 vdd vss dqs_dly_mux
xsel66 col2 colb2 rowb8 rowb9 enb66 vdd vss dqs_dly_mux
xsel67 col3 colb3 rowb8 rowb9 enb67 vdd vss dqs_dly_mux
xsel68 col4 colb4 rowb8 rowb9 enb68 vdd vss dqs_dly_mux
xsel69 col5 colb5 rowb8 rowb9 enb69 vdd vss dqs_dly_mux
xsel70 col6 colb6 rowb8 rowb9 enb70 vdd vss dqs_dly_mux
xsel71 col7 colb7 rowb8 rowb9 enb71 vdd vss dqs_dly_mux
xsel73 col1 colb1 rowb9 rowb10 enb73 vdd vss dqs_dly_mux
xsel74 col2 colb2 rowb9 rowb10 enb74 vdd vss dqs_dly_mux
xsel75 col3 colb3 rowb9 rowb10 enb75 vdd vss dqs_dly_mux
xsel76 col4 colb4 rowb9 rowb10 enb76 vdd vss dqs_dly_mux
xsel77 col5 colb5 rowb9 rowb10 enb77 vdd vss dqs_dly_mux
xsel78 col6 colb6 rowb9 rowb10 enb78 vdd vss dqs_dly_mux
xsel79 col7 colb7 rowb9 rowb10 enb79 vdd vss dqs_dly_mux
xsel81 col1 colb1 rowb10 rowb11 enb81 vdd vss dqs_dly_mux
xsel82 col2 colb2 rowb10 rowb11 enb82 vdd vss dqs_dly_mux
xsel83 col3 colb3 rowb10 rowb11 enb83 vdd vss dqs_dly_mux
xsel84 col4 colb4 rowb10 rowb11 enb84 vdd vss dqs_dly_mux
xsel85 col5 colb5 rowb10 rowb11 enb85 vdd vss dqs_dly_mux
xsel86 col6 colb6 rowb10 rowb11 enb86 vdd vss dqs_dly_mux
xsel87 col7 colb7 rowb10 rowb11 enb87 vdd vss dqs_dly_mux
xsel89 col1 colb1 rowb11 rowb12 enb89 vdd vss dqs_dly_mux
xsel90 col2 colb2 rowb11 rowb12 enb90 vdd vss dqs_dly_mux
xsel91 col3 colb3 rowb11 rowb12 enb91 vdd vss dqs_dly_mux
xsel92 col4 colb4 rowb11 rowb12 enb92 vdd vss dqs_dly_mux
xsel93 col5 colb5 rowb11 rowb12 enb93 vdd vss dqs_dly_mux
xsel94 col6 colb6 rowb11 rowb12 enb94 vdd vss dqs_dly_mux
xsel95 col7 colb7 rowb11 rowb12 enb95 vdd vss dqs_dly_mux
xsel97 col1 colb1 rowb12 rowb13 enb97 vdd vss dqs_dly_mux
xsel98 col2 colb2 rowb12 rowb13 enb98 vdd vss dqs_dly_mux
xsel99 col3 colb3 rowb12 rowb13 enb99 vdd vss dqs_dly_mux
xsel100 col4 colb4 rowb12 rowb13 enb100 vdd vss dqs_dly_mux
xsel101 col5 colb5 rowb12 rowb13 enb101 vdd vss dqs_dly_mux
xsel102 col6 colb6 rowb12 rowb13 enb102 vdd vss dqs_dly_mux
xsel103 col7 colb7 rowb12 rowb13 enb103 vdd vss dqs_dly_mux
xsel105 col1 colb1 rowb13 rowb14 enb105 vdd vss dqs_dly_mux
xsel106 col2 colb2 rowb13 rowb14 enb106 vdd vss dqs_dly_mux
xsel107 col3 colb3 rowb13 rowb14 enb107 vdd vss dqs_dly_mux
xsel108 col4 colb4 rowb13 rowb14 enb108 vdd vss dqs_dly_mux
xsel109 col5 colb5 rowb13 rowb14 enb109 vdd vss dqs_dly_mux
xsel110 col6 colb6 rowb13 rowb14 enb110 vdd vss dqs_dly_mux
xsel111 col7 colb7 rowb13 rowb14 enb111 vdd vss dqs_dly_mux
xsel113 col1 colb1 rowb14 rowb15 enb113 vdd vss dqs_dly_mux
xsel114 col2 colb2 rowb14 rowb15 enb114 vdd vss dqs_dly_mux
xsel115 col3 colb3 rowb14 rowb15 enb115 vdd vss dqs_dly_mux
xsel116 col4 colb4 rowb14 rowb15 enb116 vdd vss dqs_dly_mux
xsel117 col5 colb5 rowb14 rowb15 enb117 vdd vss dqs_dly_mux
xsel118 col6 colb6 rowb14 rowb15 enb118 vdd vss dqs_dly_mux
xsel119 col7 colb7 rowb14 rowb15 enb119 vdd vss dqs_dly_mux
xsel121 col1 colb1 rowb15 enb121 vdd vss dqs_dly_mux_last
xsel122 col2 colb2 rowb15 enb122 vdd vss dqs_dly_mux_last
xsel123 col3 colb3 rowb15 enb123 vdd vss dqs_dly_mux_last
xsel124 col4 colb4 rowb15 enb124 vdd vss dqs_dly_mux_last
xsel125 col5 colb5 rowb15 enb125 vdd vss dqs_dly_mux_last
xsel126 col6 colb6 rowb15 enb126 vdd vss dqs_dly_mux_last
xsel127 col7 colb7 rowb15 enb127 vdd vss dqs_dly_mux_last

* LINE INPUTS
xbuffert1 clk bufferedt vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ light load on the receiver output
xbuffert2 bufferedt startt vdd vss dqs_dly_inv wn=0.84 wp=2.52
xbufferc1 clkb bufferedc vdd vss dqs_dly_inv wn=0.84 wp=2.52
xbufferc2 bufferedc startc vdd vss dqs_dly_inv wn=0.84 wp=2.52

* TRUE LINE
* Pairs 0 to 7 carry the edge as it enters and pairs 8 to 15 carry it inverted. Odd units load inner
* nodes of the first half or outer nodes of the second, and even units the other two groups, so
* consecutive units load opposite edges of a node. Each row of eight spreads over four pairs of each
* half. The last slot of pair 7 holds a permanent dummy to match the others.
xpairt0 startt tapt1 enb1 enb33 enb65 enb97 enb10 enb42 enb74 enb106 vdd vss dqs_dly_pair
xpairt1 tapt1 tapt2 enb3 enb35 enb67 enb99 enb12 enb44 enb76 enb108 vdd vss dqs_dly_pair
xpairt2 tapt2 tapt3 enb5 enb37 enb69 enb101 enb14 enb46 enb78 enb110 vdd vss dqs_dly_pair
xpairt3 tapt3 tapt4 enb7 enb39 enb71 enb103 rowb2 rowb6 rowb10 rowb14 vdd vss dqs_dly_pair
xpairt4 tapt4 tapt5 enb17 enb49 enb81 enb113 enb26 enb58 enb90 enb122 vdd vss dqs_dly_pair
xpairt5 tapt5 tapt6 enb19 enb51 enb83 enb115 enb28 enb60 enb92 enb124 vdd vss dqs_dly_pair
xpairt6 tapt6 tapt7 enb21 enb53 enb85 enb117 enb30 enb62 enb94 enb126 vdd vss dqs_dly_pair
xpairt7 tapt7 tapt8 enb23 enb55 enb87 enb119 rowb4 rowb8 rowb12 vdd vdd vss dqs_dly_pair
xflipt1 tapt8 flipt1 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xpairt8 flipt1 tapt9 enb2 enb34 enb66 enb98 enb9 enb41 enb73 enb105 vdd vss dqs_dly_pair
xpairt9 tapt9 tapt10 enb4 enb36 enb68 enb100 enb11 enb43 enb75 enb107 vdd vss dqs_dly_pair
xpairt10 tapt10 tapt11 enb6 enb38 enb70 enb102 enb13 enb45 enb77 enb109 vdd vss dqs_dly_pair
xpairt11 tapt11 tapt12 rowb1 rowb5 rowb9 rowb13 enb15 enb47 enb79 enb111 vdd vss dqs_dly_pair
xpairt12 tapt12 tapt13 enb18 enb50 enb82 enb114 enb25 enb57 enb89 enb121 vdd vss dqs_dly_pair
xpairt13 tapt13 tapt14 enb20 enb52 enb84 enb116 enb27 enb59 enb91 enb123 vdd vss dqs_dly_pair
xpairt14 tapt14 tapt15 enb22 enb54 enb86 enb118 enb29 enb61 enb93 enb125 vdd vss dqs_dly_pair
xpairt15 tapt15 lastt rowb3 rowb7 rowb11 rowb15 enb31 enb63 enb95 enb127 vdd vss dqs_dly_pair
xflipt2 lastt delayt vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ restores the polarity

* COMPLEMENT LINE
xpairc0 startc tapc1 enb1 enb33 enb65 enb97 enb10 enb42 enb74 enb106 vdd vss dqs_dly_pair
xpairc1 tapc1 tapc2 enb3 enb35 enb67 enb99 enb12 enb44 enb76 enb108 vdd vss dqs_dly_pair
xpairc2 tapc2 tapc3 enb5 enb37 enb69 enb101 enb14 enb46 enb78 enb110 vdd vss dqs_dly_pair
xpairc3 tapc3 tapc4 enb7 enb39 enb71 enb103 rowb2 rowb6 rowb10 rowb14 vdd vss dqs_dly_pair
xpairc4 tapc4 tapc5 enb17 enb49 enb81 enb113 enb26 enb58 enb90 enb122 vdd vss dqs_dly_pair
xpairc5 tapc5 tapc6 enb19 enb51 enb83 enb115 enb28 enb60 enb92 enb124 vdd vss dqs_dly_pair
xpairc6 tapc6 tapc7 enb21 enb53 enb85 enb117 enb30 enb62 enb94 enb126 vdd vss dqs_dly_pair
xpairc7 tapc7 tapc8 enb23 enb55 enb87 enb119 rowb4 rowb8 rowb12 vdd vdd vss dqs_dly_pair
xflipc1 tapc8 flipc1 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xpairc8 flipc1 tapc9 enb2 enb34 enb66 enb98 enb9 enb41 enb73 enb105 vdd vss dqs_dly_pair
xpairc9 tapc9 tapc10 enb4 enb36 enb68 enb100 enb11 enb43 enb75 enb107 vdd vss dqs_dly_pair
xpairc10 tapc10 tapc11 enb6 enb38 enb70 enb102 enb13 enb45 enb77 enb109 vdd vss dqs_dly_pair
xpairc11 tapc11 tapc12 rowb1 rowb5 rowb9 rowb13 enb15 enb47 enb79 enb111 vdd vss dqs_dly_pair
xpairc12 tapc12 tapc13 enb18 enb50 enb82 enb114 enb25 enb57 enb89 enb121 vdd vss dqs_dly_pair
xpairc13 tapc13 tapc14 enb20 enb52 enb84 enb116 enb27 enb59 enb91 enb123 vdd vss dqs_dly_pair
xpairc14 tapc14 tapc15 enb22 enb54 enb86 enb118 enb29 enb61 enb93 enb125 vdd vss dqs_dly_pair
xpairc15 tapc15 lastc rowb3 rowb7 rowb11 rowb15 enb31 enb63 enb95 enb127 vdd vss dqs_dly_pair
xflipc2 lastc delayc vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ restores the polarity

* SWAP
xswapb swap swapb vdd vss dqs_dly_inv
xswapt swapb swapt vdd vss dqs_dly_inv
xpicket delayt swapb picket vdd vss dqs_dly_nand2 wn=1.68 wp=1.68 $ 2x stack, about fanout 2 into one mux input
xpickec delayc swapt pickec vdd vss dqs_dly_nand2 wn=1.68 wp=1.68
xmuxe picket pickec muxe vdd vss dqs_dly_nand2s
xpickoc delayc swapb pickoc vdd vss dqs_dly_nand2 wn=1.68 wp=1.68
xpickot delayt swapt pickot vdd vss dqs_dly_nand2 wn=1.68 wp=1.68
xmuxo pickoc pickot muxo vdd vss dqs_dly_nand2s

* CLOCK DRIVERS
* Each clock drives eight slicer pins and eight deser8 pins across the byte, about 0.9 pF with the wire.
xdrivee1 muxe drivee vdd vss dqs_dly_inv wn=6 wp=15 $ fanout 4 from the mux and 5 to the output stage
xdriveen clk_e drivee vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ fanout 6 into the byte load, edge near 100 ps at ss_hot. One finger, because multi-finger nmos abort at ff_cold
xdriveep clk_e drivee vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 2.5x the nmos for equal edges
xdriveo1 muxo driveo vdd vss dqs_dly_inv wn=6 wp=15
xdriveon clk_o driveo vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ matches xdriveen
xdriveop clk_o driveo vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ matches xdriveep

* WIRE LOADS
* The spine across the byte is counted with the pins in the byte clock load.
cw_clk_e clk_e vss 3f $ about 20 um from the drivers to the spine
cw_clk_o clk_o vss 3f $ about 20 um from the drivers to the spine
cw_drivee drivee vss 2f $ about 15 um
cw_driveo driveo vss 2f $ about 15 um
.ends dqs_dly
