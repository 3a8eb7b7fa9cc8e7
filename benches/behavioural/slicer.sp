.subckt slicer inp inn clk outp outn vdd vss
bdiff diff vss v = 0.9 + 1000*(v(inp) - v(inn))
adata [diff clk] [ddata dclk] slicer_adc
aflop ddata dclk null null dq dqb slicer_dff
aout [dq dqb] [outp outn] slicer_dac
.model slicer_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model slicer_dff d_dff(clk_delay=120p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model slicer_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends slicer
