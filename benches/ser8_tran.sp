ser8 duty cycle, rate and capture timing
.include build/hdr/tt.spice
.include circuits/ser8.sp
.include circuits/predrv.sp
.include circuits/pu_leg.sp
.include circuits/pd_leg.sp
.include circuits/dq_drv.sp
.include benches/dram.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* CLOCK THROUGH 50 OHM
vtclk tclk_src 0 pulse({vdd} 0 0.5n 30p 30p 470p 1n)
vtclkb tclkb_src 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rtclk tclk_src tclk 50
rtclkb tclkb_src tclkb 50

* DATA THROUGH 300 OHM
* The first run holds 10101010 and the second 01010101. d0 toggles once a word in the third run,
* launched about 0.4 ns after clk_div4 rises, as the 2:1 RTL stage would.
vd0 d0_src 0 pulse({vdd} {vdd} 3.5n 50p 50p 3.95n 8n)
vd1 d1_src 0 dc 0
vd2 d2_src 0 dc {vdd}
vd3 d3_src 0 dc 0
vd4 d4_src 0 dc {vdd}
vd5 d5_src 0 dc 0
vd6 d6_src 0 dc {vdd}
vd7 d7_src 0 dc 0
rd0 d0_src d0 300
rd1 d1_src d1 300
rd2 d2_src d2 300
rd3 d3_src d3 300
rd4 d4_src d4 300
rd5 d5_src d5 300
rd6 d6_src d6 300
rd7 d7_src d7 300

* DEVICE AND LOADS
xser d0 d1 d2 d3 d4 d5 d6 d7 tclk tclkb out clk_div4 vdd vss ser8
vvddq vddq 0 {vddq}
voe oe_src 0 {vdd}
roe oe_src oe 1k
vodt odt_src 0 0
rodt odt_src odt 1k
vtrim_on trim_on_src 0 {vdd}
rtrim_on trim_on_src trim_on 1k
xdrv pad out oe odt vss vss vss vss vss trim_on vss vss vss vss vss trim_on vdd vddq vss dq_drv $ trims at code 32
xodt pad vddq vss dram_odt
xcore clk_div4 core_div4 vdd vss ser8_inv wn=1 wp=2

* DIVIDER START
* tclk is high at time zero, so both masters are transparent and the state is div2 = div4 = 1.
.ic v(xser.div2)={vdd} v(xser.xdiv2.s)=0 v(xser.xdiv2.m)=0 v(xser.xdiv2.mb)={vdd}
.ic v(xser.div4)={vdd} v(xser.xdiv4.s)=0 v(xser.xdiv4.m)=0 v(xser.xdiv4.mb)={vdd}

.options num_threads=1
.csparam vddc={vdd}
.control
set num_threads=1
let half = vddc/2

* EVEN BITS HIGH
tran 10p 24n
meas tran rise_a when v(out)=half rise=1 td=12n
meas tran fall_a when v(out)=half fall=1 td=$&rise_a
meas tran rise_b when v(out)=half rise=1 td=$&fall_a
meas tran rise_c when v(out)=half rise=10 td=$&fall_a
meas tran clock_a when v(tclk)=half rise=1 td=11.7n
let even_hi = fall_a - rise_a
let even_lo = rise_b - fall_a
let period_out = rise_c - rise_a
let delay_ps = rise_a - clock_a
meas tran i_vdd avg i(vvdd) from=8n to=24n
let pw_even = (even_hi - even_lo)*1e12
let gbps = 20/period_out*1e-9
let power_mw = -i_vdd*vddc*1e3
let delay_ps = delay_ps*1e12
set pw_even = $&pw_even
echo "pw_even_ps = $&pw_even"
echo "gbps = $&gbps"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"

* ODD BITS HIGH
alter @vd0[pulse] = [ 0 0 3.5n 50p 50p 3.95n 8n ]
alter vd1 dc = $&vddc
alter vd2 dc = 0
alter vd3 dc = $&vddc
alter vd4 dc = 0
alter vd5 dc = $&vddc
alter vd6 dc = 0
alter vd7 dc = $&vddc
tran 10p 24n
meas tran rise_a when v(out)=half rise=1 td=12n
meas tran fall_a when v(out)=half fall=1 td=$&rise_a
meas tran rise_b when v(out)=half rise=1 td=$&fall_a
let odd_hi = fall_a - rise_a
let odd_lo = rise_b - fall_a
let pw_odd = (odd_hi - odd_lo)*1e12
* DCD is half the difference between the high and low widths of the clock pattern, worst polarity.
let dcd_ps = (abs($pw_even) + abs(pw_odd) + abs(abs($pw_even) - abs(pw_odd)))/4
echo "pw_odd_ps = $&pw_odd"
echo "dcd_ps = $&dcd_ps"

* CAPTURE MARGIN
alter @vd0[pulse] = [ 0 $&vddc 3.5n 50p 50p 3.95n 8n ]
alter vd1 dc = 0
alter vd3 dc = 0
alter vd5 dc = 0
alter vd7 dc = 0
tran 10p 24n
meas tran setup_s trig v(d0) val=half rise=2 targ v(xser.c4b) val=half rise=4
meas tran hold_s trig v(xser.c4b) val=half rise=4 targ v(d0) val=half fall=2
meas tran div4_rise trig v(tclk) val=half fall=11 targ v(clk_div4) val=half rise=3
let setup_ps = setup_s*1e12
let hold_ps = hold_s*1e12
let div4_ps = div4_rise*1e12

echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "div4_from_tclk_ps = $&div4_ps"
.endc
.end
