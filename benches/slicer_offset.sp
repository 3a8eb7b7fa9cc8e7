slicer offset testbench
.include ../build/hdr/tt.spice
.param MC_MM_SWITCH=1
.option seed=1
.include ../circuits/slicer.sp
.include ../circuits/deser8.sp

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
vclksrc clksrc 0 pulse(0 {vdd} 1n 30p 30p 470p 1n)
xclkan clka clksrc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkap clka clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclkbn clk clka vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclkbp clk clka vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xclkinvn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkinvp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT RAMP
* inp rises from 25 mV below inn to 25 mV above it in 126 ns, 0.4 mV a clock.
vp p 0 pwl(0 1.125 126n 1.175)
vn n 0 1.15
rp p inp 300
rn n inn 300
xdut inp inn clk outp outn vdd vss slicer
xloadp outp clkb latchp vdd vss deser8_flop
xloadn outn clkb latchn vdd vss deser8_flop

.control
set num_threads=1
tran 20p 126n
let half = v(vdd)[0]/2

* FIRST HIGH DECISION
let tflip = 0
meas tran tflip when v(outp)=$&half rise=1 td=1.5n
let tdecide = floor(tflip/1n - 1)*1n + 1n
let offset_mv = -(-25 + 50*tdecide/126n)
echo "offset_mv = $&offset_mv"
.endc
.end
