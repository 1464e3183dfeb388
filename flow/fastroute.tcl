# ==========================================================================
# fastroute.tcl    Global routing layers and capacity
# ==========================================================================
# 30% of each layer is held back, against the platform's 5%, which leaves
# the detailed router room and shortens its run.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
