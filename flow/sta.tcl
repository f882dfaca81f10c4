# Routed controller timing at one corner

# Check the inputs
foreach name {TAIGA_LIBERTY TAIGA_NETLIST TAIGA_SPEF TAIGA_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts "error: $name is not set or not readable"
        exit 1
    }
}

# Load the routed design with its parasitics
read_liberty $::env(TAIGA_LIBERTY)
read_verilog $::env(TAIGA_NETLIST)
link_design taiga_ctrl
read_spef $::env(TAIGA_SPEF)
read_sdc $::env(TAIGA_SDC)
set_propagated_clock [all_clocks]

# Apply the 5% derate whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Record the annotation and the worst paths
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures for the bench
puts "sta: setup_slack = [worst_slack -max]"
puts "sta: hold_slack = [worst_slack -min]"
puts "sta: setup_violations = [sta::endpoint_violation_count max]"
puts "sta: hold_violations = [sta::endpoint_violation_count min]"
puts "sta: max_slew_violations = [sta::max_slew_violation_count]"
puts "sta: max_cap_violations = [sta::max_capacitance_violation_count]"
puts "sta: max_fanout_violations = [sta::max_fanout_violation_count]"
