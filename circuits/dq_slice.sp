.subckt dq_slice pad d0 d1 d2 d3 d4 d5 d6 d7 tclk tclkb oe odt
+ put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5
+ vc0 vc1 vc2 vc3 vc4 vc5 b0 b1 b2 lfeq_en clk_e clk_o
+ q0 q1 q2 q3 q4 q5 q6 q7 rx_div4 tx_div4 vdd_tx vdd_rx vddq vddq_ref vss
xser d0 d1 d2 d3 d4 d5 d6 d7 tclk tclkb ser_out tx_div4 vdd_tx vss ser8
xdrv pad ser_out oe odt put0 put1 put2 put3 put4 put5 pdt0 pdt1 pdt2 pdt3 pdt4 pdt5
+ vdd_tx vddq vss dq_drv
xrx pad vc0 vc1 vc2 vc3 vc4 vc5 b0 b1 b2 lfeq_en clk_e clk_o
+ q0 q1 q2 q3 q4 q5 q6 q7 rx_div4 vdd_rx vddq vddq_ref vss dq_rx
.ends dq_slice
