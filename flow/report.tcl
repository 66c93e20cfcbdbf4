# DESIGN
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(DWA_SDC_FILE)
read_spef $::env(FLOW_RESULTS)/6_final.spef

# The derate is set again after the SDC, so the figures keep 5% whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS
if {![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]} {
  error "check_setup found unconstrained or unclocked paths"
}

# TIMING
report_checks -path_delay min_max -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ROUTING
set drc [[ord::get_db_block] findMarkerCategory DRC]
if {$drc == "NULL"} {
  error "the final database holds no detailed-route markers"
}
puts "detailed-route violations [$drc getMarkerCount]"
check_antennas
