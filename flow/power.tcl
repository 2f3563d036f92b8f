# DESIGN AT THE TYPICAL CORNER
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design azocaldac_logic
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# ACTIVITY OF THE TONE
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)
report_activity_annotation

# POWER
report_power -digits 6
