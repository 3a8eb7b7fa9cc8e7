* GATES
.subckt ser8_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1 $ set per instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1 $ wp = 2 wn balances tphl and tplh (inv_delay_tt.csv, 26.9 and 26.6 ps)
.ends ser8_inv

.subckt ser8_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1 $ series pair, width set per instance
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1 $ series pair, width set per instance
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1 $ width set per instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1 $ width set per instance
.ends ser8_nand2

* y = sel ? a : b, glitch free when the unselected input moves
.subckt ser8_mux a b sel selb y vdd vss wn=0.84 wp=0.84 wno=0.84 wpo=0.84
xga sel a na vdd vss ser8_nand2 wn={wn} wp={wp} $ select on the top device, next to the output
xgb selb b nb vdd vss ser8_nand2 wn={wn} wp={wp} $ as xga
xgo na nb y vdd vss ser8_nand2 wn={wno} wp={wpo} $ output NAND, width set per instance
.ends ser8_mux

* STATIC LATCH, TRANSPARENT WHILE EN IS HIGH
.subckt ser8_latch d en enb q vdd vss
xtn d en x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, the stored node is under 5 fF
xtp d enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, as xtn
xfwd x xb vdd vss ser8_inv $ minimum, drives the keeper and the output stage
xkp1 kp xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper, weaker than the pass gate
xkp2 x en kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper
xkn2 x enb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper
xkn1 kn xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper
xout xb q vdd vss ser8_inv wn=0.64 wp=1.28 $ 1.5x, drives a mux NAND and 20 um of wire at FO2 (about 36 ps, inv_delay_tt.csv)
.ends ser8_latch

* STATIC MASTER-SLAVE FLIP-FLOP, RISING CLK
* Master node m and slave node s are the .ic targets of the divider.
.subckt ser8_dff d clk clkb q vdd vss
xmtn d clkb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate, the master node is under 5 fF
xmtp d clk m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, as xmtn
xmfwd m mb vdd vss ser8_inv wn=0.64 wp=1.28 $ 1.5x, drives the slave pass gate and the keeper
xmkp1 mkp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper, weaker than the pass gate
xmkp2 m clkb mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper
xmkn2 m clk mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper
xmkn1 mkn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper
xstn mb clk s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum pass gate
xstp mb clkb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, as xstn
xsfwd s q vdd vss ser8_inv wn=0.84 wp=1.68 $ 2x, q drives the next stage and the keeper near FO4 (57 ps tt, 77 ps ss_hot, inv_delay)
xskp1 skp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper, weaker than the pass gate
xskp2 s clk skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper
xskn2 s clkb skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper
xskn1 skn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper
.ends ser8_dff

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 tclk tclkb out clk_div4 vdd vss

* CLOCK INPUT BUFFERS
xk1 tclk k1 vdd vss ser8_inv wn=1 wp=2 $ 2.4x minimum, about 5 fF on the 50 ohm clock source
xk2 k1 k vdd vss ser8_inv wn=2.4 wp=4 $ drives about 35 fF of flop and latch clocks near FO4
xkb1 tclkb kb1 vdd vss ser8_inv wn=1 wp=2 $ as xk1, so tclk and tclkb see equal loads
xkb2 kb1 kb vdd vss ser8_inv wn=2.4 wp=4 $ as xk2
cw_k k vss 3f                                 $ 20 um
cw_kb kb vss 3f                               $ 20 um

* DIVIDERS
* Both dividers toggle on falling edges and have no reset, so benches set div2 and div4 with .ic.
xdiv2 div2n kb k div2 vdd vss ser8_dff $ minimum cell, toggles at 500 MHz
xdiv2i div2 div2n vdd vss ser8_inv $ minimum, feeds only the master pass gate
xc2a div2 c2n vdd vss ser8_inv wn=1 wp=2 $ FO2 onto xc2b
xc2b c2n c2 vdd vss ser8_inv wn=2 wp=4 $ drives c2 (six flops, two latches, two muxes, about 30 fF) near FO4
xc2c c2 c2b vdd vss ser8_inv wn=2 wp=4 $ as xc2b, for c2b
xdiv4 div4n c2b c2 div4 vdd vss ser8_dff $ minimum cell, toggles at 250 MHz
xdiv4i div4 div4n vdd vss ser8_inv $ as xdiv2i
xc4a div4 c4n vdd vss ser8_inv wn=1 wp=2 $ FO2 onto xc4b and xo4a
xc4b c4n c4 vdd vss ser8_inv wn=2 wp=4 $ drives c4 (twelve flops and latches, four muxes, about 40 fF) near FO4
xc4c c4 c4b vdd vss ser8_inv wn=2 wp=4 $ as xc4b, for c4b
xo4a c4 o4n vdd vss ser8_inv wn=1 wp=2 $ FO2 onto xo4b
xo4b o4n clk_div4 vdd vss ser8_inv wn=2 wp=4 $ drives the 15 fF wire and the RTL clock pin, under 60 ps (inv_delay_tt.csv, 2/4 at FO4)
cw_c2 c2 vss 4f                               $ 25 um
cw_c2b c2b vss 4f                             $ 25 um
cw_c4 c4 vss 6f                               $ 40 um
cw_c4b c4b vss 6f                             $ 40 um
cw_clk_div4 clk_div4 vss 15f                  $ 100 um to the 2:1 RTL stage

