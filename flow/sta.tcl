# OpenSTA of the routed chop_ctrl at one corner: the flow's final netlist, constraints and
# extracted parasitics, the given Liberty, and a 5 % derate (early paths 0.95, late 1.05).
# Writes the worst setup and hold paths, both worst slacks and the parasitics annotation to
# $REPORT.
read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design chop_ctrl
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report [open $::env(REPORT) w]
puts $report "liberty $::env(LIBERTY)"
close $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $::env(REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(REPORT)
report_worst_slack -max -digits 4 >> $::env(REPORT)
report_worst_slack -min -digits 4 >> $::env(REPORT)
report_parasitic_annotation >> $::env(REPORT)
