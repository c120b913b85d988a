# Constraints of the logic (dunestrobe_logic): the reference clock, div32 and the ports.
current_design dunestrobe_logic

create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
# the fastest div32: the DCO's top band at ff is ~3.65 GHz, /32 = 114 MHz (8.8 ns); 8.0 ns
# (125 MHz) leaves margin above it
create_clock -name div32 -period 8.0 [get_ports div32]

# the 5% derate of sign-off, so that the flow repairs what is measured
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ref_clk and div32 are asynchronous.  Their crossings (the Gray count into band_search's
# two-flop synchroniser, the watchdog's toggle and flag synchronisers, wd into lock and the
# status read) keep a bound rather than a clock group: 4 ns, half the fastest div32 period,
# keeps the Gray bus's skew well below the one period that a Gray code allows, and gives the
# synchronisers' first stages the rest of the cycle; a crossing has no hold relation.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks div32] -to [get_clocks ref_clk]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div32]
# wd reaches the lock pin and the status read combinationally: bounded as a path from a
# ref_clk register to an output is (one period, less the output delay below)
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks div32] -to [all_outputs]
set_false_path -hold -from [get_clocks div32] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div32]

set_input_transition 0.15 [all_inputs]

# early: the detector's retiming flop on ref's falling edge; stable 5 ns before the rising
# edge, and it changes no earlier than the falling edge less 1 ns of duty error
set_input_delay -max 5.0 -clock ref_clk [get_ports early]
set_input_delay -min 4.0 -clock ref_clk [get_ports early]

# the APB host's registers, in the ref_clk domain: 30% of the period
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay 3.0 -clock ref_clk $apb_in
# APB holds paddr, psel, pwrite and pwdata from the setup phase through the access phase, and
# the host samples pslverr at the access phase's end: two cycles from those inputs to it (its
# penable term keeps one cycle).  prdata leaves a flop: rtl/regs.sv registers the read data at
# every edge.
set_multicycle_path -setup 2 -from [get_ports {psel pwrite paddr[*] pwdata[*]}] \
    -to [get_ports pslverr]
set_multicycle_path -hold 1 -from [get_ports {psel pwrite paddr[*] pwdata[*]}] \
    -to [get_ports pslverr]

# rst_n is asynchronous: asserted at any time and released with no relation to either clock;
# the reference domain synchronises its release (rs_q); the div32 side may lose or double its
# first edge after release, which nothing reads before the sequencer's settle time ends; the
# delay only gives every input a clock
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# outputs: bank codes to the kit's buffers at the analog bank, status and the APB read data to
# the host's registers, all at ref_clk; 30% of the period for the route and what lies beyond
set_output_delay 3.0 -clock ref_clk [all_outputs]
# a kit buffer's input (~2 fF) and ~150 um of route
set_load 0.02 [all_outputs]
