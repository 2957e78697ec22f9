# Sign-off timing of fpd_seq after routing, at ONE library corner per session (OpenROAD's
# OpenSTA): the routed database, the Liberty of that corner, the flow's extracted parasitics
# (OpenRCX with the platform's rules, 6_final.spef), the committed SDC, clocks propagated, and a
# 5 % derate early and late. Prints the worst paths, the unannotated nets and unconstrained
# endpoints (each must be none), and worst setup and hold slack in ns (setup and recovery checks;
# hold and removal checks).
# Environment: FLOW_CORNER, FLOW_LIB, FLOW_ODB, FLOW_SPEF, FLOW_SDC (flow/run.sh sets them).
foreach name {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta.tcl: $name is not set" }
}
foreach name {FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if {![file readable $::env($name)]} { error "sta.tcl: $::env($name) is missing" }
}
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
# every driver's net annotated from the SPEF (tools/flow_figures.py requires both counts 0)
report_parasitic_annotation -report_unannotated
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose -unconstrained_endpoints
set corner $::env(FLOW_CORNER)
puts [format "sta.%s.setup_slack_ns = %.4f" $corner [worst_slack -max]]
puts [format "sta.%s.hold_slack_ns = %.4f" $corner [worst_slack -min]]
