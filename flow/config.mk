# ORFS configuration of the logic (dunestrobe_logic) on sky130hd; run by flow/run.py.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dunestrobe_logic
export PLATFORM    = sky130hd

# read by Yosys's built-in read_slang (SystemVerilog), all files at once
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,loop_filter.sv lock_detect.sv band_search.sv \
    ref_watchdog.sv ptrim.sv sequencer.sv regs.sv dunestrobe_core.sv dunestrobe_logic.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# the platform's adder map gives ripple chains of ha/fa cells (twice the delay at the slow
# corner); without it ABC maps the adders itself, and its area script gave the shortest paths
export ADDER_MAP_FILE :=
export ABC_AREA = 1
# cells far slower at the slow corner than synthesis (which maps at the typical one) rates
# them: two-stage ORs, four-high stacks, muxes, majority and full adders; and the quarter-drive
# _0 sizes (an o21ai_0 took 0.9 ns on 14 fF at the slow corner, where the repair had not looked)
export DONT_USE_CELLS = $(foreach c,or2 or2b or3 or3b or4 or4b or4bb nor3 nor3b nor4 nor4b \
    nor4bb xor3 xnor3 mux2 mux4 maj3 o31a o41a o41ai o311a o311ai o32a o32ai a211o a221o \
    a311o a311oi a2111o a2111oi,sky130_fd_sc_hd__$(c)_*) \
    $(foreach c,a21boi and2 einvn o21ai,sky130_fd_sc_hd__$(c)_0)
# the ports' buffers: the default pick is a delay cell (clkdlybuf4s15_1, 0.6 to 0.9 ns at the
# slow corner) that footprint-matched sizing can't replace
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# The product runs at 1.71..1.89 V and -40..125 C.  Slow: ss at 1.60 V, below the least
# supply; at this voltage -40 C is slower than 100 C (temperature inversion: dfrtp_1
# clock-to-Q 0.75 against 0.73 ns, nand2_1 0.20 against 0.16 ns) and the kit has no ss view
# at 125 C, which the 110 mV of extra droop outweighs.  Fast: ff at 1.95 V and -40 C, above
# the highest supply and at the coldest temperature, the fastest flop (for hold).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
# the clock tree's repair times the placement's parasitics, which read the slow corner up to
# ~0.3 ns faster than the routed block's extraction: it repairs to 0.3 ns
export SETUP_SLACK_MARGIN = 0.3

# the global router's layer capacities (met1 kept for the cells' own pins and rails)
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# 35%: at 25% the wires' own delay and their buffers cost the slow corner ~0.2 ns, and at 40%
# the recount's verdict into the integral accumulator (the band search's count, its pass and
# the load) missed the slow corner by ~0.03 ns where at 35% it meets it by ~0.2 ns
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.5
export CORE_MARGIN      = 4
export OR_SEED          = 1
# the detailed route's arguments, which replace the flow's own (the seed is passed here): one
# access point per cell pin, not the default three.  Its pin access took ~150 s of CPU at three
# and ~30 s at one, and the search passes cost less with fewer points: the route, pin access
# included, ~270 s at one, ~350 s at two and ~700 s at three, each to no violation
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -min_access_points 1 -droute_end_iter 64 \
    -verbose 1 -drc_report_iter_step 5
# repair every endpoint under the margin (the worst tenth alone left -0.14 to -0.38 ns after
# the route, on paths it had not looked at); no last gasp, which changed nothing here
export TNS_END_PERCENT  = 100
export SKIP_LAST_GASP   = 1
# no repair on the global route's parasitics: they read ~1.5 ns slower than the extraction
# (the clock tree's repair on the placement's is within ~0.1 to 0.3 ns of it), so that repair chased
# failures that are not there, for ~100 s of CPU
export SKIP_INCREMENTAL_REPAIR = 1
# the global route's antenna repair by diodes alone (flow/grt_antenna.tcl, which says why)
export SKIP_ANTENNA_REPAIR   = 1
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/grt_antenna.tcl
# the global route's pin access at one access point, as the detailed route's
# (flow/grt_pin_access.tcl, which says how)
export PRE_GLOBAL_ROUTE_TCL  = $(FLOW_DIR)/grt_pin_access.tcl
