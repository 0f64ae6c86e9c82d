# the routed logic at the typical corner: parasitics for every corner, antennas, cells and power

foreach library $::env(ZAPTILE_LIBS) {
    read_liberty $library
}
read_db $::env(ZAPTILE_ODB)
set ::clock_tree_built 1
read_sdc $::env(ZAPTILE_SDC)

# extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(ZAPTILE_RCX_RULES)
write_spef $::env(ZAPTILE_SPEF)
read_spef $::env(ZAPTILE_SPEF)

check_antennas -report_file $::env(ZAPTILE_ANTENNAS)
report_cell_usage
report_design_area

# power in lock: fb then runs at ref_clk's rate, and every data input toggles once in ten
# ref_clk cycles; rst_n stays high
create_clock -name fb -period 4000 [get_ports fb]
set_propagated_clock [get_clocks fb]
set_power_activity -input -activity 0.1 -duty 0.5 -clock [get_clocks ref_clk]
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
report_power
