* LADDER UNIT
.subckt vref_dac_unit a b vss
xr a b vss sky130_fd_pr__res_high_po_2p85 l=1 $ about 260 ohm with its heads, so 210 units draw about 33 uA at tt, far under 0.3 mA
.ends vref_dac_unit

.subckt vref_dac_seg8 a b vss
x0 a n1 vss vref_dac_unit $ equal units keep every ratio
x1 n1 n2 vss vref_dac_unit $ equal units keep every ratio
x2 n2 n3 vss vref_dac_unit $ equal units keep every ratio
x3 n3 n4 vss vref_dac_unit $ equal units keep every ratio
x4 n4 n5 vss vref_dac_unit $ equal units keep every ratio
x5 n5 n6 vss vref_dac_unit $ equal units keep every ratio
x6 n6 n7 vss vref_dac_unit $ equal units keep every ratio
x7 n7 b vss vref_dac_unit $ equal units keep every ratio
.ends vref_dac_seg8

* SELECTOR CELL, OUT = SEL ? IN1 : IN0
.subckt vref_dac_mux2 in0 in1 sel selb out vddq vss
xn1 in1 sel out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ lvt and 1 um because the lowest taps leave the standard nfet and the pfet nearly off
xp1 in1 selb out vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ passes the upper taps, where the nfet has under 0.3 V of overdrive
xn0 in0 selb out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ lvt and 1 um because the lowest taps leave the standard nfet and the pfet nearly off
xp0 in0 sel out vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ passes the upper taps, where the nfet has under 0.3 V of overdrive
.ends vref_dac_mux2

.subckt vref_dac_inv a y vddq vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static code
xp y a vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ minimum, static code
.ends vref_dac_inv

.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vddq vss

