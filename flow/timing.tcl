# the routed logic at one corner, with the derate and the built clock tree

foreach library $::env(ZAPTILE_LIBS) {
    read_liberty $library
}
read_db $::env(ZAPTILE_ODB)
set ::clock_tree_built 1
read_sdc $::env(ZAPTILE_SDC)
read_spef $::env(ZAPTILE_SPEF)

# worst slack over every check: setup, recovery and max delay; hold and removal
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2

# ASAP7's Liberty sets no fanout limit
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"

# the Gray count's bits into their first ref_clk flops
report_checks -from [get_clocks fb] -to [get_clocks ref_clk] -path_delay max \
    -group_path_count 100 -endpoint_path_count 1 -format end

report_check_types -recovery -removal
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
check_setup -verbose
