# units: ps and fF

# clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# fb at its fastest, the ring's reach of 12 GHz at K = 12; it has no phase relation to ref_clk
create_clock -name fb -period 1000 [get_ports fb]

# anchors the input delays of the asynchronous inputs; every path from it is bounded by the max
# delays below, so its period times nothing
create_clock -name async_in -period 4000

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks {ref_clk fb}]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set data_inputs [get_ports {rst_n lo_n hi sclk sdata sle}]
set driver [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]
set_driving_cell -lib_cell $driver -pin Y [get_ports {ref_clk fb}]
set_driving_cell -lib_cell $driver -pin Y $data_inputs
set_load 2 [all_outputs]

# window comparators, clocked on ref_clk's rising edge at the analog side
set_input_delay -clock ref_clk -max 1000 [get_ports {lo_n hi}]
set_input_delay -clock ref_clk -min 50 [get_ports {lo_n hi}]

# rst_n and the serial port are asynchronous to ref_clk and pass two ref flops each; their
# first flops must see them within a quarter of ref_clk, which keeps sdata's 8 ns of stability
# around sclk's rising edge at the synchronisers' outputs
set async_ports [get_ports {rst_n sclk sdata sle}]
set_input_delay -clock async_in 0 $async_ports
set_max_delay -ignore_clock_latency 1000 -from $async_ports
set_false_path -hold -from $async_ports

# rst_n also clears the fb counter directly, and its release is not synchronised to fb: it comes
# while pd_n holds the ring off, and even beside an fb edge it can only leave bit 0 of the zero
# count either way, 64 ref_clk cycles before any count is used

# the Gray count of fb edges, read through two ref_clk flops: each bit within one fb period of
# its launch, so that the bits read at one ref_clk edge differ by at most one count; OpenSTA has
# no set_bus_skew, so the flow bench measures the spread of these arrivals against one fb period
set_max_delay -ignore_clock_latency 1000 -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# analog controls and status pins, taken by blocks clocked on ref_clk (window, preset, pump) or
# by the divider after ld; p and s leave on ref_clk's falling edge
set_output_delay -clock ref_clk -max 1000 [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]

# test_out shows fb itself when test_sel is 2; no register takes it there
set_false_path -from [get_clocks fb] -to [get_ports test_out]
