# Worst slack of the routed block at one corner
read_liberty $env(LIBERTY)
read_verilog $env(RESULTS)/6_final.v
link_design sac_ctrl
read_sdc $env(SDC)
set_propagated_clock [all_clocks]

# 5 % whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Plain sta reads the flow's SPEF whole. Within openroad the clock buffers, named after in[0],
# do not match their escaped names in it, so their nets would stay unannotated.
read_spef $env(RESULTS)/6_final.spef
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
if {![regexp {Found 0 unannotated drivers.*Found 0 partially unannotated drivers} $annotation]} {
    error "some nets have no parasitics"
}

report_checks -path_delay $env(SIDE) -format full_clock_expanded -digits 3
set slack [worst_slack -$env(SIDE)]
if {abs($slack) > 1e6} {
    error "no $env(SIDE) path is timed"
}
puts [format "worst slack = %.3f" $slack]
