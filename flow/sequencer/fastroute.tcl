# Global routing leaves 30% of every layer free (the platform leaves 5%), so the
# detailed router starts from spread-out routes on this small die.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
