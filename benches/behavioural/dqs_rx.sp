.subckt dqs_rx dqs_p dqs_n clk clkb vdd vss
bclk clk vss v = 0.9*(1 + tanh(40*(v(dqs_p) - v(dqs_n))))
bclkb clkb vss v = 0.9*(1 - tanh(40*(v(dqs_p) - v(dqs_n))))
.ends dqs_rx
