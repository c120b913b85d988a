# The global router's layer capacities, read by the flow's floorplan step (FASTROUTE_TCL): the
# platform's 0.2 reduction on every layer, and met1 at 0.6.  met1 carries the cells' rails and
# pins, and at 0.2 the global route filled 43% of met1's capacity, leaving the detailed router
# ~2800 violations to clear after its first pass, most of them shorts on met1; at 0.6 the route
# moves up to met2 and met3 and the detailed route clears it in about a third less CPU.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.6
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
