# LAYER ADJUSTMENTS
# Global routing may use only a tenth of the M2 tracks and under a third of M3, because with the platform's flat
# 0.25 those two layers took most of the wire and the detailed router's first pass left about 6,300 violations,
# three quarters of them on M2. The wire moves up to M4 and M5, which cuts those violations and the passes that
# clear them.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment M2 0.9
set_global_routing_layer_adjustment M3 0.7

# ROUTING LAYERS
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
