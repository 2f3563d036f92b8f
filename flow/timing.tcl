# DESIGN AT ONE CORNER
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design azocaldac_logic
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# PARASITICS
# The tree builder's dummy loads drive no net, so they are the only drivers
# that may lack parasitics.
set annotation [file join $::env(FLOW_REPORTS) parasitics.rpt]
report_parasitic_annotation -report_unannotated > $annotation
set unannotated 0
set stream [open $annotation]
foreach line [split [read $stream] "\n"] {
  set name [string trim $line]
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    continue
  }
  # OpenSTA gives NULL for a pin that is connected to nothing
  set net [get_nets -quiet -of_objects $pin]
  if {$net ne "" && $net ne "NULL"} {
    incr unannotated
  }
}
close $stream
puts "unannotated_nets = $unannotated"

# CHECKS
check_setup -verbose > [file join $::env(FLOW_REPORTS) check_setup.rpt]
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > [file join $::env(FLOW_REPORTS) setup.rpt]
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 \
  > [file join $::env(FLOW_REPORTS) hold.rpt]
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > [file join $::env(FLOW_REPORTS) electrical.rpt]

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
