.subckt dqs_rx dqs_p dqs_n clk clkb vdd vss

* BIAS
xrbias vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 kohm sets 36 uA at tt, and tracks the load resistors so the swing holds over corners
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror reference, long for output resistance

* INPUT STAGE
* With the pads near 0.35 VDDQ at ss_hot the lvt pair leaves the tail only about 0.1 V, so the tail runs in triode
* there and its current drops by about a fifth. Resistor loads fix the output common mode near vdd minus 0.25 V at
* any input common mode, so the second stage always sees one operating point.
xinp outn dqs_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 7.5 uA/um, gm/ID 13.7 and Vgs 0.65 V in gmid_nfet_01v8_lvt_ss_hot.csv
xinn outp dqs_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches xinp
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6x the reference, about 200 uA at tt
xloadp vdd outp vss sky130_fd_pr__res_high_po_0p35 l=1.5 $ about 2.5 kohm, gain near 2.2 at 1 GHz
xloadn vdd outn vss sky130_fd_pr__res_high_po_0p35 l=1.5 $ matches xloadp

* SECOND STAGE, TRUE SIDE
xpairtp mirrort outp tailt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input common mode near 1.55 V leaves the tail about 0.9 V
xpairtn ampt outn tailt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpairtp
xmirrortd mirrort mirrort vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide so the output rests near 1.1 V
xmirrorto ampt mirrort vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xmirrortd
xtailt tailt nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the reference

* SECOND STAGE, COMPLEMENT SIDE
xpaircp mirrorc outn tailc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror image of the true side
xpaircn ampc outp tailc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpaircp
xmirrorcd mirrorc mirrorc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xmirrortd
xmirrorco ampc mirrorc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xmirrortd
xtailc tailc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xtailt

* SLICING INVERTERS
* The pmos is eight times the nmos to lift the trip point to the 1.1 V rest level of the mirror outputs.
xslicetn slicet ampt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, loads the mirror output lightly
xslicetp slicet ampt vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ trip point near 1.1 V
xslicecn slicec ampc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xslicetn
xslicecp slicec ampc vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ matches xslicetp

* DUTY CYCLE KEEPER
* Weak cross-coupled inverters pull the two sliced phases into opposition, so each output keeps a 50 % duty cycle
* although the mirror outputs rest off the trip point as the input common mode moves.
xkeeptn slicec slicet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the slicing inverter
xkeeptp slicec slicet vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ balanced with xkeeptn
xkeepcn slicet slicec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xkeeptn
xkeepcp slicet slicec vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matches xkeeptp

* OUTPUT INVERTERS
xclkn clk slicet vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fanout 2 into the delay line input
xclkp clk slicet vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ 3x the nmos for equal edges
xclkbn clkb slicec vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches xclkn
xclkbp clkb slicec vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ matches xclkp

* WIRE LOADS
cw_clk clk vss 5f $ about 30 um to the delay line
cw_clkb clkb vss 5f $ about 30 um to the delay line
.ends dqs_rx
