# The global router's layer capacities, read by the flow's floorplan step (FASTROUTE_TCL): the
# platform's own settings (a 0.2 reduction on every layer, the clock and signal layers), then
# met1 at 0.6.  met1 carries the cells' rails and pins, and at 0.2 the global route filled 43%
# of met1's capacity, leaving the detailed router ~2800 violations to clear after its first
# pass, most of them shorts on met1; at 0.6 the route moves up to met2 and met3 and the
# detailed route clears it in about a third less CPU.
source $::env(PLATFORM_DIR)/fastroute.tcl
set_global_routing_layer_adjustment met1 0.6
