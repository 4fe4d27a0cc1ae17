# with the site-pitch tracks of make_tracks.tcl, this adjustment (the platform's is
# 0.05) brings global and detailed routing down to about a third of their time
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
