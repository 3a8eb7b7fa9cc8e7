.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 tclk tclkb out clk_div4 vdd vss
rout out vss 1meg
rdiv clk_div4 vss 1meg
.ends ser8
