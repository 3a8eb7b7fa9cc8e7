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
.subckt dqs_dly_nand2s a b y vdd vss
xna1 y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two half stacks with a and b in either order
xnb1 mid1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xna1
xnb2 y b mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xna1
xna2 mid2 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xna1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one pmos pulls up alone
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xpa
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

.subckt dqs_dly clk clkb c0 c1 c2 c3 c4 c5 swap clk_e clk_o vdd vss

* CODE DECODE
* Unit k is on when the code is k or more. Row r of eight units is full when the upper bits exceed r, and
* partly on (the lower bits decide) when they equal r. Unit 8r sits on rowb(r) directly.
xrows c3 c4 c5 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 vdd vss dqs_dly_therm3 scale=4
xcols c0 c1 c2 colb1 colb2 colb3 colb4 colb5 colb6 colb7 vdd vss dqs_dly_therm3 scale=2
xcol1 colb1 col1 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xcol2 colb2 col2 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xcol3 colb3 col3 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xcol4 colb4 col4 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xcol5 colb5 col5 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xcol6 colb6 col6 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xcol7 colb7 col7 vdd vss dqs_dly_inv wn=0.84 wp=2.52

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
xsel57 col1 colb1 rowb7 enb57 vdd vss dqs_dly_mux_last
xsel58 col2 colb2 rowb7 enb58 vdd vss dqs_dly_mux_last
xsel59 col3 colb3 rowb7 enb59 vdd vss dqs_dly_mux_last
xsel60 col4 colb4 rowb7 enb60 vdd vss dqs_dly_mux_last
xsel61 col5 colb5 rowb7 enb61 vdd vss dqs_dly_mux_last
xsel62 col6 colb6 rowb7 enb62 vdd vss dqs_dly_mux_last
xsel63 col7 colb7 rowb7 enb63 vdd vss dqs_dly_mux_last

* LINE INPUTS
xbuffert1 clk bufferedt vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ light load on the receiver output
xbuffert2 bufferedt startt vdd vss dqs_dly_inv wn=0.84 wp=2.52
xbufferc1 clkb bufferedc vdd vss dqs_dly_inv wn=0.84 wp=2.52
xbufferc2 bufferedc startc vdd vss dqs_dly_inv wn=0.84 wp=2.52

* TRUE LINE
* Units 1 to 8 sit on stage pairs 0, 4, 1, 5, 2, 6, 3, 7 in turn on inner nodes, and the next row of
* eight takes the other half of the line on outer nodes, and so on. Each code step adds one load, the loads
* spread evenly along the line, and an edge runs inverted through pairs 4 to 7, so consecutive units load
* opposite edges of a node. The first slot of pair 7 holds a permanent dummy to match the others.
xpairt0 startt tapt1 enb1 enb17 enb33 enb49 enb10 enb26 enb42 enb58 vdd vss dqs_dly_pair
xpairt1 tapt1 tapt2 enb3 enb19 enb35 enb51 enb12 enb28 enb44 enb60 vdd vss dqs_dly_pair
xpairt2 tapt2 tapt3 enb5 enb21 enb37 enb53 enb14 enb30 enb46 enb62 vdd vss dqs_dly_pair
xpairt3 tapt3 tapt4 enb7 enb23 enb39 enb55 rowb1 rowb3 rowb5 rowb7 vdd vss dqs_dly_pair
xflipt1 tapt4 flipt1 vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ turns the edge over for the second half
xpairt4 flipt1 tapt5 enb2 enb18 enb34 enb50 enb9 enb25 enb41 enb57 vdd vss dqs_dly_pair
xpairt5 tapt5 tapt6 enb4 enb20 enb36 enb52 enb11 enb27 enb43 enb59 vdd vss dqs_dly_pair
xpairt6 tapt6 tapt7 enb6 enb22 enb38 enb54 enb13 enb29 enb45 enb61 vdd vss dqs_dly_pair
xpairt7 tapt7 lastt vdd rowb2 rowb4 rowb6 enb15 enb31 enb47 enb63 vdd vss dqs_dly_pair
xflipt2 lastt delayt vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ restores the polarity

* COMPLEMENT LINE
xpairc0 startc tapc1 enb1 enb17 enb33 enb49 enb10 enb26 enb42 enb58 vdd vss dqs_dly_pair
xpairc1 tapc1 tapc2 enb3 enb19 enb35 enb51 enb12 enb28 enb44 enb60 vdd vss dqs_dly_pair
xpairc2 tapc2 tapc3 enb5 enb21 enb37 enb53 enb14 enb30 enb46 enb62 vdd vss dqs_dly_pair
xpairc3 tapc3 tapc4 enb7 enb23 enb39 enb55 rowb1 rowb3 rowb5 rowb7 vdd vss dqs_dly_pair
xflipc1 tapc4 flipc1 vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ turns the edge over for the second half
xpairc4 flipc1 tapc5 enb2 enb18 enb34 enb50 enb9 enb25 enb41 enb57 vdd vss dqs_dly_pair
xpairc5 tapc5 tapc6 enb4 enb20 enb36 enb52 enb11 enb27 enb43 enb59 vdd vss dqs_dly_pair
xpairc6 tapc6 tapc7 enb6 enb22 enb38 enb54 enb13 enb29 enb45 enb61 vdd vss dqs_dly_pair
xpairc7 tapc7 lastc vdd rowb2 rowb4 rowb6 enb15 enb31 enb47 enb63 vdd vss dqs_dly_pair
xflipc2 lastc delayc vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ restores the polarity

* SWAP
xswapb swap swapb vdd vss dqs_dly_inv
xswapt swapb swapt vdd vss dqs_dly_inv
xpicket delayt swapb picket vdd vss dqs_dly_nand2 wn=1.68 wp=1.68 $ 2x stack for the inverter strength of xdrivee1
xpickec delayc swapt pickec vdd vss dqs_dly_nand2 wn=1.68 wp=1.68
xmuxe picket pickec muxe vdd vss dqs_dly_nand2s
xpickoc delayc swapb pickoc vdd vss dqs_dly_nand2 wn=1.68 wp=1.68
xpickot delayt swapt pickot vdd vss dqs_dly_nand2 wn=1.68 wp=1.68
xmuxo pickoc pickot muxo vdd vss dqs_dly_nand2s

* CLOCK BUFFERS
xdrivee1 muxe drivee vdd vss dqs_dly_inv wn=1.68 wp=5.04 $ fanout 4 to the output stage
xdriveen clk_e drivee vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 6 into about 200 fF of pins and wire, under 100 ps in inv_delay_ss_hot.csv. One finger, because 3 um nmos fingers abort at ff_cold
xdriveep clk_e drivee vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 3x the nmos for equal edges
xdriveo1 muxo driveo vdd vss dqs_dly_inv wn=1.68 wp=5.04
xdriveon clk_o driveo vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xdriveen
xdriveop clk_o driveo vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ matches xdriveep

* WIRE LOADS
cw_clk_e clk_e vss 30f $ about 200 um across the byte
cw_clk_o clk_o vss 30f $ about 200 um across the byte
.ends dqs_dly
