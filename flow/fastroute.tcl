# ==============================================================================
# fastroute.tcl    Global routing resources of lonar_top
# ==============================================================================
# The platform's file with M2 and M3 derated further: most of the detailed
# router's first-pass violations are end-of-line spacing on M2 between
# neighbouring pins, and a global route that leaves those layers sparser
# gave 5272 violations after the first pass against 6112 (flow attempts 3
# and 4).
set_global_routing_layer_adjustment M2-M3 0.45
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER) 0.25
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
