* GATES
.subckt predrv_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
.ends predrv_inv

.subckt predrv_nand2 a b y vdd vss wn=0.42 wp=0.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
.ends predrv_nand2

.subckt predrv_nor2 a b y vdd vss wn=0.42 wp=0.84
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xpa y a m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
xpb m1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
.ends predrv_nor2

.subckt predrv_oai21 a b c y vdd vss wn=0.42 wp=0.84
xna y c mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xnb mid a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xnc mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xpa y a m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
xpb m1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
.ends predrv_oai21

.subckt predrv_pass a y vdd vss wn=0.42 wp=0.42
xn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ sized by the instance
xp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ sized by the instance
.ends predrv_pass

.subckt predrv d oe odt pu_a pu_b pd vdd vss

* MODE DECODE
xoeb oe oe_b vdd vss predrv_inv  $ minimum, static
xodt oe_b odt odt_off vdd vss predrv_nand2  $ minimum, static

* REQUESTS
xpu_go d oe pu_go_b vdd vss predrv_nand2 wn=4 wp=4  $ first stage, about 18 um on d together with xpd_go
xpd_go d oe_b pd_go vdd vss predrv_nor2 wn=2 wp=8  $ series pull-up 4x the pull-down, slow rise delays the pull-down request

* PULL-UP DRIVERS
xa pu_go_b pd_go odt_off pu_a vdd vss predrv_oai21 wn=5 wp=20  $ drives 4 legs and 25 fF of wire, series pull-up is the slower turn-on
xb pu_go_b pd_go vdd pu_b vdd vss predrv_oai21 wn=2.5 wp=10  $ half of xa for two legs

* PULL-DOWN DRIVERS
xhold pu_go_b pu_held vdd vss predrv_pass  $ minimum pass gate, one gate delay before the pull-down may start
xd2 pd_go pu_held d2 vdd vss predrv_nand2 wn=2 wp=2  $ fanout about 4.5 into xd3 (inv_delay_tt.csv)
xd3 d2 pd vdd vss predrv_inv wn=6 wp=12  $ drives 6 legs and 30 fF of wire at fanout about 5

* WIRES
cw_pu_a pu_a vss 25f  $ 150 um to four pull-up legs
cw_pu_b pu_b vss 15f  $ 100 um to two pull-up legs
cw_pd pd vss 30f  $ 200 um to six pull-down legs

.ends predrv
