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

.subckt dqs_dly_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static decode, minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xna
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static decode, speed does not matter
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xpa
.ends dqs_dly_nor2

.subckt dqs_dly_nand3 a b c y vdd vss
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static decode, minimum
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xna
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xna
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static decode, minimum
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpa
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xpa
.ends dqs_dly_nand3

.subckt dqs_dly_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static decode, minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xna
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xna
xpa y a mid1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static decode, speed does not matter
xpb mid1 b mid2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xpa
xpc mid2 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xpa
.ends dqs_dly_nor3

* y = !(a1 & a2 | b)
.subckt dqs_dly_aoi21 a1 a2 b y vdd vss
xna1 y a1 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static decode, minimum
xna2 mid a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xna1
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xna1
xpa1 top a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static decode, speed does not matter
xpa2 top a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xpa1
xpb y b top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xpa1
.ends dqs_dly_aoi21

* y = !((a1 | a2) & b)
.subckt dqs_dly_oai21 a1 a2 b y vdd vss
xna1 y a1 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static decode, minimum
xna2 y a2 mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xna1
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xna1
xpa1 y a1 top vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static decode, speed does not matter
xpa2 top a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xpa1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xpa1
.ends dqs_dly_oai21

* THREE-BIT THERMOMETER
.subckt dqs_dly_therm3 b0 b1 b2 h1 h2 h3 h4 h5 h6 h7 l1 l2 l3 l4 l5 l6 l7 vdd vss
xg1 b0 b1 b2 l1 vdd vss dqs_dly_nor3
xg2 b1 b2 l2 vdd vss dqs_dly_nor2
xg3 b1 b0 b2 l3 vdd vss dqs_dly_aoi21
xg4 b2 l4 vdd vss dqs_dly_inv
xg5 b1 b0 b2 l5 vdd vss dqs_dly_oai21
xg6 b2 b1 l6 vdd vss dqs_dly_nand2 wn=0.42 wp=0.42
xg7 b2 b1 b0 l7 vdd vss dqs_dly_nand3
xh1 l1 h1 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xh2 l2 h2 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xh3 l3 h3 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xh4 l4 h4 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xh5 l5 h5 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xh6 l6 h6 vdd vss dqs_dly_inv wn=0.84 wp=2.52
xh7 l7 h7 vdd vss dqs_dly_inv wn=0.84 wp=2.52
.ends dqs_dly_therm3

* SWITCHED LOAD
* A unit is two nmos gate capacitors whose channels sit on the active-low thermometer line, one on each node
* of a stage pair. Any edge then falls on one node and rises on the other, so every unit delays rising and
* falling edges alike. Off, the line sits at vdd, no channel forms and only the overlap remains.
.subckt dqs_dly_unit first second enb vss
xcapfirst enb first enb vss sky130_fd_pr__nfet_01v8 w=1 l=0.42 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.42 um2 of gate, about 11 ps a unit at ff_cold and 20 at ss_hot
xcapsecond enb second enb vss sky130_fd_pr__nfet_01v8 w=1 l=0.42 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xcapfirst
.ends dqs_dly_unit

* STAGE PAIR
.subckt dqs_dly_pair in out enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd vss
xinnern inner in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the unit step with the unit gate area
xinnerp inner in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 3x the nmos, since inv_delay_ff_cold.csv has tplh 1.6x tphl at 2x
xoutern out inner vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xinnern
xouterp out inner vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matches xinnerp
xunit0 inner out enb0 vss dqs_dly_unit
xunit1 inner out enb1 vss dqs_dly_unit
xunit2 inner out enb2 vss dqs_dly_unit
xunit3 inner out enb3 vss dqs_dly_unit
xunit4 inner out enb4 vss dqs_dly_unit
xunit5 inner out enb5 vss dqs_dly_unit
xunit6 inner out enb6 vss dqs_dly_unit
xunit7 inner out enb7 vss dqs_dly_unit
.ends dqs_dly_pair

.subckt dqs_dly clk clkb c0 c1 c2 c3 c4 c5 swap clk_e clk_o vdd vss

