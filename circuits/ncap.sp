.subckt ncap outp outn bias vss

* CROSS-COUPLED PAIR
xcrossp outp outn sourcep vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt lifts the tail drains, and gm 0.8 mS is 0.55 of the afeq load conductance at tt and 0.63 at ff_cold
xcrossn outn outp sourcen vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xcrossp
xtailp sourcep bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ equal to the reference, 50 uA against 350 uA a side in the afeq
xtailn sourcen bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xtailp

* SOURCE CAPACITOR
xsourcecap sourcep sourcen sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ 30 fF, about -60 fF a side below gm/(2 Cn)
.ends ncap
