# Sign-off measurements on the routed logic; STA_MODE: timing (one Liberty), power, or route.
# Environment: STA_MODE, STA_ODB, and for timing and power STA_LIB, STA_SDC, STA_SPEF.
set mode $::env(STA_MODE)

proc load_timing {} {
    read_liberty $::env(STA_LIB)
    read_db $::env(STA_ODB)
    read_sdc $::env(STA_SDC)
    set_propagated_clock [all_clocks]
    read_spef $::env(STA_SPEF)
    # sign-off's 5% derate, set here whatever the SDC holds
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    report_parasitic_annotation
}

if {$mode eq "timing"} {
    load_timing
    check_setup -verbose
    # one path for each path group: both clocks, the crossings' bounds, recovery and removal
    puts "== setup"
    report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
    puts "== hold"
    report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
    puts "== end"
} elseif {$mode eq "power"} {
    load_timing
    # vectorless: the clocks toggle at their SDC periods (div32 at 8 ns, its fastest); in lock
    # the detector's decision is random, so early changes on half the reference cycles; the
    # APB port is idle but for rare accesses, and rst_n is held released; the rest propagates
    set_power_activity -input -activity 0.02 -duty 0.5 -clock ref_clk
    set_power_activity -input_ports [get_ports early] -activity 0.5 -duty 0.5 -clock ref_clk
    set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1 -clock ref_clk
    puts "== power"
    report_power -digits 6
    puts "== end"
} elseif {$mode eq "route"} {
    read_db $::env(STA_ODB)
    puts "== antennas"
    check_antennas
    # a signal net with two or more pins and no wire is unrouted
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} { continue }
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins >= 2 && [$net getWire] eq "NULL"} {
            puts "unrouted: [$net getName]"
            incr unrouted
        }
    }
    puts "unrouted_nets = $unrouted"
    puts "== end"
} else {
    error "STA_MODE must be timing, power or route"
}