* CODE DECODE
* Unit k is on when the code is k or more. Row r of eight units is full when the upper bits exceed r, and
* partly on (the lower bits decide) when they equal r, so unit 8r+c is on for row(r+1) | row(r) & col(c).
* Its line enb is the complement, and unit 8r uses rowb(r) directly.
xrows c3 c4 c5 row1 row2 row3 row4 row5 row6 row7 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 vdd vss dqs_dly_therm3
xcols c0 c1 c2 col1 col2 col3 col4 col5 col6 col7 colb1 colb2 colb3 colb4 colb5 colb6 colb7 vdd vss dqs_dly_therm3

* THERMOMETER
xlow1 col1 row1 enb1 vdd vss dqs_dly_nor2
xlow2 col2 row1 enb2 vdd vss dqs_dly_nor2
xlow3 col3 row1 enb3 vdd vss dqs_dly_nor2
xlow4 col4 row1 enb4 vdd vss dqs_dly_nor2
xlow5 col5 row1 enb5 vdd vss dqs_dly_nor2
xlow6 col6 row1 enb6 vdd vss dqs_dly_nor2
xlow7 col7 row1 enb7 vdd vss dqs_dly_nor2
xlow9 row1 col1 row2 enb9 vdd vss dqs_dly_aoi21
xlow10 row1 col2 row2 enb10 vdd vss dqs_dly_aoi21
xlow11 row1 col3 row2 enb11 vdd vss dqs_dly_aoi21
xlow12 row1 col4 row2 enb12 vdd vss dqs_dly_aoi21
xlow13 row1 col5 row2 enb13 vdd vss dqs_dly_aoi21
xlow14 row1 col6 row2 enb14 vdd vss dqs_dly_aoi21
xlow15 row1 col7 row2 enb15 vdd vss dqs_dly_aoi21
xlow17 row2 col1 row3 enb17 vdd vss dqs_dly_aoi21
xlow18 row2 col2 row3 enb18 vdd vss dqs_dly_aoi21
xlow19 row2 col3 row3 enb19 vdd vss dqs_dly_aoi21
xlow20 row2 col4 row3 enb20 vdd vss dqs_dly_aoi21
xlow21 row2 col5 row3 enb21 vdd vss dqs_dly_aoi21
xlow22 row2 col6 row3 enb22 vdd vss dqs_dly_aoi21
xlow23 row2 col7 row3 enb23 vdd vss dqs_dly_aoi21
xlow25 row3 col1 row4 enb25 vdd vss dqs_dly_aoi21
xlow26 row3 col2 row4 enb26 vdd vss dqs_dly_aoi21
xlow27 row3 col3 row4 enb27 vdd vss dqs_dly_aoi21
xlow28 row3 col4 row4 enb28 vdd vss dqs_dly_aoi21
xlow29 row3 col5 row4 enb29 vdd vss dqs_dly_aoi21
xlow30 row3 col6 row4 enb30 vdd vss dqs_dly_aoi21
xlow31 row3 col7 row4 enb31 vdd vss dqs_dly_aoi21
xlow33 row4 col1 row5 enb33 vdd vss dqs_dly_aoi21
xlow34 row4 col2 row5 enb34 vdd vss dqs_dly_aoi21
xlow35 row4 col3 row5 enb35 vdd vss dqs_dly_aoi21
xlow36 row4 col4 row5 enb36 vdd vss dqs_dly_aoi21
xlow37 row4 col5 row5 enb37 vdd vss dqs_dly_aoi21
xlow38 row4 col6 row5 enb38 vdd vss dqs_dly_aoi21
xlow39 row4 col7 row5 enb39 vdd vss dqs_dly_aoi21
xlow41 row5 col1 row6 enb41 vdd vss dqs_dly_aoi21
xlow42 row5 col2 row6 enb42 vdd vss dqs_dly_aoi21
xlow43 row5 col3 row6 enb43 vdd vss dqs_dly_aoi21
xlow44 row5 col4 row6 enb44 vdd vss dqs_dly_aoi21
xlow45 row5 col5 row6 enb45 vdd vss dqs_dly_aoi21
xlow46 row5 col6 row6 enb46 vdd vss dqs_dly_aoi21
xlow47 row5 col7 row6 enb47 vdd vss dqs_dly_aoi21
xlow49 row6 col1 row7 enb49 vdd vss dqs_dly_aoi21
xlow50 row6 col2 row7 enb50 vdd vss dqs_dly_aoi21
xlow51 row6 col3 row7 enb51 vdd vss dqs_dly_aoi21
xlow52 row6 col4 row7 enb52 vdd vss dqs_dly_aoi21
xlow53 row6 col5 row7 enb53 vdd vss dqs_dly_aoi21
xlow54 row6 col6 row7 enb54 vdd vss dqs_dly_aoi21
xlow55 row6 col7 row7 enb55 vdd vss dqs_dly_aoi21
xlow57 row7 col1 enb57 vdd vss dqs_dly_nand2
xlow58 row7 col2 enb58 vdd vss dqs_dly_nand2
xlow59 row7 col3 enb59 vdd vss dqs_dly_nand2
xlow60 row7 col4 enb60 vdd vss dqs_dly_nand2
xlow61 row7 col5 enb61 vdd vss dqs_dly_nand2
xlow62 row7 col6 enb62 vdd vss dqs_dly_nand2
xlow63 row7 col7 enb63 vdd vss dqs_dly_nand2

