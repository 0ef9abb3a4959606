# Slack of pll_top at one corner, as sign-off times it: one Liberty, a netlist, the project's SDC with its
# 5 % derate. With SPEF set (the routed design) the clock tree's own delays and the wires count; without it
# (scripts/early_timing.sh, the synthesised netlist) clocks are ideal and wires are not counted.
# scripts/flow.sh runs it once for each corner with LIB, NETLIST, SPEF, SDC and OUT in the environment.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design pll_top
read_sdc $::env(SDC)
if { [info exists ::env(SPEF)] && $::env(SPEF) ne "" } {
  set_propagated_clock [all_clocks]
  read_spef $::env(SPEF)
}

set out [open $::env(OUT) w]
puts $out "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $out "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
close $out
report_checks -path_delay max -group_path_count 3 -fields {fanout} -digits 3 > $::env(OUT).max_paths
report_checks -path_delay min -group_path_count 3 -digits 3 > $::env(OUT).min_paths
report_check_types -max_slew -max_capacitance -violators > $::env(OUT).drv
