.subckt dqs_dly clk clkb c0 c1 c2 c3 c4 c5 swap clk_e clk_o vdd vss
tline_p clk vss late_p vss z0=50 td={dqs_behavioural_delay}
tline_n clkb vss late_n vss z0=50 td={dqs_behavioural_delay}
rend_p late_p vss 50
rend_n late_n vss 50
bclk_e clk_e vss v = (v(swap) > 0.9) ? v(late_n) : v(late_p)
bclk_o clk_o vss v = (v(swap) > 0.9) ? v(late_p) : v(late_n)
.ends dqs_dly
