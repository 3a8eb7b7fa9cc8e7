* BIT INVERTER
.subckt vref_dac_inv a y vddq vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static code
xp y a vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, static code
.ends vref_dac_inv

* COARSE SELECTOR, OUT = SEL ? IN1 : IN0
.subckt vref_dac_mux2 in0 in1 sel selb out vddq
xp0 out sel in0 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=1.74 pd=9.16 ps=13.74 nf=4 $ 2 kohm at 0.55 VDDQ and ss_hot from a DC run, three in series
xp1 out selb in1 vddq sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=1.16 as=1.74 pd=9.16 ps=13.74 nf=4 $ 2 kohm at 0.55 VDDQ and ss_hot from a DC run, three in series
.ends vref_dac_mux2

.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vddq vss

* LADDER
* The 63 steps are equal 5p73 units, so their ratios hold at every corner. The end bars only set
* the range and are 2p85 to halve their length. Their heads weigh less than those of the units, and
* only the body carries a temperature coefficient, so code 0 and code 63 move by up to 0.2 LSB at the
* corners.
xbottom vss tap0 vss sky130_fd_pr__res_high_po_2p85 l=503.3 $ 115.5 units from a tt DC run
xu0 tap0 tap1 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu1 tap1 tap2 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu2 tap2 tap3 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu3 tap3 tap4 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu4 tap4 tap5 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu5 tap5 tap6 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu6 tap6 tap7 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu7 tap7 tap8 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu8 tap8 tap9 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu9 tap9 tap10 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu10 tap10 tap11 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu11 tap11 tap12 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu12 tap12 tap13 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu13 tap13 tap14 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu14 tap14 tap15 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu15 tap15 tap16 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu16 tap16 tap17 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu17 tap17 tap18 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu18 tap18 tap19 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu19 tap19 tap20 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu20 tap20 tap21 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu21 tap21 tap22 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu22 tap22 tap23 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu23 tap23 tap24 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu24 tap24 tap25 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu25 tap25 tap26 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu26 tap26 tap27 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu27 tap27 tap28 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu28 tap28 tap29 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu29 tap29 tap30 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu30 tap30 tap31 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu31 tap31 tap32 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu32 tap32 tap33 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu33 tap33 tap34 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu34 tap34 tap35 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu35 tap35 tap36 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu36 tap36 tap37 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu37 tap37 tap38 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu38 tap38 tap39 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu39 tap39 tap40 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu40 tap40 tap41 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu41 tap41 tap42 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu42 tap42 tap43 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu43 tap43 tap44 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu44 tap44 tap45 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu45 tap45 tap46 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu46 tap46 tap47 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu47 tap47 tap48 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu48 tap48 tap49 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu49 tap49 tap50 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu50 tap50 tap51 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu51 tap51 tap52 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu52 tap52 tap53 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu53 tap53 tap54 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu54 tap54 tap55 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu55 tap55 tap56 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu56 tap56 tap57 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu57 tap57 tap58 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu58 tap58 tap59 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu59 tap59 tap60 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu60 tap60 tap61 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu61 tap61 tap62 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xu62 tap62 tap63 vss sky130_fd_pr__res_high_po_5p73 l=7.5 $ about 500 ohm, so the 210 units draw 17 uA at tt and the heads are an eighth of the unit
xtop tap63 vddq vss sky130_fd_pr__res_high_po_2p85 l=136.35 $ 31.5 units from a tt DC run

* BIT INVERTERS
xinv0 c0 c0b vddq vss vref_dac_inv
xinv1 c1 c1b vddq vss vref_dac_inv
xinv2 c2 c2b vddq vss vref_dac_inv
xinv3 c3 c3b vddq vss vref_dac_inv
xinv4 c4 c4b vddq vss vref_dac_inv
xinv5 c5 c5b vddq vss vref_dac_inv

* FINE DECODER
* An nfet tree pulls one of eight lines low and weak pull-ups hold the others at vddq. Only the
* selected line draws current, 3 to 4 uA.
xd2_0 dec2_0 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd2_1 dec2_1 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd1_0 dec1_0 c1b dec2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd1_1 dec1_1 c1 dec2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd1_2 dec1_2 c1b dec2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd1_3 dec1_3 c1 dec2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd0_0 fine0 c0b dec1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd0_1 fine1 c0 dec1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd0_2 fine2 c0b dec1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd0_3 fine3 c0 dec1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd0_4 fine4 c0b dec1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd0_5 fine5 c0 dec1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd0_6 fine6 c0b dec1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xd0_7 fine7 c0 dec1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, three in series still pull a line under 50 mV
xpull0 fine0 vss vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 24.5 uA/um at L = 1 in gmid_pfet_01v8_ff_cold.csv, so 3 to 4 uA at L = 4
xpull1 fine1 vss vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 24.5 uA/um at L = 1 in gmid_pfet_01v8_ff_cold.csv, so 3 to 4 uA at L = 4
xpull2 fine2 vss vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 24.5 uA/um at L = 1 in gmid_pfet_01v8_ff_cold.csv, so 3 to 4 uA at L = 4
xpull3 fine3 vss vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 24.5 uA/um at L = 1 in gmid_pfet_01v8_ff_cold.csv, so 3 to 4 uA at L = 4
xpull4 fine4 vss vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 24.5 uA/um at L = 1 in gmid_pfet_01v8_ff_cold.csv, so 3 to 4 uA at L = 4
xpull5 fine5 vss vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 24.5 uA/um at L = 1 in gmid_pfet_01v8_ff_cold.csv, so 3 to 4 uA at L = 4
xpull6 fine6 vss vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 24.5 uA/um at L = 1 in gmid_pfet_01v8_ff_cold.csv, so 3 to 4 uA at L = 4
xpull7 fine7 vss vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ 24.5 uA/um at L = 1 in gmid_pfet_01v8_ff_cold.csv, so 3 to 4 uA at L = 4

