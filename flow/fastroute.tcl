# ---------------------------------------------------------------------------
# fastroute.tcl  global routing layers and capacity
# ---------------------------------------------------------------------------
# A capacity reserve of 30 % leaves the detailed router room on the denser
# tracks and keeps it to a few iterations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
