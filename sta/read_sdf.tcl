read_liberty $env(RECAP_LIB)
read_verilog $env(RECAP_NETLIST)
link_design $env(RECAP_TOP)
read_sdf $env(RECAP_SDF)
report_annotated_delay -report_unannotated
