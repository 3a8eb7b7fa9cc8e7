.subckt afeq inp inn outp outn bias lfeq_en vdd vss

* MAIN PAIR
xpairp outn inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 15 uA/um, gm/ID 12.9 tt and 10.9 ss_hot (gmid_nfet_01v8_tt.csv, _ss_hot.csv), regular vt stays saturated with its gate at vdd
xpairn outp inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matches xpairp
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.5 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64 $ 14x the reference, 700 uA

* LOADS
* Each output sits on a divider so that the off side rises only to 0.85 vdd. This keeps the
* output common mode inside the slicer range and the on side of xpairp saturated.
xloadupp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=2.37 $ 824 ohm, 700 ohm with the lower arm
xloaddnp outp vss vss sky130_fd_pr__res_high_po_0p35 l=3.73 $ 4.67 kohm
xloadupn vdd outn vss sky130_fd_pr__res_high_po_1p41 l=2.37 $ matches xloadupp
xloaddnn outn vss vss sky130_fd_pr__res_high_po_0p35 l=3.73 $ matches xloaddnp

* LFEQ FILTER
xfilterresp outp filtp vss sky130_fd_pr__res_high_po_0p35 l=39.2 $ Rf 40 kohm, zero at 1/(2 pi Rf 2Cf) near 20 MHz
xfilterresn outn filtn vss sky130_fd_pr__res_high_po_0p35 l=39.2 $ matches xfilterresp
xfiltercap filtp filtn sky130_fd_pr__cap_mim_m3_1 w=6.97 l=6.97 $ Cf 100 fF across the pair, 200 fF a side
xbypassp outp lfeq_en filtp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ shorts Rf while lfeq_en is low, about 450 ohm, so the loop stays wide past 1 GHz
xbypassn outn lfeq_en filtn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches xbypassp

* FEEDBACK PAIR
xfeedbackp inp filtp fbtail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ loop gain 0.6 to 1 over the corners, lvt for tail headroom
xfeedbackn inn filtn fbtail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xfeedbackp
xfbtail fbtail bias vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 1.9x the reference, 90 uA
.ends afeq
