.subckt ctle inp inn outp outn bias b0 b1 b2 vdd vss

* BIAS REFERENCE
xrefres vdd bias vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm sets 50 uA at tt, 40 uA at ss_hot and 62 uA at ff_cold
xrefdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 6 uA/um, gm/ID 11 (gmid_nfet_01v8_tt.csv), low vdsat in every mirror
xrefdecap bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the mirror gates against tail kickback

* INPUT ATTENUATORS
* The pad falls to 0.6 V at ss_hot, which leaves no headroom under an NMOS pair. Each input
* is divided by R1, R2 and R3 to 0.54 of its swing and shifted towards vdd, so 0.35 VDDQ
* lands near 0.88 V. On the pad side the MIMs hold the divider ratio past 1 GHz.
xattserp inp gatep vss sky130_fd_pr__res_high_po_0p35 l=6.47 $ R1 7.4 kohm
xattupp vdd gatep vss sky130_fd_pr__res_high_po_0p35 l=11.43 $ R2 12.3 kohm, so that 0.7 vdd maps onto itself
xattdnp gatep vss vss sky130_fd_pr__res_high_po_0p35 l=28.78 $ R3 29.6 kohm
xattcserp inp gatep sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 $ 60 fF, R1 C1 near the lower arm time constant
xattcdnp gatep vss sky130_fd_pr__cap_mim_m3_1 w=3.15 l=3.15 $ 22 fF, plus the gate and about 19 fF of gatep wiring in the drawn cell, makes the lower arm

* VREF BUFFER
* The vref DAC has 50 to 90 kohm of output resistance, and the divider on its side would
* pull it towards 0.7 vdd by more than 200 mV at the ends of its range. A follower takes the
* divider current instead, and the vref divider is ten times the pad one to keep the
* follower's gain high.
xbufinp bufmirror inn buftail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 8 um2 of gate for about 2 mV of sigma offset, which vref training removes, lvt for the 0.55 VDDQ end
xbufinn vrefbuf vrefbuf buftail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xbufinp
xbufloadp bufmirror bufmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt, since the regular pfet needs 1.1 V of Vsg at this density (gmid_pfet_01v8_tt.csv)
xbufloadn vrefbuf bufmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches xbufloadp
xbuftail buftail bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ equal to the reference, 50 uA
xbufcomp vrefbuf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF puts the follower bandwidth near 60 MHz, far under its mirror pole
xattsern vrefbuf gaten vss sky130_fd_pr__res_high_po_0p35 l=73.39 $ ten times xattserp
xattupn vdd gaten vss sky130_fd_pr__res_high_po_0p35 l=122.99 $ ten times xattupp
xattdnn gaten vss vss sky130_fd_pr__res_high_po_0p35 l=296.48 $ ten times xattdnp
xattcdnn gaten vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF holds the vref gate still against the pad swing

* INPUT PAIR AND SPLIT TAILS
xpairp outn gatep sourcep vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 15 uA/um, gm/ID 13.8 tt and 11.5 ss_hot (gmid_nfet_01v8_lvt_tt.csv, _ss_hot.csv), lvt for headroom
xpairn outp gaten sourcen vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches xpairp
xtailp sourcep bias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 6x the reference, 300 uA at low vdsat
xtailn sourcen bias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ matches xtailp

* LOADS
xloadp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=3.14 $ 1 kohm, 0.3 V drop leaves the on side saturated at full steering
xloadn vdd outn vss sky130_fd_pr__res_high_po_1p41 l=3.14 $ matches xloadp

* BOOST CODE INVERTERS
xinvp0 b0b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level only
xinvn0 b0b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level only
xinvp1 b1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level only
xinvn1 b1b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level only
xinvp2 b2b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static level only
xinvn2 b2b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static level only

* RS BANK
* A set bit removes the short across its segment, so Rs grows with the code. There is no
* fixed segment: the three shorts alone give the 140 ohm of code 0.
xrsseg0 sourcep rs1 vss sky130_fd_pr__res_high_po_5p73 l=2.25 $ 200 ohm
xrsseg1 rs1 rs2 vss sky130_fd_pr__res_high_po_2p85 l=2.25 $ 400 ohm
xrsseg2 rs2 sourcen vss sky130_fd_pr__res_high_po_1p41 l=2.27 $ 800 ohm, 1.4 kohm in all gives a boost of 4.1 at code 7
xrsshort0 sourcep b0b rs1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ about 55 ohm on, so code 0 boosts by only 1.3
xrsshort1 rs1 b1b rs2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matches xrsshort0
xrsshort2 rs2 b2b sourcen vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matches xrsshort0

* CS BANK
* A set bit disconnects its capacitor. Codes 0 and 1 have so little Rs that they need more
* Cs than any binary weight allows without pulling the zero of code 3 under 150 MHz, so
* xcslow hangs off two switches in series and joins only while b1 and b2 are both low.
xcsbase sourcep sourcen sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2 $ 0.54 pF alone at code 7; the drawn band adds about 0.08 pF on the source nodes
xcs0 sourcep cs0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 0.04 pF
xcs1 sourcep cs1 sky130_fd_pr__cap_mim_m3_1 w=7.63 l=7.63 $ 0.12 pF
xcs2 sourcep cs2 sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9 $ 0.4 pF
xcslow sourcep cslow sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1 $ 1.2 pF
xcsswitch0 cs0 b0b sourcen vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron C above 4 GHz
xcsswitch1 cs1 b1b sourcen vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron C above 4 GHz
xcsswitch2 cs2 b2b sourcen vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ Ron C above 4 GHz
xcslowswitch1 cslow b1b cslowmid vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ the pair in series keeps Ron C above 2 GHz
xcslowswitch2 cslowmid b2b sourcen vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ matches xcslowswitch1
.ends ctle
