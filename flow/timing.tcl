set results $::env(RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_verilog $results/6_final.v
link_design hueptat_trim
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# CONSTRAINTS
puts "== check_setup"
check_setup -verbose
report_parasitic_annotation

# SLACK
foreach corner {slow fast} {
  puts "== $corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "== $corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# WORST PATHS
foreach corner {slow fast} {
  puts "== $corner paths"
  report_checks -path_delay min_max -scenes $corner -digits 3
}
