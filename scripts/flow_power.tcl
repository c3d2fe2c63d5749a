# housnap control power from one conversion
read_liberty $env(POWER_LIBERTY)
read_verilog $env(POWER_NETLIST)
link_design housnap_control
read_sdc $env(POWER_SDC)
set_propagated_clock [all_clocks]
read_spef $env(POWER_SPEF)

# Take every net's toggles from the gate-level run
read_vcd -scope $env(POWER_SCOPE) $env(POWER_VCD)
report_activity_annotation
report_power -digits 6
