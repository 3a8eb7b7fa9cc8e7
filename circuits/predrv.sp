.subckt predrv d oe odt pu_a pu_b pd vdd vss

* MODE DECODE
xoe_n oe_b oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xoe_p oe_b oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static
xodt_na odt_off oe_b odt_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xodt_nb odt_mid odt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xodt_pa odt_off oe_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xodt_pb odt_off odt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static

* PULL-DOWN REQUEST
* The chain sets when pd falls after a rising d. It is matched to the pull-up release
* and interlock path that sets when pd rises, so the pad rise and fall delays agree.
xwant_pa want_mid d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pair, 2x the pull-down
xwant_pb want0 oe_b want_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pair, 2x the pull-down
xwant_na want0 d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light load on d next to xgo
xwant_nb want0 oe_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ static input
xdelay0_n want1 want0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay stage, about 30 ps at fanout 2 (inv_delay_tt.csv)
xdelay0_p want1 want0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ delay stage, about 30 ps at fanout 2 (inv_delay_tt.csv)
xdelay1_n want2 want1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay stage, about 30 ps at fanout 2 (inv_delay_tt.csv)
xdelay1_p want2 want1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ delay stage, about 30 ps at fanout 2 (inv_delay_tt.csv)
xdelay2_n want3 want2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay stage, about 30 ps at fanout 2 (inv_delay_tt.csv)
xdelay2_p want3 want2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ delay stage, about 30 ps at fanout 2 (inv_delay_tt.csv)
xdelay3_n want4 want3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay stage, about 30 ps at fanout 2 (inv_delay_tt.csv)
xdelay3_p want4 want3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ delay stage, about 30 ps at fanout 2 (inv_delay_tt.csv)
xdelay4_n want5 want4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ weak stage, trims the rise and fall balance
xdelay4_p want5 want4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ weak stage, trims the rise and fall balance
xdelay5_n want_pd want5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the 18 um input of xpd_b
xdelay5_p want_pd want5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the 18 um input of xpd_b

* PULL-DOWN DRIVER
xpd_b_na pd_b want_pd pd_mid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ fanout about 3 into xpd
xpd_b_nb pd_mid pu_off vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ fanout about 3 into xpd
xpd_b_pa pd_b want_pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fanout about 3 into xpd
xpd_b_pb pd_b pu_off vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fanout about 3 into xpd
xpd_n pd pd_b vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ releases six fixed switches in about 80 ps
xpd_p pd pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16  $ turn-on ramp of about 700 fF of gates, sets the pad fall edge

* PULL-UP DRIVERS
* pu_a and pu_b take pd itself as an input, so no pull-up leg is enabled while the pull-down
* gates are above a threshold. odt_off is low only for termination with oe low.
xgo_na pu_go_b d go_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ drives 72 um of xpu_a and xpu_b at fanout about 3
xgo_nb go_mid oe vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ drives 72 um of xpu_a and xpu_b at fanout about 3
xgo_pa pu_go_b d vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ fast release of the pull-up legs on a falling d
xgo_pb pu_go_b oe vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ static input, paired with xgo_pa
xpu_a_na pu_a pd pu_a_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak, lets pu_a rise once pd is near the NMOS threshold
xpu_a_nb pu_a pu_go_b pu_a_mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ releases four legs and 45 fF of wire
xpu_a_nc pu_a_mid odt_off vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ static, in series with both
xpu_a_pa pu_a_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.2  $ series pair charges about 300 fF in about 60 ps
xpu_a_pb pu_a pu_go_b pu_a_top vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=2 ad=8.12 as=16.24 pd=56.58 ps=113.2  $ series pair charges about 300 fF in about 60 ps
xpu_a_pc pu_a odt_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ static termination path
xpu_b_pa pu_b_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ half of xpu_a less the termination load
xpu_b_pb pu_b pu_go_b pu_b_top vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ half of xpu_a less the termination load
xpu_b_na pu_b pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds pu_b low while pd is high
xpu_b_nb pu_b pu_go_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ releases two legs and 25 fF of wire

* INTERLOCK
* pd may rise only once pu_a and pu_b are both low. The leg inverter adds one stage to the
* pull-up gates, and xpu_off, xpd_b and xpd add three before any pull-down gate moves.
xoff_pa off_top pu_a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ series pair, into 18 um of xpd_b
xoff_pb pu_off pu_b off_top vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ series pair, into 18 um of xpd_b
xoff_na pu_off pu_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ light load on pu_a
xoff_nb pu_off pu_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ light load on pu_b

* WIRES
cw_pu_a pu_a vss 25f  $ 150 um to four pull-up legs
cw_pu_b pu_b vss 15f  $ 100 um to two pull-up legs
cw_pd pd vss 30f  $ 200 um to six pull-down legs

.ends predrv
