# Before the global route (PRE_GLOBAL_ROUTE_TCL): the flow's pin access there takes the
# detailed route's one access point per cell pin (DETAILED_ROUTE_ARGS).  The flow's script
# passes no such option, so its pin_access command is wrapped here.  The detailed route computes
# its own access anew; this one only places the global route's pins, and took ~125 s of CPU at
# the default three against ~25 s at one.
rename pin_access flow_pin_access
proc pin_access {args} {
  flow_pin_access {*}$args -min_access_points 1
}
