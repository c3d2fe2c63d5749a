# housnap control timing at one corner
# Read the routed netlist with its extracted parasitics and the committed constraints, one Liberty corner only.
read_liberty $env(TIMING_LIBERTY)
read_verilog $env(TIMING_NETLIST)
link_design housnap_control
read_sdc $env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $env(TIMING_SPEF)

# Check the constraints cover every path
check_setup -verbose

# Report worst slacks, setup and recovery as max, hold and removal as min
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Report the electrical limits
# The count commands crash without an SDC fanout limit, so each violator is listed instead.
puts "electrical checks begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical checks end"

# Show the worst paths for the log
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