* LINE INPUTS
xbuffert1 clk bufferedt vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ light load on the receiver output
xbuffert2 bufferedt startt vdd vss dqs_dly_inv wn=0.84 wp=2.52
xbufferc1 clkb bufferedc vdd vss dqs_dly_inv wn=0.84 wp=2.52
xbufferc2 bufferedc startc vdd vss dqs_dly_inv wn=0.84 wp=2.52

* TRUE LINE
* Unit k sits on stage pair 0, 4, 1, 5, 2, 6, 3, 7 in turn, so each code step adds one load and the loads
* spread evenly along the line. An edge runs inverted through pairs 4 to 7, and a unit there meets its two
* nodes in the opposite order. Alternate codes then cancel the small rise and fall difference of a unit.
* The last slot of pair 7 holds a permanent dummy to match the others.
xpairt0 startt tapt1 enb1 enb9 enb17 enb25 enb33 enb41 enb49 enb57 vdd vss dqs_dly_pair
xpairt1 tapt1 tapt2 enb3 enb11 enb19 enb27 enb35 enb43 enb51 enb59 vdd vss dqs_dly_pair
xpairt2 tapt2 tapt3 enb5 enb13 enb21 enb29 enb37 enb45 enb53 enb61 vdd vss dqs_dly_pair
xpairt3 tapt3 tapt4 enb7 enb15 enb23 enb31 enb39 enb47 enb55 enb63 vdd vss dqs_dly_pair
xflipt1 tapt4 flipt1 vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ turns the edge over for the second half
xpairt4 flipt1 tapt5 enb2 enb10 enb18 enb26 enb34 enb42 enb50 enb58 vdd vss dqs_dly_pair
xpairt5 tapt5 tapt6 enb4 enb12 enb20 enb28 enb36 enb44 enb52 enb60 vdd vss dqs_dly_pair
xpairt6 tapt6 tapt7 enb6 enb14 enb22 enb30 enb38 enb46 enb54 enb62 vdd vss dqs_dly_pair
xpairt7 tapt7 lastt rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 vdd vdd vss dqs_dly_pair
xflipt2 lastt delayt vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ restores the polarity

* COMPLEMENT LINE
xpairc0 startc tapc1 enb1 enb9 enb17 enb25 enb33 enb41 enb49 enb57 vdd vss dqs_dly_pair
xpairc1 tapc1 tapc2 enb3 enb11 enb19 enb27 enb35 enb43 enb51 enb59 vdd vss dqs_dly_pair
xpairc2 tapc2 tapc3 enb5 enb13 enb21 enb29 enb37 enb45 enb53 enb61 vdd vss dqs_dly_pair
xpairc3 tapc3 tapc4 enb7 enb15 enb23 enb31 enb39 enb47 enb55 enb63 vdd vss dqs_dly_pair
xflipc1 tapc4 flipc1 vdd vss dqs_dly_inv wn=0.84 wp=2.52 $ turns the edge over for the second half
xpairc4 flipc1 tapc5 enb2 enb10 enb18 enb26 enb34 enb42 enb50 enb58 vdd vss dqs_dly_pair
xpairc5 tapc5 tapc6 enb4 enb12 enb20 enb28 enb36 enb44 enb52 enb60 vdd vss dqs_dly_pair
xpairc6 tapc6 tapc7 enb6 enb14 enb22 enb30 enb38 enb46 enb54 enb62 vdd vss dqs_dly_pair
xpairc7 tapc7 lastc rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 vdd vdd vss dqs_dly_pair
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