* 8:4 AT 250 MHZ
* The words are launched on the rising edge of clk_div4 and captured here on its falling edge.
xf0 d0 c4b c4 a0 vdd vss ser8_dff $ minimum cell, a word is steady for about 2 ns either side of the capture edge
xf2 d2 c4b c4 a2 vdd vss ser8_dff $ minimum cell, a word is steady for about 2 ns either side of the capture edge
xf1 d1 c4b c4 a1 vdd vss ser8_dff $ minimum cell, a word is steady for about 2 ns either side of the capture edge
xf3 d3 c4b c4 a3 vdd vss ser8_dff $ minimum cell, a word is steady for about 2 ns either side of the capture edge
xf4 d4 c4b c4 a4 vdd vss ser8_dff $ minimum cell, a word is steady for about 2 ns either side of the capture edge
xf6 d6 c4b c4 a6 vdd vss ser8_dff $ minimum cell, a word is steady for about 2 ns either side of the capture edge
xf5 d5 c4b c4 a5 vdd vss ser8_dff $ minimum cell, a word is steady for about 2 ns either side of the capture edge
xf7 d7 c4b c4 a7 vdd vss ser8_dff $ minimum cell, a word is steady for about 2 ns either side of the capture edge
xl4 a4 c4 c4b b4 vdd vss ser8_latch $ minimum cell, moves its mux input while it is deselected
xl6 a6 c4 c4b b6 vdd vss ser8_latch $ minimum cell, moves its mux input while it is deselected
xl5 a5 c4 c4b b5 vdd vss ser8_latch $ minimum cell, moves its mux input while it is deselected
xl7 a7 c4 c4b b7 vdd vss ser8_latch $ minimum cell, moves its mux input while it is deselected
xm04 a0 b4 c4 c4b p04 vdd vss ser8_mux $ default 0.84 NANDs, a 2 ns bit needs no more
xm26 a2 b6 c4 c4b p26 vdd vss ser8_mux $ default 0.84 NANDs, a 2 ns bit needs no more
xm15 a1 b5 c4 c4b p15 vdd vss ser8_mux $ default 0.84 NANDs, a 2 ns bit needs no more
xm37 a3 b7 c4 c4b p37 vdd vss ser8_mux $ default 0.84 NANDs, a 2 ns bit needs no more

* 4:2 AT 500 MHZ
xg04 p04 c2b c2 g04 vdd vss ser8_dff $ minimum cell, 2 ns bits with over 1 ns of setup slack
xg26 p26 c2b c2 g26 vdd vss ser8_dff $ minimum cell, 2 ns bits with over 1 ns of setup slack
xg15 p15 c2b c2 g15 vdd vss ser8_dff $ minimum cell, 2 ns bits with over 1 ns of setup slack
xg37 p37 c2b c2 g37 vdd vss ser8_dff $ minimum cell, 2 ns bits with over 1 ns of setup slack
xh26 g26 c2 c2b h26 vdd vss ser8_latch $ minimum cell, moves its mux input while it is deselected
xh37 g37 c2 c2b h37 vdd vss ser8_latch $ minimum cell, moves its mux input while it is deselected
xmeven g04 h26 c2 c2b even vdd vss ser8_mux $ default NANDs, 1 ns bits
xmodd g15 h37 c2 c2b odd vdd vss ser8_mux $ default NANDs, 1 ns bits

* 2:1 ON BOTH EDGES OF TCLK
* The output mux takes tclk and tclkb straight from the pins to keep the buffers out of the duty cycle.
* reven and lodd then move about 65 ps plus a clock to q after the pin edge, inside their deselected half.
xreven even kb k reven vdd vss ser8_dff $ minimum cell, clock to q far under the 500 ps half period
xrodd odd kb k rodd vdd vss ser8_dff $ minimum cell, clock to q far under the 500 ps half period
xlodd rodd k kb lodd vdd vss ser8_latch $ minimum cell, moves its mux input while it is deselected
xmout reven lodd tclk tclkb out vdd vss ser8_mux wn=2 wp=2.65 wno=4 wpo=5.6 $ sizes trimmed for equal output rise and fall over the corners, output NAND drives 20 fF in about 50 ps
cw_out out vss 3f                             $ 20 um to predrv

.ends ser8
