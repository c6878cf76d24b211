# Timing or power of the routed abalun_ctrl at one corner

# Load the routed design, one Liberty and the flow's extraction
read_liberty $::env(MEASURE_LIBERTY)
read_db $::env(MEASURE_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(MEASURE_SDC)
read_spef $::env(MEASURE_RESULTS)/6_final.spef

# Derate cells and wires by 5 % either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {$::env(MEASURE_KIND) eq "timing"} {
    # Report the worst setup and hold slack
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4

    # Keep the worst paths for the designer
    report_checks -path_delay max -group_path_count 5 -format end > $::env(MEASURE_PATHS)
    report_checks -path_delay max -fields {slew cap fanout} -digits 3 >> $::env(MEASURE_PATHS)
    report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $::env(MEASURE_PATHS)
} elseif {$::env(MEASURE_KIND) eq "power"} {
    # Run every clock at its mean frequency in lock
    # In lock the divider output runs at the reference's 100 MHz, and the monitor divider at
    # most at 820 MHz / 8. OpenSTA's default activity applies elsewhere: 0.1 transitions a
    # clock cycle on every input, propagated through the logic.
    create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
    create_clock -name div_clk -period 10.0 [get_ports div_clk]
    create_clock -name mon_clk -period 9.756 [get_ports mon_clk]
    set_propagated_clock [all_clocks]
    report_power -digits 6
} else {
    error "MEASURE_KIND must be timing or power, not $::env(MEASURE_KIND)"
}
