# GLOBAL ROUTING LAYERS
# sky130hd's fastroute.tcl takes 20 % off every layer. The cells' pins are on li1, so every pin
# reaches met1 through an mcon, and detailed routing found most of its shorts on met1 where the
# global routes had filled it: 11,302 violations after its first pass with 20 %, 7,586 with
# 60 % off met1 and 30 % off met2, 5,885 with 80 % and 40 %, the rest going to met3 and met4.
# 80 % and 40 % left the slow corner's setup at 0.067 ns against 0.166 ns, so 60 % and 30 %.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
