# The global route's antenna repair (POST_GLOBAL_ROUTE_TCL; the flow's own is skipped,
# SKIP_ANTENNA_REPAIR): diodes alone, to a ratio 20% under the limit.  The flow's repair fixed
# most nets with jumpers (a hop to a higher layer in the guides), which the detailed route did
# not keep: three port nets failed after it, and their repair cost a second detailed route with
# its pin access.  A diode holds whatever route the detailed router takes; the margin is for
# its wires, which differ from the global route's.
repair_antennas -diode_only -ratio_margin 20 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
