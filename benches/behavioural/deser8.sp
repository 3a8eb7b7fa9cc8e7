.subckt deser8 de do clk_e clk_o q0 q1 q2 q3 q4 q5 q6 q7 clk_div4 vdd vss
ain [de do clk_e clk_o] [dde ddo dce dco] deser8_adc
ae0 dde dce null null e0 null deser8_dff
ae1 e0 dce null null e1 null deser8_dff
ae2 e1 dce null null e2 null deser8_dff
ae3 e2 dce null null e3 null deser8_dff
ao0 ddo dco null null o0 null deser8_dff
ao1 o0 dco null null o1 null deser8_dff
ao2 o1 dco null null o2 null deser8_dff
ao3 o2 dco null null o3 null deser8_dff
adiv2 div2b dce null null div2 div2b deser8_dff
adiv4 div4b div2 null null div4 div4b deser8_dff
aw0 o3 div4 null null w0 null deser8_dff
aw1 e3 div4 null null w1 null deser8_dff
aw2 o2 div4 null null w2 null deser8_dff
aw3 e2 div4 null null w3 null deser8_dff
aw4 o1 div4 null null w4 null deser8_dff
aw5 e1 div4 null null w5 null deser8_dff
aw6 o0 div4 null null w6 null deser8_dff
aw7 e0 div4 null null w7 null deser8_dff
aout [w0 w1 w2 w3 w4 w5 w6 w7 div4] [q0 q1 q2 q3 q4 q5 q6 q7 clk_div4] deser8_dac
.model deser8_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model deser8_dff d_dff(clk_delay=40p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model deser8_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends deser8
