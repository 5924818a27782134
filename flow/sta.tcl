# ketref_ctrl: OpenSTA on the routed design with one library loaded (env LIB), for flow/run.sh
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

puts "== corner $::env(CORNER) [file tail $::env(LIB)]"
puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== paths"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "== end"
