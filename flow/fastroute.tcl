set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# the Via1 pads of every pin crowd Metal2, and the detailed router converged faster with less
# of the planned wiring there
set_global_routing_layer_adjustment Metal2 0.5

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
