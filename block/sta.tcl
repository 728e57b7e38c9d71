# OpenSTA on the routed block: one corner's Liberty, the final netlist, the locked SDC and,
# where ITSEL_SPEF names a file, the flow's parasitics. block/sta.py sets the variables.
read_liberty $::env(ITSEL_LIB)
read_verilog $::env(ITSEL_NETLIST)
link_design adder4x8
read_sdc $::env(ITSEL_SDC)
if { $::env(ITSEL_SPEF) != "" } {
  read_spef $::env(ITSEL_SPEF)
}
report_checks -path_delay max -group_path_count 1 -fields {slew cap input_pins fanout} -digits 4
report_worst_slack -max -digits 4
report_check_types -max_slew -max_capacitance -digits 4
report_parasitic_annotation -report_unannotated
