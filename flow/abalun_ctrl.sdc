# abalun_ctrl constraints

current_design abalun_ctrl

# Clocks at their shortest periods
# div_clk is the MMD output, 4.8 ns at modulus 4, and mon_clk the monitor divider's output at its
# fastest, 9.5 ns.
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name div_clk -period 4.8 [get_ports div_clk]
create_clock -name mon_clk -period 9.5 [get_ports mon_clk]

# Edge jitter of the reference and of the dividers
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Propagate the clocks once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate cells and wires for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The MMD's output stages and the SoC's bus drivers are each about a buf_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# band3 drives 240 um of bank switch gate in the oscillator, about 0.5 pF.
set_load 0.5 [get_ports {band[*]}]

# Each bit of m drives one TSPC sample stage in the MMD and the wire to it.
set_load 0.01 [get_ports {m[*]}]

# The other controls reach a few minimum gates in the pump, bias and vforce, and the bus a few
# gates in the SoC, each across the IP.
set_load 0.02 [get_ports {en trim[*] cp_en cp_fast vsel[*]}]
set_load 0.02 [get_ports {prdata[*] pready pslverr locked cal_done cal_fail mon_fail}]

# Bus and status against the reference
# The SoC's APB logic runs on the same 100 MHz reference and takes 40 % of the period on either
# side. Its flip-flops hold their outputs for at least 0.5 ns.
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready pslverr locked cal_done cal_fail mon_fail}]
set_input_delay -max 4.0 -clock ref_clk $bus_inputs
set_input_delay -min 0.5 -clock ref_clk $bus_inputs
set_output_delay -max 4.0 -clock ref_clk $bus_outputs
set_output_delay -min 0.0 -clock ref_clk $bus_outputs

# APB holds psel, pwrite and paddr from the setup phase through the access phase, and the SoC
# samples prdata and pslverr at the end of the access phase, so paths from them take two cycles.
set bus_address [get_ports {psel pwrite paddr[*]}]
set bus_read [get_ports {prdata[*] pslverr}]
set_multicycle_path 2 -setup -from $bus_address -to $bus_read
set_multicycle_path 1 -hold -from $bus_address -to $bus_read

# Analog controls
# These are levels that the sequencer holds for microseconds before it uses them, so they need
# only settle within one reference cycle.
set_output_delay 0.0 -clock ref_clk [get_ports {en band[*] trim[*] cp_en cp_fast vsel[*]}]

# Modulator word to the MMD
# The MMD loads m on the rising edge of mod1, one input cycle before the out edge that starts the
# cycle it sets, so at modulus 4 the word has 3 of the 4 input cycles of div_clk's shortest
# period. The 1.2 ns output delay is that last input cycle (4.8 ns / 4). The same value as -min
# lets m change from the div_clk edge on, because the last load came one input cycle before it.
set_output_delay 1.2 -clock div_clk [get_ports {m[*]}]

# Asynchronous reset
# rst_n asserts at once and is released through reset_sync in each domain, so only its wire is
# bounded, to half a reference cycle.
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Clock-domain crossings
# The domains meet only through the synchronisers in sync.sv, the Gray-coded divider count and
# the monitor's count, which is read once its gate has closed. Each crossing is bounded to the
# faster clock's period, which keeps the skew between the bits of a word or a Gray count below one
# cycle, and its hold check is dropped.
set_max_delay 4.8 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_max_delay 4.8 -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_max_delay 9.5 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks mon_clk]
set_max_delay 9.5 -ignore_clock_latency -from [get_clocks mon_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks {div_clk mon_clk}]
set_false_path -hold -from [get_clocks {div_clk mon_clk}] -to [get_clocks ref_clk]
