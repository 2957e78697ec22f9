# Global routing for fpd_seq: 30 % of each routing layer's capacity held back (the platform
# holds 5 %), so the detailed router finds room. Read by the flow (FASTROUTE_TCL).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
