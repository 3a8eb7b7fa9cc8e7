.subckt dq_rx pad vc0 vc1 vc2 vc3 vc4 vc5 b0 b1 b2 lfeq_en clk_e clk_o
+ q0 q1 q2 q3 q4 q5 q6 q7 rx_div4 vdd_rx vddq vddq_ref vss
xesd pad core vddq vss esd
xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vddq_ref vss vref_dac
xeq core vref eqp eqn b0 b1 b2 lfeq_en vdd_rx vss eq
xslice_e eqp eqn clk_e de den vdd_rx vss slicer
xslice_o eqp eqn clk_o do don vdd_rx vss slicer
xdeser de do clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 rx_div4 vdd_rx vss deser8
.ends dq_rx
