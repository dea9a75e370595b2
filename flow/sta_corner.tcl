# Routed controller at one corner
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design rcf_ctrl
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Derate late paths up and early paths down
set_timing_derate -late 1.05
set_timing_derate -early 0.95

puts "== check"
check_setup -verbose

puts "== annotation"
report_parasitic_annotation -report_unannotated

puts "== setup"
report_worst_slack -max -digits 4

puts "== hold"
report_worst_slack -min -digits 4

# Clock-to-output arrival of the drive and reference ports
foreach port {drv ref_phase} {
  foreach edge {rise fall} {
    puts "== arrival $port $edge"
    report_checks -path_delay max -${edge}_to [get_ports $port] -format full -digits 4
  }
}

puts "== end"