* LADDER
* Every ladder and selector device is a unit or a minimum cell, sized once in the helpers above.
* 210 equal units put code 0 at 115.5 and code 63 at 178.5 units. The half units are two units in
* parallel, so every ratio holds at every corner although the poly heads move apart from the body.
xlo0 vss lo1 vss vref_dac_seg8
xlo1 lo1 lo2 vss vref_dac_seg8
xlo2 lo2 lo3 vss vref_dac_seg8
xlo3 lo3 lo4 vss vref_dac_seg8
xlo4 lo4 lo5 vss vref_dac_seg8
xlo5 lo5 lo6 vss vref_dac_seg8
xlo6 lo6 lo7 vss vref_dac_seg8
xlo7 lo7 lo8 vss vref_dac_seg8
xlo8 lo8 lo9 vss vref_dac_seg8
xlo9 lo9 lo10 vss vref_dac_seg8
xlo10 lo10 lo11 vss vref_dac_seg8
xlo11 lo11 lo12 vss vref_dac_seg8
xlo12 lo12 lo13 vss vref_dac_seg8
xlo13 lo13 lo14 vss vref_dac_seg8
xlo14 lo14 lo15 vss vref_dac_unit
xlo15 lo15 lo16 vss vref_dac_unit
xlo16 lo16 lo17 vss vref_dac_unit
xlo17a lo17 tap0 vss vref_dac_unit
xlo17b lo17 tap0 vss vref_dac_unit
xt0 tap0 tap1 vss vref_dac_unit
xt1 tap1 tap2 vss vref_dac_unit
xt2 tap2 tap3 vss vref_dac_unit
xt3 tap3 tap4 vss vref_dac_unit
xt4 tap4 tap5 vss vref_dac_unit
xt5 tap5 tap6 vss vref_dac_unit
xt6 tap6 tap7 vss vref_dac_unit
xt7 tap7 tap8 vss vref_dac_unit
xt8 tap8 tap9 vss vref_dac_unit
xt9 tap9 tap10 vss vref_dac_unit
xt10 tap10 tap11 vss vref_dac_unit
xt11 tap11 tap12 vss vref_dac_unit
xt12 tap12 tap13 vss vref_dac_unit
xt13 tap13 tap14 vss vref_dac_unit
xt14 tap14 tap15 vss vref_dac_unit
xt15 tap15 tap16 vss vref_dac_unit
xt16 tap16 tap17 vss vref_dac_unit
xt17 tap17 tap18 vss vref_dac_unit
xt18 tap18 tap19 vss vref_dac_unit
xt19 tap19 tap20 vss vref_dac_unit
xt20 tap20 tap21 vss vref_dac_unit
xt21 tap21 tap22 vss vref_dac_unit
xt22 tap22 tap23 vss vref_dac_unit
xt23 tap23 tap24 vss vref_dac_unit
xt24 tap24 tap25 vss vref_dac_unit
xt25 tap25 tap26 vss vref_dac_unit
xt26 tap26 tap27 vss vref_dac_unit
xt27 tap27 tap28 vss vref_dac_unit
xt28 tap28 tap29 vss vref_dac_unit
xt29 tap29 tap30 vss vref_dac_unit
xt30 tap30 tap31 vss vref_dac_unit
xt31 tap31 tap32 vss vref_dac_unit
xt32 tap32 tap33 vss vref_dac_unit
xt33 tap33 tap34 vss vref_dac_unit
xt34 tap34 tap35 vss vref_dac_unit
xt35 tap35 tap36 vss vref_dac_unit
xt36 tap36 tap37 vss vref_dac_unit
xt37 tap37 tap38 vss vref_dac_unit
xt38 tap38 tap39 vss vref_dac_unit
xt39 tap39 tap40 vss vref_dac_unit
xt40 tap40 tap41 vss vref_dac_unit
xt41 tap41 tap42 vss vref_dac_unit
xt42 tap42 tap43 vss vref_dac_unit
xt43 tap43 tap44 vss vref_dac_unit
xt44 tap44 tap45 vss vref_dac_unit
xt45 tap45 tap46 vss vref_dac_unit
xt46 tap46 tap47 vss vref_dac_unit
xt47 tap47 tap48 vss vref_dac_unit
xt48 tap48 tap49 vss vref_dac_unit
xt49 tap49 tap50 vss vref_dac_unit
xt50 tap50 tap51 vss vref_dac_unit
xt51 tap51 tap52 vss vref_dac_unit
xt52 tap52 tap53 vss vref_dac_unit
xt53 tap53 tap54 vss vref_dac_unit
xt54 tap54 tap55 vss vref_dac_unit
xt55 tap55 tap56 vss vref_dac_unit
xt56 tap56 tap57 vss vref_dac_unit
xt57 tap57 tap58 vss vref_dac_unit
xt58 tap58 tap59 vss vref_dac_unit
xt59 tap59 tap60 vss vref_dac_unit
xt60 tap60 tap61 vss vref_dac_unit
xt61 tap61 tap62 vss vref_dac_unit
xt62 tap62 tap63 vss vref_dac_unit
xhi0a tap63 hi1 vss vref_dac_unit
xhi0b tap63 hi1 vss vref_dac_unit
xhi1 hi1 hi2 vss vref_dac_unit
xhi2 hi2 hi3 vss vref_dac_unit
xhi3 hi3 hi4 vss vref_dac_unit
xhi4 hi4 hi5 vss vref_dac_unit
xhi5 hi5 hi6 vss vref_dac_unit
xhi6 hi6 hi7 vss vref_dac_unit
xhi7 hi7 hi8 vss vref_dac_unit
xhi8 hi8 hi9 vss vref_dac_seg8
xhi9 hi9 hi10 vss vref_dac_seg8
xhi10 hi10 vddq vss vref_dac_seg8