* FINE SWITCHES
* Line k (active low) joins tap 8g+k to the node of group g. The taps sit at 0.94 to 1.61 V, where
* an nfet has almost no overdrive, so every switch is a pfet. The lvt pfet passes the lowest taps
* with a quarter of the standard pfet's resistance at ff_cold, where the cold threshold is highest.
xs0 group0 fine0 tap0 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs1 group0 fine1 tap1 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs2 group0 fine2 tap2 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs3 group0 fine3 tap3 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs4 group0 fine4 tap4 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs5 group0 fine5 tap5 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs6 group0 fine6 tap6 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs7 group0 fine7 tap7 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs8 group1 fine0 tap8 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs9 group1 fine1 tap9 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs10 group1 fine2 tap10 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs11 group1 fine3 tap11 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs12 group1 fine4 tap12 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs13 group1 fine5 tap13 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs14 group1 fine6 tap14 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs15 group1 fine7 tap15 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs16 group2 fine0 tap16 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs17 group2 fine1 tap17 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs18 group2 fine2 tap18 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs19 group2 fine3 tap19 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs20 group2 fine4 tap20 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs21 group2 fine5 tap21 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs22 group2 fine6 tap22 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs23 group2 fine7 tap23 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs24 group3 fine0 tap24 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs25 group3 fine1 tap25 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs26 group3 fine2 tap26 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs27 group3 fine3 tap27 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs28 group3 fine4 tap28 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs29 group3 fine5 tap29 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs30 group3 fine6 tap30 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs31 group3 fine7 tap31 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs32 group4 fine0 tap32 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs33 group4 fine1 tap33 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs34 group4 fine2 tap34 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs35 group4 fine3 tap35 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs36 group4 fine4 tap36 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs37 group4 fine5 tap37 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs38 group4 fine6 tap38 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs39 group4 fine7 tap39 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs40 group5 fine0 tap40 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs41 group5 fine1 tap41 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs42 group5 fine2 tap42 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs43 group5 fine3 tap43 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs44 group5 fine4 tap44 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs45 group5 fine5 tap45 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs46 group5 fine6 tap46 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs47 group5 fine7 tap47 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs48 group6 fine0 tap48 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs49 group6 fine1 tap49 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs50 group6 fine2 tap50 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs51 group6 fine3 tap51 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs52 group6 fine4 tap52 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs53 group6 fine5 tap53 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs54 group6 fine6 tap54 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs55 group6 fine7 tap55 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs56 group7 fine0 tap56 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs57 group7 fine1 tap57 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs58 group7 fine2 tap58 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs59 group7 fine3 tap59 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs60 group7 fine4 tap60 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs61 group7 fine5 tap61 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs62 group7 fine6 tap62 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run
xs63 group7 fine7 tap63 vddq sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2 $ 4.4 kohm at 0.55 VDDQ and ss_hot from a DC run

* COARSE TREE
xc3_0 group0 group1 c3 c3b pair0 vddq vref_dac_mux2
xc3_1 group2 group3 c3 c3b pair1 vddq vref_dac_mux2
xc3_2 group4 group5 c3 c3b pair2 vddq vref_dac_mux2
xc3_3 group6 group7 c3 c3b pair3 vddq vref_dac_mux2
xc4_0 pair0 pair1 c4 c4b half0 vddq vref_dac_mux2
xc4_1 pair2 pair3 c4 c4b half1 vddq vref_dac_mux2
xc5 half0 half1 c5 c5b vref vddq vref_dac_mux2

* DECOUPLING
xdec0 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, four give 4.45 pF at cap low, so a 6 fC kick moves vref by 1.3 mV
xdec1 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, four give 4.45 pF at cap low, so a 6 fC kick moves vref by 1.3 mV
xdec2 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, four give 4.45 pF at cap low, so a 6 fC kick moves vref by 1.3 mV
xdec3 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, four give 4.45 pF at cap low, so a 6 fC kick moves vref by 1.3 mV
cw_vref vref vss 30f                          $ 200 um to the eq input

.ends vref_dac
