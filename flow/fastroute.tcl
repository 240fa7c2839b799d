# Global-routing set-up of rx_logic (FASTROUTE_TCL in flow/config.mk), in place of the platform's:
# signal routing on Metal2 to Metal5 as the platform has it; a capacity adjustment of 0.3 (the
# platform's is 0.05) keeps the global router's congestion honest on the tracks of make_tracks.tcl,
# so the detailed router has room (the closing notes of signoff's help).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