* CODE BUFFERS
xcb0 c0 cb0 vddq vss vref_dac_inv $ minimum, static code
xcs0 cb0 s0 vddq vss vref_dac_inv $ minimum, static code
xcb1 c1 cb1 vddq vss vref_dac_inv $ minimum, static code
xcs1 cb1 s1 vddq vss vref_dac_inv $ minimum, static code
xcb2 c2 cb2 vddq vss vref_dac_inv $ minimum, static code
xcs2 cb2 s2 vddq vss vref_dac_inv $ minimum, static code
xcb3 c3 cb3 vddq vss vref_dac_inv $ minimum, static code
xcs3 cb3 s3 vddq vss vref_dac_inv $ minimum, static code
xcb4 c4 cb4 vddq vss vref_dac_inv $ minimum, static code
xcs4 cb4 s4 vddq vss vref_dac_inv $ minimum, static code
xcb5 c5 cb5 vddq vss vref_dac_inv $ minimum, static code
xcs5 cb5 s5 vddq vss vref_dac_inv $ minimum, static code

* SELECTOR TREE
* bit 0
xm1_0 tap0 tap1 s0 cb0 m1_0 vddq vss vref_dac_mux2
xm1_1 tap2 tap3 s0 cb0 m1_1 vddq vss vref_dac_mux2
xm1_2 tap4 tap5 s0 cb0 m1_2 vddq vss vref_dac_mux2
xm1_3 tap6 tap7 s0 cb0 m1_3 vddq vss vref_dac_mux2
xm1_4 tap8 tap9 s0 cb0 m1_4 vddq vss vref_dac_mux2
xm1_5 tap10 tap11 s0 cb0 m1_5 vddq vss vref_dac_mux2
xm1_6 tap12 tap13 s0 cb0 m1_6 vddq vss vref_dac_mux2
xm1_7 tap14 tap15 s0 cb0 m1_7 vddq vss vref_dac_mux2
xm1_8 tap16 tap17 s0 cb0 m1_8 vddq vss vref_dac_mux2
xm1_9 tap18 tap19 s0 cb0 m1_9 vddq vss vref_dac_mux2
xm1_10 tap20 tap21 s0 cb0 m1_10 vddq vss vref_dac_mux2
xm1_11 tap22 tap23 s0 cb0 m1_11 vddq vss vref_dac_mux2
xm1_12 tap24 tap25 s0 cb0 m1_12 vddq vss vref_dac_mux2
xm1_13 tap26 tap27 s0 cb0 m1_13 vddq vss vref_dac_mux2
xm1_14 tap28 tap29 s0 cb0 m1_14 vddq vss vref_dac_mux2
xm1_15 tap30 tap31 s0 cb0 m1_15 vddq vss vref_dac_mux2
xm1_16 tap32 tap33 s0 cb0 m1_16 vddq vss vref_dac_mux2
xm1_17 tap34 tap35 s0 cb0 m1_17 vddq vss vref_dac_mux2
xm1_18 tap36 tap37 s0 cb0 m1_18 vddq vss vref_dac_mux2
xm1_19 tap38 tap39 s0 cb0 m1_19 vddq vss vref_dac_mux2
xm1_20 tap40 tap41 s0 cb0 m1_20 vddq vss vref_dac_mux2
xm1_21 tap42 tap43 s0 cb0 m1_21 vddq vss vref_dac_mux2
xm1_22 tap44 tap45 s0 cb0 m1_22 vddq vss vref_dac_mux2
xm1_23 tap46 tap47 s0 cb0 m1_23 vddq vss vref_dac_mux2
xm1_24 tap48 tap49 s0 cb0 m1_24 vddq vss vref_dac_mux2
xm1_25 tap50 tap51 s0 cb0 m1_25 vddq vss vref_dac_mux2
xm1_26 tap52 tap53 s0 cb0 m1_26 vddq vss vref_dac_mux2
xm1_27 tap54 tap55 s0 cb0 m1_27 vddq vss vref_dac_mux2
xm1_28 tap56 tap57 s0 cb0 m1_28 vddq vss vref_dac_mux2
xm1_29 tap58 tap59 s0 cb0 m1_29 vddq vss vref_dac_mux2
xm1_30 tap60 tap61 s0 cb0 m1_30 vddq vss vref_dac_mux2
xm1_31 tap62 tap63 s0 cb0 m1_31 vddq vss vref_dac_mux2
* bit 1
xm2_0 m1_0 m1_1 s1 cb1 m2_0 vddq vss vref_dac_mux2
xm2_1 m1_2 m1_3 s1 cb1 m2_1 vddq vss vref_dac_mux2
xm2_2 m1_4 m1_5 s1 cb1 m2_2 vddq vss vref_dac_mux2
xm2_3 m1_6 m1_7 s1 cb1 m2_3 vddq vss vref_dac_mux2
xm2_4 m1_8 m1_9 s1 cb1 m2_4 vddq vss vref_dac_mux2
xm2_5 m1_10 m1_11 s1 cb1 m2_5 vddq vss vref_dac_mux2
xm2_6 m1_12 m1_13 s1 cb1 m2_6 vddq vss vref_dac_mux2
xm2_7 m1_14 m1_15 s1 cb1 m2_7 vddq vss vref_dac_mux2
xm2_8 m1_16 m1_17 s1 cb1 m2_8 vddq vss vref_dac_mux2
xm2_9 m1_18 m1_19 s1 cb1 m2_9 vddq vss vref_dac_mux2
xm2_10 m1_20 m1_21 s1 cb1 m2_10 vddq vss vref_dac_mux2
xm2_11 m1_22 m1_23 s1 cb1 m2_11 vddq vss vref_dac_mux2
xm2_12 m1_24 m1_25 s1 cb1 m2_12 vddq vss vref_dac_mux2
xm2_13 m1_26 m1_27 s1 cb1 m2_13 vddq vss vref_dac_mux2
xm2_14 m1_28 m1_29 s1 cb1 m2_14 vddq vss vref_dac_mux2
xm2_15 m1_30 m1_31 s1 cb1 m2_15 vddq vss vref_dac_mux2
* bit 2
xm3_0 m2_0 m2_1 s2 cb2 m3_0 vddq vss vref_dac_mux2
xm3_1 m2_2 m2_3 s2 cb2 m3_1 vddq vss vref_dac_mux2
xm3_2 m2_4 m2_5 s2 cb2 m3_2 vddq vss vref_dac_mux2
xm3_3 m2_6 m2_7 s2 cb2 m3_3 vddq vss vref_dac_mux2
xm3_4 m2_8 m2_9 s2 cb2 m3_4 vddq vss vref_dac_mux2
xm3_5 m2_10 m2_11 s2 cb2 m3_5 vddq vss vref_dac_mux2
xm3_6 m2_12 m2_13 s2 cb2 m3_6 vddq vss vref_dac_mux2
xm3_7 m2_14 m2_15 s2 cb2 m3_7 vddq vss vref_dac_mux2
* bit 3
xm4_0 m3_0 m3_1 s3 cb3 m4_0 vddq vss vref_dac_mux2
xm4_1 m3_2 m3_3 s3 cb3 m4_1 vddq vss vref_dac_mux2
xm4_2 m3_4 m3_5 s3 cb3 m4_2 vddq vss vref_dac_mux2
xm4_3 m3_6 m3_7 s3 cb3 m4_3 vddq vss vref_dac_mux2
* bit 4
xm5_0 m4_0 m4_1 s4 cb4 m5_0 vddq vss vref_dac_mux2
xm5_1 m4_2 m4_3 s4 cb4 m5_1 vddq vss vref_dac_mux2
* bit 5
xm6_0 m5_0 m5_1 s5 cb5 vref vddq vss vref_dac_mux2

* DECOUPLING
xdec0 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, four give 4.45 pF at cap low, so a 6 fC kick moves vref by 1.4 mV
xdec1 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, four give 4.45 pF at cap low, so a 6 fC kick moves vref by 1.4 mV
xdec2 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, four give 4.45 pF at cap low, so a 6 fC kick moves vref by 1.4 mV
xdec3 vref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, four give 4.45 pF at cap low, so a 6 fC kick moves vref by 1.4 mV
cw_vref vref vss 30f                          $ 200 um to the eq input

.ends vref_dac
